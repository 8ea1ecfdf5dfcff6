from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name (lower case): array} of the last plot in an ngspice raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    plots = []
    position = 0
    while data[position:].strip():
        plot, position = _plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots[-1]


def _plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith(("Binary:", "Values:")):
            kind = line[:-1].lower()
            break
        if line.startswith("Variables:"):
            try:
                count = int(header.get("no. variables", "0"))
            except ValueError:
                raise RawError(f"{path}: variable count is not a number") from None
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: bad variable line")
                names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    flags = header.get("flags", "real").lower()
    if "complex" in flags:
        raise RawError(f"{path}: complex data is not read here")
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count") from None
    if not names or points < 1:
        raise RawError(f"{path}: empty plot")
    if kind == "binary":
        size = 8 * len(names) * points
        if position + size > len(data):
            raise RawError(f"{path}: {points} points announced, file cut short")
        values = np.frombuffer(data, dtype="<f8", count=len(names) * points, offset=position)
        position += size
        values = values.reshape(points, len(names))
    else:
        values, position = _ascii(data, position, len(names), points, path)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: values that are not finite")
    return {name: values[:, index].copy() for index, name in enumerate(names)}, position


def _ascii(data, position, width, points, path):
    needed = points * (width + 1)
    tokens = []
    while len(tokens) < needed and position < len(data):
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        tokens.extend(data[position:end].decode("latin-1").split())
        position = end + 1
    if len(tokens) != needed:
        raise RawError(f"{path}: {points} points announced, {len(tokens)} numbers found")
    try:
        table = np.array([float(token.split(",")[0]) for token in tokens]).reshape(points, width + 1)
    except ValueError:
        raise RawError(f"{path}: ASCII values unreadable") from None
    return table[:, 1:], position


def vector(plot, name, path=""):
    """One vector by name (a node may be stored as v(name)), failing loudly when it is not saved."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in plot:
            return plot[key]
    raise RawError(f"{path}: no vector {name}; saved: {', '.join(sorted(plot))}")
