"""SNDR of a coherently sampled sine.

A record of N samples holds exactly J cycles, J a whole number sharing no
factor with N, so every sample falls at its own phase and the sine sits in
bin J with no leakage. The mean is taken out; the signal is bin J and all
other bins up to N/2 are noise and distortion.
"""

import math

import numpy as np


def coherent_cycles(frequency, rate, samples):
    cycles = frequency * samples / rate
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6:
        raise ValueError(f"{frequency:.6g} Hz is not coherent: {cycles:.6f} cycles in {samples} samples")
    if not 0 < whole < samples / 2:
        raise ValueError(f"{whole} cycles in {samples} samples is not below half the rate")
    if math.gcd(whole, samples) != 1:
        raise ValueError(f"{whole} cycles share a factor with {samples} samples, so phases repeat")
    return whole


def coherent_frequency(target, rate, samples):
    """The coherent frequency nearest the target, J prime to N."""
    wanted = target * samples / rate
    candidates = [whole for whole in range(1, samples // 2) if math.gcd(whole, samples) == 1]
    return min(candidates, key=lambda whole: abs(whole - wanted)) * rate / samples


def sndr_db(record, frequency, rate):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise ValueError("record must be one row of finite samples")
    cycles = coherent_cycles(frequency, rate, record.size)
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2

    # one-sided weights: the bin at N/2, where it exists, stands alone
    weights = np.full(power.size, 2.0)
    weights[0] = 0.0
    if record.size % 2 == 0:
        weights[-1] = 1.0
    signal = weights[cycles] * power[cycles]
    rest = np.sum(weights * power) - signal
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def ideal_sndr_db(bits):
    """Uniform quantiser, full-scale sine."""
    return 6.02 * bits + 1.76
