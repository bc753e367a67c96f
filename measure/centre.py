"""Where the finest step lies on the input scale, and the input reach.

The comparator trips when the ramp exceeds the input by its offset (delay
included). The input that trips exactly at the finest step is therefore

    vin_fine = v_fine - (v_trip - vin)

where v_fine is the law's value at its centre and v_trip the ramp at the
trip. The offset figure is vin_fine less the reference. The input reach at
each end is the input that trips at count 0 or count 255, from the reference.
"""

import argparse
import os
import sys

import numpy as np

from measure.convert import rising_edges
from measure.ramp import COUNTS, PERIOD, fit_sinh, samples_from_waveform
from measure.waveform import WaveformError, bench_file, read_named_table, run_post, sample_at


def trip_instant(times, level, threshold, start, period=PERIOD):
    """First rising edge of the comparator inside the ramp phase."""
    edges = rising_edges(times, level, threshold)
    inside = edges[(edges >= start) & (edges < start + COUNTS * period)]
    if inside.size == 0:
        raise WaveformError("comparator does not rise during the ramp")
    return float(inside[0])


def report(times, ramp, comparator, start, vin, reference, threshold):
    samples = samples_from_waveform(times, ramp, start)
    law = fit_sinh(samples)
    v_fine = float(law(law.centre))
    v_trip = float(sample_at(times, ramp, [trip_instant(times, comparator, threshold, start)])[0])
    comparator_offset = v_trip - vin
    return [
        ("offset_mv", (v_fine - comparator_offset - reference) * 1e3),
        ("comparator_offset_mv", comparator_offset * 1e3),
        ("finest_count", law.centre),
        ("reach_low_mv", (reference - (samples[0] - comparator_offset)) * 1e3),
        ("reach_high_mv", (samples[-1] - comparator_offset - reference) * 1e3),
    ]


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise WaveformError(f"{name} is not set")
    return float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="finest-step offset and input reach")
    parser.add_argument("table", help="wrdata table (wr_singlescale, wr_vecnames) of ramp and cmp")
    parser.add_argument("--start", type=float, required=True, help="time at which count 0 begins, s")
    parser.add_argument("--input", type=float, required=True, help="the bench's input, V")
    args = parser.parse_args(argv)

    def measure():
        reference = environment("SIGNOFF_VREF")
        threshold = 0.5 * environment("SIGNOFF_VDD")
        table = read_named_table(bench_file(args.table), ["ramp", "cmp"], min_rows=COUNTS)
        return report(table["time"], table["ramp"], table["cmp"], args.start, args.input, reference, threshold)

    return run_post("centre", measure)


if __name__ == "__main__":
    sys.exit(main())
