import math
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def _normal(name):
    return name.strip().lower()


def _bare(name):
    name = _normal(name)
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


class Record:
    """Columns of one ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = names
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        wanted = _normal(name)
        for index, present in enumerate(self.names):
            if _normal(present) == wanted:
                return self.data[:, index]

        # A node may be written as clk or as v(clk)
        for index, present in enumerate(self.names):
            if _bare(present) == _bare(name) and not wanted.startswith("i("):
                return self.data[:, index]

        raise RecordError(f"{self.path}: no column {name} (columns: {' '.join(self.names)})")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")

    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise RecordError(f"{path}: empty record")

    names = lines[0].split()
    if len(names) < 2 or _normal(names[0]) != "time":
        raise RecordError(f"{path}: line 1 is not a wrdata header with time first")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numeric: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}: line {number} holds a non-finite value")
        rows.append(values)

    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two data lines")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return Record(path, names, data)
