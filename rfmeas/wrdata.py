import math
from pathlib import Path

import numpy as np

from rfmeas.errors import MeasurementError


class Vectors(dict):
    """Vectors of one wrdata file, keyed by ngspice vector name."""

    def __init__(self, columns, path):
        super().__init__(columns)
        self.path = Path(path)


def _header_names(path, line):
    names = line.split()
    if not names:
        raise MeasurementError(f"{path}: header line is blank")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasurementError(
            f"{path}: no vector names in the first line (write it with set wr_vecnames)"
        )
    return names


def _group_columns(path, names):
    # a complex vector is written as two columns (re, im) under the same name
    groups = []
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            groups.append((name, index, index + 1))
            index += 2
        else:
            groups.append((name, index, None))
            index += 1

    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise MeasurementError(
                f"{path}: vector '{name}' appears more than once "
                "(write it with set wr_singlescale and each vector once)"
            )
        seen.add(name)
    return groups


def read_wrdata(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")

    names = _header_names(path, lines[0])
    groups = _group_columns(path, names)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} columns, expected {len(names)}"
            )
        row = []
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(
                    f"{path}: line {number} has a non-numeric value '{field}'"
                ) from None
            if not math.isfinite(value):
                raise MeasurementError(
                    f"{path}: line {number} has {field} in vector '{names[column]}'"
                )
            row.append(value)
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    table = np.array(rows)
    columns = {}
    for name, real, imag in groups:
        if imag is None:
            columns[name] = table[:, real].copy()
        else:
            columns[name] = table[:, real] + 1j * table[:, imag]
    return Vectors(columns, path)


def need(data, name):
    """Return vector `name`, raising MeasurementError if it is absent."""
    for key in (name, name.lower()):
        if key in data:
            return data[key]
    source = getattr(data, "path", None)
    where = f"{source}: " if source is not None else ""
    available = ", ".join(data) or "none"
    raise MeasurementError(f"{where}no vector '{name}' (available: {available})")
