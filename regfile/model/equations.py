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

# A hundred times tighter than the 0.1 mV asked for, since one state variable integrates in milliseconds
RELATIVE_TOLERANCE = 1e-8
ABSOLUTE_TOLERANCE = 1e-6


# Bitline

def wordline_voltage(t, vdd, rise):
    """RWL(t) as a straight ramp through VDD/2 at t = 0, 10 % to 90 % in rise seconds."""
    if rise <= 0:
        return vdd if t >= 0 else 0.0
    return float(numpy.clip(vdd * (0.5 + 0.8 * t / rise), 0.0, vdd))


def read_current_at(v, rwl, current):
    """I(V, RWL) from the table, linear in both, held at the table's ends.

    current is (v, i) for a wordline held at VDD, or (v, i, levels) where
    i[k] is the current against V with the wordline at levels[k].
    """
    if len(current) == 2:
        return float(numpy.interp(v, current[0], current[1]))
    volts, table, levels = current
    rows = [numpy.interp(v, volts, row) for row in table]
    return float(numpy.interp(rwl, levels, rows))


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
    cap_v, cap_c = (numpy.asarray(a, dtype=float) for a in capacitance)
    times = numpy.atleast_1d(numpy.asarray(t, dtype=float))
    if numpy.any(cap_c + added_capacitance <= 0):
        raise ValueError("bitline_voltage: the capacitance is not positive")
    if wordline is None:
        start = 0.0
        level = None
    else:
        vdd, rise = wordline
        start = fitdata.wordline_start(rise)
        level = vdd

    # Integrate in picoseconds so that the step control sees numbers near 1
    def volts_per_ps(time_ps, v):
        rwl = level if level is None else wordline_voltage(time_ps * PICOSECOND, *wordline)
        return [-PICOSECOND * read_current_at(v[0], rwl, current)
                / (numpy.interp(v[0], cap_v, cap_c) + added_capacitance)]

    voltages = numpy.full(times.shape, float(precharge))
    order = [i for i in numpy.argsort(times) if times[i] > start]
    if order:
        end = float(times[order[-1]])
        solution = solve_ivp(volts_per_ps, (start / PICOSECOND, end / PICOSECOND), [float(precharge)],
                             method="RK45", t_eval=times[order] / PICOSECOND,
                             rtol=RELATIVE_TOLERANCE, atol=ABSOLUTE_TOLERANCE, max_step=5.0)
        if not solution.success:
            raise RuntimeError(f"bitline_voltage: the integrator failed ({solution.message})")
        voltages[order] = solution.y[0]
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

def total_sigma(offset_sigma, noise_rms, cell_sigma_rel, swing_volts):
    """s = sqrt(s_off^2 + s_noise^2 + (r_cell * swing)^2)."""
    return math.sqrt(offset_sigma ** 2 + noise_rms ** 2 + (cell_sigma_rel * swing_volts) ** 2)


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


def column_reads(fit, column, times):
    """V_zero and V_one of one column at each time, as two arrays."""
    added = added_capacitance(fit, column)
    table = fit["read_current"]
    capacitance = (fit["capacitance"]["v"], fit["capacitance"]["c"])
    levels = (table["rwl"],) if "rwl" in table else ()
    wordline = (fit["vdd"], fit["wordline_rise"]) if fit["wordline_rise"] > 0 else None
    v_zero = bitline_voltage(times, fit["precharge"], (table["v"], table["i_zero"]) + levels,
                             capacitance, added, wordline)
    v_one = bitline_voltage(times, fit["precharge_one"], (table["v"], table["i_one"]) + levels,
                            capacitance, added, wordline)
    return numpy.asarray(v_zero), numpy.asarray(v_one)


def bit_figures(fit, v_zero, v_one):
    """Swing, d0, d1, margins, sigma and log10 error rates of one bit."""
    mean = fit["offset"]["mean"]
    sigma_offset = fit["offset"]["sigma"]
    v_zero, v_one = float(v_zero), float(v_one)
    bit_swing = swing(fit["precharge"], v_zero)
    d0, d1 = distances(fit["vref"], v_zero, v_one)
    # The cell's read current spreads only the bitline that it discharges
    sigma = total_sigma(sigma_offset, fit["noise_rms"], fit["cell_sigma_rel"], bit_swing)
    sigma_one = total_sigma(sigma_offset, fit["noise_rms"], 0.0, bit_swing)
    log10_p0 = log10_error_zero(d0, mean, sigma)
    log10_p1 = log10_error_one(d1, mean, sigma_one)
    return {
        "v_zero": v_zero,
        "v_one": v_one,
        "swing": bit_swing,
        "d0": d0,
        "d1": d1,
        "margin": read_margin(d0, d1, sigma_offset),
        "conservative_margin": conservative_margin(d0, d1, mean, sigma_offset),
        "sigma": sigma,
        "sigma_one": sigma_one,
        "log10_p0": log10_p0,
        "log10_p1": log10_p1,
        "log10_error": log10_bit_error(log10_p0, log10_p1),
    }


def evaluate(source):
    """Every figure of the model for one corner, as plain dicts, lists and numbers.

    source is fit data as fits.load takes it. SAE fires at the fitted
    t_sae(code). The 16 rows of a column share its figures, since the model
    gives every row the same current and capacitance.
    """
    fit = fitdata.load(source)
    line = fitdata.delay_line(fit["codes"], fit["sae_delay"])
    # t_sae counts from RWL's midpoint, so it is negative when SAE fires first
    times = numpy.array([line.at(code) for code in fit["codes"]])
    start = fitdata.wordline_start(fit["wordline_rise"])
    if numpy.any(times <= start):
        raise ValueError(f"the fitted t_sae at code {int(numpy.argmax(times <= start))} is not after "
                         f"the wordline starts to rise")

    # Each column at every code
    columns = []
    for column in range(fitdata.COLUMNS):
        v_zero, v_one = column_reads(fit, column, times)
        columns.append([bit_figures(fit, v_zero[k], v_one[k]) for k in range(len(times))])

    critical = fit["critical"]
    codes = []
    for k, code in enumerate(fit["codes"]):
        mine = columns[critical][k]
        rates = [columns[column][k]["log10_error"] for column in range(fitdata.COLUMNS)]
        margins = [columns[column][k]["margin"] for column in range(fitdata.COLUMNS)]
        least = critical if margins[critical] == min(margins) else int(numpy.argmin(margins))
        entry = {"code": code, "t_sae_fit": float(times[k]), "t_sae_sim": fit["sae_delay"][k]}
        entry.update(mine)
        entry.update({
            "least_margin": margins[least],
            "least_margin_column": least,
            "log10_ber_critical": mine["log10_error"],
            # Rows are equal, so the mean over 256 bits is the mean over 16 columns
            "log10_ber_array": log10_mean(rates),
            "log10_word_error": log10_any_error(rates),
        })
        codes.append(entry)

    # The 256 bits at the default code
    k = fit["codes"].index(DEFAULT_CODE)
    bits = []
    for row in range(fitdata.ROWS):
        for column in range(fitdata.COLUMNS):
            figures = columns[column][k]
            bits.append({"row": row, "column": column, "d0": figures["d0"], "d1": figures["d1"],
                         "distance": min(figures["d0"], figures["d1"]),
                         "log10_error": figures["log10_error"]})

    return {
        "corner": fit["corner"],
        "vdd": fit["vdd"],
        "temp": fit["temp"],
        "vref": fit["vref"],
        "precharge": fit["precharge"],
        "critical": critical,
        "offset_mean": fit["offset"]["mean"],
        "offset_sigma": fit["offset"]["sigma"],
        "noise_rms": fit["noise_rms"],
        "cell_sigma_rel": fit["cell_sigma_rel"],
        "current_top": fit["read_current"]["v"][-1],
        "delay_line": line._asdict(),
        "codes": codes,
        "default_code": DEFAULT_CODE,
        "bits": bits,
        "trim_code": trim_scan([entry["least_margin"] for entry in codes]),
    }
