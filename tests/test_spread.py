"""The spread bench: its deck, its reading of the samples and its figures."""

import math
import re

import pytest

from regfile.model import margin, simulate

# Only the two lines that a sample's header changes
HEADER = ".param MC_MM_SWITCH=0\n.option seed=1 klu\n"

READ = {"t_sae": 2.25e-9, "v_pre": 1.65, "v_ref": 1.32, "v_zero": 0.80}
CAPACITANCE = {"v": [0.6, 1.5], "c": [14.4e-15, 14.3e-15]}
WAVE = "time v(rwl5) v(sae)\n0 0 0\n1.9e-9 0 0\n2.0e-9 1.4 0.2\n2.3e-9 0 1.6\n"


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# Figures

@pytest.mark.parametrize("model_sigma", [0.12, 0.08])
def test_spread_error_either_way(model_sigma):
    # Three distances 100 mV apart have a sample sigma of 100 mV, so 120 and 80 mV are both 20 % off
    found = figures(margin.spread_lines([0.5, 0.4, 0.6], 0.55, model_sigma))
    assert found["spread_samples"] == 3
    assert found["spread_mean_mv"] == pytest.approx(500.0)
    assert found["spread_sigma_mv"] == pytest.approx(100.0)
    assert found["spread_least_mv"] == pytest.approx(400.0)
    assert found["model_spread_mean_mv"] == pytest.approx(550.0)
    assert found["model_spread_sigma_mv"] == pytest.approx(1000 * model_sigma)
    assert found["spread_error_pct"] == pytest.approx(20.0)


def test_spread_error_is_against_the_samples():
    # A model at twice the samples' sigma is 100 % off, and at half of it 50 %
    assert figures(margin.spread_lines([0.0, 0.2], 0.1, 2 * math.sqrt(0.02)))["spread_error_pct"] == pytest.approx(100)
    assert figures(margin.spread_lines([0.0, 0.2], 0.1, math.sqrt(0.02) / 2))["spread_error_pct"] == pytest.approx(50)


@pytest.mark.parametrize("distances, says", [([0.5], "at least two samples"), ([0.5, 0.5], "a sigma of 0")])
def test_spread_refuses_too_few_or_equal_samples(distances, says):
    with pytest.raises(ValueError, match=says):
        margin.spread_lines(distances, 0.5, 0.1)


# The deck

def test_spread_deck_gives_each_cell_its_own_load():
    lines = simulate.spread_deck("h.spice", "n.spice", ([0.0, 2e-9], [0.0, 1.4]), READ, CAPACITANCE, 1.62, 3)
    assert lines[:2] == [".include h.spice", ".include n.spice"]
    assert "Vrwl rwl 0 pwl(0.00000e+00 0.00000 2.00000e-09 1.40000)" in lines
    cells = [line for line in lines if line.startswith("XCELL")]
    assert cells == [f"XCELL{k} 0 rwl vdd vdd rbl{k} q{k} qb{k} vdd 0 rf_bitcell" for k in range(3)]
    assert [line for line in lines if line.startswith("XLOAD")] == [f"XLOAD{k} rbl{k} spread_load" for k in range(3)]
    assert ".ic v(rbl2)=1.65000 v(q2)=0 v(qb2)=1.62" in lines
    assert "meas tran rbl_1 find v(rbl1) at=2.25000e-09" in lines
    # The capacitance is held at its end values past the table
    load = next(line for line in lines if line.startswith("CL "))
    pairs = [float(x) for x in re.search(r"pwl\(v\(RBL\), (.*)\)'", load).group(1).split(", ")]
    assert pairs == [-1.0, 14.4e-15, 0.6, 14.4e-15, 1.5, 14.3e-15, 2.62, 14.3e-15]


def spread_run(canned_run, tmp_path, printed):
    """A canned run whose ngspice prints printed, with the read path's wordline in its folder."""
    (tmp_path / simulate.SPREAD_WAVE).write_text(WAVE)
    return canned_run(HEADER, "* cells\n", lambda k: printed)


def test_cell_spread_reads_every_sample(tmp_path, canned_run):
    run = spread_run(canned_run, tmp_path, "spread 1 0.9\nnoise\nspread 0 0.8\nspread 2 0.7\n")
    assert simulate.cell_spread(run, READ, CAPACITANCE, samples=3) == [0.8, 0.9, 0.7]
    deck = run.decks[-1].read_text()
    header = tmp_path / "spread_header.spice"
    assert f".include {header}" in deck
    assert header.read_text() == simulate.mismatch_header(HEADER, simulate.SPREAD_SEED)
    assert "Vrwl rwl 0 pwl(0.00000e+00 0.00000 1.90000e-09 0.00000 2.00000e-09 1.40000 2.30000e-09 0.00000)" in deck


@pytest.mark.parametrize("printed", ["spread 0 0.8\nspread 2 0.7\n", "spread 0 0.8\nspread 1\nspread 2 0.7\n"])
def test_cell_spread_refuses_a_missing_sample(tmp_path, canned_run, printed):
    with pytest.raises(simulate.SimulationError, match="2 of 3 samples"):
        simulate.cell_spread(spread_run(canned_run, tmp_path, printed), READ, CAPACITANCE, samples=3)


def test_cell_spread_needs_the_wordline(tmp_path, canned_run):
    run = spread_run(canned_run, tmp_path, "")
    (tmp_path / simulate.SPREAD_WAVE).write_text(WAVE.replace("v(rwl5)", "v(rwl4)"))
    with pytest.raises(Exception, match="no column for RWL5"):
        simulate.cell_spread(run, READ, CAPACITANCE, samples=3)


# The current tables

def test_levels_hold_vdd_and_reach_past_it():
    levels = simulate.wordline_levels(1.62, 0.1)
    assert levels[0] == 0.0
    assert min(abs(level - 1.62) for level in levels) < 1e-12
    assert levels[-1] >= 1.72 > levels[-2]
    assert max(b - a for a, b in zip(levels, levels[1:])) <= 0.05
    assert simulate.gate_levels(1.8, 0.1, 0.05) == pytest.approx([1.7, 1.75, 1.8, 1.85])
    assert 1.8 in simulate.gate_levels(1.8, 0.1, 0.05)


def composed_case():
    # The stack draws 10 uA a volt of RWL and gate above 1 V, the column leaks 1 nA more than the stack
    volts, levels, gates = [0.0, 0.9, 1.9], [0.0, 0.9, 1.8], [1.7, 1.8]
    stack = [[[max(rwl - 1.0, 0.0) * gate * 1e-5 + 1e-12] * 3 for rwl in levels] for gate in gates + [0.0]]
    column = {(0, 0.0): [1e-9 + 1e-12] * 3, (1, 0.0): [2e-9 + 1e-12] * 3,
              (0, 1.8): [0.8 * 1.8e-5 + 1e-9 + 1e-12] * 3, (1, 1.8): [2e-9 + 1e-12] * 3}
    return volts, column, levels, gates, stack


def test_composed_tables_add_the_columns_leakage():
    table = simulate.compose_current(*composed_case(), 1.8)
    assert table["qb"] == [1.7, 1.8]
    assert table["rwl"] == [0.0, 0.9, 1.8]
    assert table["i_zero"][1][2] == pytest.approx([0.8 * 1.8e-5 + 1e-9 + 1e-12] * 3)
    assert table["i_zero"][0][2] == pytest.approx([0.8 * 1.7e-5 + 1e-9 + 1e-12] * 3)
    assert table["i_zero"][1][0] == pytest.approx([1e-9 + 1e-12] * 3)
    assert table["i_one"][2] == pytest.approx([2e-9 + 1e-12] * 3)


def test_composed_tables_must_meet_the_columns_own_current():
    volts, column, levels, gates, stack = composed_case()
    column[0, 1.8] = [1.1 * value for value in column[0, 1.8]]
    with pytest.raises(simulate.SimulationError, match="stored 0"):
        simulate.compose_current(volts, column, levels, gates, stack, 1.8)
    volts, column, levels, gates, stack = composed_case()
    with pytest.raises(simulate.SimulationError, match="must hold 0 V and VDD"):
        simulate.compose_current(volts, column, [0.0, 0.9, 1.7], gates, stack, 1.8)
