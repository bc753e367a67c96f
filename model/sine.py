"""SNDR of the converter over amplitude and frequency.

0 dBFS is a 100 mV amplitude about the reference. The sine is sampled
where the hold opens and keeps moving through the conversion, and the
codes are read back through the law. Two coherent frequencies are used,
one near fs/64 and one near 0.45 fs, where the moving input matters most. At -30 dBFS a sine spans about a
dozen of the finest steps, so its SNDR moves by tenths of a dB with the
sine's placement against the levels and with the noise draws; the sweep
therefore takes the sine about several centres and several seeds.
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
CENTRE_OFFSETS = (0.0, -1e-4, 1e-4, -2e-4, 2e-4, -3e-4, 3e-4)
SEEDS = (1, 2, 3, 4, 5)


@dataclass(frozen=True)
class Point:
    frequency: float
    dbfs: float
    sndr_db: float
    centre_offset: float = 0.0
    seed: int = SEED


def frequencies(record=RECORD):
    return [coherent_frequency(target, RATE, record) for target in TARGETS]


def sine(reference, dbfs, frequency):
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    return lambda t: reference + amplitude * np.sin(2 * np.pi * frequency * np.asarray(t) + PHASE)


def sweep(converter, reference, amplitudes=AMPLITUDES_DBFS, record=RECORD, centre_offsets=(0.0,), seeds=(SEED,)):
    points = []
    for frequency in frequencies(record):
        for dbfs in amplitudes:
            for offset in centre_offsets:
                for seed in seeds:
                    rng = np.random.default_rng(seed)
                    codes = converter.convert(sine(reference + offset, dbfs, frequency), record, rng)
                    sndr = sndr_db(converter.reconstruct(codes), frequency, RATE)
                    points.append(Point(frequency, dbfs, sndr, offset, seed))
    return points


def worst(points):
    if not points:
        raise ValueError("no SNDR points to judge")
    return min(points, key=lambda point: point.sndr_db)
