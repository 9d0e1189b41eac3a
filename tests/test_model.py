"""The read-margin model on known answers, the hand-made fit in tests/cases/model_linear.json and garbled inputs."""

import copy
import json
import math
import statistics
from pathlib import Path

import numpy
import pytest
from scipy.integrate import dblquad

from regfile.model import equations, fits, report

CASES = Path(__file__).parent / "cases"
LINEAR = CASES / "model_linear.json"
PS = 1e-12
FF = 1e-15


@pytest.fixture
def linear():
    return json.loads(LINEAR.read_text())


# Bitline integrator

def test_constant_current_falls_on_a_line():
    # 20 uA on 10 fF is 2 mV a picosecond, so 250 ps takes 0.5 V off 1.8 V
    times = [0.0, 50 * PS, 250 * PS, 100 * PS]
    volts = equations.bitline_voltage(times, 1.8, ([0.0, 1.8], [20e-6, 20e-6]), ([0.0, 1.8], [10 * FF, 10 * FF]))
    assert volts == pytest.approx([1.8 - 2e9 * t for t in times], abs=1e-5)
    assert equations.bitline_voltage(250 * PS, 1.8, ([0.0, 1.8], [20e-6, 20e-6]),
                                     ([0.0, 1.8], [10 * FF, 10 * FF])) == pytest.approx(1.3, abs=1e-5)


def test_bitline_holds_until_the_ramp_starts():
    # A 100 ps ramp through VDD/2 at t = 0 leaves 0 V at -62.5 ps, so any earlier time is still precharged
    table = ([0.0, 1.8], [20e-6, 20e-6]), ([0.0, 1.8], [10 * FF, 10 * FF])
    volts = equations.bitline_voltage([-200 * PS, -63 * PS, -30 * PS], 1.8, *table, wordline=(1.8, 100 * PS))
    assert volts[:2] == pytest.approx([1.8, 1.8], abs=1e-9)
    assert volts[2] < 1.8


def test_sae_before_the_midpoint_is_a_valid_fit(linear):
    # A slow wordline lets SAE fire before RWL's midpoint, within its ramp
    linear.update(wordline_rise=400e-12, sae_delay=[-60e-12 + 10e-12 * code for code in range(8)])
    result = equations.evaluate(linear)
    assert result["codes"][0]["t_sae_fit"] == pytest.approx(-60e-12, abs=1e-15)
    assert result["codes"][0]["swing"] < result["codes"][7]["swing"]


def test_cut_wordline_stops_the_bitline(linear):
    # A cut falling through VDD/2 at 150 + 10 code ps over a 40 ps ramp takes as much charge as a step
    # there, so each code's stored 0 falls 2 mV a picosecond for 150 + 10 code ps and then holds
    linear["read_current"].update(rwl=[0.0, 1.8], i_zero=[[0.0] * 5, [20e-6] * 5], i_one=[[0.0] * 5, [1e-6] * 5])
    linear.update(wordline_fall=[(150 + 10 * code) * PS for code in range(8)], wordline_fall_time=40 * PS)
    result = equations.evaluate(linear)
    path = equations.read_path(linear)
    for code in range(8):
        assert result["codes"][code]["swing"] == pytest.approx(0.3 + 0.02 * code, abs=1e-4)
        assert result["codes"][code]["d1"] == pytest.approx(0.285 - 0.001 * code, abs=1e-4)
        assert path["codes"][code]["swing"] == pytest.approx(result["codes"][code]["swing"], abs=1e-6)
    assert equations.wordline_voltage(175 * PS, 1.8, 0.0, 150 * PS, 40 * PS) == pytest.approx(0.0)
    assert equations.wordline_voltage(150 * PS, 1.8, 0.0, 150 * PS, 40 * PS) == pytest.approx(0.9)
    assert equations.wordline_voltage(100 * PS, 1.8, 0.0, 150 * PS, 40 * PS) == pytest.approx(1.8)


def test_cut_wordline_stops_at_its_peak():
    # A wordline that the cut stops at 1.2 V rises 10 % to 90 % of that peak in 100 ps through 0.9 V
    rising = [equations.wordline_voltage(t * PS, 1.8, 100 * PS, None, 0.0, 1.2) for t in (-50, 0, 25, 200)]
    assert rising == pytest.approx([0.42, 0.9, 1.14, 1.2])
    # and falls 90 % to 10 % of it in 50 ps through 0.9 V at the cut
    falling = [equations.wordline_voltage(t * PS, 1.8, 100 * PS, 300 * PS, 50 * PS, 1.2) for t in (290, 300, 325, 400)]
    assert falling == pytest.approx([1.092, 0.9, 0.42, 0.0])


def test_wordline_peak_is_checked(linear):
    linear.update(wordline_fall=[150 * PS] * 8, wordline_fall_time=40 * PS, wordline_peak=[1.2] * 7)
    with pytest.raises(ValueError, match="wordline_peak"):
        equations.evaluate(linear)
    linear.update(wordline_peak=[1.2] * 7 + [-0.1])
    with pytest.raises(ValueError, match="wordline_peak"):
        equations.evaluate(linear)


def test_lower_peak_takes_less_charge(linear):
    linear["read_current"].update(rwl=[0.0, 1.8], i_zero=[[0.0] * 5, [20e-6] * 5], i_one=[[0.0] * 5, [1e-6] * 5])
    linear.update(wordline_rise=100 * PS, wordline_fall=[(150 + 10 * code) * PS for code in range(8)],
                  wordline_fall_time=40 * PS)
    full = equations.read_path(dict(linear))["codes"][4]["swing"]
    linear.update(wordline_peak=[1.2] * 8)
    cut = equations.read_path(linear)["codes"][4]["swing"]
    assert cut < full


def test_delay_that_does_not_rise_is_fitted(linear):
    # A falling delay at code 7 is fitted, and the line's worst residual shows it
    linear["sae_delay"][7] = 100e-12
    result = equations.read_path(linear)
    assert result["delay_line"]["worst_code"] == 7
    assert abs(result["delay_line"]["worst_residual"]) > 50e-12


def test_added_capacitance_slows_the_fall():
    # 10 fF more on 10 fF halves the slope
    volts = equations.bitline_voltage(250 * PS, 1.8, ([0.0, 1.8], [20e-6, 20e-6]),
                                      ([0.0, 1.8], [10 * FF, 10 * FF]), added_capacitance=10 * FF)
    assert volts == pytest.approx(1.55, abs=1e-5)


def test_current_against_voltage_decays():
    # I = V / R, read exactly off a linear table, gives V0 exp(-t / RC)
    resistance, capacitance = 50e3, 10 * FF
    v = [0.0, 0.5, 1.0, 1.5, 1.8]
    i = [x / resistance for x in v]
    times = [100 * PS, 500 * PS, 1000 * PS]
    volts = equations.bitline_voltage(times, 1.8, (v, i), ([0.0, 1.8], [capacitance, capacitance]))
    assert volts == pytest.approx([1.8 * math.exp(-t / (resistance * capacitance)) for t in times], abs=1e-4)


def test_capacitance_against_voltage():
    # C = c0 + k V with a constant I integrates to c0 (V0 - V) + k (V0^2 - V^2) / 2 = I t
    c0, k, current, start, t = 5 * FF, 5 * FF, 20e-6, 1.8, 300 * PS
    volts = equations.bitline_voltage(t, start, ([0.0, 1.8], [current, current]),
                                      ([0.0, 1.8], [c0, c0 + k * 1.8]))
    charge = c0 * start + k * start ** 2 / 2 - current * t
    expected = (-c0 + math.sqrt(c0 ** 2 + 2 * k * charge)) / k
    assert volts == pytest.approx(expected, abs=1e-4)
    assert volts == pytest.approx(1.3324, abs=1e-4)


# Gaussian tail and error rates

@pytest.mark.parametrize("z, rate", [(-3, 1.3499e-3), (-6, 9.866e-10), (-13.3, 1.1573e-40)])
def test_gaussian_tail(z, rate):
    assert 10 ** equations.log10_phi(z) == pytest.approx(rate, rel=1e-4)


def test_deep_tail_stays_finite():
    # Phi(-40) is 3.655e-350, below the smallest double
    assert equations.log10_phi(-40) == pytest.approx(-349.4370, abs=1e-3)
    assert report.format_rate(equations.log10_phi(-40)) == "< 1e-300"
    assert report.format_rate(-math.inf) == "< 1e-300"


@pytest.mark.parametrize("rate, text", [(1.3e-45, "1.3e-45"), (9.99e-5, "1.0e-04"), (2.5e-3, "2.5e-03"),
                                        (1e-300, "1.0e-300")])
def test_rate_format(rate, text):
    assert report.format_rate(math.log10(rate)) == text


def test_error_rate_signs():
    # A stored 0 sits d0 below VREF, so a positive offset mean helps it and hurts a stored 1
    assert equations.log10_error_zero(0.06, 0.0, 0.02) == pytest.approx(math.log10(1.3499e-3), abs=1e-4)
    assert equations.log10_error_zero(0.06, 0.06, 0.02) == pytest.approx(math.log10(9.866e-10), abs=1e-4)
    assert equations.log10_error_one(0.06, 0.0, 0.02) == pytest.approx(math.log10(1.3499e-3), abs=1e-4)
    assert equations.log10_error_one(0.06, -0.06, 0.02) == pytest.approx(math.log10(9.866e-10), abs=1e-4)
    assert equations.log10_error_zero(-0.02, 0.0, 0.02) == pytest.approx(math.log10(0.8413), abs=1e-4)


def test_bit_error_is_the_mean_of_both_data():
    rate = equations.log10_bit_error(math.log10(1.3499e-3), math.log10(9.866e-10))
    assert 10 ** rate == pytest.approx((1.3499e-3 + 9.866e-10) / 2, rel=1e-4)
    assert equations.log10_bit_error(-400.0, -400.0) == pytest.approx(-400.0)


def test_array_and_word():
    assert 10 ** equations.log10_mean([-3.0, -5.0]) == pytest.approx((1e-3 + 1e-5) / 2, rel=1e-9)
    assert 10 ** equations.log10_any_error([-3.0] * 16) == pytest.approx(1 - 0.999 ** 16, rel=1e-9)
    assert equations.log10_any_error([-320.0] * 16) == pytest.approx(-320 + math.log10(16), abs=1e-9)


# Distances and margins

@pytest.mark.parametrize("v_zero, v_one, d0, d1", [(1.38, 1.76, 0.12, 0.26), (1.24, 1.62, 0.26, 0.12)])
def test_distances_and_margin_in_either_order(v_zero, v_one, d0, d1):
    assert equations.distances(1.5, v_zero, v_one) == pytest.approx((d0, d1))
    assert equations.read_margin(d0, d1, 0.01) == pytest.approx(0.08)
    assert equations.swing(1.8, v_zero) == pytest.approx(1.8 - v_zero)


def test_zero_above_vref_is_a_negative_distance():
    d0, d1 = equations.distances(1.5, 1.52, 1.79)
    assert d0 == pytest.approx(-0.02)
    assert d1 == pytest.approx(0.29)
    assert equations.read_margin(d0, d1, 0.01) == pytest.approx(-0.06)


@pytest.mark.parametrize("mean", [-0.0046, 0.0046])
def test_conservative_margin_takes_the_mean_either_way(mean):
    assert equations.conservative_margin(0.2, 0.15, mean, 0.0152) == pytest.approx(0.15 - 0.0046 - 0.0608)
    assert equations.read_margin(0.2, 0.15, 0.0152) == pytest.approx(0.15 - 0.0608)


# Trim scan

@pytest.mark.parametrize("margins, code", [
    ([0.05, 0.09, 0.12, 0.15, 0.18, 0.21, 0.24, 0.27], 3),
    ([0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08], None),
    ([0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.11], None),
    ([0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.10, 0.11], 7),
])
def test_trim_scan(margins, code):
    assert equations.trim_scan(margins) == code


# Replica delay line

def test_delay_line_keeps_its_worst_residual():
    # 2 ps more at code 3 leaves 2 ps (1 - 1/8 - 0.25/42) in its residual
    delays = [(800 + 40 * code + (2 if code == 3 else 0)) * PS for code in range(8)]
    line = fits.delay_line(range(8), delays)
    assert line.worst_code == 3
    assert line.worst_residual == pytest.approx(1.738095 * PS, rel=1e-5)
    assert line.slope == pytest.approx((40 - 2 * 0.5 / 42) * PS, rel=1e-9)
    assert line.at(3) == pytest.approx(delays[3] - line.worst_residual)


@pytest.mark.parametrize("step", [0.0, -1.0])
def test_delay_line_fits_a_step_that_does_not_rise(step):
    # 40 ps a code with code 5 pulled back to code 4's delay or below it
    delays = [(800 + 40 * code) * PS for code in range(8)]
    delays[5] = delays[4] + step * PS
    line = fits.delay_line(range(8), delays)
    assert line.worst_code == 5
    assert line.worst_residual < -30 * PS
    assert 30 * PS < line.slope < 40 * PS


# The hand-made linear fit

def test_linear_fit_per_code():
    # Column 15 has 10 fF, so the zero falls 2 mV and the one 0.1 mV a picosecond
    result = equations.evaluate(LINEAR)
    assert [entry["code"] for entry in result["codes"]] == list(range(8))
    for entry in result["codes"]:
        code = entry["code"]
        t_sae = (200 + 10 * code) * PS
        assert entry["t_sae_fit"] == pytest.approx(t_sae, abs=1e-3 * PS)
        assert entry["t_sae_sim"] == pytest.approx(t_sae, abs=1e-3 * PS)
        assert entry["swing"] == pytest.approx(0.4 + 0.02 * code, abs=1e-4)
        assert entry["d0"] == pytest.approx(0.1 + 0.02 * code, abs=1e-4)
        assert entry["d1"] == pytest.approx(0.28 - 0.001 * code, abs=1e-4)
        assert entry["margin"] == pytest.approx(0.052 + 0.02 * code, abs=1e-4)
        # Without cell mismatch the weakest bits are the nominal cells of columns 1 to 15
        assert entry["least_margin"] == pytest.approx(entry["margin"], abs=1e-9)
        assert entry["least_margin_less_mean"] == pytest.approx(0.041 + 0.02 * code, abs=1e-4)
        assert entry["least_margin_column"] in range(1, 16)
        assert entry["least_margin_shift"] == [0.0, 0.0]
        assert entry["failing_bits"] == (240 if code < 3 else 0)
        assert entry["fail_fraction"] == entry["failing_bits"] / 256
    assert result["trim_code"] == 4
    assert report.chosen_code(result) == 4


def test_linear_fit_error_rates():
    # At code 4, (-d0 - mu) / s = -(0.180 - 0.011) / 0.013 = -13 in the critical column, and the stored 1
    # adds nothing
    code4 = equations.evaluate(LINEAR)["codes"][4]
    bit = math.log10(6.1172e-39 / 2)
    assert code4["sigma"] == pytest.approx(0.013)
    assert code4["spread"] == 0.0
    assert code4["log10_zero_error"] == pytest.approx(math.log10(6.1172e-39), abs=1e-3)
    assert code4["log10_read_error"] == pytest.approx(bit, abs=1e-3)
    assert code4["log10_word_error"] == pytest.approx(bit + math.log10(16), abs=1e-3)


def test_linear_fit_bits():
    # Column 0 has 2 fF less wire than column 15, so 8 fF, and its stored 1 sets its distance
    result = equations.evaluate(LINEAR)
    bits = result["bits"]
    assert result["default_code"] == 4
    assert len(bits) == 256
    assert {(bit["row"], bit["column"]) for bit in bits} == {(r, c) for r in range(16) for c in range(16)}
    assert [bit["margin"] for bit in bits] == sorted(bit["margin"] for bit in bits)
    for bit in bits:
        assert bit["shift"] == [0.0, 0.0]
        assert bit["margin"] == pytest.approx(bit["distance"] - 0.048, abs=1e-9)
        if bit["column"] == 0:
            assert bit["d0"] == pytest.approx(0.300, abs=1e-4)
            assert bit["d1"] == pytest.approx(0.270, abs=1e-4)
            assert bit["distance"] == pytest.approx(0.270, abs=1e-4)
            assert bit["log10_error"] < -100
        else:
            assert bit["d0"] == pytest.approx(0.180, abs=1e-4)
            assert bit["d1"] == pytest.approx(0.276, abs=1e-4)
    assert {bit["column"] for bit in bits[-16:]} == {0}


def stack_table(data):
    """The linear fit with a read stack whose current is 20 uA (RWL / 1.8 V) (QB / 1.8 V).

    A threshold shift of RA or RD by x then scales the current by 1 - x / 1.8 V,
    and the tables are exact for it, since it is linear in each level.
    """
    levels = [0.0, 3.6]
    data["read_current"].update(
        rwl=levels, qb=levels,
        i_zero=[[[20e-6 * (rwl / 1.8) * (qb / 1.8)] * 5 for rwl in levels] for qb in levels],
        i_one=[[1e-6] * 5 for _ in levels])
    return data


def test_shifts_scale_the_stack_current(linear):
    # RA 0.18 V weak leaves 0.9 of the current, RD 0.36 V strong 1.2 of it
    stack_table(linear)
    zero, _, _ = equations._tables(fits.load(linear))
    assert equations.stack_current(zero, 0.7, 1.8 - 0.18, 1.8) == pytest.approx(18e-6)
    assert equations.stack_current(zero, 0.7, 1.8, 1.8 + 0.36) == pytest.approx(24e-6)
    volts = equations.bitline_voltages([240 * PS], 1.8, zero, ([0.0, 1.8], [10 * FF, 10 * FF]),
                                       wordline=(1.8, 0.0), rwl_shift=[0.0, 0.18, 0.0], gate_shift=[0.0, 0.0, -0.36])
    assert volts[:, 0] == pytest.approx([1.8 - 0.48, 1.8 - 0.432, 1.8 - 0.576], abs=1e-5)


def test_read_sigma_draws_each_bit(linear):
    # 256 seeded draws of 90 mV on each device: a stored 0 at code 4 falls 480 mV (1 - a)(1 - d)
    stack_table(linear)
    linear["read_sigma"] = {"ra": 0.09, "rd": 0.09}
    result = equations.evaluate(linear)
    shifts = numpy.array(result["bit_shifts"])
    assert result["cell_draw_seed"] == equations.CELL_DRAW_SEED
    assert shifts.tolist() == equations.draw_bit_shifts({"ra": 0.09, "rd": 0.09}).tolist()
    for device in range(2):
        assert statistics.fmean(shifts[:, :, device].ravel()) == pytest.approx(0.0, abs=0.012)
        assert statistics.stdev(shifts[:, :, device].ravel()) == pytest.approx(0.09, rel=0.15)
    assert len(set(shifts.ravel())) == 512
    # Column 0's 8 fF fall 2.5 mV a picosecond, the others' 10 fF 2 mV
    for bit in result["bits"]:
        ra, rd = bit["shift"]
        swing = (0.6 if bit["column"] == 0 else 0.48) * (1 - ra / 1.8) * (1 - rd / 1.8)
        assert bit["d0"] == pytest.approx(swing - 0.3, abs=1e-4)
    # The cells' spread is in the draw, so it does not widen a bit's own Gaussian
    code4 = result["codes"][4]
    assert code4["sigma"] == pytest.approx(0.013)
    assert code4["least_margin"] < code4["margin"]
    assert equations.evaluate(linear)["bits"] == result["bits"]


def test_spread_over_the_cells(linear):
    # With a = x_ra / 1.8 V and d = x_rd / 1.8 V both of sigma 0.05, d0 = 0.48 (1 - a)(1 - d) - 0.3
    # has a mean of 180 mV and a variance of 0.48^2 (0.05^2 + 0.05^2 + 0.05^4)
    stack_table(linear)
    linear["read_sigma"] = {"ra": 0.09, "rd": 0.09}
    code4 = equations.evaluate(linear)["codes"][4]
    assert code4["spread_mean"] == pytest.approx(0.180, abs=1e-5)
    assert code4["spread"] == pytest.approx(0.48 * math.sqrt(2 * 0.05 ** 2 + 0.05 ** 4), rel=1e-4)
    # A stored 0 misreads over the cells, the latch's offset (-11 mV) and its 13 mV
    def integrand(d, a):
        d0 = 0.48 * (1 - 0.05 * a) * (1 - 0.05 * d) - 0.3
        return (statistics.NormalDist().pdf(a) * statistics.NormalDist().pdf(d)
                * statistics.NormalDist().cdf((-d0 + 0.011) / 0.013))
    expected, _ = dblquad(integrand, -6, 10, -6, 10, epsabs=1e-14, epsrel=1e-6)
    assert 10 ** code4["log10_zero_error"] == pytest.approx(expected, rel=0.02)
    assert 1e-7 < expected < 1e-5


def test_spread_grows_with_the_sigma(linear):
    stack_table(linear)
    spreads = []
    for sigma in (0.0, 0.03, 0.09):
        linear["read_sigma"] = {"ra": sigma, "rd": sigma}
        spreads.append(equations.evaluate(linear)["codes"][4]["spread"])
    assert spreads[0] == 0.0
    assert spreads[1] == pytest.approx(0.48 * math.sqrt(2 * (1 / 60) ** 2 + (1 / 60) ** 4), rel=1e-4)
    assert spreads[1] < spreads[2]


def test_weak_bit_heads_the_scan(linear, capsys, tmp_path):
    # RA 0.72 V weak leaves 0.6 of the read current, which falls 288 mV by code 4's SAE, 12 mV short of VREF
    stack_table(linear)
    shifts = [[[0.0, 0.0] for _ in range(16)] for _ in range(16)]
    shifts[9][6] = [0.72, 0.0]
    shifts[3][11] = [0.0, 0.18]
    linear["bit_shifts"] = shifts
    result = equations.evaluate(linear)
    weakest = result["bits"][0]
    assert (weakest["row"], weakest["column"], weakest["shift"]) == (9, 6, [0.72, 0.0])
    assert weakest["d0"] == pytest.approx(-0.012, abs=1e-4)
    assert weakest["margin"] == pytest.approx(-0.060, abs=1e-4)
    assert (result["bits"][1]["row"], result["bits"][1]["column"]) == (3, 11)
    assert result["bits"][1]["d0"] == pytest.approx(0.132, abs=1e-4)
    code4 = result["codes"][4]
    assert (code4["least_margin_row"], code4["least_margin_column"]) == (9, 6)
    assert code4["least_margin_shift"] == [0.72, 0.0]
    assert code4["least_margin"] == pytest.approx(-0.060, abs=1e-4)
    assert code4["failing_bits"] == 2
    assert code4["fail_fraction"] == 2 / 256
    assert result["cell_draw_seed"] is None
    # A stored 0 in the weak bit reads wrong unless the offset and noise exceed (0.012 + 0.011) / 0.013 sigma
    wrong = statistics.NormalDist().cdf(0.023 / 0.013)
    assert weakest["log10_error"] == pytest.approx(math.log10(wrong / 2), abs=1e-4)

    path = tmp_path / "fits.json"
    path.write_text(json.dumps(linear))
    assert report.main([str(path)]) == 0
    out = capsys.readouterr().out
    scan = out.split("weakest first")[1].strip().splitlines()[2:]
    assert scan[0].split()[:5] == ["1", "9", "6", "720.0", "0.0"]
    assert scan[1].split()[:5] == ["2", "3", "11", "0.0", "180.0"]


def test_report_prints_each_table(capsys):
    assert report.main([str(LINEAR)]) == 0
    out = capsys.readouterr().out
    assert "chooses code 4" in out
    assert "own threshold shifts of RA and RD, drawn with seed 1" in out
    scan = out.split("weakest first")[1].strip().splitlines()[2:]
    assert len(scan) == 256
    assert scan[0].split()[2] != "0"
    assert scan[-1].split()[2] == "0"
    assert "3.1e-39" in scan[0]


def test_report_names_a_broken_file(capsys):
    assert report.main([str(CASES / "model_truncated.json"), str(LINEAR)]) == 1
    captured = capsys.readouterr()
    assert "model_truncated.json: not valid JSON" in captured.err
    assert "chooses code 4" in captured.out


# Garbled inputs

def _without(data, *keys):
    inner = data
    for key in keys[:-1]:
        inner = inner[key]
    del inner[keys[-1]]


def _set(data, value, *keys):
    inner = data
    for key in keys[:-1]:
        inner = inner[key]
    inner[keys[-1]] = value


GARBLED = [
    ("missing vref", lambda d: _without(d, "vref"), "missing key vref"),
    ("missing sigma", lambda d: _without(d, "offset", "sigma"), "missing key offset.sigma"),
    ("missing noise", lambda d: _without(d, "noise_rms"), "missing key noise_rms"),
    ("NaN current", lambda d: _set(d, math.nan, "read_current", "i_zero", 2), r"read_current.i_zero\[2\] is nan"),
    ("infinite wire", lambda d: _set(d, math.inf, "wire", 3), r"wire\[3\] is inf"),
    ("short sae_delay", lambda d: d["sae_delay"].pop(), "sae_delay has 7 values, not 8"),
    ("sae_delay at a stepped wordline", lambda d: _set(d, 0.0, "sae_delay", 0), "not after the wordline starts"),
    ("sae_delay before a ramp starts", lambda d: d.update(wordline_rise=100e-12, sae_delay=[
        -70e-12 + 10e-12 * code for code in range(8)]), "not after the wordline starts"),
    ("unsorted v", lambda d: _set(d, 1.4, "read_current", "v", 2), r"read_current.v is not strictly ascending"),
    ("unsorted capacitance v", lambda d: _set(d, [1.8, 0.0], "capacitance", "v"), "capacitance.v"),
    ("negative capacitance", lambda d: _set(d, [10e-15, -1e-15], "capacitance", "c"), r"capacitance.c\[1\]"),
    ("negative current", lambda d: _set(d, -1e-9, "read_current", "i_one", 0), r"i_one\[0\].*negative"),
    ("short current table", lambda d: _set(d, {"v": [0, 1.8], "i_zero": [1, 1], "i_one": [0, 0]},
                                           "read_current"), "fewer than 5"),
    ("current table short of vdd", lambda d: _set(d, 1.7, "read_current", "v", 4), "not over 0 to vdd"),
    ("critical 16", lambda d: _set(d, 16, "critical"), "critical is 16"),
    ("critical as text", lambda d: _set(d, "15", "critical"), "critical must be an integer"),
    ("zero sigma", lambda d: _set(d, 0.0, "offset", "sigma"), "offset.sigma is 0.0, not positive"),
    ("vdd as text", lambda d: _set(d, "1.8", "vdd"), "vdd must be a number"),
    ("fifteen wires", lambda d: d["wire"].pop(), "wire has 15 values, not 16"),
    ("codes out of order", lambda d: _set(d, [1, 0, 2, 3, 4, 5, 6, 7], "codes"), "codes must be"),
    ("wire below the critical column's", lambda d: _set(d, 14e-15, "wire", 15), "column 0 would have"),
    ("cut without its fall time", lambda d: d.update(wordline_fall=[100e-12] * 8), "come together"),
    ("cut before the rise", lambda d: d.update(wordline_fall=[100e-12] * 7 + [0.0], wordline_fall_time=40e-12),
     r"wordline_fall\[7\] is 0.0"),
    ("negative fall time", lambda d: d.update(wordline_fall=[100e-12] * 8, wordline_fall_time=-1e-12),
     "wordline_fall_time is -1e-12, negative"),
    ("NaN bit shift", lambda d: d.update(bit_shifts=[[[0.0, 0.0]] * 16 for _ in range(16)])
     or _set(d, [0.0, math.nan], "bit_shifts", 2, 3), r"bit_shifts\[2\]\[3\]\[1\] is nan"),
    ("fifteen rows of shifts", lambda d: d.update(bit_shifts=[[[0.0, 0.0]] * 16 for _ in range(15)]),
     "bit_shifts must be 16 rows"),
    ("one shift of a bit", lambda d: d.update(bit_shifts=[[[0.0]] * 16 for _ in range(16)]),
     r"bit_shifts\[0\]\[0\] has 1 values, not 2"),
    ("negative read sigma", lambda d: d.update(read_sigma={"ra": 0.05, "rd": -0.01}), "read_sigma.rd is -0.01"),
    ("read sigma without RD", lambda d: d.update(read_sigma={"ra": 0.05}), "missing key read_sigma.rd"),
    ("gate levels without wordline levels", lambda d: _set(d, [1.7, 1.9], "read_current", "qb"),
     "read_current.qb needs read_current.rwl"),
    ("one offset sample", lambda d: _set(d, {"samples_mv": [1.2]}, "offset"), "fewer than 2"),
    ("NaN offset sample", lambda d: _set(d, {"samples_mv": [1.2, 3.4, math.nan]}, "offset"),
     r"offset.samples_mv\[2\] is nan"),
    ("mean beside other samples", lambda d: _set(d, [10.0, 14.0], "offset", "samples_mv"),
     "offset.mean is -0.011, not the 0.012 of its samples"),
    ("sigma beside other samples", lambda d: _set(d, {"samples_mv": [-13.0, -9.0], "mean": -0.011, "sigma": 0.012},
                                                  "offset"), "offset.sigma is 0.012, not the"),
]


@pytest.mark.parametrize("name, garble, says", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_fit_raises(linear, name, garble, says):
    garble(linear)
    with pytest.raises(ValueError, match=says):
        fits.load(linear)


def test_garbled_file_raises_with_its_name(linear, tmp_path):
    _set(linear, math.nan, "vref")
    path = tmp_path / "fits.json"
    path.write_text(json.dumps(linear))
    with pytest.raises(ValueError, match=r"fits.json: vref is nan"):
        fits.load(path)


def test_truncated_file_raises():
    with pytest.raises(ValueError, match="model_truncated.json: not valid JSON"):
        fits.load(CASES / "model_truncated.json")


def test_load_keeps_the_data_and_defaults_only_the_read_sigma(linear):
    before = copy.deepcopy(linear)
    fit = fits.load(linear)
    assert linear == before
    assert fit["read_sigma"] == {"ra": 0.0, "rd": 0.0}
    assert fit["critical"] == 15
    assert fits.load(fit) == fit


def test_read_path_alone_needs_no_latch(linear):
    # The model bench's fits have no offset, noise or cell sigma
    for key in ("offset", "noise_rms"):
        del linear[key]
    path = equations.read_path(linear)
    assert path["codes"][4]["swing"] == pytest.approx(0.48, abs=1e-4)
    assert path["codes"][4]["d0"] == pytest.approx(0.18, abs=1e-4)
    with pytest.raises(ValueError, match="missing key offset"):
        equations.evaluate(linear)


def test_offset_from_samples(linear):
    # Two samples at 10 and 14 mV: mean 12 mV, sample sigma 2.828 mV
    linear["offset"] = {"samples_mv": [10.0, 14.0]}
    fit = fits.load(linear)
    assert fit["offset"]["mean"] == pytest.approx(0.012, abs=1e-12)
    assert fit["offset"]["sigma"] == pytest.approx(0.002 * math.sqrt(2), abs=1e-12)
    assert fits.load(fit) == fit

