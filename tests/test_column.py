"""The column cut from the extracted array."""

import pytest

from regfile.model import column

PORTS = ([f"WWL{r}" for r in range(16)] + [f"RWL{r}" for r in range(16)]
         + [f"WBL{c}" for c in range(16)] + [f"WBLB{c}" for c in range(16)]
         + [f"RBL{c}" for c in range(16)] + ["VDD", "VSS"])


def array(extra=()):
    """A netlist shaped like the extracted rf_array: eight devices a cell and a few capacitors."""
    lines = [".subckt rf_array " + " ".join(PORTS)]
    count = 0
    for r in range(16):
        for c in range(16):
            q, qb, mid = f"q_{r}_{c}", f"qb_{r}_{c}", f"xc_{r}_{c}_rmid"
            for nets in ((q, qb, "VDD", "VDD"), (qb, q, "VDD", "VDD"), (q, qb, "VSS", "VSS"),
                         (qb, q, "VSS", "VSS"), (f"WBL{c}", f"WWL{r}", q, "VSS"),
                         (f"WBLB{c}", f"WWL{r}", qb, "VSS"), (mid, qb, "VSS", "VSS"),
                         (f"RBL{c}", f"RWL{r}", mid, "VSS")):
                lines.append(f"X{count} " + " ".join(nets) + " sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
                count += 1
    # Wire: each RBL to VSS and to its right neighbour, each RWL to VSS
    for c in range(16):
        lines.append(f"CA{c} RBL{c} VSS 5e-15")
        if c < 15:
            lines.append(f"CB{c} RBL{c} RBL{c + 1} 1e-16")
    for r in range(16):
        lines.append(f"CR{r} RWL{r} VSS 1.6e-14")
    lines += list(extra)
    lines.append(".ends rf_array")
    return "\n".join(lines) + "\n"


def test_one_column_kept_whole():
    text, outside = column.cut(array(), 7)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 128
    assert all("_7" in line or " RBL " in line or " WBL " in line or " WBLB " in line for line in devices)
    # Its own wire, and both neighbours' coupling taken to VSS
    caps = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("C")}
    assert caps["CA7"] == ["RBL", "VSS", "5.0000e-15"]
    assert caps["CB7"] == ["RBL", "VSS", "1.0000e-16"]
    assert caps["CB6"] == ["VSS", "RBL", "1.0000e-16"]
    assert "CA6" not in caps
    # Wordline wire lies outside every column
    assert outside["RWL3"] == pytest.approx(1.6e-14)
    assert outside["WWL3"] == 0.0


def test_edge_columns_differ():
    first, _ = column.cut(array(), 0)
    last, _ = column.cut(array(), 15)
    assert "CB0 RBL VSS" in first and "CB15" not in first
    assert "CB14 VSS RBL" in last and "CB0" not in last


def test_garbled_netlists_fail():
    with pytest.raises(ValueError, match="no subckt"):
        column.cut(array().replace("rf_array", "rf_other"), 3)
    with pytest.raises(ValueError, match="joins two columns"):
        column.cut(array(["XBAD RBL1 RWL0 q_0_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]), 1)
    with pytest.raises(ValueError, match="belongs to no known line"):
        column.cut(array(["CX RBL4 stray 1e-15"]), 4)
    with pytest.raises(ValueError, match="without a value"):
        column.cut(array(["CY RBL4 VSS"]), 4)
    with pytest.raises(ValueError, match="outside"):
        column.cut(array(), 16)
    short = "\n".join(line for line in array().splitlines() if not line.startswith("X5 "))
    with pytest.raises(ValueError, match="127 devices"):
        column.cut(short, 0)


def test_wordline_loads_leave_the_whole_line():
    # RWL3 has 16 fF to VSS outside every column and 0.2 fF to each column's storage node: the harness's
    # two copies of column 7 carry 0.4 fF, so it adds 16 + 14 x 0.2 fF
    extra = [f"CQ{c} RWL3 q_3_{c} 2e-16" for c in range(16)] + ["CW WWL3 VSS 3e-15"]
    text, outside = column.cut(array(extra), 7)
    assert column.attached(text, "RWL3") == pytest.approx(2e-16)
    rwl, wwl = column.wordline_loads(text, outside, 3)
    assert rwl == pytest.approx(16e-15 + 14 * 2e-16)
    assert wwl == pytest.approx(3e-15)
    assert 2 * column.attached(text, "RWL3") + rwl == pytest.approx(16e-15 + 16 * 2e-16)
