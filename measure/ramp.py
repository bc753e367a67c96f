"""Step measurements on the comparison ramp, sampled once a count.

The ramp bench samples v_ramp at the start of every count of one ramp
phase. A step is the rise from one count to the next; a count whose step
is not positive is a missing code. The law is the best fit of

    v(k) = V0 + A * sinh((k - k0) / ks)

over the samples, and each step is compared with the law's own step.
"""

import argparse
import sys

import numpy as np

from measure.waveform import WaveformError, bench_file, read_table, run_post, sample_at
from model import law as sinh_law
from model.converter import COUNTS, PERIOD

END_WINDOW = 8


def steps(samples):
    return np.diff(np.asarray(samples, dtype=float))


def check_ramp(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 * END_WINDOW + 1:
        raise WaveformError(f"ramp has {samples.size} samples, expected at least {2 * END_WINDOW + 1}")
    if not np.all(np.isfinite(samples)):
        raise WaveformError("ramp has a value that is not finite")
    if samples[-1] <= samples[0]:
        raise WaveformError(
            f"ramp ends reversed: {samples[0]:.6g} V at the first count, {samples[-1]:.6g} V at the last"
        )
    return samples


def missing_codes(samples):
    """Counts whose step is zero or negative."""
    return int(np.count_nonzero(steps(check_ramp(samples)) <= 0))


def finest_window(samples, width=END_WINDOW):
    """First index and mean of the run of `width` steps with the least mean."""
    rise = steps(check_ramp(samples))
    means = np.convolve(rise, np.ones(width) / width, mode="valid")
    first = int(np.argmin(means))
    return first, float(means[first])


def step_ratios(samples, width=END_WINDOW):
    """Mean of the first and of the last `width` steps, each over the finest run."""
    rise = steps(check_ramp(samples))
    _, finest = finest_window(samples, width)
    if finest <= 0:
        raise WaveformError(f"finest {width} steps average {finest:.3g} V, so no ratio is defined")
    return float(rise[:width].mean() / finest), float(rise[-width:].mean() / finest)


def fit_sinh(samples):
    """Best-fit sinh law through a checked ramp, counted from zero."""
    return sinh_law.fit_sinh(check_ramp(samples))


def step_to_law(samples, law=None):
    """Each step over the law's step at the same count, and the law used."""
    samples = check_ramp(samples)
    law = law or fit_sinh(samples)
    expected = steps(law(np.arange(samples.size)))
    if np.any(expected <= 0):
        raise WaveformError("fitted law is not rising at every count")
    return steps(samples) / expected, law


def samples_from_waveform(times, values, start, period=PERIOD, counts=COUNTS):
    """v_ramp at the start of each count, count 0 beginning at `start`."""
    instants = start + period * np.arange(counts)
    return sample_at(times, values, instants)


def report(samples):
    """The ramp bench's figures as (name, value) pairs, in print order."""
    ratio_to_law, law = step_to_law(samples)
    worst = int(np.argmin(ratio_to_law))
    figures = [
        ("missing_codes", missing_codes(samples)),
        ("min_step_to_law", float(ratio_to_law[worst])),
        ("worst_step_count", worst),
        ("law_centre_count", law.centre),
        ("law_scale_counts", law.scale),
        ("law_amplitude_mv", law.amplitude * 1e3),
        ("ramp_first_v", float(samples[0])),
        ("ramp_last_v", float(samples[-1])),
    ]
    low, high = step_ratios(samples)
    figures += [("step_ratio", low), ("step_ratio", high)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="step figures of one ramp phase")
    parser.add_argument("table", help="wrdata table of v_ramp (time, value)")
    parser.add_argument("--start", type=float, required=True, help="time at which count 0 begins, s")
    args = parser.parse_args(argv)

    def measure():
        data = read_table(bench_file(args.table), columns=2, min_rows=COUNTS)
        return report(samples_from_waveform(data[:, 0], data[:, 1], args.start))

    return run_post("ramp", measure)


if __name__ == "__main__":
    sys.exit(main())
