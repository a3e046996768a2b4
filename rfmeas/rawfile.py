"""ngspice's binary raw files, for transients too long to write as text.

`set filetype=binary` and `write FILE vectors` give a text header that names
the vectors, then every point's values as little-endian doubles.
"""

from pathlib import Path

import numpy as np

from rfmeas.errors import MeasurementError
from rfmeas.wrdata import Vectors


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no 'Binary:' line, not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 2 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise MeasurementError(f"{path}: garbled variable line '{line}'")
            names.append(parts[1].lower())
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise MeasurementError(f"{path}: garbled header line '{line}'")
        if key == "Variables":
            in_variables = True
        else:
            fields[key] = value.strip()
    if fields.get("Flags", "").split() != ["real"]:
        raise MeasurementError(f"{path}: flags '{fields.get('Flags')}', only real data is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count in the header") from None
    if count != len(names) or count < 2:
        raise MeasurementError(f"{path}: {count} variables announced, {len(names)} named")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a vector appears more than once")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasurementError(
            f"{path}: {len(body)} bytes of data, {8 * count * points} expected for "
            f"{points} points of {count} vectors (cut short?)"
        )
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or infinite values")
    return Vectors({name: table[:, i].copy() for i, name in enumerate(names)}, path)
