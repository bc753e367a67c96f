"""Synthetic ramps and conversion records with known answers."""

import numpy as np

PERIOD = 1 / 4.096e6
COUNTS = 256


def sinh_ramp(centre=127.5, scale=51.0, amplitude=0.024, offset=0.4, counts=COUNTS):
    k = np.arange(counts, dtype=float)
    return offset + amplitude * np.sinh((k - centre) / scale)


def v_turn_ramp(lag_counts=2.0, x_end=2.5, per_count=200, amplitude=0.024, offset=0.4):
    """A sinh ramp whose argument turns from falling to rising at count 0, through a first-order lag.

    This is the ramp without a pre-roll: predischarge falls at the ramp's rate
    and the load filter keeps the ramp falling after the turn.
    """
    slope = 2 * x_end / (COUNTS - 1)
    t = np.arange(-200 * per_count, COUNTS * per_count + 1) / per_count
    current = np.sinh(-x_end + slope * np.abs(t))
    alpha = 1 - np.exp(-1 / (per_count * lag_counts))
    filtered = np.empty_like(current)
    filtered[0] = current[0]
    for n in range(1, current.size):
        filtered[n] = filtered[n - 1] + alpha * (current[n] - filtered[n - 1])
    at_counts = filtered[200 * per_count :: per_count][:COUNTS]
    return offset + amplitude * at_counts


def ramp_table(samples, start=10e-6, points_per_count=4):
    """(time, value) rows of a waveform that passes through samples at the count starts."""
    counts = np.arange(samples.size, dtype=float)
    fine = np.arange(-4 * points_per_count, (samples.size + 4) * points_per_count) / points_per_count
    values = np.interp(fine, counts, samples)
    return np.column_stack([start + fine * PERIOD, values])


def conversion_record(inputs, codes, flags=None, per_count=2, lead_counts=40, ramp=None, strobes=True, loaded=None):
    """Columns of a whole-converter record: one conversion a input, latched codes given.

    Each conversion holds its ramp in counts 0 to 255 and its reset from count 256;
    the code and flags of a conversion appear from count 258 on, as the logic does,
    with a one-count done strobe in count 259. A conversion that is not loaded
    leaves the outputs as they were, low before the first load.
    """
    ramp = sinh_ramp() if ramp is None else ramp
    flags = flags or [(0, 0)] * len(inputs)
    loaded = loaded or [True] * len(inputs)
    total = lead_counts + 512 * len(inputs) + 400
    t_counts = np.arange(total * per_count) / per_count
    time = t_counts * PERIOD
    columns = {name: np.zeros_like(time) for name in ["ramp", "vin_cmp", "reset_mon", "valid", "underrange", "overrange", "done"]}
    for bit in range(8):
        columns[f"code{bit}"] = np.zeros_like(time)

    columns["ramp"][:] = ramp[0] - 0.05
    for index, (vin, code, (under, over)) in enumerate(zip(inputs, codes, flags)):
        start = lead_counts + 512 * index
        local = t_counts - start
        in_ramp = (local >= 0) & (local < COUNTS - 1)
        columns["ramp"][in_ramp] = np.interp(local[in_ramp], np.arange(COUNTS), ramp)
        top = (local >= COUNTS - 1) & (local < 300)
        columns["ramp"][top] = ramp[-1]
        columns["vin_cmp"][(local >= -200) & (local < 312)] = vin
        columns["reset_mon"][(local >= 256) & (local < 368)] = 1.0
        if not loaded[index]:
            continue
        stored = local >= 258
        if index + 1 < len(inputs):
            stored &= local < 512 + 258
        columns["valid"][stored] = 1.0
        if strobes:
            columns["done"][(local >= 259) & (local < 260)] = 1.0
        columns["underrange"][stored] = float(under)
        columns["overrange"][stored] = float(over)
        for bit in range(8):
            columns[f"code{bit}"][stored] = float((code >> bit) & 1)
    columns["time"] = time
    return columns


def write_power_table(path, powers, reference_power=0.2e-6, lead_counts=40, first=-248):
    """The convert decks' power table for conversion_record's conversions: each
    frame of 512 counts starts `first` counts from its conversion's count 0."""
    lines = ["begin end supply reference"]
    for index, power in enumerate(powers):
        begin = (lead_counts + 512 * index + first) * PERIOD
        lines.append(f"{begin:.10e} {begin + 512 * PERIOD:.10e} {power:.6e} {reference_power:.6e}")
    path.write_text("\n".join(lines) + "\n")


def write_named_table(path, columns):
    names = ["time"] + [name for name in columns if name != "time"]
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def law_ref_record(
    current=47.5e-9,
    dead_current=None,
    start=20e-6,
    dead_start=10e-6,
    ripple=20e-6,
    step=0.67e-3,
    ramp_start=62.5e-6,
    stop=125.5e-6,
    per_count=40,
):
    """Columns of a law_ref bench run with known answers.

    Each current is zero until its start and at its settled value after,
    with a 10% triangle within every count that averages to nothing over
    a count. v_lin rises by one step a count from ramp_start, with a sine of
    the given peak within each count that is zero at the counts' starts.
    """
    dead_current = current if dead_current is None else dead_current
    time = np.arange(int(round(stop / PERIOD * per_count)) + 1) * PERIOD / per_count
    phase = (time / PERIOD) % 1.0
    saw = 0.1 * (np.abs(2 * phase - 1) - 0.5)
    counts = np.clip((time - ramp_start) / PERIOD, 0, None)
    return {
        "time": time,
        "i_out": np.where(time >= start, current * (1 + saw), 0.0),
        "i_dead": np.where(time >= dead_start, dead_current * (1 + saw), 0.0),
        "i_supply": np.full_like(time, 100e-9),
        "vlin": 0.45 + step * counts + ripple * np.sin(2 * np.pi * phase) * (time > ramp_start),
    }
