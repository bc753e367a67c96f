"""The model bench: block runs at one corner, the fitted model, its SNDR and its agreement with the transistors.

It runs as a command bench, so every deck is written here around the
corner's header and netlist. The five block decks are independent, so they
run at once, each ngspice on one thread. The agreement runs need the model
fitted from all five and follow them, one run for each level's pair of
inputs, also at once.
"""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from benches import make_convert_decks
from measure import agreement, blocks
from measure.convert import COLUMNS
from measure.records import Record, RecordError
from measure.waveform import WaveformError, read_named_table
from model import comparator as comparator_model
from model.converter import Converter
from model.sine import CENTRE_OFFSETS, SEEDS, sweep, worst

ROOT = Path(__file__).resolve().parents[1]
RAMP_START = 437.5e-6
LEVEL_INPUTS = (0.30, None, 0.50)
MOVE = 0.02
SETTLING_INPUT = 0.4
SETTLING = make_convert_decks.DISCARDED
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|unable to open|undefined parameter",
    re.IGNORECASE,
)


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the model bench runs under signoff")
    return value


def subcircuits(netlist):
    return {match[1].lower() for match in re.finditer(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)}


def command_deck(text, header, netlist):
    """A bench deck around the corner's header and netlist, in place of the deck's own models and cells."""
    lines = text.splitlines()
    listed = subcircuits(netlist)
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include:
            path = include[1].replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))
            if "sg13g2_stdcell" in path or Path(path).stem.lower() in listed:
                continue
            line = f".include {(ROOT / path) if not Path(path).is_absolute() else path}"
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, text, folder):
    """Run one deck in its own folder; any ngspice error or a non-zero exit ends the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(command_deck(text, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")))
    log = folder / "run.log"
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text(errors="replace").splitlines() if NGSPICE_ERROR.search(line)]
    if status or errors:
        raise BenchError(f"{name}: ngspice exited with {status}; {errors[0] if errors else 'see ' + str(log)}")
    return log


BLOCKS = ("ramp", "comparator", "hold", "hold_droop", "noise")
# sign-off runs no bench of its own for these decks: the model bench runs them
# at every corner for its fit, and prints their figures for the rows that
# judge them, each under the deck's name
REPORTED = ("hold", "hold_droop", "comparator")


def block_runs(run):
    """The block decks side by side, each in its own folder; an error in any ends the bench once all have stopped."""
    with ThreadPoolExecutor(max_workers=len(BLOCKS)) as pool:
        futures = {name: pool.submit(simulate, name, (ROOT / "benches" / f"{name}.sp").read_text(), run / name)
                   for name in BLOCKS}
        return {name: future.result() for name, future in futures.items()}


def deck_figures(logs):
    """Every value of every figure that the reported decks printed, named DECK_FIGURE."""
    lines = []
    for deck in REPORTED:
        record = Record(logs[deck])
        for figure in record.values:
            lines += [(f"{deck}_{figure}", value) for value in record.all(figure)]
    return lines


def fit(run, logs):
    ramp = blocks.ramp_from(run / "ramp" / "ramp.txt", RAMP_START)
    return Converter(
        law=ramp.law,
        ramp=ramp,
        comparator=blocks.comparator_from(Record(logs["comparator"])),
        hold=blocks.hold_from(Record(logs["hold"]), Record(logs["hold_droop"])),
        noise=blocks.noise_from(Record(logs["noise"])),
    )


def level_counts(converter, levels):
    """Levels at the ends of the input range and at the finest step."""
    return [
        int(np.argmin(np.abs(levels - wanted))) if wanted is not None else int(round(converter.law.centre))
        for wanted in LEVEL_INPUTS
    ]


def level_trips(folder, items):
    """Whole conversions of one level's placed inputs, after settling conversions at the reference that are not judged."""
    deck = make_convert_decks.deck(
        "model agreement: whole converter on inputs one local step either side of a model level",
        "the first conversions settle the converter and are not judged; each later input moves on once the hold has opened",
        [SETTLING_INPUT] * SETTLING + [item.level for item in items],
        [0.0] * SETTLING + [item.move for item in items],
        probes=["cmp"],
    )
    simulate(f"agreement {folder.name}", deck, folder)
    table = read_named_table(folder / "convert.txt", ["cmp", *COLUMNS], min_rows=256)
    found = agreement.trips(table, 0.5 * float(environment("SIGNOFF_VDD")))
    if len(found) != len(items) + SETTLING:
        raise WaveformError(f"{len(found)} whole conversions in the agreement run {folder.name}, expected {len(items) + SETTLING}")
    return found[SETTLING:]


def transistor_trips(run, converter, placed):
    """The placed inputs' conversions, one run for each level's pair, side by side, in the order placed.

    Each run settles on its own, so a level's pair never follows another level's inputs."""
    groups = {}
    for index, item in enumerate(placed):
        groups.setdefault(item.count, []).append(index)
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        futures = {count: pool.submit(level_trips, run / "agreement" / f"level_{count}", [placed[i] for i in indices])
                   for count, indices in groups.items()}
        found = [None] * len(placed)
        for count, indices in groups.items():
            for index, trip in zip(indices, futures[count].result()):
                found[index] = trip
    return found


def model_position(converter, item):
    signal = agreement.step_input(item, make_convert_decks.MOVE_BEFORE)
    return float(converter.position(converter.held_at_trip(signal, 1))[0])


def figures(converter, placed, found):
    constant = replace(
        converter,
        comparator=comparator_model.constant(float(converter.comparator.delay(0.4, converter.comparator.slopes[0]))),
    )
    lines, errors, constant_errors, same_side = [], [], [], []
    for item, trip in zip(placed, found):
        tag = f"{item.count}_{'below' if item.side < 0 else 'above'}"
        error = trip.position - model_position(converter, item)
        errors.append(error)
        constant_errors.append(trip.position - model_position(constant, item))
        if not agreement.opposite_sides(item, trip.code):
            where = "below" if item.side < 0 else "above"
            same_side.append(f"level {item.count}: the input {where} it ({item.level:.5f} V) latched code {trip.code}")
        lines += [(f"input_{tag}_v", item.level), (f"code_{tag}", trip.code), (f"edge_{tag}_count", trip.position),
                  (f"level_error_{tag}_steps", error)]
    lines.append(("far_side_levels", len({line.split(":")[0] for line in same_side})))
    lines.append(("level_error_steps", float(np.max(np.abs(errors)))))
    lines.append(("level_error_constant_delay_steps", float(np.max(np.abs(constant_errors)))))
    return lines, same_side


def main():
    run = Path(environment("SIGNOFF_DIR"))
    reference = float(environment("SIGNOFF_VREF"))
    try:
        logs = block_runs(run)
        reported = deck_figures(logs)
        converter = fit(run, logs)
        law, comparator, hold = converter.law, converter.comparator, converter.hold
        printed = [
            ("law_centre_count", law.centre),
            ("law_scale_counts", law.scale),
            ("centre_step_mv", float(law.slope(law.centre)) * 1e3),
            ("delay_centre_us", float(comparator.delay(0.4, comparator.slopes[0])) * 1e6),
            ("hold_shift_centre_mv", float(hold.shift(0.4)) * 1e3),
            ("hold_leak_per_ms", hold.leak * 1e-3),
            ("noise_uv", converter.noise * 1e6),
        ]

        points = sweep(converter, reference, centre_offsets=CENTRE_OFFSETS, seeds=SEEDS)
        for frequency in sorted({point.frequency for point in points}):
            least = worst([point for point in points if point.frequency == frequency])
            printed.append((f"sndr_{round(frequency):d}hz_db", least.sndr_db))
        least = worst(points)
        printed += [("sndr_worst_dbfs", least.dbfs), ("sndr_worst_centre_mv", least.centre_offset * 1e3),
                    ("sndr_worst_seed", least.seed), ("sndr_db", least.sndr_db)]

        levels = converter.levels()
        placed = agreement.placements(levels, level_counts(converter, levels), MOVE)
        found = transistor_trips(run, converter, placed)
        agreed, same_side = figures(converter, placed, found)
        printed += agreed
    except (BenchError, RecordError, WaveformError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in reported + printed:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    (run / "model.json").write_text(json.dumps({
        "law": asdict(law),
        "levels_v": [float(level) for level in levels],
        "sndr": [asdict(point) for point in points],
        "figures": dict(printed),
    }, indent=1))

    for line in same_side:
        print(f"model: {line}, on the level's far side", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
