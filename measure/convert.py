"""Whole-converter conversions read back from a bench table.

The bench records the comparison ramp, the input as the comparator sees
it, the reset control line and the logic's outputs. Each rising edge of
reset starts count 256 of a conversion, so count 0 began 256 counts
earlier. The crossing count is the count during which the ramp first
reaches the input; the code error is the latched code less that count.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.timing import COUNTS, FRAME_COUNTS, FRAME_FIRST, LOGIC_HIGH, PERIOD, count_start, rising_edges
from measure.waveform import WaveformError, bench_file, read_named_table, run_post, sample_at

RESET_COUNT = 256
READ_COUNT = 320
CODE_BITS = [f"code{bit}" for bit in range(8)]
COLUMNS = ["ramp", "vin_cmp", "reset_mon", "valid", "underrange", "overrange", "done", *CODE_BITS]
POWER_HEADER = ["begin", "end", "supply", "reference"]


@dataclass(frozen=True)
class Conversion:
    vin: float
    crossing: int
    code: int
    valid: bool
    underrange: bool
    overrange: bool
    strobes: int
    start: float = 0.0

    @property
    def in_range(self):
        return 0 <= self.crossing < COUNTS

    @property
    def error(self):
        return self.code - self.crossing


def crossing_count(times, ramp, vin, start, period=PERIOD):
    """Count in which ramp first reaches vin after `start`; -1 if above at count 0, COUNTS if never."""
    window = (times >= start) & (times <= start + COUNTS * period)
    if not np.any(window):
        raise WaveformError(f"no samples in the ramp phase from {start:.6g} s")
    first = sample_at(times, ramp - vin, [start])[0]
    if first >= 0:
        return -1
    above = np.flatnonzero(window & (ramp - vin >= 0))
    if above.size == 0:
        return COUNTS
    index = above[0]
    t0, t1 = times[index - 1], times[index]
    d0, d1 = (ramp - vin)[index - 1], (ramp - vin)[index]
    instant = t0 - d0 * (t1 - t0) / (d1 - d0)
    return int(np.floor((instant - start) / period))


def read_code(table, instant):
    bits = [sample_at(table["time"], table[name], [instant])[0] > LOGIC_HIGH for name in CODE_BITS]
    return sum(1 << position for position, bit in enumerate(bits) if bit)


def conversions(table, period=PERIOD, origin=0.0):
    times = table["time"]
    result = []
    strobes = rising_edges(times, table["done"])
    for reset_edge in rising_edges(times, table["reset_mon"]):
        start = count_start(reset_edge, origin, period) - RESET_COUNT * period
        read = start + READ_COUNT * period
        if start < times[0] or read > times[-1]:
            continue

        def level(name, at=read):
            return bool(sample_at(times, table[name], [at])[0] > LOGIC_HIGH)

        after_ramp = (strobes >= start + RESET_COUNT * period) & (strobes < start + 2 * RESET_COUNT * period)

        vin = float(np.mean(sample_at(times, table["vin_cmp"], start + period * np.arange(COUNTS))))
        result.append(
            Conversion(
                vin=vin,
                crossing=crossing_count(times, table["ramp"], table["vin_cmp"], start, period),
                code=read_code(table, read),
                valid=level("valid"),
                underrange=level("underrange"),
                overrange=level("overrange"),
                strobes=int(np.count_nonzero(after_ramp)),
                start=float(start),
            )
        )
    return result


def report(results, low=0.30, high=0.50):
    """Figures as (name, value) pairs: the worst code error over inputs in the range, and each record."""
    if not results:
        raise WaveformError("no whole conversion in the record")
    figures = []
    judged = [item for item in results if low - 1e-3 <= item.vin <= high + 1e-3]
    if not judged:
        raise WaveformError(f"no conversion with an input from {low} to {high} V")
    for item in results:
        tag = f"{round(item.vin * 1e3):d}mv"
        figures += [
            (f"code_{tag}", item.code),
            (f"crossing_{tag}", item.crossing),
            (f"underrange_{tag}", int(item.underrange)),
            (f"overrange_{tag}", int(item.overrange)),
        ]
    invalid = [item for item in results if not item.valid]
    figures.append(("invalid_conversions", len(invalid)))
    figures.append(("done_missed", sum(1 for item in results if item.strobes != 1)))
    flagged = [item for item in judged if item.underrange or item.overrange]
    figures.append(("flagged_in_range", len(flagged)))
    worst = max(judged, key=lambda item: abs(item.error) if item.in_range and item.valid else np.inf)
    if not (worst.in_range and worst.valid):
        raise WaveformError(
            f"input {worst.vin:.4f} V: crossing count {worst.crossing}, valid {worst.valid}, so no code error is defined"
        )
    figures.append(("code_error", abs(worst.error)))
    return figures


def read_frames(path):
    """The convert decks' power table: frame begin and end, s, supply and reference power, W."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    lines = path.read_text().split("\n")
    if lines[0].split() != POWER_HEADER:
        raise WaveformError(f"{path}: header is not {' '.join(POWER_HEADER)}")
    frames = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(POWER_HEADER) or not all(np.isfinite(values)):
            raise WaveformError(f"{path}, line {number}: unreadable: {line!r}")
        frames.append(tuple(values))
    if not frames:
        raise WaveformError(f"{path}: no frame")
    return frames


def power_report(frames, results, period=PERIOD):
    """The largest whole-frame power over the conversions, with its parts, the mean and each conversion's."""
    if not results:
        raise WaveformError("no whole conversion in the record")
    figures = []
    totals = []
    for item in results:
        begin = item.start + FRAME_FIRST * period
        found = [frame for frame in frames if abs(frame[0] - begin) < 0.5 * period]
        if len(found) != 1:
            raise WaveformError(f"{len(found)} power frames start near {begin:.6g} s, one expected")
        _, end, supply, reference = found[0]
        if abs(end - begin - FRAME_COUNTS * period) > 0.5 * period:
            raise WaveformError(f"the power frame from {begin:.6g} s is not {FRAME_COUNTS} counts long")
        if supply <= 0 or reference < 0:
            raise WaveformError(f"the power frame from {begin:.6g} s has no measured power")
        totals.append((supply + reference, supply, reference, item.vin))
        figures.append((f"power_{round(item.vin * 1e3):d}mv_uw", (supply + reference) * 1e6))
    worst = max(totals)
    figures += [
        ("power_uw", worst[0] * 1e6),
        ("supply_uw", worst[1] * 1e6),
        ("reference_uw", worst[2] * 1e6),
        ("power_worst_input_mv", worst[3] * 1e3),
        ("power_mean_uw", float(np.mean([total[0] for total in totals])) * 1e6),
    ]
    return figures


def first_code_report(results, discarded):
    """Figures of a run from reset with a still input: every valid code against the settled one.

    The settled code is the last conversion's, and the last two must agree.
    The first `discarded` conversions must load nothing and strobe nothing,
    and every later one must load its code with one strobe.
    """
    if len(results) < discarded + 2:
        raise WaveformError(f"{len(results)} whole conversions in the record, at least {discarded + 2} needed")
    figures = []
    for index, item in enumerate(results, start=1):
        figures += [(f"code_{index}", item.code), (f"crossing_{index}", item.crossing), (f"valid_{index}", int(item.valid))]

    last, before = results[-1], results[-2]
    if not (last.valid and before.valid):
        raise WaveformError("the last two conversions are not both valid, so no settled code is defined")
    if last.code != before.code:
        raise WaveformError(f"the last two codes differ ({before.code} and {last.code}), the run has not settled")

    valid = [item for item in results if item.valid]
    first_valid = next(index for index, item in enumerate(results) if item.valid)
    off_plan = [
        item for index, item in enumerate(results)
        if (item.valid, item.strobes) != ((False, 0) if index < discarded else (True, 1))
    ]
    figures += [
        ("settled_code", last.code),
        ("settled_crossing", last.crossing),
        ("discarded_conversions", first_valid),
        ("discard_errors", len(off_plan)),
        ("first_code_error", max(abs(item.code - last.code) for item in valid)),
    ]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="code errors of whole conversions")
    parser.add_argument("table", help="wrdata table with wr_singlescale and wr_vecnames")
    parser.add_argument("--conversions", type=int, required=True, help="whole conversions expected")
    parser.add_argument("--clock-origin", type=float, default=0.0, help="time of a rising clock edge, s")
    parser.add_argument("--discarded", type=int, default=0,
                        help="conversions after reset from which the logic loads no code")
    parser.add_argument("--power", default="power.txt",
                        help="the deck's table of whole-frame power, read unless --first-code")
    parser.add_argument("--first-code", action="store_true",
                        help="a run from reset with a still input: valid codes against the settled code")
    args = parser.parse_args(argv)

    def measure():
        table = read_named_table(bench_file(args.table), COLUMNS, min_rows=COUNTS)
        results = conversions(table, origin=args.clock_origin)
        if len(results) != args.conversions:
            raise WaveformError(f"{len(results)} whole conversions in the record, expected {args.conversions}")
        if args.first_code:
            return first_code_report(results, args.discarded)
        judged = results[args.discarded:]
        return report(judged) + power_report(read_frames(bench_file(args.power)), judged)

    return run_post("convert", measure)


if __name__ == "__main__":
    sys.exit(main())
