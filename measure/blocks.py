"""The model's parts, fitted to one corner's block records."""

from measure.ramp import check_ramp, samples_from_waveform
from measure.records import RecordError
from measure.timing import COUNTS
from measure.waveform import read_table
from model.comparator import Comparator
from model.hold import Hold
from model.law import measured_ramp

COMPARATOR_CASES = ("centre", "end", "centre_low", "end_low", "centre_high", "end_high")
HOLD_CASES = ("low", "centre", "high")
DROOP_CASES = ("up", "down")


def ramp_from(table, start):
    """The ramp bench's v(ramp) at each count, with the sinh law fitted to it in counts."""
    data = read_table(table, columns=2, min_rows=COUNTS)
    return measured_ramp(check_ramp(samples_from_waveform(data[:, 0], data[:, 1], start)))


def comparator_from(record):
    """Delay from the input crossing to the output edge at each level and slope of the comparator bench."""
    measured = {}
    for case in COMPARATOR_CASES:
        key = (record[f"level_{case}_v"], record[f"slope_{case}_v_per_s"])
        if key in measured:
            raise RecordError(f"{record.path}: cases repeat level {key[0]} V and slope {key[1]} V/s")
        measured[key] = record[f"delay_{case}_us"] * 1e-6

    levels = sorted({level for level, _ in measured})
    slopes = sorted({slope for _, slope in measured})
    missing = [(level, slope) for level in levels for slope in slopes if (level, slope) not in measured]
    if missing or len(levels) < 2 or len(slopes) < 2:
        raise RecordError(f"{record.path}: delays do not fill a grid of levels and slopes")
    delays = tuple(tuple(measured[(level, slope)] for slope in slopes) for level in levels)
    return Comparator(levels=tuple(levels), slopes=tuple(slopes), delays=delays)


def hold_from(record, droop):
    """Pedestal and kick at the trip against the input, from the hold bench's record, and leakage across the
    open switch, from the hold_droop bench's."""
    pairs = sorted((record[f"input_{case}_v"], record[f"held_error_{case}_mv"] * 1e-3) for case in HOLD_CASES)
    inputs, shifts = zip(*pairs)
    if len(set(inputs)) != len(inputs):
        raise RecordError(f"{record.path}: hold inputs repeat")

    # the part of the droop that follows the voltage across the switch; the
    # rest acts on a still input too and is already in the shift
    (droop_up, across_up), (droop_down, across_down) = [
        (droop[f"droop_{case}_mv"] * 1e-3, droop[f"droop_{case}_across_mv"] * 1e-3) for case in DROOP_CASES
    ]
    windows = droop.all("droop_window_us")
    if len(windows) != len(DROOP_CASES) or max(windows) - min(windows) > 1e-9 or windows[0] <= 0:
        raise RecordError(f"{droop.path}: droop windows {windows} us")
    if abs(across_up - across_down) < 1e-3:
        raise RecordError(f"{droop.path}: both droop runs had the same voltage across the switch")
    leak = (droop_up - droop_down) / ((across_up - across_down) * windows[0] * 1e-6)
    return Hold(inputs=inputs, shifts=shifts, leak=leak)


def noise_from(record):
    total = record["total_uv"] * 1e-6
    if total <= 0:
        raise RecordError(f"{record.path}: total_uv is not positive")
    return total
