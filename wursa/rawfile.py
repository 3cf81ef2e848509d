from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return the plots of a raw file as a list of dicts {vector name: array}."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots, offset = [], 0
    while data[offset:].strip():
        plot, offset = _read_plot(path, data, offset)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def _read_plot(path, data, offset):
    while data[offset:offset + 1].isspace():
        offset += 1
    header = {}
    names = []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header cut off")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(path, header, "no. variables")
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawFileError(f"{path}: variable list cut off")
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line {fields}")
                names.append(fields[1])
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = value.strip()
        else:
            raise RawFileError(f"{path}: garbled header line {line!r}")
    variables = _count(path, header, "no. variables")
    points = _count(path, header, "no. points")
    if len(names) != variables:
        raise RawFileError(f"{path}: {len(names)} variables listed, {variables} declared")
    complex_values = "complex" in header.get("flags", "").lower()
    width = 2 if complex_values else 1
    if key == "binary":
        size = points * variables * width * 8
        if offset + size > len(data):
            raise RawFileError(f"{path}: truncated, {len(data) - offset} of {size} data bytes")
        table = np.frombuffer(data, dtype="<f8", count=points * variables * width, offset=offset)
        offset += size
    else:
        table, offset = _read_ascii(path, data, offset, points, variables, width)
    table = table.reshape(points, variables, width)
    if complex_values:
        values = table[:, :, 0] + 1j * table[:, :, 1]
    else:
        values = table[:, :, 0]
    plot = {name: values[:, index] for index, name in enumerate(names)}
    plot["__header__"] = header
    return plot, offset


def _count(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no usable '{key}'") from None


def _read_ascii(path, data, offset, points, variables, width):
    numbers = []
    lines = data[offset:].decode("latin-1").split("\n")
    used = 0
    for line in lines:
        used += len(line) + 1
        fields = line.split()
        if not fields:
            if len(numbers) == points * variables:
                break
            continue
        if fields[0].endswith(":"):
            used -= len(line) + 1
            break
        value = fields[-1]
        if len(fields) == 2 and len(numbers) % variables == 0:
            value = fields[1]
        parts = value.split(",")
        if len(parts) != width:
            raise RawFileError(f"{path}: garbled value {value!r}")
        try:
            numbers.append([float(part) for part in parts])
        except ValueError:
            raise RawFileError(f"{path}: garbled value {value!r}") from None
        if len(numbers) == points * variables:
            break
    if len(numbers) != points * variables:
        raise RawFileError(f"{path}: truncated, {len(numbers)} of {points * variables} values")
    return np.array(numbers), offset + used
