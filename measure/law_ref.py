"""Start-up, PTAT scale, supply and ramp ripple of the integrator current reference.

The law_ref bench writes the output current of a copy started from a supply
ramp (i_out) and of a copy started from the dead state (i_dead), the first
copy's supply current and the integrator node v_lin through one ramp. Every
current is averaged over whole clock periods, since the switched capacitor
delivers its charge once a count.

A copy has started once its period average stays within 2% of the settled
current, the first copy's mean over the last LAST_PERIODS periods. A copy
that is still outside at the end of the run is given the run's whole length.
The ripple is v_lin less the straight line through its values at the starts
of consecutive counts, the largest over the ramp.
"""

import argparse
import os
import sys

import numpy as np

from measure.waveform import WaveformError, bench_file, read_named_table, run_post, sample_at
from model.converter import COUNTS, PERIOD

DESIGN_CURRENT = 47.5e-9
DESIGN_KELVIN = 300.15
BAND = 0.02
LAST_PERIODS = 64
COLUMNS = ["i_out", "i_dead", "i_supply", "vlin"]


def period_means(times, values, period=PERIOD):
    """Mean of a piecewise-linear waveform over each whole period from zero; returns the periods' ends and means."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise WaveformError("time column is not strictly rising")
    ends = period * np.arange(1, int(times[-1] / period) + 1)
    if ends.size < LAST_PERIODS + 1:
        raise WaveformError(f"run covers {ends.size} periods, expected more than {LAST_PERIODS}")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])
    at_ends = np.interp(np.concatenate([[0.0], ends]), times, charge)
    return ends, np.diff(at_ends) / period


def settled(means):
    return float(np.mean(means[-LAST_PERIODS:]))


def start_time(ends, means, target, band=BAND):
    """End of the last period whose mean lies outside target within band; the run's length if the last one does."""
    if target <= 0:
        return float(ends[-1])
    outside = np.flatnonzero(np.abs(means - target) > band * target)
    if outside.size == 0:
        return 0.0
    return float(ends[outside[-1]])


def ripple(times, vlin, ramp_start, period=PERIOD, counts=COUNTS):
    """Largest deviation of v_lin from the chord of each count, and the mean step, over one ramp."""
    times = np.asarray(times, dtype=float)
    vlin = np.asarray(vlin, dtype=float)
    edges = ramp_start + period * np.arange(counts + 1)
    ends = sample_at(times, vlin, edges)
    step = (ends[-1] - ends[0]) / counts
    if step <= 0:
        raise WaveformError(f"v_lin does not rise over the ramp: {ends[0]:.6g} V to {ends[-1]:.6g} V")
    inside = (times > edges[0]) & (times < edges[-1])
    if np.count_nonzero(inside) < 4 * counts:
        raise WaveformError(f"{np.count_nonzero(inside)} points inside the ramp, expected at least {4 * counts}")
    count = np.minimum(((times[inside] - edges[0]) / period).astype(int), counts - 1)
    fraction = (times[inside] - edges[count]) / period
    chord = ends[count] + fraction * (ends[count + 1] - ends[count])
    return float(np.max(np.abs(vlin[inside] - chord))), float(step)


def report(table, supply_settled, ramp_start, celsius, vdd):
    times = table["time"]
    ends, out = period_means(times, table["i_out"])
    _, dead = period_means(times, table["i_dead"])
    _, supply = period_means(times, table["i_supply"])
    current = settled(out)
    deviation, step = ripple(times, table["vlin"], ramp_start)
    return [
        ("current_na", current * 1e9),
        ("ptat_ratio", current / (DESIGN_CURRENT * (celsius + 273.15) / DESIGN_KELVIN)),
        ("startup_us", max(start_time(ends, out, current) - supply_settled, 0.0) * 1e6),
        ("dead_startup_us", start_time(ends, dead, current) * 1e6),
        ("dead_current_na", settled(dead) * 1e9),
        ("supply_uw", settled(supply) * vdd * 1e6),
        ("ripple_uv", deviation * 1e6),
        ("ripple_steps", deviation / step),
        ("ramp_step_uv", step * 1e6),
    ]


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise WaveformError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise WaveformError(f"{name} = {value} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up, PTAT scale, supply and ramp ripple of law_ref")
    parser.add_argument("table", help="wrdata table (wr_singlescale, wr_vecnames) of i_out, i_dead, i_supply, vlin")
    parser.add_argument("--settled", type=float, required=True, help="time at which the supply ramp ends, s")
    parser.add_argument("--ramp-start", type=float, required=True, help="time at which count 0 of the ramp begins, s")
    args = parser.parse_args(argv)

    def measure():
        table = read_named_table(bench_file(args.table), COLUMNS, min_rows=COUNTS)
        return report(table, args.settled, args.ramp_start, environment("SIGNOFF_TEMP"), environment("SIGNOFF_VDD"))

    return run_post("law_ref", measure)


if __name__ == "__main__":
    sys.exit(main())
