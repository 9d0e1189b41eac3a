"""Crossings, bit sampling and read access on waveforms with known answers."""

from pathlib import Path

import numpy as np
import pytest

from regfile.measure.access import clock_rise, read_access, settle_time, worst_access
from regfile.measure.waves import (WaveformError, crossings, first_crossing, last_component,
                                   last_crossing, read_wrdata, sample_bits, storage_position)

CASES = Path(__file__).parent / "cases"
LEVEL = 0.9


def ramp(t, start, stop, before, after):
    """Linear move from before to after between start and stop."""
    return np.interp(t, [start, stop], [before, after])


# Crossings

def test_crossing_is_interpolated():
    times, directions = crossings([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 0.2], 0.5)
    assert times == pytest.approx([0.25, 2.0 + 1.5 / 1.8], abs=1e-12)
    assert list(directions) == [1, -1]

    times, _ = crossings([0.0, 1.0, 2.0], [0.0, 0.3, 2.0], 0.5)
    assert times == pytest.approx([1.0 + 0.2 / 1.7], abs=1e-12)


def test_sample_on_the_level_counts_once():
    times, directions = crossings([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5)
    assert times == pytest.approx([1.0])
    assert list(directions) == [1]


def test_last_crossing_stays_inside_window():
    t = np.linspace(0.0, 30.0, 3001)
    v = (ramp(t, 4.0, 4.2, 0, 1.8) + ramp(t, 12.0, 12.2, 0, -1.8)
         + ramp(t, 17.0, 17.2, 0, 1.8))
    assert last_crossing(t, v, LEVEL, 5.0, 15.0) == pytest.approx(12.1)
    assert last_crossing(t, v, LEVEL, 5.0, 15.0, direction=1) is None
    assert first_crossing(t, v, LEVEL, 0.0, 30.0, direction=-1) == pytest.approx(12.1)
    assert last_crossing(t, v, LEVEL, 12.2, 16.9) is None


def test_bits_sampled_against_level():
    t = np.array([0.0, 10.0])
    v = np.array([0.0, 1.8])
    assert list(sample_bits(t, v, [2.0, 5.0, 5.1, 10.0], LEVEL)) == [0, 0, 1, 1]


def test_sample_outside_axis_fails():
    with pytest.raises(WaveformError):
        sample_bits([0.0, 10.0], [0.0, 1.8], [10.5], LEVEL)


# Read access

def test_known_access_from_ngspice_file():
    waves = read_wrdata(CASES / "access_known.txt")
    assert waves.names == ["time", "v(clk)", "v(q0)", "v(q1)"]
    t = waves.time * 1e9
    clk, q0, q1 = (waves.data[:, i] for i in (1, 2, 3))

    # q1 falls last, after q0 rises, and both settle after the rising CLK edge
    assert read_access(t, clk, [q0, q1], LEVEL, 5.0, 10.0) == pytest.approx(2.3, abs=1e-9)
    assert read_access(t, clk, [q0], LEVEL, 5.0, 10.0) == pytest.approx(1.0, abs=1e-9)
    assert clock_rise(t, clk, LEVEL, 5.0, 10.0) == pytest.approx(5.0, abs=1e-9)


def test_glitching_bit_settles_at_its_last_crossing():
    t = np.linspace(0.0, 20.0, 20001)
    clk = ramp(t, 4.95, 5.05, 0, 1.8) - ramp(t, 9.95, 10.05, 0, 1.8)
    q = (1.8 - ramp(t, 5.95, 6.05, 0, 1.8) + ramp(t, 6.45, 6.55, 0, 1.8)
         - ramp(t, 7.25, 7.35, 0, 1.8))
    assert read_access(t, clk, [q], LEVEL, 5.0, 10.0) == pytest.approx(2.3, abs=1e-9)


def test_access_from_clock_pin_behind_buffer():
    t = np.linspace(0.0, 20.0, 20001)
    clk = ramp(t, 5.10, 5.20, 0, 1.8) - ramp(t, 10.10, 10.20, 0, 1.8)
    q = ramp(t, 7.25, 7.35, 1.8, 0)
    assert read_access(t, clk, [q], LEVEL, 5.0, 10.0) == pytest.approx(2.15, abs=1e-9)


def test_missing_transition_gives_no_access():
    t = np.linspace(0.0, 20.0, 2001)
    clk = ramp(t, 4.95, 5.05, 0, 1.8) - ramp(t, 9.95, 10.05, 0, 1.8)
    moving = ramp(t, 6.0, 6.1, 0, 1.8)
    stuck = np.zeros_like(t)
    assert read_access(t, clk, [moving, stuck], LEVEL, 5.0, 10.0) is None
    assert settle_time(t, [moving], LEVEL, 5.0, 15.0) == pytest.approx(6.05)


def test_crossing_before_edge_is_not_access():
    t = np.linspace(0.0, 20.0, 2001)
    clk = ramp(t, 4.95, 5.05, 0, 1.8)
    early = ramp(t, 3.0, 3.1, 0, 1.8)
    assert read_access(t, clk, [early], LEVEL, 5.0, 10.0) is None


def test_missing_clock_edge_fails():
    t = np.linspace(0.0, 20.0, 201)
    with pytest.raises(WaveformError):
        clock_rise(t, np.zeros_like(t), LEVEL, 5.0, 10.0)


def test_worst_access_in_either_order():
    assert worst_access([1.2, 2.7, None, 2.1]) == 2.7
    assert worst_access([2.1, None, 2.7, 1.2]) == 2.7
    assert worst_access([2.7, 1.2]) == 2.7
    assert worst_access([None, None]) is None
    assert worst_access([]) is None


# Column names

@pytest.mark.parametrize("name, last", [
    ("v(clk)", "clk"), ("CLK", "clk"), ("v(xrf.q3)", "q3"), ("xrf.xarray.q_3_5", "q_3_5"),
])
def test_last_component(name, last):
    assert last_component(name) == last


@pytest.mark.parametrize("name, position", [
    ("v(xrf.xarray.q_3_5)", (3, 5)), ("xrf.xarray.q_3_5", (3, 5)),
    ("xrf.xarray_q_15_0", (15, 0)), ("Q_2_11", (2, 11)),
    ("xrf.xarray.qb_3_5", None), ("xrf.xarray.xq_3_5", None), ("v(q3)", None),
])
def test_storage_position(name, position):
    assert storage_position(name) == position
