"""Figures that a block run printed, as name = value lines of its log."""

import math
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RecordError(ValueError):
    """A block record that is missing, short or garbled."""


class Record:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise RecordError(f"{self.path}: no such record")
        self.values = {}
        for line in self.path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                self.values.setdefault(match[1], []).append(match[2])

    def all(self, name):
        if name not in self.values:
            raise RecordError(f"{self.path}: no figure {name}")
        numbers = []
        for text in self.values[name]:
            try:
                number = float(text)
            except ValueError:
                raise RecordError(f"{self.path}: {name} = {text} is not a number") from None
            if not math.isfinite(number):
                raise RecordError(f"{self.path}: {name} = {text} is not finite")
            numbers.append(number)
        return numbers

    def __getitem__(self, name):
        numbers = self.all(name)
        if len(numbers) != 1:
            raise RecordError(f"{self.path}: {name} printed {len(numbers)} times, expected once")
        return numbers[0]
