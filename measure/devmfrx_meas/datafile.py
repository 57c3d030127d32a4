# =============================================================================
# datafile.py: ngspice wrdata tables, read by column name
# =============================================================================

import math
from pathlib import Path

import numpy as np

from .errors import MeasureError

STEP_SPREAD = 1e-6


class Table:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self.data = data

    @property
    def rows(self):
        return self.data.shape[0]

    def column(self, name):
        if name not in self.names:
            raise MeasureError(f"{self.path.name}: column '{name}' is missing")
        return self.data[:, self.names.index(name)]

    def parameter(self, name):
        values = self.column(name)
        first = values[0]
        if np.any(values != first):
            raise MeasureError(
                f"{self.path.name}: parameter column '{name}' is not constant "
                f"({values.min():.6g} to {values.max():.6g})")
        return float(first)

    def time_step(self, name="time"):
        """Step of a uniform scale column, checked against its own spread."""
        return uniform_step(self.column(name), f"{self.path.name}: '{name}'")


def uniform_step(time, label="time"):
    """Mean step of an increasing scale whose steps agree within STEP_SPREAD."""
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError(f"{label} holds fewer than two samples")
    steps = np.diff(time)
    mean = steps.mean()
    if mean <= 0 or np.any(steps <= 0):
        raise MeasureError(f"{label} is not increasing")
    spread = (steps.max() - steps.min()) / mean
    if spread >= STEP_SPREAD:
        raise MeasureError(
            f"{label} step is not uniform "
            f"(relative spread {spread:.3g}, limit {STEP_SPREAD:g})")
    return float(mean)


# ---- parsing ----------------------------------------------------------------

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    lines = [(number, line.split())
             for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path.name}: file is empty")

    header_line, names = lines[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path.name}: line {header_line} is not a header of column names")
    seen = set()
    for name in names:
        if name in seen:
            raise MeasureError(f"{path.name}: column '{name}' appears twice in the header")
        seen.add(name)

    body = lines[1:]
    if not body:
        raise MeasureError(f"{path.name}: no data rows below the header")
    if all(len(fields) == len(names) for _, fields in body):
        try:
            data = np.array([fields for _, fields in body], dtype=float)
        except ValueError:
            data = None
        if data is not None and np.all(np.isfinite(data)):
            return Table(path, names, data)

    # slow path, only to name the offending line
    rows = []
    for number, fields in body:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path.name}: line {number} holds {len(fields)} fields, "
                f"the header names {len(names)}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(
                    f"{path.name}: line {number} holds non-numeric token '{field}'") from None
            if not math.isfinite(value):
                column = names[len(row)]
                raise MeasureError(f"{path.name}: line {number}, column '{column}' holds {field}")
            row.append(value)
        rows.append(row)
    return Table(path, names, np.array(rows, dtype=float))


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
