"""Reader for ngspice raw files, binary or ASCII, real data."""

import re
from pathlib import Path

import numpy as np

from balqua.measure import MeasureError


def read_raw(path):
    """Return {vector name: array} of the first plot in an ngspice raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _count(header, path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise MeasureError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise MeasureError(f"{path}: garbled variable line {fields!r}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    if "complex" in header.get("Flags", "").lower():
        raise MeasureError(f"{path}: complex data is not supported")
    count = _count(header, path)
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no point count in the header") from None

    if kind == "Binary":
        values = np.frombuffer(data, dtype="<f8", count=points * count, offset=position) \
            if len(data) - position >= points * count * 8 else None
        if values is None:
            raise MeasureError(f"{path}: binary data is cut short")
        table = values.reshape(points, count)
    else:
        table = _ascii_values(data[position:].decode("latin-1"), points, count, path)

    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data holds NaN or infinity")
    record = {name: table[:, index].copy() for index, name in enumerate(names)}

    # Vectors made with let are written as v(name) or i(name); keep the bare name too.
    for name in names:
        match = re.fullmatch(r"[vi]\((.+)\)", name)
        if match and match.group(1) not in record:
            record[match.group(1)] = record[name]
    return record


def _count(header, path):
    try:
        return int(header["No. Variables"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable count in the header") from None


def _ascii_values(text, points, count, path):
    tokens = text.split()
    table = np.empty((points, count))
    index = 0
    try:
        for point in range(points):
            if int(tokens[index]) != point:
                raise MeasureError(f"{path}: point {point} is out of order")
            table[point] = [float(token) for token in tokens[index + 1:index + 1 + count]]
            index += count + 1
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: ASCII data is cut short or garbled near point {point}") from None
    return table
