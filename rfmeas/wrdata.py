import math
import re
from pathlib import Path

import numpy as np

from rfmeas.errors import MeasurementError

# wrdata prints every value with printf's "% .Ne": one digit, a point, N digits
# (numdgt) and a signed exponent of two or three digits
NUMBER = re.compile(r"-?\d\.(\d+)e[+-]\d{2,3}")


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
    # the first column is the scale. wrdata writes it as one real column, and
    # without wr_singlescale it writes it again before every vector, so a second
    # column of that name is a repeated scale, never the imaginary part
    scale = names[0]
    again = [index + 1 for index, name in enumerate(names) if name == scale][1:]
    if again:
        raise MeasurementError(
            f"{path}: vector '{scale}' appears more than once, as the scale in columns 1 and "
            f"{', '.join(map(str, again))} (write it with set wr_singlescale and each vector once)"
        )

    # a complex vector is written as two columns (re, im) under the same name
    groups = [(scale, 0, None)]
    index = 1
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


def _field_error(path, number, name, field, digits):
    try:
        value = float(field)
    except ValueError:
        return MeasurementError(f"{path}: line {number} has a non-numeric value '{field}'")
    if not math.isfinite(value):
        return MeasurementError(f"{path}: line {number} has {field} in vector '{name}'")
    return MeasurementError(
        f"{path}: line {number} has '{field}' in vector '{name}', not in wrdata's form "
        f"d.{'d' * digits}e-dd, so the file is cut short or was not written by wrdata"
    )


def read_wrdata(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames.

    A file that ends inside a line, repeats its scale or holds a value that
    wrdata would not have printed is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise MeasurementError(
            f"{path}: line {len(lines)} does not end in a newline, so the file is cut"
        )

    names = _header_names(path, lines[0])
    groups = _group_columns(path, names)

    # every field must have the form and the digit count of the first one,
    # because a number cut short by a killed run often still parses as a float
    rows = []
    line_form = None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} columns, expected {len(names)}"
            )
        if line_form is None:
            # a malformed first field is judged against ngspice's default of 8 digits
            first = NUMBER.fullmatch(fields[0])
            digits = len(first.group(1)) if first else 8
            value_form = re.compile(rf"-?\d\.\d{{{digits}}}e[+-]\d{{2,3}}")
            line_form = re.compile(rf"\s*{value_form.pattern}(?:\s+{value_form.pattern})*\s*")
        if not line_form.fullmatch(line):
            column = next(
                index for index, field in enumerate(fields) if not value_form.fullmatch(field)
            )
            raise _field_error(path, number, names[column], fields[column], digits)
        rows.append(fields)
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    table = np.array(rows, dtype=float)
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
