"""ngspice wrdata files and threshold crossings."""

import re
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class Waveforms:
    """Columns of one wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def find(self, matches, description):
        """Index of the one column whose name matches, or WaveformError."""
        found = [i for i, name in enumerate(self.names) if i and matches(name)]
        if not found:
            raise WaveformError(f"{self.path}: no column for {description}")
        if len(found) > 1:
            listed = ", ".join(self.names[i] for i in found)
            raise WaveformError(f"{self.path}: several columns for {description} ({listed})")
        return found[0]

    def column(self, matches, description):
        return self.data[:, self.find(matches, description)]


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: missing")

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if fields:
                rows.append((number, fields))
    if not rows:
        raise WaveformError(f"{path}: empty")

    names = rows[0][1]
    if names[0].lower() != "time":
        raise WaveformError(f"{path}: first column is {names[0]!r}, not time "
                            "(wrdata needs wr_singlescale and wr_vecnames)")
    if len(rows) < 3:
        raise WaveformError(f"{path}: {len(rows) - 1} data rows, too few to interpolate")

    data = np.empty((len(rows) - 1, len(names)))
    for index, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} values under "
                                f"{len(names)} names")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric value") from None

    if not np.all(np.isfinite(data)):
        number = rows[1 + int(np.argwhere(~np.isfinite(data))[0][0])][0]
        raise WaveformError(f"{path}:{number}: value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time axis goes backwards")
    return Waveforms(path, names, data)


# Column names

def bare_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def last_component(name):
    return bare_name(name).rsplit(".", 1)[-1]


STORAGE = re.compile(r"(?:^|[._])q_(\d+)_(\d+)$")


def storage_position(name):
    """(row, column) of a storage node name ending in q_ROW_COL, else None."""
    found = STORAGE.search(bare_name(name))
    return (int(found.group(1)), int(found.group(2))) if found else None


# Crossings

def crossings(t, v, level):
    """Times at which v crosses level, linearly interpolated, and their
    directions (+1 rising, -1 falling)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    i = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - v[i]) / (v[i + 1] - v[i])
    times = t[i] + fraction * (t[i + 1] - t[i])
    directions = np.where(above[i + 1], 1, -1)
    return times, directions


def crossings_between(t, v, level, start, stop, direction=0):
    """Crossings strictly inside (start, stop); direction +1 or -1 keeps one
    kind, 0 keeps both."""
    times, directions = crossings(t, v, level)
    keep = (times > start) & (times < stop)
    if direction:
        keep &= directions == direction
    return times[keep]


def first_crossing(t, v, level, start, stop, direction=0):
    times = crossings_between(t, v, level, start, stop, direction)
    return float(times[0]) if times.size else None


def last_crossing(t, v, level, start, stop, direction=0):
    times = crossings_between(t, v, level, start, stop, direction)
    return float(times[-1]) if times.size else None


def sample_bits(t, v, times, level):
    """Logic value of v at each of times, 1 above level."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    outside = times[(times < t[0]) | (times > t[-1])]
    if outside.size:
        raise WaveformError(f"sample at {outside[0]:g} outside the time axis "
                            f"{t[0]:g} to {t[-1]:g}")
    return (np.interp(times, t, v) > level).astype(int)
