"""Fit data of one corner for the read-margin model, and the replica delay line."""

import json
import math
import os
import statistics
from typing import NamedTuple

import numpy

CODES = list(range(8))
COLUMNS = 16
ROWS = 16

# Allow a microvolt at the table ends, which a SPICE sweep may round off the supply
COVER_TOLERANCE = 1e-6


def offset_statistics(samples_mv):
    """Mean and sigma of the latch offset samples in mV, as the offset row takes them.

    The row's statistic "sigma" is the sample standard deviation (n - 1) of
    the values that the samples printed, so this takes the same.
    """
    values = [float(value) for value in samples_mv]
    if len(values) < 2:
        raise ValueError(f"offset needs at least two samples, not {len(values)}")
    return statistics.fmean(values), statistics.stdev(values)


def wordline_start(rise):
    """Time at which a straight ramp through VDD/2 at t = 0, 10 % to 90 % in rise, leaves 0 V."""
    return -0.625 * rise


class DelayLine(NamedTuple):
    """t_sae(code) = intercept + slope * code, least squares over the eight codes."""

    intercept: float
    slope: float
    worst_residual: float
    worst_code: int

    def at(self, code):
        return self.intercept + self.slope * code


def delay_line(codes, delays):
    """Fit t_sae = a + b * code to the simulated delays by least squares.

    The delays must rise at every step. The worst residual is the simulated
    delay less the line's, at the code where its size is largest.
    """
    codes = numpy.asarray(codes, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.ndim != 1 or len(codes) < 2:
        raise ValueError("delay line needs one delay for each of at least two codes")
    if not numpy.all(numpy.isfinite(delays)):
        raise ValueError("delay line: a delay is NaN or infinite")
    # A delay that does not rise with code is fitted as it stands. The replica
    # bench holds every step to its own row, and a read path whose wordline
    # the cut stops at a different height at each code gives such delays,
    # whose swing the model must still put a figure on.
    design = numpy.column_stack([numpy.ones_like(codes), codes])
    (intercept, slope), *_ = numpy.linalg.lstsq(design, delays, rcond=None)
    residuals = delays - (intercept + slope * codes)
    worst = int(numpy.argmax(numpy.abs(residuals)))
    return DelayLine(float(intercept), float(slope), float(residuals[worst]), int(codes[worst]))


# Validation

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where} must be a number, not {type(value).__name__}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{where} is {value}, not a finite number")
    return value


def _numbers(value, where, length=None, least=None):
    if not isinstance(value, (list, tuple)):
        raise ValueError(f"{where} must be a list of numbers, not {type(value).__name__}")
    if length is not None and len(value) != length:
        raise ValueError(f"{where} has {len(value)} values, not {length}")
    if least is not None and len(value) < least:
        raise ValueError(f"{where} has {len(value)} values, fewer than {least}")
    return [_number(item, f"{where}[{i}]") for i, item in enumerate(value)]


def _ascending(values, where):
    for i in range(1, len(values)):
        if values[i] <= values[i - 1]:
            raise ValueError(f"{where} is not strictly ascending at index {i} "
                             f"({values[i - 1]} then {values[i]})")


def _table(data, key, columns):
    if key not in data:
        raise ValueError(f"missing key {key}")
    table = data[key]
    if not isinstance(table, dict):
        raise ValueError(f"{key} must be an object with keys {', '.join(columns)}")
    for column in columns:
        if column not in table:
            raise ValueError(f"missing key {key}.{column}")
    return table


def _current_rows(rows, where, levels, v):
    """One current row against v, or one for each wordline level when levels are given."""
    if levels is None:
        rows = [rows]
    elif not isinstance(rows, list) or len(rows) != len(levels):
        raise ValueError(f"{where} must have one row for each of the {len(levels)} wordline levels")
    checked = []
    for k, row in enumerate(rows):
        place = where + (f"[{k}]" if levels is not None else "")
        values = _numbers(row, place, length=len(v))
        negative = [i for i, value in enumerate(values) if value < 0]
        if negative:
            raise ValueError(f"{place}[{negative[0]}] is {values[negative[0]]}, negative (the current is out of RBL)")
        checked.append(values)
    return checked if levels is not None else checked[0]


def _require(data, key):
    if key not in data:
        raise ValueError(f"missing key {key}")
    return data[key]


def _read(source):
    if isinstance(source, dict):
        return source, "fit data"
    path = os.fspath(source)
    with open(path) as handle:
        text = handle.read()
    try:
        return json.loads(text), path
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not valid JSON ({error})") from None


def load(source, latch=True):
    """Read and check the fit data of one corner, from a JSON file or a dict.

    Returns a new dict with every number a float, the lists as lists and
    read_sigma set to 0 when it is absent. Any other missing, malformed or
    non-physical entry raises ValueError naming the key. Keys outside the
    format are ignored. With latch false only the read path's fits are read
    (the model bench's, which has no offset, noise or cell mismatch).
    """
    data, name = _read(source)
    if not isinstance(data, dict):
        raise ValueError(f"{name}: the fit data must be a JSON object")
    try:
        fit = _check(data)
        if latch:
            fit.update(_check_latch(data))
        return fit
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None


def _check(data):
    fit = {}

    # Conditions
    corner = _require(data, "corner")
    if not isinstance(corner, str) or not corner:
        raise ValueError("corner must be a non-empty string")
    fit["corner"] = corner
    for key in ("vdd", "temp", "vref", "precharge"):
        fit[key] = _number(_require(data, key), key)
    if fit["vdd"] <= 0:
        raise ValueError(f"vdd is {fit['vdd']}, not positive")

    # Replica
    codes = _require(data, "codes")
    if (not isinstance(codes, list) or any(isinstance(c, bool) or not isinstance(c, int) for c in codes)
            or codes != CODES):
        raise ValueError(f"codes must be the integers {CODES}")
    fit["codes"] = list(codes)
    delays = _numbers(_require(data, "sae_delay"), "sae_delay", length=len(CODES))
    fit["sae_delay"] = delays

    # Read current
    table = _table(data, "read_current", ("v", "i_zero", "i_one"))
    v = _numbers(table["v"], "read_current.v", least=5)
    _ascending(v, "read_current.v")
    if v[0] > COVER_TOLERANCE or v[-1] < fit["vdd"] - COVER_TOLERANCE:
        raise ValueError(f"read_current.v runs from {v[0]} to {v[-1]} V, not over 0 to vdd {fit['vdd']} V")
    current = {"v": v}
    # Optional wordline levels, with one current row per level, and RD's gate
    # levels, with one such table per level for the stored 0
    levels = None
    if "rwl" in table:
        levels = _numbers(table["rwl"], "read_current.rwl", least=2)
        _ascending(levels, "read_current.rwl")
        current["rwl"] = levels
    gates = None
    if "qb" in table:
        if levels is None:
            raise ValueError("read_current.qb needs read_current.rwl")
        gates = _numbers(table["qb"], "read_current.qb", least=2)
        _ascending(gates, "read_current.qb")
        current["qb"] = gates
    if gates is None:
        current["i_zero"] = _current_rows(table["i_zero"], "read_current.i_zero", levels, v)
    else:
        if not isinstance(table["i_zero"], list) or len(table["i_zero"]) != len(gates):
            raise ValueError(f"read_current.i_zero must have one table for each of the {len(gates)} gate levels")
        current["i_zero"] = [_current_rows(rows, f"read_current.i_zero[{g}]", levels, v)
                             for g, rows in enumerate(table["i_zero"])]
    current["i_one"] = _current_rows(table["i_one"], "read_current.i_one", levels, v)
    fit["read_current"] = current

    # Optional wordline ramp and the stored 1's own start level
    fit["wordline_rise"] = 0.0
    if "wordline_rise" in data:
        fit["wordline_rise"] = _number(data["wordline_rise"], "wordline_rise")
        if fit["wordline_rise"] < 0:
            raise ValueError(f"wordline_rise is {fit['wordline_rise']}, negative")
    # The delays count from RWL's midpoint. A slow wordline lets SAE fire
    # before it, but never before the wordline starts to rise.
    start = wordline_start(fit["wordline_rise"])
    if fit["sae_delay"][0] <= start:
        raise ValueError(f"sae_delay[0] is {fit['sae_delay'][0]}, not after the wordline starts to rise at {start}")
    # Optional wordline cut: the falling midpoint of each code from the rising one, and the fall time
    if ("wordline_fall" in data) != ("wordline_fall_time" in data):
        raise ValueError("wordline_fall and wordline_fall_time come together")
    if "wordline_fall" in data:
        falls = _numbers(data["wordline_fall"], "wordline_fall", length=len(CODES))
        for code, fall in enumerate(falls):
            if fall <= 0:
                raise ValueError(f"wordline_fall[{code}] is {fall}, not after the wordline's rising midpoint")
        fit["wordline_fall"] = falls
        fit["wordline_fall_time"] = _number(data["wordline_fall_time"], "wordline_fall_time")
        if fit["wordline_fall_time"] < 0:
            raise ValueError(f"wordline_fall_time is {fit['wordline_fall_time']}, negative")
    # Optional peak of each code's wordline, which the cut keeps below VDD
    if "wordline_peak" in data:
        peaks = _numbers(data["wordline_peak"], "wordline_peak", length=len(CODES))
        for code, peak in enumerate(peaks):
            if not 0 < peak <= 1.2 * fit["vdd"]:
                raise ValueError(f"wordline_peak[{code}] is {peak}, not between 0 and 1.2 VDD")
        fit["wordline_peak"] = peaks
    fit["precharge_one"] = fit["precharge"]
    if "precharge_one" in data:
        fit["precharge_one"] = _number(data["precharge_one"], "precharge_one")

    # Capacitance
    table = _table(data, "capacitance", ("v", "c"))
    v = _numbers(table["v"], "capacitance.v", least=2)
    _ascending(v, "capacitance.v")
    c = _numbers(table["c"], "capacitance.c", length=len(v))
    for i, value in enumerate(c):
        if value <= 0:
            raise ValueError(f"capacitance.c[{i}] is {value}, not positive")
    fit["capacitance"] = {"v": v, "c": c}

    # Column wires
    wire = _numbers(_require(data, "wire"), "wire", length=COLUMNS)
    for i, value in enumerate(wire):
        if value < 0:
            raise ValueError(f"wire[{i}] is {value}, negative")
    critical = _require(data, "critical")
    if isinstance(critical, bool) or not isinstance(critical, int):
        raise ValueError(f"critical must be an integer column, not {critical!r}")
    if not 0 <= critical < COLUMNS:
        raise ValueError(f"critical is {critical}, outside 0 to {COLUMNS - 1}")
    least = min(c) + min(wire) - wire[critical]
    if least <= 0:
        column = wire.index(min(wire))
        raise ValueError(f"column {column} would have {least} F on its bitline, "
                         f"its wire being {wire[critical] - min(wire)} F below the critical column's")
    fit["wire"] = wire
    fit["critical"] = critical
    return fit


def _check_latch(data):
    fit = {}

    # Latch offset, from the samples when they are given
    if "offset" not in data:
        raise ValueError("missing key offset")
    offset = data["offset"]
    if not isinstance(offset, dict):
        raise ValueError("offset must be an object with keys samples_mv, or mean and sigma")
    if "samples_mv" in offset:
        samples = _numbers(offset["samples_mv"], "offset.samples_mv", least=2)
        mean_mv, sigma_mv = offset_statistics(samples)
        fit["offset"] = {"samples_mv": samples, "mean": mean_mv / 1000, "sigma": sigma_mv / 1000}
        for key in ("mean", "sigma"):
            if key in offset and not math.isclose(_number(offset[key], f"offset.{key}"), fit["offset"][key],
                                                  rel_tol=1e-9, abs_tol=1e-12):
                raise ValueError(f"offset.{key} is {offset[key]}, not the {fit['offset'][key]} of its samples")
    else:
        offset = _table(data, "offset", ("mean", "sigma"))
        fit["offset"] = {"mean": _number(offset["mean"], "offset.mean"),
                         "sigma": _number(offset["sigma"], "offset.sigma")}
    if fit["offset"]["sigma"] <= 0:
        raise ValueError(f"offset.sigma is {fit['offset']['sigma']}, not positive")
    fit["noise_rms"] = _number(_require(data, "noise_rms"), "noise_rms")
    if fit["noise_rms"] < 0:
        raise ValueError(f"noise_rms is {fit['noise_rms']}, negative")

    # Threshold sigma of the read devices RA and RD, none when absent
    fit["read_sigma"] = {"ra": 0.0, "rd": 0.0}
    if "read_sigma" in data:
        sigma = _table(data, "read_sigma", ("ra", "rd"))
        for device in ("ra", "rd"):
            fit["read_sigma"][device] = _number(sigma[device], f"read_sigma.{device}")
            if fit["read_sigma"][device] < 0:
                raise ValueError(f"read_sigma.{device} is {fit['read_sigma'][device]}, negative")

    # Optional threshold shifts of RA and RD of every bit, rows then columns, V
    if "bit_shifts" in data:
        rows = data["bit_shifts"]
        if not isinstance(rows, list) or len(rows) != ROWS:
            raise ValueError(f"bit_shifts must be {ROWS} rows of {COLUMNS} pairs")
        shifts = []
        for r, row in enumerate(rows):
            if not isinstance(row, list) or len(row) != COLUMNS:
                raise ValueError(f"bit_shifts[{r}] must have {COLUMNS} pairs")
            shifts.append([_numbers(pair, f"bit_shifts[{r}][{c}]", length=2) for c, pair in enumerate(row)])
        fit["bit_shifts"] = shifts
    return fit
