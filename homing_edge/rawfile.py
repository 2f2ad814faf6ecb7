# ============================================================================
# rawfile.py : ngspice raw file reader, binary and ASCII
# ============================================================================

import numpy as np


class RawFileError(Exception):
    pass


def read_raw(path):
    """Return {vector name: numpy array} of the first real plot in path."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not data:
        raise RawFileError(f"{path}: empty raw file")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()

        if key == "variables":
            count = _header_int(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            kind = key
            break
        elif key:
            header[key] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex plots are not read")
    count = _header_int(header, "no. variables", path)
    points = _header_int(header, "no. points", path)
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")

    if kind == "binary":
        needed = count * points * 8
        body = data[position:position + needed]
        if len(body) < needed:
            raise RawFileError(f"{path}: {len(body)} data bytes, {needed} expected")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        table = _read_values(data[position:].decode("latin-1"), count, points, path)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinite values")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no valid '{key}'") from None


def _read_values(text, count, points, path):
    tokens = text.split()
    table = np.empty((points, count))
    index = 0
    for point in range(points):
        try:
            if int(tokens[index]) != point:
                raise RawFileError(f"{path}: point {point} is numbered {tokens[index]}")
            for column in range(count):
                table[point, column] = float(tokens[index + 1 + column].split(",")[0])
        except (IndexError, ValueError):
            raise RawFileError(f"{path}: value table unreadable at point {point}") from None
        index += count + 1
    return table
