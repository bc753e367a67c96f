"""Step measurements on the comparison ramp, sampled once a count.

The ramp bench samples v_ramp at the start of every count of one ramp
phase. A step is the rise from one count to the next; a count whose step
is not positive is a missing code. The law is the best fit of

    v(k) = V0 + A * sinh((k - k0) / ks)

over the samples, and each step is compared with the law's own step.

Given the reference, the bench also reports the mean reach of both ends
about it, and, given the comparator's excess at the reference, the codes
that a weak packet of still inputs spans.
"""

import argparse
import os
import sys

import numpy as np

from measure.timing import COUNTS, PERIOD, rising_edges
from measure.waveform import WaveformError, bench_file, read_named_table, read_table, run_post, sample_at
from model import law as sinh_law

END_WINDOW = 8
WEAK_PACKET = 3.16e-3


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


def reach_mean(samples, reference):
    """Mean of the ramp's reach below the reference at count 0 and above it at the last count."""
    samples = check_ramp(samples)
    return float(((reference - samples[0]) + (samples[-1] - reference)) / 2)


def weak_packet_codes(samples, reference, excess, swing=WEAK_PACKET):
    """Codes spanned by still inputs from reference - swing to reference + swing.

    An input trips at the first count at which the ramp, less the
    comparator's excess over its input, reaches it. As in the converter, an
    input already passed at count 0 gives code 0 and one never reached gives
    the last code.
    """
    effective = check_ramp(samples) - excess

    def code(level):
        reached = np.flatnonzero(effective >= level)
        return int(reached[0]) if reached.size else effective.size - 1

    return code(reference + swing) - code(reference - swing) + 1


def comparator_excess(times, ramp, comparator, start, vin, threshold, period=PERIOD):
    """Ramp at the comparator's first rising edge in the ramp phase, less the input."""
    edges = rising_edges(times, comparator, threshold)
    inside = edges[(edges >= start) & (edges < start + COUNTS * period)]
    if inside.size == 0:
        raise WaveformError("comparator does not rise during the ramp")
    return float(sample_at(times, ramp, [inside[0]])[0]) - vin


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise WaveformError(f"{name} is not set")
    return float(value)


def report(samples, reference=None, excess=None):
    """The ramp bench's figures as (name, value) pairs, in print order.

    The reach and the weak packet need the reference, and the packet the
    comparator's excess as well.
    """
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
    figures.append(("finest_step_mv", law.amplitude / law.scale * 1e3))
    if reference is not None:
        figures.append(("reach_mean_mv", reach_mean(samples, reference) * 1e3))
        if excess is not None:
            figures.append(("comparator_excess_mv", excess * 1e3))
            figures.append(("weak_packet_codes", weak_packet_codes(samples, reference, excess)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="step figures of one ramp phase")
    parser.add_argument("table", help="wrdata table of v_ramp (time, value)")
    parser.add_argument("--start", type=float, required=True, help="time at which count 0 begins, s")
    parser.add_argument("--centre", help="wrdata table (wr_singlescale, wr_vecnames) of ramp and cmp, for the reach and the weak packet")
    parser.add_argument("--input", type=float, help="the bench's input in the centre table, V")
    args = parser.parse_args(argv)
    if (args.centre is None) != (args.input is None):
        parser.error("--centre and --input go together")

    def measure():
        data = read_table(bench_file(args.table), columns=2, min_rows=COUNTS)
        samples = samples_from_waveform(data[:, 0], data[:, 1], args.start)
        if args.centre is None:
            return report(samples)
        reference = environment("SIGNOFF_VREF")
        threshold = 0.5 * environment("SIGNOFF_VDD")
        centre = read_named_table(bench_file(args.centre), ["ramp", "cmp"], min_rows=COUNTS)
        excess = comparator_excess(centre["time"], centre["ramp"], centre["cmp"], args.start, args.input, threshold)
        return report(samples, reference, excess)

    return run_post("ramp", measure)


if __name__ == "__main__":
    sys.exit(main())
