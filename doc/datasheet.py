"""Generates the datasheet's plots and results table from a sign-off run.

Writes datasheet_transfer.png, datasheet_steps.png, datasheet_noise.png,
datasheet_sndr.png and datasheet_results.rst into doc/ (`make datasheet`).
Every file is read before any is written, so a missing or garbled input
leaves the committed files as they were.
"""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from measure.model_bench import RAMP_START, REPORTED
from measure.ramp import check_ramp, samples_from_waveform
from measure.records import Record, RecordError
from measure.timing import COUNTS
from measure.waveform import WaveformError, read_table
from model.converter import ideal
from model.law import SinhLaw
from model.sine import FULL_SCALE, frequencies, sweep

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/damask_ramp.toml"
CELL_CONFIG = "signoff/sinh_cell.toml"
GENERATED = ("datasheet_transfer.png", "datasheet_steps.png", "datasheet_noise.png", "datasheet_sndr.png",
             "datasheet_results.rst")
TRANSFER_SPAN = (0.25, 0.55)
NOISE_SPAN = (100.0, 10e6)
SNDR_SPAN = (-30, -1)
# the ramp bench also runs at these temperatures (C) for the reach_temperature
# row, judged at the first corner; the step plot shows that corner's runs
STEP_TEMPERATURES = (0, 70)
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 4.5, 100
CODE_FIGURE = re.compile(r"code_(\d+)mv$")
SOURCES = {
    "model": "model",
    "rules": "drawn cell",
    "logic": "RTL in Icarus Verilog",
    "flow": "routed logic",
}
DRAWN_CHECKS = {
    "drc": "no violation of the kit's rules",
    "lvs": "layout matches the schematic",
    "pex": "extracted netlist with parasitics",
}


class DatasheetError(RuntimeError):
    pass


def need(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path


def run_folder(signoff, bench, corner):
    return signoff / "spec" / bench / corner


# configurations

def load_toml(text, source):
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{source}: {error}") from None


class Configuration:
    """A sign-off configuration as committed: its locked limits and its own rows."""

    def __init__(self, path, show):
        own = load_toml(show(path), path)
        self.limits_path = own.get("include")
        if not self.limits_path:
            raise DatasheetError(f"{path}: includes no limits file")
        limits = load_toml(show(self.limits_path), self.limits_path)
        self.corners = [corner["name"] for corner in limits.get("corner", [])]
        self.vref = {corner["name"]: corner.get("params", {}).get("vref") for corner in limits.get("corner", [])}
        self.limit_rows = limits.get("spec", [])
        self.own_rows = own.get("spec", [])
        self.goals = [goal for goal in limits.get("goal", []) + own.get("goal", []) if "min" in goal or "max" in goal]
        library = own.get("library", {})
        laid_out = {cell["name"] for cell in own.get("cell", []) if cell.get("layout")}
        self.extracted = sorted(set(library.get("cells", [])) if library.get("layout") else laid_out)


# the sign-off run

def git(*arguments, data=None):
    result = subprocess.run(["git", "-C", str(ROOT), *arguments], input=data, capture_output=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.decode(errors='replace').strip()}")
    return result.stdout


def blobs(commit, paths):
    """Contents of paths at the commit, None where the commit has no such file."""
    listing = git("cat-file", "--batch", data="".join(f"{commit}:{path}\n" for path in paths).encode())
    contents, position = {}, 0
    for path in paths:
        end = listing.index(b"\n", position)
        header = listing[position:end].decode()
        position = end + 1
        if header.endswith(" missing"):
            contents[path] = None
            continue
        size = int(header.split()[2])
        contents[path] = listing[position:position + size]
        position += size + 1
    return contents


def read_report(folder):
    path = need(folder / "report.json")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("name", "verdict", "checks", "inputs", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if report.get("early"):
        raise DatasheetError(f"{path}: an early run, before routing")
    if report["verdict"] == "PARTIAL" or report.get("not_run"):
        raise DatasheetError(f"{path}: a partial run, {', '.join(report.get('not_run') or ['some checks'])} not run")
    return report


def check_commit(commit, reports):
    """Every project file that the runs read equals its copy in the commit."""
    paths = sorted({path for _, report in reports for path in report["inputs"] if not path.startswith("build/")})
    contents = blobs(commit, paths)
    differ = []
    for folder, report in reports:
        for path, digest in report["inputs"].items():
            if path.startswith("build/"):
                continue
            if contents[path] is None:
                differ.append(f"{path} (not in the commit)")
            elif hashlib.sha256(contents[path]).hexdigest() != digest:
                differ.append(path)
    if differ:
        shown = ", ".join(sorted(set(differ))[:8]) + (" and more" if len(set(differ)) > 8 else "")
        raise DatasheetError(f"the sign-off runs read files that differ from commit {commit[:7]}: {shown}; "
                             "run the sign-off on a committed tree, or name its commit with --commit")


def read_values(folder):
    path = need(folder / "spec" / "values.csv")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where, value and unit columns")
        for line, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{line}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: value {entry['value']} is not finite")
            corner, _, detail = entry["where"].partition(",")
            values.setdefault(entry["row"], []).append((corner.strip(), detail.strip(), value))
    return values


# bench outputs

def check_judged(values, configuration, bench, corner):
    """A run whose figures the sign-off voided (a failed simulation or post) is never drawn."""
    rows = [row["name"] for row in configuration.limit_rows + configuration.own_rows
            if row["figure"].split(".")[0] == bench]
    if not any(entry[0] == corner for row in rows for entry in values.get(row, [])):
        raise DatasheetError(f"the sign-off has no figure of the {bench} bench at {corner}, so that run failed or "
                             "did not run; see its folder under spec/")


def read_model(signoff, corner):
    path = need(run_folder(signoff, "model", corner) / "model.json")
    try:
        data = json.loads(path.read_text())
        law = SinhLaw(**{key: float(data["law"][key]) for key in ("offset", "amplitude", "centre", "scale")})
        levels = np.array(data["levels_v"], dtype=float)
        points = [(float(point["frequency"]), float(point["dbfs"]), float(point["sndr_db"])) for point in data["sndr"]]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: {error!r}") from None
    if levels.shape != (COUNTS + 1,) or not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise DatasheetError(f"{path}: levels_v is not {COUNTS + 1} rising levels")
    if not points or not all(math.isfinite(value) for point in points for value in point):
        raise DatasheetError(f"{path}: no SNDR points, or one that is not finite")
    # the model sweeps sine centres and noise seeds at each frequency and
    # amplitude; the plot takes the least of them, as the sndr rows do
    least = {}
    for frequency, dbfs, sndr in points:
        least[(frequency, dbfs)] = min(sndr, least.get((frequency, dbfs), math.inf))
    return law, levels, [(frequency, dbfs, sndr) for (frequency, dbfs), sndr in sorted(least.items())]


def read_ramp(signoff, corner):
    path = need(run_folder(signoff, "ramp", corner) / "ramp.txt")
    try:
        data = read_table(path, columns=2, min_rows=COUNTS)
        return check_ramp(samples_from_waveform(data[:, 0], data[:, 1], RAMP_START))
    except WaveformError as error:
        raise DatasheetError(str(error)) from None


def read_spectrum(path):
    """frequency and onoise_spectrum from ngspice's print of the .noise run's spectrum plot."""
    text = need(path).read_text(errors="replace")
    columns, header = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["Index"]:
            header = fields
        elif header and fields and fields[0].isdigit():
            if len(fields) != len(header):
                raise DatasheetError(f"{path}: a row of {len(fields)} fields under {len(header)} names")
            for name, field in zip(header[1:], fields[1:]):
                columns.setdefault(name, {})[int(fields[0])] = float(field)
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        if re.search(r"^\s*onoise_total\s*=", text, re.M):
            raise DatasheetError(f"{path}: holds only the integrated totals of the .noise run (onoise_total and "
                                 "each device's share), no onoise_spectrum against frequency")
        raise DatasheetError(f"{path}: no frequency and onoise_spectrum columns")
    indices = sorted(columns["frequency"])
    if indices != list(range(len(indices))) or sorted(columns["onoise_spectrum"]) != indices:
        raise DatasheetError(f"{path}: frequency and onoise_spectrum rows do not match")
    frequency = np.array([columns["frequency"][index] for index in indices])
    density = np.array([columns["onoise_spectrum"][index] for index in indices])
    if not np.all(np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: spectrum is not finite, or its frequencies do not rise")
    if frequency[0] > NOISE_SPAN[0] * 1.001 or frequency[-1] < NOISE_SPAN[1] * 0.999:
        raise DatasheetError(f"{path}: spectrum spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return frequency, density


def read_noise(signoff, corner):
    """The noise bench's spectrum, which it prints already referred to the comparator's input."""
    return read_spectrum(run_folder(signoff, "noise", corner) / "noise_plot.txt")


def read_codes(signoff, bench, corner):
    """Latched code at each input that a whole-converter run printed, or None where the bench did not run there."""
    folder = run_folder(signoff, bench, corner)
    if not folder.is_dir():
        return None
    try:
        record = Record(need(folder / "post.log"))
        codes = {int(match[1]) * 1e-3: record[name] for name in record.values if (match := CODE_FIGURE.match(name))}
    except RecordError as error:
        raise DatasheetError(str(error)) from None
    if any(not code.is_integer() or not 0 <= code < COUNTS for code in codes.values()):
        raise DatasheetError(f"{folder / 'post.log'}: a code that is not a whole number from 0 to {COUNTS - 1}")
    codes = {value: int(code) for value, code in codes.items()}
    if not codes:
        raise DatasheetError(f"{folder / 'post.log'}: no code_XXXmv figure")
    return codes


# plots

def figure():
    fig = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    FigureCanvasAgg(fig)
    axes = fig.subplots()
    axes.grid(True, which="both", color="0.88", linewidth=0.6)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})


def colours(corners):
    return dict(zip(corners, ["black", "tab:blue", "tab:red", "tab:green"]))


def plot_transfer(path, corners, levels, codes):
    fig, axes = figure()
    colour = colours(corners)
    low, high = TRANSFER_SPAN
    for corner in corners:
        edges = np.concatenate([[min(low, levels[corner][1]) - 0.01], levels[corner][1:COUNTS],
                                [max(high, levels[corner][COUNTS - 1]) + 0.01]])
        axes.stairs(np.arange(COUNTS), edges, baseline=None, color=colour[corner], linewidth=1.0,
                    label=f"{corner}, model")
    for (bench, corner), found in codes.items():
        inputs = sorted(found)
        axes.plot(inputs, [found[value] for value in inputs], "o" if bench == "convert_tt" else "s",
                  markersize=5, markerfacecolor="none", color=colour[corner], label=f"{corner}, {bench}")
    axes.set_xlim(low, high)
    axes.set_ylim(-4, COUNTS + 3)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("code")
    axes.legend(loc="upper left", fontsize=8)
    save(fig, path)


def plot_steps(path, corners, ramps, temperature_ramps):
    fig, axes = figure()
    colour = colours(corners)
    for corner in corners:
        steps = np.diff(ramps[corner]) * 1e3
        axes.plot(np.arange(steps.size), steps, color=colour[corner], linewidth=1.0, label=corner)
    # the first corner again at the ends of the temperature range, from the
    # reach_temperature row's runs of the ramp bench
    for (temp, ramp), style in zip(temperature_ramps.items(), ("--", ":")):
        steps = np.diff(ramp) * 1e3
        axes.plot(np.arange(steps.size), steps, color=colour[corners[0]], linestyle=style, linewidth=1.0,
                  label=f"{corners[0]}, {temp:g} C")
    axes.set_xlim(0, COUNTS - 1)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("code")
    axes.set_ylabel("step (mV)")
    axes.legend(loc="upper center", fontsize=8)
    save(fig, path)


def plot_noise(path, corners, spectra):
    fig, axes = figure()
    colour = colours(corners)
    for corner in corners:
        frequency, density = spectra[corner]
        axes.loglog(frequency, density * 1e9, color=colour[corner], linewidth=1.0, label=corner)
    axes.set_xlim(*NOISE_SPAN)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/√Hz)")
    axes.legend(loc="upper right", fontsize=8)
    save(fig, path)


def least_per_amplitude(points):
    least = {}
    for _, dbfs, sndr in points:
        least[dbfs] = min(sndr, least.get(dbfs, math.inf))
    amplitudes = sorted(least)
    return np.array(amplitudes), np.array([least[dbfs] for dbfs in amplitudes])


def uniform_quantiser(reference):
    """An ideal 8-bit quantiser of equal steps over the input range, as a sinh law too gentle to bend."""
    scale = 1e4
    step = 2 * FULL_SCALE / COUNTS
    return ideal(SinhLaw(offset=reference, amplitude=step * scale, centre=COUNTS / 2, scale=scale))


def check_sweep(corners, sweeps):
    wanted = set(frequencies())
    for corner in corners:
        points = sweeps[corner]
        found = {frequency for frequency, _, _ in points}
        if not all(any(math.isclose(frequency, each, rel_tol=1e-9) for each in wanted) for frequency in found) \
                or len(found) != len(wanted):
            raise DatasheetError(f"{corner}: the model's SNDR frequencies {sorted(found)} are not the sweep's {sorted(wanted)}")
        amplitudes = sorted({dbfs for _, dbfs, _ in points})
        if amplitudes[0] > SNDR_SPAN[0] or amplitudes[-1] < SNDR_SPAN[1]:
            raise DatasheetError(f"{corner}: the model's SNDR runs from {amplitudes[0]} to {amplitudes[-1]} dBFS")
        if len(points) != len(found) * len(amplitudes):
            raise DatasheetError(f"{corner}: the model's SNDR lacks a frequency at some amplitude")


def plot_sndr(path, corners, sweeps, reference, limits):
    amplitudes = sorted({dbfs for _, dbfs, _ in sweeps[corners[0]]})
    uniform = [(point.frequency, point.dbfs, point.sndr_db)
               for point in sweep(uniform_quantiser(reference), reference, amplitudes=amplitudes)]
    fig, axes = figure()
    colour = colours(corners)
    for corner in corners:
        axes.plot(*least_per_amplitude(sweeps[corner]), "o-", color=colour[corner], markersize=3, linewidth=1.0,
                  label=f"{corner}, model")
    axes.plot(*least_per_amplitude(uniform), "--", color="0.45", linewidth=1.0, label="ideal uniform 8 bits")
    for name, value in limits:
        axes.axhline(value, color="0.6", linewidth=0.8, linestyle=":")
        axes.annotate(name, (SNDR_SPAN[1], value), textcoords="offset points", xytext=(0, 2), fontsize=7,
                      color="0.4", horizontalalignment="right")
    axes.set_xlim(SNDR_SPAN[0] - 1, SNDR_SPAN[1] + 1)
    axes.set_xlabel("amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(loc="upper left", fontsize=8)
    save(fig, path)


# results table

def plain(text):
    return re.sub(r"([*`|\\])", r"\\\1", text)


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        return f"{value:.3e}"
    return text.replace("-", "−")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"within ±{number(high)}{unit}" if low == -high else f"{number(low)} to {number(high)}{unit}"
    elif low is not None:
        text = f"at least {number(low)}{unit}"
    else:
        text = f"at most {number(high)}{unit}"
    if row.get("samples"):
        statistic = row.get("statistic", "every one")
        text += f", {'3σ' if statistic == '3sigma' else statistic} of {row['samples']} samples"
    return text + (" (stretch)" if row.get("stretch") else "")


def cell_text(found):
    numbers = [value for _, _, value in found]
    if not numbers:
        return ""
    if len(numbers) == 1:
        return number(numbers[0])
    return f"{number(min(numbers))} to {number(max(numbers))}"


def bench_of(figure):
    """The bench named in a row's figure, as the table gives it, and the bench whose deck printed it: the
    model bench prints the figures of the decks it reports as DECK_FIGURE, from the transistors."""
    bench, _, name = figure.partition(".")
    if bench == "model":
        for deck in sorted(REPORTED, key=len, reverse=True):
            if name.startswith(f"{deck}_"):
                return f"model ({deck} deck)", deck
    return bench, bench


def source(bench, configuration):
    if bench in SOURCES:
        return SOURCES[bench]
    if "sinh_cell" in configuration.extracted:
        return "schematic blocks, extracted sinh cell"
    return "schematic blocks"


def spec_items(report, path):
    check = report["checks"].get("spec")
    if check is None:
        raise DatasheetError(f"{path}: no spec check")
    items = {item["name"]: item for item in check.get("items", [])}
    stretch = {}
    for note in check.get("notes", []):
        match = re.match(r"stretch row (\S+), (.+?): ", note)
        if match:
            stretch[match[1]] = match[2]
    return items, stretch


def status_of(row, items, stretch, found, path):
    if row.get("stretch"):
        if row["name"] not in stretch:
            raise DatasheetError(f"{path}: no note on the stretch row {row['name']}")
        word = stretch[row["name"]].replace(" on the schematic", "")
        return {"met": "met", "missed": "unmet", "not measured": "not measured"}.get(word, word) + " (stretch)"
    item = items.get(row["name"])
    if item is None:
        raise DatasheetError(f"{path}: the spec check did not judge the row {row['name']}")
    if item["status"] == "pass":
        return "met"
    word = "unmet" if found else "not measured"
    return f"{word}, open" if "pending" in item else word


class Table:
    def __init__(self, corners):
        self.corners = corners
        self.lines = []
        self.pending = []

    def add(self, name, about, limit, found, bench, origin, status, pending=None):
        # a row run at other temperatures or supplies of a corner (where reads
        # "tt temp=0") shows those values in its corner's cell
        found = [(where.split(" ")[0], detail, value) if where.split(" ")[0] in self.corners else (where, detail, value)
                 for where, detail, value in found]
        by_corner = {corner: [entry for entry in found if entry[0] == corner] for corner in self.corners}
        strays = [entry for entry in found if entry[0] not in self.corners]
        if strays:
            raise DatasheetError(f"row {name}: values at {strays[0][0]}, which is no corner of the run")
        cells = [f"``{name}``" + (f", {plain(about)}" if about else ""), limit,
                 *[cell_text(by_corner[corner]) for corner in self.corners], bench, origin, status]
        self.lines.append(cells)
        if pending:
            self.pending.append((name, pending))

    def rst(self):
        widths = [26, 13, 9, 9, 9, 10, 12, 12]
        header = ["Row", "Limit", *self.corners, "Bench", "Source", "Status"]
        out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
        for cells in [header, *self.lines]:
            out.append(f"   * - {cells[0]}")
            out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
        return out


def add_rows(table, configuration, report, values, path, bench_suffix=""):
    items, stretch = spec_items(report, path)
    for row in configuration.limit_rows + configuration.own_rows:
        bench, deck = bench_of(row["figure"])
        item = items.get(row["name"], {})
        found = values.get(row["name"], [])
        table.add(row["name"], row.get("about", ""), limit_text(row), found, bench + bench_suffix,
                  source(deck, configuration), status_of(row, items, stretch, found, path), item.get("pending"))


def add_goals(table, configuration, report, path):
    check = report["checks"].get("goals")
    for goal in configuration.goals:
        name = goal["figure"]
        items = {item["name"]: item for item in (check or {}).get("items", []) if item["name"].split("/")[0] == name}
        if not items:
            raise DatasheetError(f"{path}: the goals check did not judge {name}")
        value = report["figures"].get(name)
        found = [(table.corners[0], "", float(value))] if isinstance(value, (int, float)) else []
        passed = all(item["status"] == "pass" for item in items.values())
        pending = next((item["pending"] for item in items.values() if "pending" in item), None)
        status = "met" if passed else ("unmet" if found else "not measured") + (", open" if pending else "")
        terms = re.findall(r"spec\.(\w+)", goal.get("value", ""))
        rows = {row["name"]: row for row in configuration.limit_rows + configuration.own_rows}
        if not terms or any(term not in rows for term in terms):
            raise DatasheetError(f"{configuration.limits_path}: the goal {name} is no sum of rows")
        benches = " and ".join(dict.fromkeys(bench_of(rows[term]["figure"])[0] for term in terms))
        origins = " and ".join(dict.fromkeys(source(bench_of(rows[term]["figure"])[1], configuration) for term in terms))
        unit = "uW" if name.endswith("_uw") else ""
        table.add(name, " plus ".join(terms), limit_text(goal | {"unit": unit}), found, benches, origins, status,
                  pending)


def drawn_rst(report, path):
    out = [".. list-table::", "   :header-rows: 1", "   :widths: 15 30 40 15", "",
           "   * - Check", "     - Requirement", "     - Result", "     - Status"]
    for check, requirement in DRAWN_CHECKS.items():
        result = report["checks"].get(check)
        if result is None:
            raise DatasheetError(f"{path}: no {check} check")
        texts = plain("; ".join(item["text"] for item in result.get("items", []) if item.get("text")))
        status = {"pass": "met", "open": "unmet, open", "n/a": "not applicable"}.get(result["status"], "unmet")
        out += [f"   * - {check}", f"     - {requirement}", f"     - {texts or '(no item)'}", f"     - {status}"]
    return out


def results_rst(commit, signoff, cell_signoff, report, cell_report, main, cell, values, cell_values, laws):
    table = Table(main.corners)
    add_rows(table, main, report, values, signoff / "report.json")
    add_goals(table, main, report, signoff / "report.json")
    add_rows(table, cell, cell_report, cell_values, cell_signoff / "report.json", " (cell)")

    out = [
        f".. generated by doc/datasheet.py from {signoff.relative_to(ROOT) if signoff.is_relative_to(ROOT) else signoff}"
        f" and {cell_signoff.relative_to(ROOT) if cell_signoff.is_relative_to(ROOT) else cell_signoff};"
        " make datasheet writes it again",
        "",
        f"Every figure below comes from the sign-off run on commit {commit[:7]}. ``signoff run {CONFIG}``"
        f" ended SIGNOFF {report['verdict']} and ``signoff run {CELL_CONFIG}`` ended SIGNOFF"
        f" {cell_report['verdict']}. Every project file that either run read equals the commit's own.",
        "Where a bench prints several values at a corner (each end of the ramp, each step size, the 3σ bounds"
        " about the mean of the mismatch samples), the least and the greatest are given. An empty corner is one"
        " at which the row does not run or gave no figure, as its status says.",
        "",
        *table.rst(),
        "",
    ]
    if table.pending:
        out += ["Rows marked open are listed as pending in the sign-off, with these reasons:", ""]
        out += [f"* ``{name}``: {plain(reason)}" for name, reason in table.pending]
        out.append("")
    out += ["The sinh cell's own run also checked the drawn cell itself:", "",
            *drawn_rst(cell_report, cell_signoff / "report.json"), ""]

    out += [
        "The model bench fitted these laws, v(k) = V0 + A·sinh((k − k0)/ks) with k the count, to each"
        " corner's ramp in the same run. A code c is read back as v(c + 0.5).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - V0 (V)",
        "     - A (mV)",
        "     - k0 (counts)",
        "     - ks (counts)",
    ]
    for corner in main.corners:
        law = laws[corner]
        out += [f"   * - {corner}", f"     - {law.offset:.4f}", f"     - {law.amplitude * 1e3:.3f}",
                f"     - {law.centre:.2f}", f"     - {law.scale:.2f}"]
    return "\n".join(out) + "\n"


# main

def gather(args):
    """Read every input; return the outputs to write, or raise with every problem found."""
    problems = []

    def attempt(action, *arguments):
        try:
            return action(*arguments)
        except (DatasheetError, OSError) as error:
            problems.append(str(error))
            return None

    commit = attempt(lambda: git("rev-parse", "--verify", f"{args.commit}^{{commit}}").decode().strip())
    report = attempt(read_report, args.signoff)
    cell_report = attempt(read_report, args.cell_signoff)

    def show(path):
        text = blobs(commit, [path])[path]
        if text is None:
            raise DatasheetError(f"{path}: not in commit {commit[:7]}")
        return text.decode()

    main = attempt(Configuration, CONFIG, show) if commit else None
    cell = attempt(Configuration, CELL_CONFIG, show) if commit else None
    if commit and report and cell_report:
        attempt(check_commit, commit, [(args.signoff, report), (args.cell_signoff, cell_report)])
    values = attempt(read_values, args.signoff)
    cell_values = attempt(read_values, args.cell_signoff)
    if main is None:
        raise DatasheetError("\n".join(problems))

    corners = main.corners
    models = {corner: attempt(read_model, args.signoff, corner) for corner in corners}
    ramps = {corner: attempt(read_ramp, args.signoff, corner) for corner in corners}
    temperature_ramps = {temp: attempt(read_ramp, args.signoff, f"{corners[0]}_temp_{temp:g}")
                         for temp in STEP_TEMPERATURES}
    spectra = {corner: attempt(read_noise, args.signoff, corner) for corner in corners}
    codes = {}
    for bench, bench_corners in (("convert_tt", corners[:1]), ("convert", corners)):
        for corner in bench_corners:
            found = attempt(read_codes, args.signoff, bench, corner)
            if found:
                codes[(bench, corner)] = found
    if values:
        for bench, corner in [(bench, corner) for bench in ("model", "ramp", "noise") for corner in corners] + list(codes):
            attempt(check_judged, values, main, bench, corner)
    if not codes and not problems:
        print("datasheet: no whole-converter run in the sign-off folder, so the transfer plot has no transistor codes",
              file=sys.stderr)
    references = set(main.vref.values())
    if len(references) != 1 or None in references:
        problems.append(f"{main.limits_path}: the corners do not share one vref")
    if all(models.values()):
        attempt(check_sweep, corners, {corner: models[corner][2] for corner in corners})
    if problems:
        raise DatasheetError("\n".join(problems))

    sndr_rows = [row for row in main.limit_rows if row["figure"] == "model.sndr_db" and "min" in row]
    return {
        "commit": commit, "report": report, "cell_report": cell_report, "main": main, "cell": cell,
        "values": values, "cell_values": cell_values, "corners": corners,
        "levels": {corner: models[corner][1] for corner in corners},
        "laws": {corner: models[corner][0] for corner in corners},
        "sweeps": {corner: models[corner][2] for corner in corners},
        "ramps": ramps, "temperature_ramps": temperature_ramps, "spectra": spectra, "codes": codes, "reference": references.pop(),
        "sndr_limits": [(f"{row['min']:g} dB" + (" stretch" if row.get("stretch") else ""), row["min"]) for row in sndr_rows],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots and results table, from a sign-off run")
    parser.add_argument("signoff", nargs="?", type=Path, default=ROOT / "build/signoff/damask_ramp",
                        help="folder of signoff run on the converter's configuration")
    parser.add_argument("--cell-signoff", type=Path, default=ROOT / "build/signoff/sinh_cell",
                        help="folder of signoff run on the sinh cell's configuration")
    parser.add_argument("--commit", default="HEAD", help="commit that both runs ran on")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the plots and the table")
    args = parser.parse_args(argv)
    args.signoff, args.cell_signoff = args.signoff.resolve(), args.cell_signoff.resolve()

    try:
        found = gather(args)
        results = results_rst(found["commit"], args.signoff, args.cell_signoff, found["report"], found["cell_report"],
                              found["main"], found["cell"], found["values"], found["cell_values"], found["laws"])
    except DatasheetError as error:
        print(f"datasheet: nothing written\n{error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    corners = found["corners"]
    plot_transfer(args.out / GENERATED[0], corners, found["levels"], found["codes"])
    plot_steps(args.out / GENERATED[1], corners, found["ramps"], found["temperature_ramps"])
    plot_noise(args.out / GENERATED[2], corners, found["spectra"])
    plot_sndr(args.out / GENERATED[3], corners, found["sweeps"], found["reference"], found["sndr_limits"])
    (args.out / GENERATED[4]).write_text(results)
    for name in GENERATED:
        print(f"datasheet: wrote {args.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
