# ngspice raw file reader

import dataclasses
import os
import re
from pathlib import Path

import numpy as np

from valgap import Error

HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option", "dimensions")
BLANK = re.compile(rb"\s*")


class RawFileError(Error):
    pass


@dataclasses.dataclass
class Plot:
    name: str
    title: str
    vectors: dict

    def vector(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawFileError(f"plot '{self.name}' has no vector {key} (it has {', '.join(self.vectors)})")
        return self.vectors[key]


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None

    plots = []
    position = BLANK.match(data).end()
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        position = BLANK.match(data, position).end()
    if not plots:
        raise RawFileError(f"{path}: the file is empty")
    return plots


def find_plot(plots, *names, path="raw file"):
    keys = [name.lower() for name in names]
    holding = [plot for plot in plots if all(key in plot.vectors for key in keys)]
    if not holding:
        seen = "; ".join(f"'{plot.name}': {', '.join(plot.vectors)}" for plot in plots)
        raise RawFileError(f"{path}: no plot holds all of {', '.join(keys)} ({seen})")
    if len(holding) > 1:
        raise RawFileError(f"{path}: {len(holding)} plots hold {', '.join(keys)}, so the one to measure is ambiguous")
    return holding[0]


def load(path, *names):
    plot = find_plot(read_raw(path), *names, path=path)
    return tuple(plot.vector(name) for name in names)


def run_file(name):
    """Path of a file in the run folder that $SIGNOFF_DIR names."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawFileError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    try:
        line = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header near byte {position}") from None
    return line, end + 1


def _read_plot(data, position, path):
    # Read the header up to the variable list
    header = {}
    while True:
        if position >= len(data):
            raise RawFileError(f"{path}: the header ends before its variable list")
        line, position = _next_line(data, position, path)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not header and key != "title":
            raise RawFileError(f"{path}: expected a plot header starting with 'Title:', found {line[:60]!r}")
        if key == "variables" and colon:
            break
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        header[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: the header has no '{key}' line")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: bad variable or point count in plot '{header['plotname']}'") from None
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: bad variable or point count in plot '{header['plotname']}'")
    flags = header["flags"].lower().split()
    if "unpadded" in flags:
        raise RawFileError(f"{path}: unpadded plots are not supported")
    if ("complex" in flags) == ("real" in flags):
        raise RawFileError(f"{path}: flags {header['flags']!r} say neither real nor complex")
    complex_data = "complex" in flags

    # Read the variable list
    names, kinds = [], []
    for index in range(count):
        line, position = _next_line(data, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {line[:60]!r}")
        name = fields[1].lower()
        if name in names:
            raise RawFileError(f"{path}: vector {name} appears twice in plot '{header['plotname']}'")
        names.append(name)
        kinds.append(fields[2].lower())

    line, position = _next_line(data, position, path)
    section = line.strip().lower()
    if section == "binary:":
        values, position = _binary_values(data, position, points, count, complex_data, path)
    elif section == "values:":
        values, position = _ascii_values(data, position, points, count, complex_data, path)
    else:
        raise RawFileError(f"{path}: expected 'Values:' or 'Binary:', found {line[:60]!r}")

    # Return an AC frequency as real. ngspice stores it as complex with a zero imaginary part.
    vectors = {}
    for index, (name, kind) in enumerate(zip(names, kinds)):
        column = values[:, index]
        if complex_data and kind == "frequency":
            if np.any(column.imag != 0):
                raise RawFileError(f"{path}: the scale {name} has an imaginary part")
            column = column.real
        vectors[name] = column.copy()
    return Plot(header["plotname"], header["title"], vectors), position


def _binary_values(data, position, points, count, complex_data, path):
    width = 2 if complex_data else 1
    needed = points * count * width * 8
    if position + needed > len(data):
        raise RawFileError(f"{path}: truncated, {points} points need {needed} bytes of data "
                           f"but {len(data) - position} remain")
    values = np.frombuffer(data, "<f8", points * count * width, position).reshape(points, count, width)
    if complex_data:
        values = values[..., 0] + 1j * values[..., 1]
    else:
        values = values[..., 0]
    return values, position + needed


def _ascii_values(data, position, points, count, complex_data, path):
    values = np.empty((points, count), complex if complex_data else float)
    for point in range(points):
        for index in range(count):
            line = ""
            while not line.strip():
                if position >= len(data):
                    raise RawFileError(f"{path}: truncated, the data ends in point {point} of {points}")
                line, position = _next_line(data, position, path)
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: expected point {point}, found {line[:60]!r}")
                text = fields[1]
            elif len(fields) == 1:
                text = fields[0]
            else:
                raise RawFileError(f"{path}: expected one value in point {point}, found {line[:60]!r}")
            values[point, index] = _number(text, complex_data, path)
    return values, position


def _number(text, complex_data, path):
    parts = text.split(",")
    try:
        if complex_data and len(parts) == 2:
            return complex(float(parts[0]), float(parts[1]))
        if not complex_data and len(parts) == 1:
            return float(parts[0])
    except ValueError:
        pass
    raise RawFileError(f"{path}: bad {'complex' if complex_data else 'real'} value {text[:40]!r}")
