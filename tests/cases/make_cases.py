"""Writes the committed case tables of tests/cases from tests/cases/synthetic.py."""

from pathlib import Path

import numpy as np

from synthetic import ramp_table, sinh_ramp

HERE = Path(__file__).resolve().parent

if __name__ == "__main__":
    table = ramp_table(sinh_ramp(), start=10e-6, points_per_count=2)
    np.savetxt(HERE / "ramp_sinh.txt", table, fmt="%.10e")
