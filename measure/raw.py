"""Reader for ngspice raw files, binary or ASCII, real or complex."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return the first plot of a raw file as {vector name: array}, names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    header, names, position = {}, [], 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise RawError(f"{path}: no variables listed")
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count in the header") from None
    complex_data = "complex" in header.get("flags", "").lower()
    width = len(names)

    if key == "binary":
        kind = np.complex128 if complex_data else np.float64
        needed = points * width * np.dtype(kind).itemsize
        block = data[position:position + needed]
        if len(block) < needed:
            raise RawError(f"{path}: {len(block)} data bytes, {needed} expected")
        table = np.frombuffer(block, dtype=kind).reshape(points, width)
    else:
        words = data[position:].decode("latin-1").split()
        values = []
        for word in words:
            if "," in word:
                real, imaginary = word.split(",")
                values.append(complex(float(real), float(imaginary)))
            else:
                try:
                    values.append(float(word))
                except ValueError:
                    raise RawError(f"{path}: unreadable value {word!r}") from None
        # each point starts with its index, which is dropped
        stride = width + 1
        if len(values) < points * stride:
            raise RawError(f"{path}: {len(values)} values, {points * stride} expected")
        table = np.array(values[:points * stride]).reshape(points, stride)[:, 1:]
        if not complex_data:
            table = table.real

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: values that are not finite")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def vector(vectors, name):
    """One vector, by name as ngspice writes it (v(x) or x), or a clear error."""
    name = name.lower()
    for candidate in (name, f"v({name})", name.removeprefix("v(").removesuffix(")")):
        if candidate in vectors:
            return vectors[candidate]
    raise RawError(f"no vector {name} in the raw file (has {', '.join(sorted(vectors)[:8])} ...)")
