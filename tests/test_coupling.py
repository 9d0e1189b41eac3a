import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import coupling  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_known_couplings_in_both_node_orders():
    table = dict(coupling.couplings((CASES / "coupling_known.spice").read_text().splitlines(), "RBL3"))
    assert table == pytest.approx({"VSS": 2.0, "WBL3": 0.5, "RWL0": 0.1})


def test_largest_first():
    table = coupling.couplings((CASES / "coupling_known.spice").read_text().splitlines(), "RBL3")
    assert [net for net, _ in table] == ["VSS", "WBL3", "RWL0"]


def test_other_net_is_not_counted():
    table = dict(coupling.couplings((CASES / "coupling_known.spice").read_text().splitlines(), "WBL3"))
    assert table == pytest.approx({"VSS": 9.0, "RBL3": 0.5})


def test_garbled_value_fails():
    with pytest.raises(coupling.NetlistError):
        coupling.couplings((CASES / "coupling_garbled.spice").read_text().splitlines(), "RBL3")


def test_absent_net_fails():
    with pytest.raises(coupling.NetlistError):
        coupling.couplings((CASES / "coupling_known.spice").read_text().splitlines(), "RBL9")


@pytest.mark.parametrize("arguments", [["tests/cases/no_such_netlist.spice", "RBL3"],
                                       ["tests/cases/coupling_garbled.spice", "RBL3"]])
def test_command_fails_without_a_figure(arguments):
    result = subprocess.run([sys.executable, "layout/coupling.py", *arguments], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "total" not in result.stdout


def test_command_prints_total():
    result = subprocess.run([sys.executable, "layout/coupling.py", "tests/cases/coupling_known.spice", "RBL3"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].split() == ["total", "2.600"]
