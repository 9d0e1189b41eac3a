"""The margin bench's rerun of the offset row: its decks, its figures and its statistic."""

import json
import re
import statistics
from pathlib import Path

import pytest

from regfile.model import equations, fits, simulate

CASES = Path(__file__).parent / "cases"
LOGS = CASES / "margin_offset_logs.txt"
LINEAR = CASES / "model_linear.json"

HEADER = """* ss
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include /kit/continuous/models_fet.spice
.option seed=1 klu
.temp -40
.param vdd=1.62
"""

NETLIST = """* The cells of bench margin
* rf_latch
.subckt rf_latch RBL VREF SAE PRE_N OUTP OUTN VDD VSS
XINR dn RBL tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.6
XSTAGE dn dp OUTP OUTN VDD VSS rf_latch_stage
.ends rf_latch

* rf_sense
.subckt rf_sense RBL VREF SAE PRE_N Q VDD VSS
XLATCH RBL VREF SAE PRE_N outp outn VDD VSS rf_latch
.ends rf_sense

.subckt rf_latch_stage A B OUTP OUTN VDD VSS
XLNP OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84
+ l=0.3
.ends rf_latch_stage

* rf_bitcell
.subckt rf_bitcell WWL RWL WBL WBLB RBL Q QB VDD VSS
XRA RBL RWL RMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends rf_bitcell

* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def sample_logs():
    """The printed lines of each sample in the case, in order."""
    chunks = re.split(r"(?m)^--- sample \d+\n", LOGS.read_text())[1:]
    assert len(chunks) == 40
    return chunks


# The statistic

def test_sigma_is_the_offset_rows_statistic(tmp_path):
    # The row takes statistic "sigma", the sample standard deviation (n - 1) of the printed values
    values = [simulate.offset_figure(text, seed) for seed, text in enumerate(sample_logs(), start=1)]
    mean, sigma = fits.offset_statistics(values)
    assert sigma == statistics.stdev(values)
    assert mean == statistics.fmean(values)
    assert sigma == pytest.approx(12.574874, abs=1e-6)
    assert statistics.pstdev(values) == pytest.approx(12.416693, abs=1e-6)

    # The model reads the same sigma from the samples in its fit data
    fit = json.loads(LINEAR.read_text())
    fit["offset"] = {"samples_mv": values}
    path = tmp_path / "fits.json"
    path.write_text(json.dumps(fit))
    result = equations.evaluate(path)
    assert result["offset_sigma"] * 1000 == pytest.approx(sigma, rel=1e-12)
    assert result["offset_mean"] * 1000 == pytest.approx(mean, rel=1e-12)
    assert result["offset_samples"] == 40
    assert result["codes"][4]["margin"] == pytest.approx(0.180 - 4 * sigma / 1000, abs=1e-4)


# A sample's figure

def test_offset_figure_takes_the_last_value():
    assert simulate.offset_figure("offset_mv = 1.5\nkick_rbl_mv = 3\noffset_mv = -2.25\n", 3) == -2.25


@pytest.mark.parametrize("text, says", [
    ("offset search stopped at the window edge, no figure\nkick_rbl_mv = 61\n", "sample 7 printed no offset_mv"),
    ("offset_mv = nan\n", "offset_mv = nan"),
    ("offset_mv = 1.2.3\n", r"offset_mv = 1\.2\.3"),
    ("", "sample 7 printed no offset_mv"),
])
def test_offset_figure_refuses(text, says):
    with pytest.raises(simulate.SimulationError, match=says):
        simulate.offset_figure(text, 7)


# The sample's deck

def test_mismatch_header_switches_mismatch_on_and_seeds():
    text = simulate.mismatch_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert "MC_MM_SWITCH=0" not in text
    assert ".option seed=17 klu\n" in text
    assert text.replace("SWITCH=1", "SWITCH=0").replace("seed=17", "seed=1") == HEADER


@pytest.mark.parametrize("header, says", [
    (HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), "MC_MM_SWITCH=0 0 times"),
    (HEADER.replace(".option seed=1 klu\n", ""), "0 seed options"),
])
def test_mismatch_header_refuses(header, says):
    with pytest.raises(simulate.SimulationError, match=says):
        simulate.mismatch_header(header, 2)


def test_offset_cells_in_order_of_first_use():
    deck = "title\nXC0 a b rf_bitcell\nXB in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2\n" \
           "XD0 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=5\nXDUT rbl vref sae pre_n p n vdd vss rf_latch\n.end\n"
    text = simulate.offset_cells(NETLIST, deck)
    names = re.findall(r"(?m)^\.subckt (\S+)", text)
    assert names == ["rf_bitcell", "sky130_fd_sc_hd__buf_2", "rf_latch", "rf_latch_stage"]
    assert "rf_sense" not in text
    assert "XLNP OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3" in text


def test_offset_cells_refuses_a_missing_or_twofold_cell():
    with pytest.raises(simulate.SimulationError, match="instantiates rf_wdrv"):
        simulate.offset_cells(NETLIST, "title\nXW a b rf_wdrv\n.end\n")
    twofold = NETLIST + ".subckt rf_bitcell WWL RWL WBL WBLB RBL Q QB VDD VSS\n.ends rf_bitcell\n"
    with pytest.raises(simulate.SimulationError, match="defines rf_bitcell twice"):
        simulate.offset_cells(twofold, "title\nXC0 a b rf_bitcell\n.end\n")


def test_offset_samples_write_the_rows_decks(tmp_path, canned_run):
    # The netlist holds every cell that benches/offset.sp instantiates, as the bench's own netlist does
    names = re.findall(r"(?m)^X\S*(?: \S+)* (rf_\w+|sky130_fd_sc_hd__\w+)$", simulate.OFFSET_DECK.read_text())
    netlist = NETLIST + "".join(f".subckt {name} A B\n.ends {name}\n" for name in sorted(set(names))
                                if f".subckt {name} " not in NETLIST)
    run = canned_run(HEADER, netlist, lambda k: sample_logs()[k])
    values = simulate.offset_samples(run)
    assert len(values) == simulate.OFFSET_SAMPLES == 40
    assert values == [simulate.offset_figure(text, 1) for text in sample_logs()]
    assert [deck.name for deck in run.decks] == [f"offset_sample_{seed}.sp" for seed in range(1, 41)]

    deck = run.decks[6].read_text().splitlines()
    body = simulate.OFFSET_DECK.read_text().splitlines()[1:]
    while not body[-1].strip():
        body.pop()
    assert deck[:8] == simulate.mismatch_header(HEADER, 7).splitlines()
    assert deck[8] == f".include {tmp_path / 'offset_cells.spice'}"
    assert deck[9:9 + len(body) - 1] == body[:-1]
    assert deck[-5:] == [".param vdd=1.62", ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0",
                         ".param mismatch_factor=1", ".end"]
