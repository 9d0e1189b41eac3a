"""Read-margin equations of one column and of the 16 x 16 array."""

import math

from typing import NamedTuple

import numpy
from scipy.integrate import solve_ivp
from scipy.interpolate import RectBivariateSpline
from scipy.special import log_ndtr, logsumexp

from regfile.model import fits as fitdata

LN10 = math.log(10.0)
DEFAULT_CODE = 4
MARGIN_LIMIT = 0.100
GUARD_STEPS = 1
OFFSET_SIGMAS = 4
PICOSECOND = 1e-12
# Seed of the draw that gives every bit its own read-device thresholds
CELL_DRAW_SEED = 1
# Threshold shifts of RA and RD in sigmas, on which a cell of the critical
# column is integrated for its spread and its error probability. A weak cell
# (a positive shift) fails far out in the tail, so the grid reaches further
# on that side, and a cell beyond it counts as failing.
SHIFT_GRID = numpy.arange(-6.0, 10.0 + 1e-9, 0.5)
FINE_STEP = 0.02

# A hundred times tighter than the 0.1 mV asked for, since one state variable integrates in milliseconds
RELATIVE_TOLERANCE = 1e-8
ABSOLUTE_TOLERANCE = 1e-6


# Bitline

def wordline_voltage(t, vdd, rise, fall_at=None, fall_time=0.0, peak=None):
    """RWL(t) as a straight ramp through VDD/2 at t = 0, 10 % to 90 % of its peak in rise seconds.

    The ramp stops at peak, VDD when none is given. A cut wordline also falls
    on a straight ramp through VDD/2 at fall_at, 90 % to 10 % of its peak in
    fall_time, and the lower of the two ramps holds.
    """
    top = vdd if peak is None else peak
    if rise <= 0:
        level = top if t >= 0 else 0.0
    else:
        level = float(numpy.clip(0.5 * vdd + 0.8 * top * t / rise, 0.0, top))
    if fall_at is None:
        return level
    if fall_time <= 0:
        return level if t < fall_at else 0.0
    return min(level, float(numpy.clip(0.5 * vdd - 0.8 * top * (t - fall_at) / fall_time, 0.0, top)))


class CurrentTable(NamedTuple):
    """I(V, RWL, gate) on a grid, the gate being RD's (QB), with its level in a read."""

    v: numpy.ndarray
    rwl: numpy.ndarray
    gate: numpy.ndarray
    current: numpy.ndarray
    nominal_gate: float


def current_table(current, nominal_gate=0.0):
    """A CurrentTable from (v, i), (v, i, levels) or (v, i, levels, gates).

    i is against v, or one row against v for each RWL level, or one such
    table for each gate level. A table without an axis holds its current
    at every level of it.
    """
    if isinstance(current, CurrentTable):
        return current
    volts = numpy.asarray(current[0], dtype=float)
    table = numpy.asarray(current[1], dtype=float)
    levels = numpy.asarray(current[2], dtype=float) if len(current) > 2 else numpy.array([0.0])
    gates = numpy.asarray(current[3], dtype=float) if len(current) > 3 else numpy.array([nominal_gate])
    table = table.reshape(len(gates), len(levels), len(volts))
    return CurrentTable(volts, levels, gates, table, float(nominal_gate))


def _locate(grid, x):
    """Lower and upper indices and the weight of the upper one, x held at the grid's ends."""
    x = numpy.clip(x, grid[0], grid[-1])
    if len(grid) == 1:
        zero = numpy.zeros(numpy.shape(x), dtype=int)
        return zero, zero, numpy.zeros(numpy.shape(x))
    lower = numpy.clip(numpy.searchsorted(grid, x, side="right") - 1, 0, len(grid) - 2)
    return lower, lower + 1, (x - grid[lower]) / (grid[lower + 1] - grid[lower])


def stack_current(table, v, rwl, gate):
    """I(V, RWL, gate), linear in each, held at the table's ends; v, rwl and gate broadcast together."""
    v, rwl, gate = numpy.broadcast_arrays(*(numpy.asarray(a, dtype=float) for a in (v, rwl, gate)))
    g0, g1, wg = _locate(table.gate, gate)
    r0, r1, wr = _locate(table.rwl, rwl)
    v0, v1, wv = _locate(table.v, v)
    i = table.current

    def plane(g):
        low = i[g, r0, v0] * (1 - wv) + i[g, r0, v1] * wv
        high = i[g, r1, v0] * (1 - wv) + i[g, r1, v1] * wv
        return low * (1 - wr) + high * wr

    return plane(g0) * (1 - wg) + plane(g1) * wg


def bitline_voltages(t, precharge, current, capacitance, added_capacitance=0.0, wordline=None,
                     rwl_shift=0.0, gate_shift=0.0):
    """V(t) of several bitlines at once, C(V) dV/dt = -I(V, RWL(t) - rwl_shift, gate - gate_shift).

    precharge, added_capacitance and the two shifts are each one number or
    one a bitline. The shifts are the read devices' threshold shifts, RA's
    acting as a lower wordline and RD's as a lower QB. current, capacitance
    and wordline are as bitline_voltage takes them, and wordline may add the
    cut's (fall_at, fall_time) as wordline_voltage takes them. The answer
    has one row a bitline and one column a time in t.
    """
    table = current_table(current)
    cap_v, cap_c = (numpy.asarray(a, dtype=float) for a in capacitance)
    times = numpy.atleast_1d(numpy.asarray(t, dtype=float))
    start_volts, added, rwl_shift, gate_shift = (numpy.array(a, dtype=float) for a in numpy.broadcast_arrays(
        numpy.atleast_1d(precharge), numpy.atleast_1d(added_capacitance), numpy.atleast_1d(rwl_shift),
        numpy.atleast_1d(gate_shift)))
    if numpy.any(cap_c.min() + added <= 0):
        raise ValueError("bitline_voltage: the capacitance is not positive")
    if wordline is None:
        start = 0.0
    else:
        start = fitdata.wordline_start(wordline[1])
    gate = table.nominal_gate - gate_shift

    # Integrate in picoseconds so that the step control sees numbers near 1
    def volts_per_ps(time_ps, v):
        rwl = table.rwl[-1] if wordline is None else wordline_voltage(time_ps * PICOSECOND, *wordline)
        return (-PICOSECOND * stack_current(table, v, rwl - rwl_shift, gate)
                / (numpy.interp(v, cap_v, cap_c) + added))

    voltages = numpy.repeat(start_volts[:, None], len(times), axis=1)
    order = [i for i in numpy.argsort(times, kind="stable") if times[i] > start]
    if order:
        end = float(times[order[-1]])
        solution = solve_ivp(volts_per_ps, (start / PICOSECOND, end / PICOSECOND), start_volts,
                             method="RK45", t_eval=times[order] / PICOSECOND,
                             rtol=RELATIVE_TOLERANCE, atol=ABSOLUTE_TOLERANCE, max_step=5.0)
        if not solution.success:
            raise RuntimeError(f"bitline_voltage: the integrator failed ({solution.message})")
        voltages[:, order] = solution.y
    return voltages


def bitline_voltage(t, precharge, current, capacitance, added_capacitance=0.0, wordline=None):
    """V(t) from C(V) dV/dt = -I(V, RWL(t)), V = precharge while RWL is low.

    current is a table as current_table takes it, and capacitance
    is (v, c), both interpolated linearly and held at their end values
    outside the tables. added_capacitance is added to every C(V). wordline is
    (vdd, rise) for a ramped RWL through VDD/2 at t = 0, or None for a
    wordline that steps to VDD at t = 0. t is one time or a sequence of times
    in seconds, and the answer has the same shape. Before the wordline starts
    to rise the bitline holds its precharge.
    """
    voltages = bitline_voltages(t, precharge, current, capacitance, added_capacitance, wordline)[0]
    return voltages.reshape(numpy.shape(t)) if numpy.ndim(t) else float(voltages[0])


def swing(precharge, v_zero):
    """Swing at SAE = precharge - V_zero(t_sae)."""
    return precharge - v_zero


def distances(vref, v_zero, v_one):
    """(d0, d1) = (vref - V_zero(t_sae), V_one(t_sae) - vref)."""
    return vref - v_zero, v_one - vref


# Margins

def read_margin(d0, d1, offset_sigma):
    """Read margin of the specification = min(d0, d1) - 4 * s_off."""
    return min(d0, d1) - OFFSET_SIGMAS * offset_sigma


def conservative_margin(d0, d1, offset_mean, offset_sigma):
    """Conservative margin = min(d0, d1) - |mu| - 4 * s_off."""
    return min(d0, d1) - abs(offset_mean) - OFFSET_SIGMAS * offset_sigma


# Error rates

def log10_phi(z):
    """log10 Phi(z), the standard normal lower tail, finite far below 1e-300."""
    return float(log_ndtr(z)) / LN10


def log10_error_zero(d0, offset_mean, sigma):
    """log10 p0, p0 = Phi((-d0 - mu) / s): a stored 0 reads as 1 when -d0 > mu + n."""
    return log10_phi((-d0 - offset_mean) / sigma)


def log10_error_one(d1, offset_mean, sigma):
    """log10 p1, p1 = Phi((mu - d1) / s): a stored 1 reads as 0 when d1 < mu + n."""
    return log10_phi((offset_mean - d1) / sigma)


def log10_mean(log10_values):
    """log10 of the mean of 10^x over the values."""
    values = numpy.asarray(log10_values, dtype=float) * LN10
    return float(logsumexp(values) - math.log(len(values))) / LN10


def log10_bit_error(log10_p0, log10_p1):
    """log10 of a bit's error rate (p0 + p1) / 2, the data being 0 or 1 alike."""
    return log10_mean([log10_p0, log10_p1])


def log10_any_error(log10_rates):
    """log10 of 1 - prod(1 - p), the chance that at least one of independent bits errs."""
    rates = numpy.asarray(log10_rates, dtype=float)
    log10_sum = float(logsumexp(rates * LN10)) / LN10
    # Sum small rates directly, since 1 - prod(1 - p) rounds anything below about 1e-16 to 0
    if log10_sum < -10:
        return log10_sum
    survive = numpy.sum(numpy.log1p(-numpy.power(10.0, rates)))
    return math.log10(-math.expm1(survive)) if survive < 0 else -math.inf


# Trim

def trim_scan(margins, limit=MARGIN_LIMIT, guard=GUARD_STEPS):
    """Fastest code whose margin is at least the limit, plus the guard step.

    margins is indexed by code. Returns None when no code passes or the
    guarded code is past the last code.
    """
    for code, margin in enumerate(margins):
        if margin is not None and margin >= limit:
            chosen = code + guard
            return chosen if chosen < len(margins) else None
    return None


# Column and array

def added_capacitance(fit, column):
    """wire[column] - wire[critical], added to the critical column's C(V)."""
    return fit["wire"][column] - fit["wire"][fit["critical"]]


def _tables(fit):
    table = fit["read_current"]
    levels = (table["rwl"],) if "rwl" in table else ()
    gates = (table["qb"],) if "qb" in table else ()
    capacitance = (fit["capacitance"]["v"], fit["capacitance"]["c"])
    zero = current_table((table["v"], table["i_zero"]) + levels + gates, fit["vdd"])
    one = current_table((table["v"], table["i_one"]) + levels, fit["vdd"])
    return zero, one, capacitance


def wordlines(fit):
    """The wordline of each code, as bitline_voltages takes it, with the code's own cut when there is one."""
    rise = fit["wordline_rise"]
    if "wordline_fall" in fit:
        peaks = fit.get("wordline_peak", [None] * len(fit["wordline_fall"]))
        return [(fit["vdd"], rise, fall, fit["wordline_fall_time"], peak)
                for fall, peak in zip(fit["wordline_fall"], peaks)]
    return [(fit["vdd"], rise)] * len(fit["codes"])


def at_codes(fit, times, solve):
    """solve(wordline, times) for the SAE time of every code, one column a code.

    A wordline that the replica cuts differs from code to code, so each code
    then integrates on its own.
    """
    lines = wordlines(fit)
    if len(set(lines)) == 1:
        return solve(lines[0], times)
    return numpy.concatenate([solve(line, times[k:k + 1]) for k, line in enumerate(lines)], axis=1)


def column_reads(fit, column, times):
    """V_zero and V_one of one column's nominal cell at each code's SAE time, as two arrays."""
    zero, one, capacitance = _tables(fit)
    added = added_capacitance(fit, column)
    v_zero = at_codes(fit, times, lambda line, at: bitline_voltages(at, fit["precharge"], zero, capacitance,
                                                                    added, line))[0]
    v_one = at_codes(fit, times, lambda line, at: bitline_voltages(at, fit["precharge_one"], one, capacitance,
                                                                   added, line))[0]
    return v_zero, v_one


def draw_bit_shifts(sigma, seed=CELL_DRAW_SEED):
    """Threshold shifts of RA and RD of every bit, rows by columns by the two, drawn from a seeded normal."""
    draw = numpy.random.default_rng(seed).standard_normal((fitdata.ROWS, fitdata.COLUMNS, 2))
    return draw * numpy.array([sigma["ra"], sigma["rd"]])


def _log_normal(z):
    return -0.5 * z ** 2 - 0.5 * math.log(2 * math.pi)


def over_cells(grid_d0, offset_mean, sigma, varies=True):
    """A cell's distance over its mismatch: mean, sigma and log10 of the chance that a stored 0 reads 1.

    grid_d0 is the stored 0's distance on SHIFT_GRID, RA's shift by rows and
    RD's by columns, in sigmas of each. A cubic through it is integrated on
    a fine grid against both normals and the latch's offset and noise. A
    cell beyond the grid's weak edge counts as failing. Without mismatch
    (varies false) every point of the grid is the nominal cell.
    """
    if not varies:
        d0 = float(grid_d0[0, 0])
        return d0, 0.0, log10_error_zero(d0, offset_mean, sigma)
    fine = numpy.arange(SHIFT_GRID[0], SHIFT_GRID[-1] + 1e-9, FINE_STEP)
    d0 = RectBivariateSpline(SHIFT_GRID, SHIFT_GRID, grid_d0)(fine, fine)
    log_weight = _log_normal(fine)[:, None] + _log_normal(fine)[None, :]
    log_weight -= logsumexp(log_weight)
    weight = numpy.exp(log_weight)
    mean = float(numpy.sum(weight * d0))
    spread = float(numpy.sqrt(numpy.sum(weight * (d0 - mean) ** 2)))
    log_zero = logsumexp(log_weight + log_ndtr((-d0 - offset_mean) / sigma))
    beyond = math.log(2.0) + float(log_ndtr(-SHIFT_GRID[-1]))
    return mean, spread, float(numpy.logaddexp(log_zero, beyond)) / LN10


def sae_times(fit):
    """The fitted replica line and t_sae at every code, after the wordline starts to rise."""
    line = fitdata.delay_line(fit["codes"], fit["sae_delay"])
    # t_sae counts from RWL's midpoint, so it is negative when SAE fires first
    times = numpy.array([line.at(code) for code in fit["codes"]])
    start = fitdata.wordline_start(fit["wordline_rise"])
    if numpy.any(times <= start):
        raise ValueError(f"the fitted t_sae at code {int(numpy.argmax(times <= start))} is not after "
                         f"the wordline starts to rise")
    return line, times


def read_path(source):
    """The read path's own figures: the fitted SAE time and the nominal critical column at every code.

    source is fit data as fits.load takes it, with or without the latch's
    figures. This is all that the model bench needs for its swing.
    """
    fit = fitdata.load(source, latch=False)
    line, times = sae_times(fit)
    v_zero, v_one = column_reads(fit, fit["critical"], times)
    codes = []
    for k, code in enumerate(fit["codes"]):
        d0, d1 = distances(fit["vref"], float(v_zero[k]), float(v_one[k]))
        codes.append({"code": code, "t_sae_fit": float(times[k]), "t_sae_sim": fit["sae_delay"][k],
                      "v_zero": float(v_zero[k]), "v_one": float(v_one[k]),
                      "swing": swing(fit["precharge"], float(v_zero[k])), "d0": d0, "d1": d1})
    return {"corner": fit["corner"], "vdd": fit["vdd"], "temp": fit["temp"], "critical": fit["critical"],
            "delay_line": line._asdict(), "codes": codes}


def evaluate(source):
    """Every figure of the model for one corner, as plain dicts, lists and numbers.

    source is fit data as fits.load takes it. SAE fires at the fitted
    t_sae(code). Every bit has its own threshold shifts of RA and RD, from
    the fit data's bit_shifts or else drawn with CELL_DRAW_SEED from the
    read devices' sigmas, and its own bitline reading 0. A column's bits
    share its bitline reading 1, whose current is the other cells' leakage.
    A cell of the critical column is also taken over its whole mismatch on
    SHIFT_GRID, for the spread of its distance and the error probability of
    a read.
    """
    fit = fitdata.load(source)
    line, times = sae_times(fit)
    rows, columns = fitdata.ROWS, fitdata.COLUMNS
    given = "bit_shifts" in fit
    shifts = numpy.array(fit["bit_shifts"]) if given else draw_bit_shifts(fit["read_sigma"])
    varies = fit["read_sigma"]["ra"] > 0 or fit["read_sigma"]["rd"] > 0
    grid_ra, grid_rd = (numpy.ravel(axis) for axis in numpy.meshgrid(
        SHIFT_GRID * fit["read_sigma"]["ra"], SHIFT_GRID * fit["read_sigma"]["rd"], indexing="ij"))

    # Every bit reading 0, each column's nominal cell, then the critical column's cell on the grid
    zero, one, capacitance = _tables(fit)
    added = numpy.array([added_capacitance(fit, column) for column in range(columns)])
    bitlines = numpy.concatenate([numpy.tile(added, rows), added, numpy.zeros(len(grid_ra))])
    rwl_shift = numpy.concatenate([shifts[:, :, 0].ravel(), numpy.zeros(columns), grid_ra])
    gate_shift = numpy.concatenate([shifts[:, :, 1].ravel(), numpy.zeros(columns), grid_rd])
    v_zero = at_codes(fit, times, lambda line, at: bitline_voltages(
        at, fit["precharge"], zero, capacitance, bitlines, line, rwl_shift, gate_shift))
    bit_zero = v_zero[:rows * columns].reshape(rows, columns, len(times))
    column_zero = v_zero[rows * columns:rows * columns + columns]
    grid_zero = v_zero[rows * columns + columns:].reshape(len(SHIFT_GRID), len(SHIFT_GRID), len(times))
    column_one = at_codes(fit, times, lambda line, at: bitline_voltages(
        at, fit["precharge_one"], one, capacitance, added, line))

    mean = fit["offset"]["mean"]
    sigma_offset = fit["offset"]["sigma"]
    # The cells' mismatch is drawn bit by bit, so only the latch and its noise spread a read of one bit
    sigma = math.hypot(sigma_offset, fit["noise_rms"])
    critical = fit["critical"]
    codes = []
    bits = []
    for k, code in enumerate(fit["codes"]):
        d1 = column_one[:, k] - fit["vref"]
        d0 = fit["vref"] - bit_zero[:, :, k]
        distance = numpy.minimum(d0, d1[None, :])
        margin = distance - OFFSET_SIGMAS * sigma_offset
        log10_p0 = log_ndtr((-d0 - mean) / sigma) / LN10
        log10_p1 = numpy.broadcast_to(log_ndtr((mean - d1) / sigma) / LN10, d0.shape)
        log10_error = (logsumexp(numpy.stack([log10_p0, log10_p1]) * LN10, axis=0) - math.log(2)) / LN10
        # Where the stored 1 binds, the bits of a column tie, and the weaker cell comes first
        order = numpy.lexsort((d0.ravel(), margin.ravel()))
        weakest = numpy.unravel_index(int(order[0]), margin.shape)
        failing = int(numpy.sum(margin < MARGIN_LIMIT))

        # A cell of the critical column over its mismatch, and its read of either value
        spread_mean, spread, log10_zero = over_cells(fit["vref"] - grid_zero[:, :, k], mean, sigma, varies)
        log10_read = log10_bit_error(log10_zero, log10_error_one(float(d1[critical]), mean, sigma))

        # The critical column's nominal cell, which the model bench checks against the transient
        nominal_d0, nominal_d1 = distances(fit["vref"], float(column_zero[critical, k]),
                                           float(column_one[critical, k]))
        codes.append({
            "code": code,
            "t_sae_fit": float(times[k]),
            "t_sae_sim": fit["sae_delay"][k],
            "swing": swing(fit["precharge"], float(column_zero[critical, k])),
            "d0": nominal_d0,
            "d1": nominal_d1,
            "margin": read_margin(nominal_d0, nominal_d1, sigma_offset),
            "sigma": sigma,
            "spread_mean": spread_mean,
            "spread": spread,
            "least_margin": float(margin[weakest]),
            "least_margin_less_mean": conservative_margin(float(distance[weakest]), float(distance[weakest]),
                                                          mean, sigma_offset),
            "least_margin_row": int(weakest[0]),
            "least_margin_column": int(weakest[1]),
            "least_margin_shift": [float(value) for value in shifts[weakest]],
            "failing_bits": failing,
            "fail_fraction": failing / (rows * columns),
            "log10_zero_error": log10_zero,
            "log10_read_error": log10_read,
            "log10_word_error": log10_any_error([log10_read] * columns),
        })
        if code == DEFAULT_CODE:
            for row in range(rows):
                for column in range(columns):
                    bits.append({"row": row, "column": column,
                                 "shift": [float(value) for value in shifts[row, column]],
                                 "d0": float(d0[row, column]), "d1": float(d1[column]),
                                 "distance": float(distance[row, column]),
                                 "margin": float(margin[row, column]),
                                 "log10_error": float(log10_error[row, column])})
    bits.sort(key=lambda bit: (bit["margin"], bit["d0"], bit["row"], bit["column"]))

    return {
        "corner": fit["corner"],
        "vdd": fit["vdd"],
        "temp": fit["temp"],
        "vref": fit["vref"],
        "precharge": fit["precharge"],
        "critical": critical,
        "offset_mean": mean,
        "offset_sigma": sigma_offset,
        "offset_samples": len(fit["offset"].get("samples_mv", [])),
        "noise_rms": fit["noise_rms"],
        "read_sigma": fit["read_sigma"],
        "cell_draw_seed": None if given else CELL_DRAW_SEED,
        "current_top": fit["read_current"]["v"][-1],
        "delay_line": line._asdict(),
        "codes": codes,
        "default_code": DEFAULT_CODE,
        "bits": bits,
        "bit_shifts": shifts.tolist(),
        "trim_code": trim_scan([entry["least_margin"] for entry in codes]),
    }
