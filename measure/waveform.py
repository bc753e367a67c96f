"""Readers for the tables that the benches write with ngspice's wrdata."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A bench table that is missing, short or unreadable."""


def read_table(path, columns, min_rows=1):
    """Return the numeric table in path as an array of rows by columns.

    wrdata writes a time column before every vector, so a table of two
    vectors has four columns. Every row must hold exactly `columns` finite
    numbers, and there must be at least `min_rows` rows.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    return _parse_rows(path, path.read_text().splitlines(), columns, min_rows, first=1)


def _parse_rows(path, lines, columns, min_rows, first):
    rows = []
    for number, line in enumerate(lines, start=first):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    return np.array(rows)


def sample_at(times, values, instants):
    """Linear interpolation of a waveform at the given instants, inside its span."""
    times = np.asarray(times, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if np.any(np.diff(times) < 0):
        raise WaveformError("time column is not monotonic")
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise WaveformError(
            f"waveform spans {times[0]:.6g} to {times[-1]:.6g} s, "
            f"samples wanted from {instants.min():.6g} to {instants.max():.6g} s"
        )
    return np.interp(instants, times, values)


def read_named_table(path, names, min_rows=1):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict from each wanted name (and "time") to its column.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise WaveformError(f"{path}: empty table")

    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in ["time", *names] if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")

    data = _parse_rows(path, lines[1:], len(header), min_rows, first=2)
    return {name: data[:, header.index(name.lower())] for name in ["time", *names]}


def bench_file(name):
    """A bench's output file, relative to the run folder that signoff names."""
    path = Path(name)
    return path if path.is_absolute() else Path(os.environ.get("SIGNOFF_DIR", ".")) / path


def run_post(label, measure):
    """Print the (name, value) figures that measure() returns, as the benches' posts do.

    A WaveformError prints no figure at all and gives exit status 1.
    """
    try:
        figures = measure()
    except WaveformError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
