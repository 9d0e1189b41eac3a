import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from regfile.measure.butterfly import ButterflyError, lobe_squares, main, read_curve, static_noise_margin

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def step_pair(trip_a, trip_b, vdd=1.8):
    """Ideal inverters between the rails, A switching at Q = trip_a and B at QB = trip_b."""
    curve_a = (np.array([0.0, trip_a, trip_a, vdd]), np.array([vdd, vdd, 0.0, 0.0]))
    curve_b = (np.array([vdd, vdd, 0.0, 0.0]), np.array([0.0, trip_b, trip_b, vdd]))
    return curve_a, curve_b


# known answers

def test_ideal_steps_at_half_supply():
    curve_a, curve_b = step_pair(0.9, 0.9)
    assert static_noise_margin(curve_a, curve_b) == pytest.approx(0.9, abs=5e-4)


def test_ideal_steps_scale_with_supply():
    curve_a, curve_b = step_pair(0.6, 0.6, vdd=1.2)
    assert static_noise_margin(curve_a, curve_b) == pytest.approx(0.6, abs=5e-4)


def test_piecewise_linear_pair():
    # inverter (0, 1) (0.2, 0.9) (0.6, 0.1) (1, 0) and its mirror image; the largest square
    # runs from (0.1, 0.6) on one curve to (0.2667, 0.7667) on the other, side 1/6 V
    points = [(0.0, 1.0), (0.2, 0.9), (0.6, 0.1), (1.0, 0.0)]
    q = np.linspace(0.0, 1.0, 201)
    qb = np.interp(q, *zip(*points))
    assert static_noise_margin((q, qb), (qb, q)) == pytest.approx(1 / 6, abs=5e-4)


# smaller lobe either way

def test_unequal_lobes_upper_smaller():
    curve_a, curve_b = step_pair(0.6, 0.9)
    upper, lower = lobe_squares(curve_a, curve_b)
    assert upper == pytest.approx(0.6, abs=5e-4)
    assert lower == pytest.approx(0.9, abs=5e-4)
    assert static_noise_margin(curve_a, curve_b) == pytest.approx(0.6, abs=5e-4)
    assert static_noise_margin(curve_b, curve_a) == pytest.approx(0.6, abs=5e-4)


def test_unequal_lobes_lower_smaller():
    curve_a, curve_b = step_pair(1.2, 0.9)
    upper, lower = lobe_squares(curve_a, curve_b)
    assert upper == pytest.approx(0.9, abs=5e-4)
    assert lower == pytest.approx(0.6, abs=5e-4)
    assert static_noise_margin(curve_a, curve_b) == pytest.approx(0.6, abs=5e-4)
    assert static_noise_margin(curve_b, curve_a) == pytest.approx(0.6, abs=5e-4)


# curve files

def test_read_curve_columns():
    q, qb = read_curve(CASES / "butterfly_pwl_vtc_q.txt")
    assert q[0] == 0.0 and qb[0] == 1.0
    assert q[-1] == 1.0 and qb[-1] == 0.0
    q, qb = read_curve(CASES / "butterfly_pwl_vtc_qb.txt")
    assert q[0] == 1.0 and qb[0] == 0.0


@pytest.mark.parametrize("name, expected", [("step", "900.00"), ("pwl", "166.67")])
def test_command_on_case_files(name, expected, capsys):
    paths = [str(CASES / f"butterfly_{name}_vtc_{node}.txt") for node in ("q", "qb")]
    assert main(paths) == 0
    assert f"snm_mv = {expected}" in capsys.readouterr().out


def test_command_reads_run_folder(tmp_path):
    for node in ("q", "qb"):
        (tmp_path / f"vtc_{node}.txt").write_text((CASES / f"butterfly_step_vtc_{node}.txt").read_text())
    result = subprocess.run([sys.executable, "-m", "regfile.measure.butterfly"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "snm_mv = 900.00" in result.stdout


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    paths = [str(CASES / "butterfly_step_vtc_q.txt"), str(tmp_path / "vtc_qb.txt")]
    assert main(paths) != 0
    assert "missing" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    paths = [str(CASES / "butterfly_step_vtc_q.txt"), str(CASES / "butterfly_garbled_vtc.txt")]
    assert main(paths) != 0
    assert "not a number" in capsys.readouterr().err


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ButterflyError, match="empty"):
        read_curve(tmp_path / "empty.txt")


def test_header_only_fails(tmp_path):
    (tmp_path / "short.txt").write_text(" v-sweep v(q) v(qb)\n")
    with pytest.raises(ButterflyError, match="data rows"):
        read_curve(tmp_path / "short.txt")


def test_wrong_columns_fail(tmp_path):
    (tmp_path / "time.txt").write_text(" time v(wbl)\n" + "0 0\n" * 20)
    with pytest.raises(ButterflyError, match="v\\(q\\)"):
        read_curve(tmp_path / "time.txt")


def test_run_folder_missing_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "regfile.measure.butterfly"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
