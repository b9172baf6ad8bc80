import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)")


# waveform files

class Waveform:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        lowered = [item.lower() for item in self.names]
        if name.lower() not in lowered:
            raise MeasureError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")
        return self.data[:, lowered.index(name.lower())]


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: file is empty")
    return text


def read_wrdata(path):
    lines = read_text(path).splitlines()
    first = next(index for index, line in enumerate(lines) if line.strip())
    names = lines[first].split()
    if any(is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names (set wr_vecnames)")
    body = lines[first + 1:]
    count = sum(1 for line in body if line.strip())
    if count < 2:
        raise MeasureError(f"{path}: {count} data rows, at least 2 needed")

    try:
        data = np.loadtxt(body, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1:] != (len(names),) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: {bad_row(body, first + 2, len(names))}")

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        number = [index for index, line in enumerate(body, first + 2) if line.strip()][row]
        raise MeasureError(f"{path}: {names[0]} does not increase at line {number}")
    return Waveform(path, names, data)


def bad_row(lines, first_number, width):
    for number, line in enumerate(lines, first_number):
        fields = line.split()
        if fields and len(fields) != width:
            return f"line {number} has {len(fields)} fields, header has {width}"
        if not all(is_number(field) for field in fields):
            return f"line {number} is not numeric: {line.strip()}"
    return "data rows can't be read"


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


# log figures

class Figures:
    def __init__(self, path, values):
        self.path = path
        self.values = values

    def number(self, name):
        if name not in self.values:
            raise MeasureError(f"{self.path}: no line '{name} = ...'")
        text = self.values[name]
        if not is_number(text):
            raise MeasureError(f"{self.path}: {name} = {text} is not a number")
        return float(text)


def read_figures(path):
    values = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    if not values:
        raise MeasureError(f"{path}: no 'name = number' lines")
    return Figures(path, values)


# edges and frequency

def crossings(time, signal, level, edge="rise"):
    above = signal >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    return np.diff(edges)


def mean_frequency(edges, what="signal"):
    if len(edges) < 2:
        raise MeasureError(f"{what} has {len(edges)} edges, a whole cycle needs 2")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def frequency_offset_ppm(edges, frequency, what="signal"):
    return (mean_frequency(edges, what) / frequency - 1) * 1e6


def rising_edges(wave, name, level, after=None):
    edges = crossings(wave.time, wave.column(name), level, "rise")
    return edges if after is None else edges[edges >= after]
