"""Decision margin: the VREF shift at which each column's read flips, against the distance at SAE."""


from regfile.model import simulate

HALVINGS = 10
WINDOW = {"zero": 1.2, "one": 0.6}
# The default code and the lowest, where the slow corner must fail
CODES = (4, 0)


def distances(lines, code):
    """ngspice lines of one unshifted read: both bitlines' distance from VREF at SAE's midpoint."""
    lines += [
        "setplot const",
        "alterparam vref_shift = 0",
        f"alterparam code = {code}",
        "reset",
        "tran 5p 3.4n 0 5p",
        "let half = v(vdd)[0]/2",
        "meas tran tsae when v(sae)=$&half rise=1",
        "meas tran rbl_zero find v(rbla) at=$&tsae",
        "meas tran rbl_one find v(rblb) at=$&tsae",
        "meas tran ref find v(vref) at=$&tsae",
        "let zero = ref - rbl_zero",
        "let one = rbl_one - ref",
        f"echo distance {code} $&zero $&one",
    ]


def search(lines, node, positive, label, window):
    """ngspice lines of a binary search of vref_shift for the flip of one latch's decision."""
    low, high = (0.0, window) if positive else (-window, 0.0)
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
    rwl, wwl = run.wordline_loads()
    lines = [f".include {run.folder / 'column.spice'}",
             f".param rwl_wire={rwl:.4e} wwl_wire={wwl:.4e}",
             f".include {simulate.BENCHES / 'readpath.spice'}"]
    lines += simulate.storage(simulate.ROW, run.vdd)
    lines += [".save v(vdd) v(qa) v(qb) v(sae) v(rbla) v(rblb) v(vref)", ".control"]
    for code in CODES:
        distances(lines, code)
        lines += ["setplot const", f"alterparam code = {code}"]
        search(lines, "qa", False, f"zero{code}", WINDOW["zero"])
        search(lines, "qb", True, f"one{code}", WINDOW["one"])
    lines.append(".endc")
    text = run.ngspice(run.deck("decision", lines))
    found, distance = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["decision"] and len(words) == 4:
            found[words[1]] = (float(words[2]), float(words[3]))
        if words[:1] == ["distance"] and len(words) == 4:
            distance[int(words[1])] = {"zero": float(words[2]), "one": float(words[3])}
    expected = sorted(f"{label}{code}" for code in CODES for label in ("zero", "one"))
    if sorted(found) != expected or sorted(distance) != sorted(CODES):
        raise simulate.SimulationError(f"decision search gave {sorted(found)} and distances at {sorted(distance)}")
    for code in CODES:
        flips = {}
        for label in ("zero", "one"):
            low, high = found[f"{label}{code}"]
            window = WINDOW[label]
            if min(abs(low), abs(high)) < 1e-9 or max(abs(low), abs(high)) > window - 2 * (high - low):
                raise simulate.SimulationError(f"the {label} decision at code {code} did not flip inside the window")
            flips[label] = abs(low + high) / 2
        # The value that binds is the one with the smaller distance at SAE
        binding = min(("zero", "one"), key=lambda label: distance[code][label])
        for label in ("zero", "one"):
            print(f"decision_{label}_code{code}_mv = {1000 * flips[label]:.1f}")
            print(f"distance_{label}_code{code}_mv = {1000 * distance[code][label]:.1f}")
        print(f"decision_spread_code{code}_mv = {1000 * (flips[binding] - distance[code][binding]):.1f}")
        print(f"decision_margin_code{code}_mv = {1000 * min(flips.values()):.1f}")
    print(f"decision_resolution_mv = {1000 * (found[f'one{CODES[0]}'][1] - found[f'one{CODES[0]}'][0]):.2f}")

if __name__ == "__main__":
    simulate.command(main, "decision")
