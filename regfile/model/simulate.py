"""Block simulations for the model: each writes a deck into the run folder and runs ngspice."""

import os
import pathlib
import subprocess

from regfile.model import column

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "model"
ROW = 5
COLUMN = 15
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


class Run:
    """The sign-off environment of one corner, or a folder of one's own."""

    def __init__(self, folder=None):
        env = os.environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not env.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = pathlib.Path(env["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(env["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(folder or env.get("SIGNOFF_DIR") or ".").resolve()
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env.get("SIGNOFF_TEMP", "27"))
        self.corner = env.get("SIGNOFF_CORNER", "")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self._column = None

    def column(self):
        """Cut the critical column from the extracted array once."""
        if self._column is None:
            text, outside = column.cut(self.netlist.read_text(), COLUMN)
            (self.folder / "column.spice").write_text(text)
            self._column = outside
        return self._column

    def deck(self, name, lines):
        path = self.folder / f"{name}.sp"
        head = [f"{name}: model block simulation", f".include {self.header}",
                f".include {self.netlist}"]
        path.write_text("\n".join(head + lines + [".end", ""]))
        return path

    def ngspice(self, deck):
        log = deck.with_suffix(".log")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                stdout=open(log, "w"), stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise SimulationError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
        for marker in ("Error", "error:", "Could not find", "no such", "singular matrix", "Timestep too small"):
            for line in text.splitlines():
                if marker in line and "warning" not in line.lower():
                    raise SimulationError(f"{deck.name}: {line.strip()}")
        return text


def storage(row, vdd):
    """.ic lines: column a holds 0 in the row and 1 elsewhere, column b the opposite."""
    lines = []
    for other in range(16):
        zero = 0.0 if other == row else vdd
        lines.append(f".ic v(xcola.q_{other}_{COLUMN})={zero} v(xcola.qb_{other}_{COLUMN})={vdd - zero}")
        lines.append(f".ic v(xcolb.q_{other}_{COLUMN})={vdd - zero} v(xcolb.qb_{other}_{COLUMN})={zero}")
    return lines


def readpath(run):
    """SAE time and both bitlines at SAE for every code, from one deck."""
    outside = run.column()
    rwl = outside[f"RWL{ROW}"] * 14 / 15
    wwl = outside[f"WWL{ROW}"] * 14 / 15
    lines = [f".include {run.folder / 'column.spice'}",
             f".param rwl_wire={rwl:.4e} wwl_wire={wwl:.4e}",
             f".include {BENCHES / 'readpath.spice'}"]
    lines += storage(ROW, run.vdd)
    lines.append(f".include {BENCHES / 'readpath_scan.spice'}")
    text = run.ngspice(run.deck("readpath", lines))
    codes = {}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["readpath", "code"]:
            values = dict(zip(words[3::2], map(float, words[4::2])))
            codes[int(words[2])] = values
    if sorted(codes) != list(range(8)):
        raise SimulationError(f"readpath gave codes {sorted(codes)}, not 0 to 7")
    return codes


def _subckt(text, name):
    lines = text.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            for j in range(i + 1, len(lines)):
                if lines[j].split()[:1] and lines[j].split()[0].lower() == ".ends":
                    return lines[i:j + 1]
    raise SimulationError(f"no subckt {name} in {name} netlist")


def latch_devices(run):
    """Every transistor of rf_sense: name, model, width and length."""
    devices = []
    for line in _subckt(run.netlist.read_text(), "rf_sense")[1:-1]:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        devices.append((words[0], words[5], float(params["w"]), float(params["l"])))
    if len(devices) < 10:
        raise SimulationError(f"rf_sense has only {len(devices)} transistors")
    return devices


def shifted_latch(run):
    """rf_sense with a source in series with every gate, set by .param shift_NAME.

    A gate source of -d moves the device as a threshold shift of +d would.
    """
    lines = _subckt(run.netlist.read_text(), "rf_sense")
    out = [lines[0].replace("rf_sense", "rf_sense_shifted", 1)]
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].upper().startswith("X"):
            name = words[0].lower()
            gate = f"gate_{name}"
            out.append(f"V{name} {gate} {words[2]} {{-shift_{name}}}")
            words[2] = gate
            out.append(" ".join(words))
        else:
            out.append(line)
    out.append(".ends rf_sense_shifted")
    return "\n".join(out) + "\n"


def device_sigmas(run, samples=40):
    """Threshold mismatch sigma of each latch device's size, from copies of it.

    Each copy is diode-connected on the same current, so the spread of its
    gate voltage is its threshold spread, with a little of the current factor.
    """
    sizes = sorted({(model, w, l) for _, model, w, l in latch_devices(run)})
    lines = [".param MC_MM_SWITCH=1", f"Vdd vdd 0 {run.vdd}"]
    for k, (model, w, l) in enumerate(sizes):
        current = 0.5e-6 * w / l
        for i in range(samples):
            if "pfet" in model:
                lines.append(f"I{k}_{i} g{k}_{i} 0 {current:.4e}")
                lines.append(f"X{k}_{i} g{k}_{i} g{k}_{i} vdd vdd {model} w={w} l={l}")
            else:
                lines.append(f"I{k}_{i} vdd g{k}_{i} {current:.4e}")
                lines.append(f"X{k}_{i} g{k}_{i} g{k}_{i} 0 0 {model} w={w} l={l}")
    lines.append(".control")
    lines.append("op")
    for k in range(len(sizes)):
        for i in range(samples):
            lines.append(f"echo mismatch {k} {i} $&v(g{k}_{i})")
    lines.append(".endc")
    text = run.ngspice(run.deck("mismatch", lines))
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["mismatch"]:
            values.setdefault(int(words[1]), []).append(float(words[3]))
    sigmas = {}
    for k, size in enumerate(sizes):
        found = values.get(k, [])
        if len(found) != samples:
            raise SimulationError(f"mismatch run gave {len(found)} samples of {size}")
        mean = sum(found) / samples
        sigmas[size] = (sum((v - mean) ** 2 for v in found) / (samples - 1)) ** 0.5
    return sigmas


def _search(lines, low, high, halvings, label):
    """ngspice lines of a binary search of dv for the latch's decision threshold."""
    lines += [
        f"let lo = {low}",
        f"let hi = {high}",
        "let k = 0",
        f"while k < {halvings}",
        "  setplot const",
        "  let mid = (lo + hi) / 2",
        "  alterparam dv = $&mid",
        "  reset",
        "  tran 10p 2.2n",
        "  meas tran qend find v(q) at=2.15n",
        "  let qhigh = qend / v(vdd)[0]",
        "  set decision = $&qhigh",
        "  setplot const",
        "  if $decision > 0.5",
        "    let hi = mid",
        "  else",
        "    let lo = mid",
        "  end",
        "  let k = k + 1",
        "end",
        "let threshold = (lo + hi) / 2",
        f"echo offset {label} $&threshold $&lo $&hi",
    ]


# Devices after the decision (output SR latch, Q driver) and the precharge,
# which is off while the latch decides. Each moved the threshold by 0.3 mV or
# less for a one-sigma shift at sf, so they are left out of the search.
AFTER_DECISION = ("XPRE", "XSRAN", "XSRBN", "XSRAP", "XSRBP", "XSSAN", "XSSBN", "XSSAP",
                  "XSSBP", "XQN", "XQP")


def offset(run, sigmas):
    """Mean offset and its sigma from each device's threshold shifted by its mismatch sigma."""
    run.column()
    devices = [device for device in latch_devices(run) if device[0] not in AFTER_DECISION]
    (run.folder / "latch_shifted.spice").write_text(shifted_latch(run))
    lines = [f".include {run.folder / 'column.spice'}",
             f".include {run.folder / 'latch_shifted.spice'}"]
    lines.append(".param " + " ".join(f"shift_{name.lower()}=0" for name, *_ in latch_devices(run)))
    lines.append(f".include {BENCHES / 'offset.spice'}")
    for row in range(16):
        lines.append(f".ic v(xcol.q_{row}_{COLUMN})=0 v(xcol.qb_{row}_{COLUMN})={run.vdd}")
    lines += [".control", "setplot const"]
    window = 0.25
    _search(lines, -window, window, 12, "base")
    lines.append("let base = threshold")
    for name, model, w, l in devices:
        sigma = sigmas[(model, w, l)]
        lines.append(f"alterparam shift_{name.lower()} = {sigma:.6e}")
        _search(lines, "base - 0.04", "base + 0.04", 7, name.lower())
        lines.append(f"alterparam shift_{name.lower()} = 0")
    lines.append(".endc")
    text = run.ngspice(run.deck("offset", lines))
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["offset"] and len(words) == 5:
            found[words[1]] = tuple(map(float, words[2:]))
    if "base" not in found:
        raise SimulationError("offset search gave no baseline threshold")
    base, low, high = found["base"]
    if abs(base) > window - 2 * (high - low):
        raise SimulationError(f"offset baseline {base} at the window's edge")
    contributions = {}
    for name, model, w, l in devices:
        key = name.lower()
        if key not in found:
            raise SimulationError(f"offset search gave nothing for {name}")
        threshold, low, high = found[key]
        if abs(threshold - base) > 0.04 - 2 * (high - low):
            raise SimulationError(f"offset of {name} shifted to the window's edge")
        contributions[name] = threshold - base
    sigma = sum(value ** 2 for value in contributions.values()) ** 0.5
    return {"mean": base, "sigma": sigma, "contributions": contributions}


def wires(run):
    """RBL wire capacitance of every column of the extracted array, F."""
    text = run.netlist.read_text()
    found = []
    for index in range(16):
        body, _ = column.cut(text, index)
        total = 0.0
        for line in body.splitlines():
            words = line.split()
            if words[:1] and words[0].startswith("C") and "RBL" in words[1:3]:
                total += float(words[3])
        found.append(total)
    return found


def read_current(run, step=0.02, levels=9):
    """Current that the column draws from RBL against RBL and RWL voltage, stored 0 and stored 1.

    Column a holds 0 in row 5 and 1 elsewhere, column b the opposite. RWL5
    steps from 0 to VDD in levels steps and the other wordlines stay low.
    """
    run.column()
    top = run.vdd + 0.1
    rwl = [round(run.vdd * k / (levels - 1), 4) for k in range(levels)]
    lines = [f".include {run.folder / 'column.spice'}",
             f"Vdd vdd 0 {run.vdd}",
             f"Vrwl rwl 0 {run.vdd}",
             "Vrbla rbla 0 0", "Vrblb rblb 0 0"]
    for name in ("a", "b"):
        wordlines = " ".join("rwl" if row == ROW else "0" for row in range(16))
        lines.append(f"XCOL{name.upper()} " + " ".join(["0"] * 16) + f" {wordlines} vdd vdd rbl{name} vdd 0 rf_column")
    for row in range(16):
        zero = 0.0 if row == ROW else run.vdd
        lines.append(f".nodeset v(xcola.q_{row}_{COLUMN})={zero} v(xcola.qb_{row}_{COLUMN})={run.vdd - zero}")
        lines.append(f".nodeset v(xcolb.q_{row}_{COLUMN})={run.vdd - zero} v(xcolb.qb_{row}_{COLUMN})={zero}")
    lines.append(".control")
    for k, level in enumerate(rwl):
        lines += [f"alter Vrwl dc = {level}",
                  f"dc Vrbla 0 {top:.3f} {step}",
                  f"wrdata read_zero_{k}.txt -i(Vrbla) v(xcola.q_5_15) v(xcola.q_4_15)",
                  f"dc Vrblb 0 {top:.3f} {step}",
                  f"wrdata read_one_{k}.txt -i(Vrblb) v(xcolb.q_5_15) v(xcolb.q_4_15)"]
    lines.append(".endc")
    run.ngspice(run.deck("read_current", lines))
    tables = {0: [], 1: []}
    volts = None
    for k in range(levels):
        for name, stored in ((f"read_zero_{k}.txt", 0), (f"read_one_{k}.txt", 1)):
            rows = [list(map(float, line.split())) for line in (run.folder / name).read_text().splitlines()
                    if line.strip() and not line.lstrip()[0].isalpha()]
            if len(rows) < 5:
                raise SimulationError(f"{name} has {len(rows)} points")
            q_selected, q_other = rows[-1][3], rows[-1][5]
            expected = 0.0 if stored == 0 else run.vdd
            if abs(q_selected - expected) > 0.1 or abs(q_other - (run.vdd - expected)) > 0.1:
                raise SimulationError(f"{name}: the column lost its stored data during the sweep")
            sweep = [row[0] for row in rows]
            if volts is None:
                volts = sweep
            elif sweep != volts:
                raise SimulationError(f"{name} swept other voltages")
            tables[stored].append([max(row[1], 0.0) for row in rows])
    return {"v": volts, "rwl": rwl, "i_zero": tables[0], "i_one": tables[1]}


def capacitance(run, points=(0.6, 0.9, 1.2, 1.5)):
    """Small-signal RBL capacitance of the column with its latch input, at several voltages."""
    run.column()
    volts = sorted(set(list(points) + [round(run.vdd, 3)]))
    lines = [f".include {run.folder / 'column.spice'}",
             f"Vdd vdd 0 {run.vdd}",
             f"Vref vref 0 {run.vdd - 0.3}",
             "Vsae sae 0 0",
             f"Vpre pre_n 0 {run.vdd}",
             "Vrbl rbl 0 dc 0 ac 1",
             "XCOL " + " ".join(["0"] * 32) + " vdd vdd rbl vdd 0 rf_column",
             "XSENSE rbl vref sae pre_n q vdd 0 rf_sense",
             "Cq q 0 10f"]
    for row in range(16):
        zero = 0.0 if row == ROW else run.vdd
        lines.append(f".nodeset v(xcol.q_{row}_{COLUMN})={zero} v(xcol.qb_{row}_{COLUMN})={run.vdd - zero}")
    lines.append(".control")
    for volt in volts:
        lines += [f"alter Vrbl dc = {volt}",
                  "ac lin 1 10meg 10meg",
                  "let cap = abs(imag(i(Vrbl))) / (2 * pi * 10e6)",
                  f"echo capacitance {volt} $&cap"]
    lines.append(".endc")
    text = run.ngspice(run.deck("capacitance", lines))
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["capacitance"]:
            found[float(words[1])] = float(words[2])
    if sorted(found) != volts:
        raise SimulationError(f"capacitance run gave {sorted(found)}, not {volts}")
    return {"v": volts, "c": [found[v] for v in volts]}


def cell_sigma(run, sigmas=None):
    """Relative sigma of a cell's read current from the mismatch of its two read devices."""
    cell = _subckt(run.netlist.read_text(), "rf_bitcell")
    stack = {}
    for line in cell[1:-1]:
        words = line.split()
        if words and words[0] in ("XRD", "XRA"):
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            stack[words[0]] = (words[5], float(params["w"]), float(params["l"]))
    if sorted(stack) != ["XRA", "XRD"]:
        raise SimulationError("rf_bitcell has no read stack XRD and XRA")
    model, w, l = stack["XRD"]
    sizes = {size: None for size in stack.values()}
    lines = [".param MC_MM_SWITCH=1", f"Vdd vdd 0 {run.vdd}"]
    samples = 40
    for k, (model, w, l) in enumerate(sizes):
        for i in range(samples):
            lines.append(f"I{k}_{i} vdd g{k}_{i} {0.5e-6 * w / l:.4e}")
            lines.append(f"X{k}_{i} g{k}_{i} g{k}_{i} 0 0 {model} w={w} l={l}")
    lines += [".control", "op"]
    lines += [f"echo mismatch {k} {i} $&v(g{k}_{i})" for k in range(len(sizes)) for i in range(samples)]
    lines.append(".endc")
    text = run.ngspice(run.deck("cell_mismatch", lines))
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["mismatch"]:
            values.setdefault(int(words[1]), []).append(float(words[3]))
    size_sigma = {}
    for k, size in enumerate(sizes):
        found = values.get(k, [])
        if len(found) != samples:
            raise SimulationError(f"cell mismatch run gave {len(found)} samples")
        mean = sum(found) / samples
        size_sigma[size] = (sum((v - mean) ** 2 for v in found) / (samples - 1)) ** 0.5

    # Read stack alone, RBL 0.3 V below VDD, each gate moved by its sigma in turn
    rd, ra = stack["XRD"], stack["XRA"]
    lines = [f"Vdd vdd 0 {run.vdd}", f"Vrbl rbl 0 {run.vdd - 0.3}",
             ".param drd=0 dra=0",
             "Vgd gd 0 {" + f"{run.vdd}" + "-drd}", "Vga ga 0 {" + f"{run.vdd}" + "-dra}",
             f"XRA rbl ga mid 0 {ra[0]} w={ra[1]} l={ra[2]}",
             f"XRD mid gd 0 0 {rd[0]} w={rd[1]} l={rd[2]}",
             ".control", "op", "let base = -i(Vrbl)", "echo stack base $&base",
             f"alterparam drd = {size_sigma[rd]:.6e}", "reset", "op", "let moved = -i(Vrbl)",
             "echo stack rd $&moved", "alterparam drd = 0",
             f"alterparam dra = {size_sigma[ra]:.6e}", "reset", "op", "let moved = -i(Vrbl)",
             "echo stack ra $&moved", ".endc"]
    text = run.ngspice(run.deck("cell_stack", lines))
    currents = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["stack"]:
            currents[words[1]] = float(words[2])
    if sorted(currents) != ["base", "ra", "rd"] or currents["base"] <= 0:
        raise SimulationError(f"read stack run gave {currents}")
    base = currents["base"]
    return (((currents["rd"] - base) / base) ** 2 + ((currents["ra"] - base) / base) ** 2) ** 0.5


def noise(run, integration=150e-12, low=1e5):
    """Input-referred noise of the latch's first stage, integrated over its decision window.

    An estimate: ngspice has no periodic noise analysis, so the input pair and
    its tail are biased as while they integrate (tail gate at VDD, both inputs
    at VREF) with resistor loads holding the drains at mid supply, and .noise
    is integrated from the low frequency to 1 / (2 * integration).
    """
    sense = _subckt(run.netlist.read_text(), "rf_sense")
    parts = {}
    for line in sense[1:-1]:
        words = line.split()
        if words and words[0] in ("XINR", "XINV", "XTAIL"):
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            parts[words[0]] = (words[5], params["w"], params["l"])
    if sorted(parts) != ["XINR", "XINV", "XTAIL"]:
        raise SimulationError("rf_sense has no input pair XINR, XINV and tail XTAIL")
    vin = run.vdd - 0.3
    lines = [".option sparse",
             f"Vdd vdd 0 {run.vdd}",
             f"Vin inr 0 dc {vin} ac 1",
             f"Vref inv 0 {vin}",
             "Rload_r vdd dn {rload}", "Rload_v vdd dp {rload}",
             ".param rload=10k",
             f"XINR dn inr tail 0 {parts['XINR'][0]} w={parts['XINR'][1]} l={parts['XINR'][2]}",
             f"XINV dp inv tail 0 {parts['XINV'][0]} w={parts['XINV'][1]} l={parts['XINV'][2]}",
             f"XTAIL tail vdd 0 0 {parts['XTAIL'][0]} w={parts['XTAIL'][1]} l={parts['XTAIL'][2]}",
             ".control",
             "op",
             "let half = -i(Vdd) / 2",
             # loads that put each drain at mid supply
             f"let r = {run.vdd / 2} / half",
             "alterparam rload = $&r",
             "reset",
             f"noise v(dn, dp) Vin dec 20 {low} {1 / (2 * integration):.4e}",
             "setplot noise2",
             "let total = inoise_total",
             "echo noise total $&total",
             ".endc"]
    text = run.ngspice(run.deck("noise", lines))
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["noise", "total"]:
            value = float(words[2])
            if not value > 0:
                raise SimulationError(f"noise gave {value}")
            return value
    raise SimulationError("noise run printed no total")
