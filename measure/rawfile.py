"""Reader for ngspice raw files, binary or ASCII, real transient data."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return a dict of lower-case vector name to numpy array."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no raw file")
    data = path.read_bytes()
    header = {}
    names = []
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[offset:end].decode("ascii", "replace").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", 0))
            for _ in range(count):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("ascii", "replace").split()
                offset = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not handled")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks sizes") from error
    if count != len(names) or count == 0:
        raise RawError(f"{path}: variable list does not match its count")

    if kind == "binary":
        expected = count * points * 8
        if len(data) - offset < expected:
            raise RawError(f"{path}: {points} points announced, data is short")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=offset).reshape(points, count)
    else:
        numbers = data[offset:].decode("ascii", "replace").split()
        rows = []
        position = 0
        for _ in range(points):
            if position + count + 1 > len(numbers):
                raise RawError(f"{path}: ASCII data is short")
            rows.append([float(x.split(",")[0]) for x in numbers[position + 1: position + 1 + count]])
            position += count + 1
        values = np.array(rows)
    return {name: values[:, i].copy() for i, name in enumerate(names)}


def vector(waves, name):
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in waves:
            return waves[candidate]
    raise RawError(f"vector {name} is not in the raw file")
