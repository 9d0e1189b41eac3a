"""Decision margin: the VREF shift at which each column's read flips, on the read path at code 4."""

import sys

from regfile.model import simulate

HALVINGS = 10
# A bitline reading 0 keeps falling while the latch integrates, so its read
# flips only with VREF moved down by more than its distance at SAE.
WINDOW = {"zero": 1.2, "one": 0.6}


def search(lines, node, positive, label):
    """ngspice lines of a binary search of vref_shift for the flip of one latch's decision."""
    low, high = (0.0, WINDOW[label]) if positive else (-WINDOW[label], 0.0)
    lines += [
        f"let lo = {low}",
        f"let hi = {high}",
        "let k = 0",
        f"while k < {HALVINGS}",
        "  setplot const",
        "  let mid = (lo + hi) / 2",
        "  alterparam vref_shift = $&mid",
        "  reset",
        "  tran 5p 3.4n 0 5p",
        f"  meas tran qend find v({node}) at=3.35n",
        "  let qhigh = qend / v(vdd)[0]",
        "  set decision = $&qhigh",
        "  setplot const",
        # Below its flip point a latch reads 1: a stored 0 once VREF has moved
        # down past its bitline, a stored 1 until VREF has moved up past it.
        "  if $decision > 0.5",
        "    let lo = mid",
        "  else",
        "    let hi = mid",
        "  end",
        "  let k = k + 1",
        "end",
        f"echo decision {label} $&lo $&hi",
    ]


def main():
    run = simulate.Run()
    outside = run.column()
    lines = [f".include {run.folder / 'column.spice'}",
             f".param rwl_wire={outside[f'RWL{simulate.ROW}'] * 14 / 15:.4e}"
             f" wwl_wire={outside[f'WWL{simulate.ROW}'] * 14 / 15:.4e}",
             f".include {simulate.BENCHES / 'readpath.spice'}"]
    lines += simulate.storage(simulate.ROW, run.vdd)
    lines += [".save v(vdd) v(qa) v(qb)", ".control", "setplot const", "alterparam code = 4"]
    search(lines, "qa", False, "zero")
    search(lines, "qb", True, "one")
    lines.append(".endc")
    text = run.ngspice(run.deck("decision", lines))
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["decision"] and len(words) == 4:
            found[words[1]] = (float(words[2]), float(words[3]))
    if sorted(found) != ["one", "zero"]:
        raise simulate.SimulationError(f"decision search gave {sorted(found)}")
    for label, (low, high) in found.items():
        if min(abs(low), abs(high)) < 1e-9 or max(abs(low), abs(high)) > WINDOW[label] - 2 * (high - low):
            raise simulate.SimulationError(f"the {label} decision did not flip inside the window")
    zero = -(found["zero"][0] + found["zero"][1]) / 2
    one = (found["one"][0] + found["one"][1]) / 2
    print(f"decision_zero_mv = {1000 * zero:.1f}")
    print(f"decision_one_mv = {1000 * one:.1f}")
    print(f"decision_margin_mv = {1000 * min(zero, one):.1f}")
    print(f"decision_resolution_mv = {1000 * (found['one'][1] - found['one'][0]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationError, ValueError) as error:
        print(f"decision bench: {error}", file=sys.stderr)
        sys.exit(1)
