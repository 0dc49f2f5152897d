"""Reader for ngspice raw files, binary and ascii."""

import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")


def read(path):
    """Return the last plot of a raw file as {name: array}, names lower case.

    Complex plots give complex arrays. Anything short, garbled or non-finite raises RawError.
    """
    data = Path(path).read_bytes()
    if not data:
        raise RawError(f"{path}: empty file")
    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _read_plot(data, offset, path)
        plots.append(plot)
        while offset < len(data) and data[offset:offset + 1] in (b"\n", b"\r", b" "):
            offset += 1
    return plots[-1]


def _read_plot(data, offset, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[offset:end].decode("ascii", errors="strict").rstrip("\r")
        offset = end + 1
        if line.startswith("Values:") or line.startswith("Binary:"):
            kind = line.split(":")[0]
            break
        if line.startswith("Variables:"):
            count = _integer(header, "No. Variables", path)
            for index in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                fields = data[offset:end].decode("ascii").split()
                offset = end + 1
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawError(f"{path}: bad variable line {fields}")
                names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()

    for key in HEADER_KEYS:
        if key not in header:
            raise RawError(f"{path}: header has no '{key}'")
    count = _integer(header, "No. Variables", path)
    points = _integer(header, "No. Points", path)
    if len(names) != count or count < 1:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    flags = header["Flags"].lower().split()
    complex_values = "complex" in flags
    if not complex_values and "real" not in flags:
        raise RawError(f"{path}: unknown flags {header['Flags']}")

    if kind == "Binary":
        width = 16 if complex_values else 8
        size = points * count * width
        block = data[offset:offset + size]
        if len(block) != size:
            raise RawError(f"{path}: binary data holds {len(block)} of {size} bytes")
        values = np.frombuffer(block, dtype="<f8").reshape(points, count * (2 if complex_values else 1))
        offset += size
        if complex_values:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        values, offset = _ascii_values(data, offset, points, count, complex_values, path)

    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: non-finite values")
    plot = {name: values[:, column].copy() for column, name in enumerate(names)}
    if "time" in plot and points > 1 and np.any(np.diff(plot["time"]) < 0):
        raise RawError(f"{path}: time runs backwards")
    return plot, offset


def _ascii_values(data, offset, points, count, complex_values, path):
    text = data[offset:].decode("ascii", errors="strict")
    lines = text.split("\n")
    values = np.empty((points, count), dtype=complex if complex_values else float)
    row = 0
    for point in range(points):
        fields = []
        for column in range(count):
            while row < len(lines) and not lines[row].strip():
                row += 1
            if row >= len(lines):
                raise RawError(f"{path}: ascii data ends at point {point} of {points}")
            words = lines[row].split()
            row += 1
            if column == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawError(f"{path}: bad ascii line {row} at point {point}")
                words = words[1:]
            elif len(words) != 1 or not lines[row - 1][:1].isspace():
                raise RawError(f"{path}: bad ascii value on line {row}")
            fields.append(_number(words[0], complex_values, path))
        values[point] = fields
    while row < len(lines) and not lines[row].strip():
        row += 1
    consumed = "\n".join(lines[:row])
    return values, offset + len(consumed.encode("ascii")) + (1 if row < len(lines) else 0)


def _number(word, complex_values, path):
    try:
        if complex_values:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawError(f"{path}: '{word}' is not a number") from None


def _integer(header, key, path):
    if key not in header or not re.fullmatch(r"\d+", header[key]):
        raise RawError(f"{path}: header has no valid '{key}'")
    return int(header[key])
