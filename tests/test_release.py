"""The release post script on wrdata files with known gaps, from tests/cases/release_cases.sp."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from post_run import run_post
from regfile.measure import release

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PATTERN = CASES / "release_cycles.json"
VDD = 1.8


def judge(case, tmp_path, monkeypatch, capsys):
    """Runs the script on one case file; returns exit code, figures and errors."""
    if case is not None:
        shutil.copy(CASES / case, tmp_path / release.RELEASE_FILE)
    return run_post(release.main, PATTERN, tmp_path, VDD, monkeypatch, capsys)


# Known answers

def test_known_gap(tmp_path, monkeypatch, capsys):
    # Wordline at 10 % at 7.18 ns, WBLB4 at 10 % at 7.30 ns. A factor of 2, the
    # 90 % point of either edge or a wrong sign would each miss by 60 ps or more.
    code, figures, err = judge("release_known.txt", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"release_ps": pytest.approx(120.0, abs=0.5)}
    assert "cycle 0, row 2, column 4" in err


@pytest.mark.parametrize("case, where", [
    ("release_first.txt", "cycle 0, row 2, column 3"),
    ("release_second.txt", "cycle 2, row 7, column 12"),
])
def test_least_gap_in_either_order(tmp_path, monkeypatch, capsys, case, where):
    code, figures, err = judge(case, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"release_ps": pytest.approx(60.0, abs=0.5)}
    assert where in err


def test_early_release_is_negative(tmp_path, monkeypatch, capsys):
    code, figures, err = judge("release_negative.txt", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"release_ps": pytest.approx(-80.0, abs=0.5)}
    assert "column 8" in err


# Inputs that give no figure

@pytest.mark.parametrize("case, says", [
    (None, "missing"),
    ("release_garbled.txt", "values under"),
    ("release_nocolumn.txt", "no column for wblb9"),
    ("release_held.txt", "cycle 0: wblb6 is still below 0.18 V at 15 ns"),
])
def test_unusable_input_fails(tmp_path, monkeypatch, capsys, case, says):
    code, figures, err = judge(case, tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}
    assert says in err


def test_wordline_that_never_falls_fails(tmp_path, monkeypatch, capsys):
    # The second write names row 8, whose wordline stays low in the case file
    pattern = (CASES / "release_cycles.json").read_text().replace('"wa": 7', '"wa": 8')
    (tmp_path / "pattern.json").write_text(pattern)
    shutil.copy(CASES / "release_known.txt", tmp_path / release.RELEASE_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert release.main([str(tmp_path / "pattern.json")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "wwl8 does not fall" in captured.err


def test_command_line(tmp_path):
    shutil.copy(CASES / "release_known.txt", tmp_path / release.RELEASE_FILE)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "regfile.measure.release", str(PATTERN)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "release_ps = 120.0\n"


def test_command_line_fails_without_data(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "regfile.measure.release", str(PATTERN)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "rw_release.txt" in result.stderr
