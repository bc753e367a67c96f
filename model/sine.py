"""SNDR of the converter over amplitude and frequency.

0 dBFS is a 100 mV amplitude about the reference. The sine is sampled
where the hold opens and keeps moving through the conversion, and the
codes are read back through the law. Two coherent frequencies are used,
one near fs/64 and one near 0.45 fs, where the moving input matters most.
"""

from dataclasses import dataclass

import numpy as np

from model.converter import FRAME_COUNTS, PERIOD
from model.spectrum import coherent_frequency, sndr_db

RATE = 1 / (FRAME_COUNTS * PERIOD)
FULL_SCALE = 0.1
RECORD = 4096
AMPLITUDES_DBFS = (-30, -27, -24, -21, -18, -15, -12, -9, -6, -3, -1)
TARGETS = (RATE / 64, 0.45 * RATE)
PHASE = 0.3
SEED = 1


@dataclass(frozen=True)
class Point:
    frequency: float
    dbfs: float
    sndr_db: float


def frequencies(record=RECORD):
    return [coherent_frequency(target, RATE, record) for target in TARGETS]


def sine(reference, dbfs, frequency):
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    return lambda t: reference + amplitude * np.sin(2 * np.pi * frequency * np.asarray(t) + PHASE)


def sweep(converter, reference, amplitudes=AMPLITUDES_DBFS, record=RECORD, seed=SEED):
    points = []
    for frequency in frequencies(record):
        for dbfs in amplitudes:
            rng = np.random.default_rng(seed)
            codes = converter.convert(sine(reference, dbfs, frequency), record, rng)
            points.append(Point(frequency, dbfs, sndr_db(converter.reconstruct(codes), frequency, RATE)))
    return points
