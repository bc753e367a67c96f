"""Where the fitted law's centre lies on the input scale, and the input reach.

The comparator trips when the ramp exceeds the input by its excess, its
offset plus its delay times the ramp's slope. The input that trips exactly
where the ramp is v_fine is therefore

    vin_fine = v_fine - (v_trip - vin)

where v_trip is the ramp at the trip. The offset figure is vin_fine less
the reference. v_fine is taken at the centre of the sinh law fitted to the
ramp with equal weights, in place of the finest step: the coarse end steps
rule that fit, so its centre lies below the ramp's finest step and the
offset figure reads low. The input reach at each end is the input that
trips at count 0 or count 255, from the reference.
The ends are steeper than the centre, so their excess is taken on the line
through the excess at the centre and at a trip on a steeper part of the same
side, read from other conversions of the same run.
"""

import argparse
import os
import sys
from dataclasses import dataclass

from measure.ramp import fit_sinh, samples_from_waveform
from measure.timing import COUNTS, PERIOD, rising_edges
from measure.waveform import WaveformError, bench_file, read_named_table, run_post, sample_at


def trip_instant(times, level, threshold, start, period=PERIOD):
    """First rising edge of the comparator inside the ramp phase."""
    edges = rising_edges(times, level, threshold)
    inside = edges[(edges >= start) & (edges < start + COUNTS * period)]
    if inside.size == 0:
        raise WaveformError("comparator does not rise during the ramp")
    return float(inside[0])


MIN_SLOPE_RATIO = 1.3


@dataclass(frozen=True)
class Trip:
    slope: float
    excess: float


def trip_at(times, ramp, comparator, start, vin, threshold, period=PERIOD):
    """The ramp's slope at the comparator's trip and the ramp there less the input."""
    instant = trip_instant(times, comparator, threshold, start, period)
    v_trip, before, after = sample_at(times, ramp, [instant, instant - period / 2, instant + period / 2])
    return Trip(slope=float((after - before) / period), excess=float(v_trip - vin))


def end_excess(centre, side, end_slope):
    """Excess on an end's slope, on the line through the centre's trip and a steeper one of the same side."""
    if not side.slope > MIN_SLOPE_RATIO * centre.slope > 0:
        raise WaveformError(
            f"side trip on {side.slope * 1e-3:.3g} mV/us against {centre.slope * 1e-3:.3g} mV/us at the centre, "
            f"not {MIN_SLOPE_RATIO} times as steep"
        )
    per_slope = (side.excess - centre.excess) / (side.slope - centre.slope)
    return centre.excess + per_slope * (end_slope - centre.slope)


def report(times, ramp, comparator, start, vin, reference, threshold, low_side, high_side, period=PERIOD):
    """Figures of the run; low_side and high_side are (start, input) of the conversions that trip off centre."""
    samples = samples_from_waveform(times, ramp, start, period)
    law = fit_sinh(samples)
    v_fine = float(law(law.centre))
    centre = trip_at(times, ramp, comparator, start, vin, threshold, period)
    low = trip_at(times, ramp, comparator, *low_side, threshold, period)
    high = trip_at(times, ramp, comparator, *high_side, threshold, period)
    excess_low = end_excess(centre, low, (samples[1] - samples[0]) / period)
    excess_high = end_excess(centre, high, (samples[-1] - samples[-2]) / period)
    return [
        ("offset_mv", (v_fine - centre.excess - reference) * 1e3),
        ("comparator_offset_mv", centre.excess * 1e3),
        ("finest_count", law.centre),
        ("excess_low_mv", excess_low * 1e3),
        ("excess_high_mv", excess_high * 1e3),
        ("reach_low_mv", (reference - (samples[0] - excess_low)) * 1e3),
        ("reach_high_mv", (samples[-1] - excess_high - reference) * 1e3),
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
    parser.add_argument("--low-side", type=float, nargs=2, required=True, metavar=("START", "INPUT"),
                        help="count 0 and input of a conversion that trips on the lower side, s and V")
    parser.add_argument("--high-side", type=float, nargs=2, required=True, metavar=("START", "INPUT"),
                        help="count 0 and input of a conversion that trips on the upper side, s and V")
    args = parser.parse_args(argv)

    def measure():
        reference = environment("SIGNOFF_VREF")
        threshold = 0.5 * environment("SIGNOFF_VDD")
        table = read_named_table(bench_file(args.table), ["ramp", "cmp"], min_rows=COUNTS)
        return report(table["time"], table["ramp"], table["cmp"], args.start, args.input, reference, threshold,
                      tuple(args.low_side), tuple(args.high_side))

    return run_post("centre", measure)


if __name__ == "__main__":
    sys.exit(main())
