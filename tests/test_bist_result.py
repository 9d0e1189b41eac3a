"""The production test's result reader, tb/bist_result.py, and the read capture of tb/bist_cosim.sv."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
READER = ROOT / "tb" / "bist_result.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
VDD = 1.8
BIST_SOURCES = [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v", ROOT / "rtl" / "rf_bist.sv",
                ROOT / "tb" / "bist_cosim.sv"]


def log(name):
    return (CASES / f"bist_log_{name}.txt").read_text()


def judge(tmp_path, first, second):
    """Runs the reader on a spec folder with the two halves' logs, a half left out when None."""
    for name, text in (("bist_first", first), ("bist_second", second)):
        if text is not None:
            folder = tmp_path / "spec" / name / "tt"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(text)
    run = subprocess.run([sys.executable, str(READER), str(tmp_path / "spec")],
                         capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout, run.stderr


# Result reader

def test_passing_run(tmp_path):
    code, out, err = judge(tmp_path, log("first_pass"), log("second_pass"))
    assert code == 0, err
    assert "first half (0x0000 and 0xFFFF): 160 operations, 80 checks, 0 mismatched, fail 0" in out
    assert "second half (0x5555 and 0xAAAA): 160 operations, 80 checks, 0 mismatched, fail 0" in out
    assert "done 1, fail 0, first failing address -" in out
    assert out.rstrip().endswith("result pass")


@pytest.mark.parametrize("first, second, half, address, mismatch", [
    # A bit read as a clean 1 where the check expects 0
    ("first_pass", "second_fail", "second", 12, "address 12 q 555d expected 5555"),
    # An unresolved bit where the check expects 0, as a mid-rail Q arrives
    ("first_fail", "second_pass", "first", 6, "address 6 q 0X00 expected 0000"),
])
def test_failing_half(tmp_path, first, second, half, address, mismatch):
    code, out, err = judge(tmp_path, log(first), log(second))
    assert code == 1
    assert f"BIST_FAIL is set in the {half} half" in err
    assert f"first failing address {address}" in out
    assert f"mismatch at {mismatch}" in out
    assert out.rstrip().endswith("result fail")


def test_done_never_rises(tmp_path):
    code, out, err = judge(tmp_path, log("first_pass"), log("second_undone"))
    assert code == 1
    assert "BIST_DONE never rose" in err
    assert "the second half ran 95 of its 160 operations" in err
    assert "the second half's log shows no rising BIST_DONE" in err


def test_unfinished_log(tmp_path):
    code, out, err = judge(tmp_path, log("first_pass"), log("second_unfinished"))
    assert code == 2
    assert "has no bist_addr, bist_done, bist_fail, so the run did not finish" in err


def test_missing_log(tmp_path):
    code, out, err = judge(tmp_path, log("first_pass"), None)
    assert code == 2
    assert "0 run logs for bist_second" in err


@pytest.mark.parametrize("edit, expected", [
    (lambda text: text.replace("bist_fail = 0\n", ""), "has no bist_fail"),
    (lambda text: text.replace("bist_fail = 0\n", "bist_fail = nan\n"), "figures out of range"),
    (lambda text: text.replace("bist_fail = 0\n", "bist_fail = low\n"), "not a number"),
    (lambda text: text.replace("bist_fail = 0\n", "bist_fail = 0\nbist_fail = 0\n"), "gives bist_fail twice"),
    (lambda text: text.replace(" expected 0000 unresolved 0000\n", " expected 00z0 unresolved 0000\n", 1),
     "a check that cannot be read"),
])
def test_garbled_log(tmp_path, edit, expected):
    code, out, err = judge(tmp_path, edit(log("first_pass")), log("second_pass"))
    assert code == 2
    assert expected in err


def test_mismatch_with_fail_low(tmp_path):
    # A bench that read an unresolved bit as 0 left BIST_FAIL low beside a check that differed
    text = log("first_fail").replace("bist_fail = 1\n", "bist_fail = 0\n").replace("bist_addr = 6\n", "bist_addr = 0\n")
    code, out, err = judge(tmp_path, text, log("second_pass"))
    assert code == 1
    assert "the first half has 1 mismatched checks while BIST_FAIL is low" in err


def test_lost_operation(tmp_path):
    text = log("first_pass").replace("bist 535000 ps element 2 background 0000/FFFF address 0  read\n", "")
    assert text != log("first_pass")
    code, out, err = judge(tmp_path, text, log("second_pass"))
    assert code == 1
    assert "the first half ran 159 of its 160 operations" in err


def test_fail_differs_at_done(tmp_path):
    text = log("second_pass").replace("ps done fail 0 address 0", "ps done fail x address 0")
    code, out, err = judge(tmp_path, log("first_pass"), text)
    assert code == 1
    assert "BIST_FAIL was x when BIST_DONE rose, but 0 at the end" in err


# Read capture in Icarus

def tools(*names):
    for name in names:
        assert shutil.which(name), f"{name} is not installed"
    for source in BIST_SOURCES:
        assert source.is_file(), f"{source} is missing"


@pytest.fixture(scope="module")
def capture_bench(tmp_path_factory):
    tools("iverilog", "vvp")
    image = tmp_path_factory.mktemp("capture") / "tb_capture.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-s", "tb_capture",
                    "-o", str(image), *map(str, BIST_SOURCES), str(ROOT / "tb" / "tb_capture.sv")],
                   check=True, capture_output=True, text=True, timeout=120)
    return image


@pytest.mark.parametrize("plusargs, fail, address", [
    ([], "0", "0"),
    # E1's r0 and E5's r0 expect 0 at the bit, E2's r1 expects 1
    (["+row=6", "+bit=9", "+element=1"], "1", "6"),
    (["+row=6", "+bit=9", "+element=1", "+level=z"], "1", "6"),
    (["+row=3", "+bit=15", "+element=5"], "1", "3"),
    (["+row=11", "+bit=0", "+element=2"], "1", "11"),
])
def test_unresolved_bit_is_a_mismatch(capture_bench, plusargs, fail, address):
    run = subprocess.run(["vvp", "-n", str(capture_bench), *plusargs], stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    result = re.findall(r"^result done=(\S+) fail=(\S+) address=(\S+) unresolved_reads=(\d+)$",
                        run.stdout, re.MULTILINE)
    assert len(result) == 1, run.stdout
    done, failed, failing_address, unresolved_reads = result[0]
    assert (done, failed, failing_address) == ("1", fail, address)
    assert int(unresolved_reads) == (2 if plusargs else 0)


# Read capture through the d_cosim bridges of benches/bist_common.spice

def bridge_models():
    text = (ROOT / "benches" / "bist_common.spice").read_text()
    models = re.findall(r"^\.model (?:to_logic|to_pin) .*$", text, re.MULTILINE)
    assert len(models) == 2, "benches/bist_common.spice has no to_logic and to_pin bridge models"
    return "\n".join(models)


@pytest.fixture(scope="module")
def cosim_image(tmp_path_factory):
    tools("iverilog", "ngspice")
    image = tmp_path_factory.mktemp("cosim") / "bist_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-s", "bist_cosim",
                    "-o", str(image), *map(str, BIST_SOURCES)],
                   check=True, capture_output=True, text=True, timeout=120)
    return image


def cosim_deck(image, level):
    """A deck that holds Q at 0 V but bit 9 at level times VDD, through the bench's bridges."""
    q_nodes = " ".join(f"q{b}" for b in range(15, -1, -1))
    q_digital = " ".join(f"d_q{b}" for b in range(15, -1, -1))
    sources = "\n".join(f"Vq{b} q{b} 0 {'{' + str(level) + '*vdd}' if b == 9 else 0}" for b in range(16))
    return f"""capture of a Q bit at {level} of VDD through the production test's bridges
.param vdd={VDD}
Vclk clk 0 pulse(0 {{vdd}} 5n 0.1n 0.1n 4.9n 10n)
Vrst rst 0 pwl(0 0 12n 0 12.1n {{vdd}})
Vtm tm 0 pwl(0 0 22n 0 22.1n {{vdd}})
{sources}
{bridge_models()}
.model bist_rtl d_cosim simulation="ivlng" sim_args=["{image}"] delay=0.5n
aclk [clk rst tm] [d_clk d_rst d_tm] to_logic
aq [{q_nodes}] [{q_digital}] to_logic
abist [d_clk d_rst d_tm {q_digital}]
+ [d_we d_re d_wa3 d_wa2 d_wa1 d_wa0 d_ra3 d_ra2 d_ra1 d_ra0 d_d15 d_d14
+ d_d13 d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_done d_fail d_addr3 d_addr2 d_addr1 d_addr0] bist_rtl
ato [d_fail d_addr3 d_addr2 d_addr1 d_addr0] [fail addr3 addr2 addr1 addr0] to_pin
* E0 writes for 16 cycles, and E1's reads of rows 0 to 3, which expect 0, are checked by 295 ns.
.control
tran 0.1n 300n 0 50p
let half = {VDD / 2}
meas tran fail_end find v(fail) at=299n
meas tran a3 find v(addr3) at=299n
meas tran a2 find v(addr2) at=299n
meas tran a1 find v(addr1) at=299n
meas tran a0 find v(addr0) at=299n
let bist_fail = fail_end gt half
let bist_addr = 8*(a3 gt half) + 4*(a2 gt half) + 2*(a1 gt half) + (a0 gt half)
echo "bist_fail = $&bist_fail"
echo "bist_addr = $&bist_addr"
.endc
.end
"""


@pytest.mark.parametrize("level, fail, q", [
    (0.0, "0", "0000"),
    (0.25, "0", "0000"),   # below in_low, a clean 0
    (0.35, "1", "0X00"),   # between the thresholds
    (0.5, "1", "0X00"),
    (0.65, "1", "0X00"),
])
def test_mid_rail_q_through_bridges(cosim_image, tmp_path, level, fail, q):
    deck = tmp_path / "capture.sp"
    deck.write_text(cosim_deck(cosim_image, level))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(re.findall(r"^(bist_fail|bist_addr) = (\S+)$", run.stdout, re.MULTILINE))
    assert figures == {"bist_fail": fail, "bist_addr": "0"}, run.stdout
    checks = re.findall(r"^bist \d+ ps check address (\d+) q (\S+) expected 0000", run.stdout, re.MULTILINE)
    assert [address for address, _ in checks] == ["0", "1", "2", "3"], run.stdout
    assert {value for _, value in checks} == {q}
