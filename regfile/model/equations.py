"""Read-margin equations of one column and of the 16 x 16 array."""

import math

import numpy
from scipy.integrate import solve_ivp
from scipy.special import log_ndtr, logsumexp

from regfile.model import fits as fitdata

LN10 = math.log(10.0)
DEFAULT_CODE = 4
MARGIN_LIMIT = 0.100
GUARD_STEPS = 1
OFFSET_SIGMAS = 4
PICOSECOND = 1e-12
# Seed of the draw that gives every bit its own read-current factor
CELL_DRAW_SEED = 1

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


def read_current_at(v, rwl, current):
    """I(V, RWL) from the table, linear in both, held at the table's ends.

    v is one voltage or an array of them. current is (v, i) for a wordline
    held at VDD, or (v, i, levels) where i[k] is the current against V with
    the wordline at levels[k]. rwl None stands for a wordline held at VDD,
    the table's top level.
    """
    if len(current) == 2:
        return numpy.interp(v, current[0], current[1])
    volts, table, levels = current
    if rwl is None or rwl >= levels[-1]:
        return numpy.interp(v, volts, table[-1])
    if rwl <= levels[0]:
        return numpy.interp(v, volts, table[0])
    k = int(numpy.searchsorted(levels, rwl, side="right")) - 1
    weight = (rwl - levels[k]) / (levels[k + 1] - levels[k])
    return ((1 - weight) * numpy.interp(v, volts, table[k])
            + weight * numpy.interp(v, volts, table[k + 1]))


def bitline_voltages(t, precharge, current, capacitance, added_capacitance=0.0, wordline=None, factor=1.0):
    """V(t) of several bitlines at once, C(V) dV/dt = -factor * I(V, RWL(t)).

    precharge, added_capacitance and factor are each one number or one a
    bitline. current, capacitance and wordline are as bitline_voltage takes
    them, and wordline may add the cut's (fall_at, fall_time) as
    wordline_voltage takes them. The answer has one row a bitline and one
    column a time in t.
    """
    cap_v, cap_c = (numpy.asarray(a, dtype=float) for a in capacitance)
    times = numpy.atleast_1d(numpy.asarray(t, dtype=float))
    start_volts, added, factor = (numpy.array(a, dtype=float) for a in numpy.broadcast_arrays(
        numpy.atleast_1d(precharge), numpy.atleast_1d(added_capacitance), numpy.atleast_1d(factor)))
    if numpy.any(cap_c.min() + added <= 0):
        raise ValueError("bitline_voltage: the capacitance is not positive")
    if numpy.any(factor < 0):
        raise ValueError("bitline_voltage: a current factor is negative")
    if wordline is None:
        start = 0.0
    else:
        start = fitdata.wordline_start(wordline[1])

    # Integrate in picoseconds so that the step control sees numbers near 1
    def volts_per_ps(time_ps, v):
        rwl = None if wordline is None else wordline_voltage(time_ps * PICOSECOND, *wordline)
        return -PICOSECOND * factor * read_current_at(v, rwl, current) / (numpy.interp(v, cap_v, cap_c) + added)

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

    current is (v, i) or (v, i, levels), see read_current_at, and capacitance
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
    capacitance = (fit["capacitance"]["v"], fit["capacitance"]["c"])
    return (table["v"], table["i_zero"]) + levels, (table["v"], table["i_one"]) + levels, capacitance


def wordlines(fit):
    """The wordline of each code, as bitline_voltages takes it, with the code's own cut when there is one."""
    rise = fit["wordline_rise"]
    if "wordline_fall" in fit:
        peaks = fit.get("wordline_peak", [None] * len(fit["wordline_fall"]))
        return [(fit["vdd"], rise, fall, fit["wordline_fall_time"], peak)
                for fall, peak in zip(fit["wordline_fall"], peaks)]
    return [(fit["vdd"], rise) if rise > 0 else None] * len(fit["codes"])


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


def draw_bit_factors(cell_sigma_rel, seed=CELL_DRAW_SEED):
    """Read-current factor of every bit, rows by columns, 1 + r_cell * z with z drawn from a seeded normal."""
    draw = numpy.random.default_rng(seed).standard_normal((fitdata.ROWS, fitdata.COLUMNS))
    factors = 1.0 + cell_sigma_rel * draw
    if numpy.any(factors <= 0):
        raise ValueError(f"a cell sigma of {cell_sigma_rel} draws a read-current factor at or below zero")
    return factors


def distance_spread(fit, code=DEFAULT_CODE, nodes=41):
    """Mean and sigma of a stored 0's distance over the cell's mismatch, the critical column's bit at a code.

    The read-current factor 1 + r z is integrated over z by Gauss-Hermite
    quadrature.
    """
    fit = fitdata.load(fit)
    _, times = sae_times(fit)
    zero, _, capacitance = _tables(fit)
    z, weights = numpy.polynomial.hermite_e.hermegauss(nodes)
    weights = weights / weights.sum()
    factors = numpy.clip(1.0 + fit["cell_sigma_rel"] * z, 0.0, None)
    v_zero = bitline_voltages(times[code:code + 1], fit["precharge"], zero, capacitance, 0.0,
                              wordlines(fit)[code], factors)[:, 0]
    d0 = fit["vref"] - v_zero
    mean = float(numpy.sum(weights * d0))
    return mean, float(numpy.sqrt(numpy.sum(weights * (d0 - mean) ** 2)))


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
    t_sae(code). Every bit has its own read-current factor, from the fit
    data's bit_factors or else drawn with CELL_DRAW_SEED from the cell's
    relative sigma, and its own bitline reading 0. A column's bits share its
    bitline reading 1, whose current is the other cells' leakage.
    """
    fit = fitdata.load(source)
    line, times = sae_times(fit)
    rows, columns = fitdata.ROWS, fitdata.COLUMNS
    given = "bit_factors" in fit
    factors = numpy.array(fit["bit_factors"]) if given else draw_bit_factors(fit["cell_sigma_rel"])

    # Every bit reading 0, then each column's nominal cell, in one integration a wordline
    zero, one, capacitance = _tables(fit)
    added = numpy.array([added_capacitance(fit, column) for column in range(columns)])
    v_zero = at_codes(fit, times, lambda line, at: bitline_voltages(
        at, fit["precharge"], zero, capacitance, numpy.concatenate([numpy.tile(added, rows), added]),
        line, numpy.concatenate([factors.ravel(), numpy.ones(columns)])))
    bit_zero = v_zero[:rows * columns].reshape(rows, columns, len(times))
    column_zero = v_zero[rows * columns:]
    column_one = at_codes(fit, times, lambda line, at: bitline_voltages(
        at, fit["precharge_one"], one, capacitance, added, line))

    mean = fit["offset"]["mean"]
    sigma_offset = fit["offset"]["sigma"]
    # The cells' mismatch is drawn bit by bit, so only the latch and its noise spread a read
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
        words = [log10_any_error(log10_error[row]) for row in range(rows)]
        # Where the stored 1 binds, the bits of a column tie, and the weaker cell comes first
        order = numpy.lexsort((d0.ravel(), margin.ravel()))
        weakest = numpy.unravel_index(int(order[0]), margin.shape)
        failing = int(numpy.sum(margin < MARGIN_LIMIT))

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
            "least_margin": float(margin[weakest]),
            "least_margin_less_mean": conservative_margin(float(distance[weakest]), float(distance[weakest]),
                                                          mean, sigma_offset),
            "least_margin_row": int(weakest[0]),
            "least_margin_column": int(weakest[1]),
            "least_margin_factor": float(factors[weakest]),
            "failing_bits": failing,
            "fail_fraction": failing / (rows * columns),
            "log10_read_error": log10_mean(log10_error.ravel()),
            "log10_word_error": log10_mean(words),
        })
        if code == DEFAULT_CODE:
            for row in range(rows):
                for column in range(columns):
                    bits.append({"row": row, "column": column, "factor": float(factors[row, column]),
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
        "cell_sigma_rel": fit["cell_sigma_rel"],
        "cell_draw_seed": None if given else CELL_DRAW_SEED,
        "current_top": fit["read_current"]["v"][-1],
        "delay_line": line._asdict(),
        "codes": codes,
        "default_code": DEFAULT_CODE,
        "bits": bits,
        "bit_factors": factors.tolist(),
        "trim_code": trim_scan([entry["least_margin"] for entry in codes]),
    }
