"""Reader for ngspice raw files, binary or ASCII, real or complex."""

import numpy as np


class RawError(RuntimeError):
    pass


def read(path):
    """Return {vector name: numpy array} for the first plot of a raw file."""
    try:
        return _read(path)
    except (ValueError, IndexError) as error:
        raise RawError(f"raw file {path} is garbled: {error}") from None


def _read(path):
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error.strerror}") from None
    if not data:
        raise RawError(f"raw file {path} is empty")

    # header lines
    names, flags, points, count, position = [], "", None, None, 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"raw file {path} ends inside its header")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            for _ in range(count or 0):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"raw file {path} has a garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
    if count is None or points is None or len(names) != count:
        raise RawError(f"raw file {path} has an incomplete header")

    complex_values = "complex" in flags
    width = 2 if complex_values else 1
    if key == "binary":
        expected = points * count * width * 8
        body = data[position:position + expected]
        if len(body) < expected:
            raise RawError(f"raw file {path} is truncated: {len(body)} of {expected} bytes")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count * width)
    else:
        numbers = []
        for line in data[position:].decode("latin-1").split("\n"):
            fields = line.replace(",", " ").split()
            if not fields:
                continue
            numbers.extend(float(x) for x in (fields[1:] if len(numbers) % (count * width) == 0 else fields))
        if len(numbers) < points * count * width:
            raise RawError(f"raw file {path} is truncated")
        table = np.array(numbers[:points * count * width]).reshape(points, count * width)

    vectors = {}
    for index, name in enumerate(names):
        if complex_values:
            vectors[name] = table[:, 2 * index] + 1j * table[:, 2 * index + 1]
        else:
            vectors[name] = table[:, index].copy()
    return vectors
