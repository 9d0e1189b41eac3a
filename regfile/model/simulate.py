"""Block simulations for the model: each writes a deck into the run folder and runs ngspice."""

import math
import os
import pathlib
import re
import subprocess
import sys

from regfile.measure import waves
from regfile.model import column

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "model"
# The offset row's deck and its sample count, which the margin bench reruns
OFFSET_DECK = ROOT / "benches" / "offset.sp"
OFFSET_SAMPLES = 40
ROW = 5
COLUMN = 15
# Cells of the spread bench, all in one deck under one seed
SPREAD_SAMPLES = 200
SPREAD_SEED = 1
SPREAD_WAVE = "readpath_code4.txt"
# Devices of the read stack's size in the run that measures its threshold sigma
READ_SIGMA_SAMPLES = 1000
READ_SIGMA_SEED = 2
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def command(main, name):
    """Run a command bench's main, and exit 1 with the bench's name on a simulation or fit error."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        sys.exit(1)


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
        """Cut the critical column from the extracted array once, and return the wordline loads outside it."""
        if self._column is None:
            text, outside = column.cut(self.netlist.read_text(), COLUMN)
            (self.folder / "column.spice").write_text(text)
            self._column = outside
            self._text = text
        return self._column

    def wordline_loads(self):
        """RWL and WWL wire of the selected row that the read path's harness adds to its two columns, F."""
        outside = self.column()
        return column.wordline_loads(self._text, outside, ROW)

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
    rwl, wwl = run.wordline_loads()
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


def _joined(text):
    """The netlist's lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = lines[-1].rstrip() + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _subckts(text):
    """Every subckt of a netlist, by name, as its joined lines from .subckt to .ends.

    signoff writes a listed cell's child again under its parent, so a name
    may come twice, but only with the same lines.
    """
    found = {}
    name = None
    for line in _joined(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) >= 2:
            name = words[1]
            body = []
        if name is not None:
            body.append(line)
            if words[0].lower() == ".ends":
                if found.get(name, body) != body:
                    raise SimulationError(f"the netlist defines {name} twice, differently")
                found[name] = body
                name = None
    return found


def _subckt(text, name):
    found = _subckts(text).get(name)
    if not found:
        raise SimulationError(f"no subckt {name} in the bench's netlist")
    return found


def _instanced(lines):
    """The subckt names of the X lines, in order of first use."""
    names = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain and plain[-1] not in names:
                names.append(plain[-1])
    return names


def offset_cells(netlist, deck):
    """The subckts that the offset deck instantiates, and their children, from the bench's netlist.

    They come in order of first use, as in the cells file that signoff
    writes for a sample of the offset row. Names that the netlist lacks
    must be the kit's own devices.
    """
    known = _subckts(netlist)
    order = []
    waiting = _instanced(_joined(deck))
    while waiting:
        name = waiting.pop(0)
        if name in order:
            continue
        if name not in known:
            if name.startswith("sky130_fd_pr__"):
                continue
            raise SimulationError(f"the offset deck instantiates {name}, which the bench's netlist lacks")
        order.append(name)
        waiting += _instanced(known[name][1:-1])
    return "\n".join(["* The cells of the offset row's deck, from the bench's netlist"]
                     + [line for name in order for line in [f"* {name}"] + known[name] + [""]])


def mismatch_header(header, seed):
    """The bench's header with mismatch switched on and the sample's seed, as signoff heads a sample of a row."""
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0[ \t]*$", ".param MC_MM_SWITCH=1", header)
    if switched != 1:
        raise SimulationError(f"the bench's header sets MC_MM_SWITCH=0 {switched} times, not once")
    text, seeded = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if seeded != 1:
        raise SimulationError(f"the bench's header has {seeded} seed options, not one")
    return text


def offset_trailer(header):
    """The parameters that signoff repeats after a sample's body: vdd, then the kit section's own.

    header is the sample's own, since these lines hold MC_MM_SWITCH too.
    """
    lines = header.splitlines()
    vdd = [line for line in lines if line.startswith(".param vdd=")]
    first = next((i for i, line in enumerate(lines) if line.startswith((".include", ".lib"))), len(lines))
    kit = [line for line in lines[:first] if line.startswith(".param ")]
    if len(vdd) != 1 or not kit:
        raise SimulationError("the bench's header has no single .param vdd or no kit parameters")
    return vdd + kit


def offset_body(deck):
    """The offset deck without its title line and its .end."""
    lines = deck.splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SimulationError(f"{OFFSET_DECK.name} does not end with .end")
    return lines[:-1]


OFFSET_LINE = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def offset_figure(text, seed):
    """The last offset_mv that one sample printed, in mV."""
    found = OFFSET_LINE.findall(text)
    if not found:
        raise SimulationError(f"offset sample {seed} printed no offset_mv")
    try:
        value = float(found[-1])
    except ValueError:
        raise SimulationError(f"offset sample {seed} printed offset_mv = {found[-1]}") from None
    if not math.isfinite(value):
        raise SimulationError(f"offset sample {seed} printed offset_mv = {value}")
    return value


def offset_samples(run, samples=OFFSET_SAMPLES):
    """offset_mv of each of the offset row's mismatch samples, seeds 1 to samples.

    Each sample's deck is the one that signoff writes for the row: the
    header with mismatch on and the sample's seed, the cells, then
    benches/offset.sp. The samples run one ngspice process at a time.
    """
    deck = OFFSET_DECK.read_text()
    header = run.header.read_text()
    cells = run.folder / "offset_cells.spice"
    cells.write_text(offset_cells(run.netlist.read_text(), deck))
    body = offset_body(deck)
    values = []
    for seed in range(1, samples + 1):
        path = run.folder / f"offset_sample_{seed}.sp"
        head = mismatch_header(header, seed)
        lines = [head.rstrip("\n"), f".include {cells}"] + body + offset_trailer(head) + [".end", ""]
        path.write_text("\n".join(lines))
        values.append(offset_figure(run.ngspice(path), seed))
    return values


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


def _wrdata_rows(path):
    """Number rows of a wrdata file without vector names."""
    return [list(map(float, line.split())) for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip()[0].isalpha()]


def wordline_levels(vdd, reach=0.0, step=0.05):
    """RWL levels of the current tables, from 0 V to VDD plus reach in equal steps of about step, VDD among them."""
    per_step = vdd / math.ceil(round(vdd / step, 6))
    count = math.ceil(round((vdd + reach) / per_step, 6)) + 1
    return [per_step * k for k in range(count)]


def gate_levels(vdd, below=0.0, above=0.0, step=0.05):
    """RD gate levels of the stored 0's table, from VDD less below to VDD plus above, VDD among them."""
    low = math.ceil(round(below / step, 6))
    high = math.ceil(round(above / step, 6))
    return [vdd + step * k for k in range(-low, high + 1)]


def column_current(run, step=0.02):
    """Current that the column draws from RBL against RBL voltage, with RWL5 low and at VDD.

    Column a holds 0 in row 5 and 1 elsewhere, column b the opposite.
    Returns the swept voltages and {(stored, RWL5): currents}.
    """
    run.column()
    top = run.vdd + 0.1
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
    levels = (0.0, run.vdd)
    for k, level in enumerate(levels):
        lines += [f"alter Vrwl dc = {level}",
                  f"dc Vrbla 0 {top:.3f} {step}",
                  f"wrdata read_zero_{k}.txt -i(Vrbla) v(xcola.q_5_15) v(xcola.q_4_15)",
                  f"dc Vrblb 0 {top:.3f} {step}",
                  f"wrdata read_one_{k}.txt -i(Vrblb) v(xcolb.q_5_15) v(xcolb.q_4_15)"]
    lines.append(".endc")
    run.ngspice(run.deck("read_current", lines))
    currents = {}
    volts = None
    for k, level in enumerate(levels):
        for name, stored in ((f"read_zero_{k}.txt", 0), (f"read_one_{k}.txt", 1)):
            rows = _wrdata_rows(run.folder / name)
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
            currents[stored, level] = [max(row[1], 0.0) for row in rows]
    return volts, currents


def read_stack(netlist):
    """(model, w, l) of the read devices XRA and XRD of the bench's rf_bitcell."""
    cell = _subckt(netlist, "rf_bitcell")
    stack = {}
    for line in cell[1:-1]:
        words = line.split()
        if words and words[0] in ("XRD", "XRA"):
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            stack[words[0]] = (words[5], float(params["w"]), float(params["l"]))
    if sorted(stack) != ["XRA", "XRD"]:
        raise SimulationError("rf_bitcell has no read stack XRD and XRA")
    return stack


def stack_current(run, levels, volts, gates):
    """Current of the cell's read stack alone against RBL, RWL and RD's gate, [gate][rwl][v].

    The stack is the two read devices of rf_bitcell with its sizes. RD's
    gate stands for QB, so a level below VDD is RD's threshold raised by
    that much.
    """
    stack = read_stack(run.netlist.read_text())
    ra, rd = stack["XRA"], stack["XRD"]
    step = round(volts[1] - volts[0], 6)
    rwl_step = levels[1] - levels[0]
    lines = ["Vrbl rbl 0 0", "Vrwl rwl 0 0", f"Vqb qb 0 {run.vdd}",
             f"XRA rbl rwl mid 0 {ra[0]} w={ra[1]} l={ra[2]}",
             f"XRD mid qb 0 0 {rd[0]} w={rd[1]} l={rd[2]}",
             ".control"]
    for g, gate in enumerate(gates):
        lines += [f"alter Vqb dc = {gate}",
                  f"dc Vrbl {volts[0]} {volts[-1] + step / 10:.5f} {step} Vrwl {levels[0]} "
                  f"{levels[-1] + rwl_step / 10:.8f} {rwl_step:.8f}",
                  f"wrdata stack_{g}.txt -i(Vrbl)"]
    lines.append(".endc")
    run.ngspice(run.deck("stack", lines))
    table = []
    for g in range(len(gates)):
        name = f"stack_{g}.txt"
        rows = _wrdata_rows(run.folder / name)
        if len(rows) != len(levels) * len(volts):
            raise SimulationError(f"{name} has {len(rows)} points, not {len(levels)} levels of {len(volts)}")
        blocks = [rows[k * len(volts):(k + 1) * len(volts)] for k in range(len(levels))]
        for block in blocks:
            if any(abs(row[0] - v) > 1e-6 for row, v in zip(block, volts)):
                raise SimulationError(f"{name} swept other voltages")
        table.append([[row[1] for row in block] for block in blocks])
    return table


# The composed table must give the column's own current at a full wordline within this
COMPOSE_TOLERANCE = 0.01


def compose_current(volts, column, levels, gates, stack, vdd):
    """The current tables from the stack's own and the column's with RWL5 low and at VDD.

    column is {(stored, RWL5): currents} as column_current gives it, and
    stack [gate][rwl][v] at gates and then at a gate of 0 V, the stored 1's.
    Each table is the stack's current plus the column's with RWL5 low less
    the stack's there, which is the other cells' leakage. At a full
    wordline the sum must give the column's own current.
    """
    full = min(range(len(levels)), key=lambda k: abs(levels[k] - vdd))
    if abs(levels[full] - vdd) > 1e-9 or abs(levels[0]) > 1e-9 or vdd not in gates:
        raise SimulationError("the stack's levels must hold 0 V and VDD, and its gates VDD")

    def composed(table, stored):
        leak = [c - s for c, s in zip(column[stored, 0.0], table[0])]
        return [[max(s + l, 0.0) for s, l in zip(row, leak)] for row in table]

    i_zero = [composed(table, 0) for table in stack[:-1]]
    i_one = composed(stack[-1], 1)
    for stored, built in ((0, i_zero[gates.index(vdd)][full]), (1, i_one[full])):
        measured = column[stored, vdd]
        worst = max(abs(b - m) for b, m in zip(built, measured))
        if worst > COMPOSE_TOLERANCE * max(max(measured), 1e-9):
            raise SimulationError(f"the stack's current with the column's leakage misses the column's own "
                                  f"by {worst:.3e} A at a full wordline, stored {stored}")
    table = {"v": list(volts), "rwl": list(levels), "i_zero": i_zero, "i_one": i_one}
    if len(gates) > 1:
        table["qb"] = list(gates)
    else:
        table["i_zero"] = i_zero[0]
    return table


def read_current(run, reach=0.0, below=0.0):
    """The column's current tables against RBL and RWL, the stored 0's also against RD's gate.

    The RWL levels reach VDD plus reach, for cells whose RA threshold lies
    that far low, and RD's gate runs from VDD less below to VDD plus reach.
    """
    volts, column = column_current(run)
    levels = wordline_levels(run.vdd, reach)
    gates = gate_levels(run.vdd, below, reach)
    stack = stack_current(run, levels, volts, gates + [0.0])
    return compose_current(volts, column, levels, gates, stack, run.vdd)


def capacitance(run, points=(0.6, 0.9, 1.2, 1.5), slew=2e9):
    """RBL capacitance of the column with its latch input, at several voltages, as a read sees it.

    RBL is driven down from VDD at slew volts a second, about a read's own
    rate at ss, and C(V) is the source's current over the slew. An AC
    analysis instead took the latch's floating tail node at its operating
    point, where a read never leaves it, and came out 3 fF low at ss.
    """
    run.column()
    volts = sorted(set(list(points) + [round(run.vdd - 0.05, 3)]))
    start, stop = run.vdd, min(volts) - 0.1
    duration = (start - stop) / slew
    lines = [f".include {run.folder / 'column.spice'}",
             f"Vdd vdd 0 {run.vdd}",
             f"Vref vref 0 {run.vdd - 0.3}",
             "Vsae sae 0 0",
             f"Vpre pre_n 0 {run.vdd}",
             f"Vrbl rbl 0 pwl(0 {start} 100p {start} {100e-12 + duration:.4e} {stop})",
             "XCOL " + " ".join(["0"] * 32) + " vdd vdd rbl vdd 0 rf_column",
             "XSENSE rbl vref sae pre_n vdd 0 vdd vdd q vdd 0 rf_sense",
             "Cq q 0 10f"]
    for row in range(16):
        zero = 0.0 if row == ROW else run.vdd
        lines.append(f".ic v(xcol.q_{row}_{COLUMN})={zero} v(xcol.qb_{row}_{COLUMN})={run.vdd - zero}")
    lines += [".control", f"tran 1p {100e-12 + duration:.4e}"]
    for volt in volts:
        lines += [f"meas tran current_at find i(Vrbl) when v(rbl)={volt} fall=1",
                  f"let cap = abs(current_at) / {slew}",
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


def read_sigma(run, samples=READ_SIGMA_SAMPLES, seed=READ_SIGMA_SEED):
    """Threshold sigma of the read devices RA and RD, V, from the kit's mismatch.

    Each sample is one device of the read stack's size, diode-connected at
    a fixed current, and its gate's spread is the threshold's, since the
    kit's mismatch moves only the threshold.
    """
    stack = read_stack(run.netlist.read_text())
    sizes = list(dict.fromkeys(stack.values()))
    header = run.folder / "read_sigma_header.spice"
    header.write_text(mismatch_header(run.header.read_text(), seed))
    lines = ["read_sigma: threshold spread of the read devices", f".include {header}",
             f"Vdd vdd 0 {run.vdd}"]
    for k, (model, w, l) in enumerate(sizes):
        for i in range(samples):
            lines.append(f"I{k}_{i} vdd g{k}_{i} {0.5e-6 * w / l:.4e}")
            lines.append(f"X{k}_{i} g{k}_{i} g{k}_{i} 0 0 {model} w={w} l={l}")
    lines += [".control", "op"]
    lines += [f"echo mismatch {k} {i} $&v(g{k}_{i})" for k in range(len(sizes)) for i in range(samples)]
    lines += [".endc", ".end", ""]
    path = run.folder / "read_sigma.sp"
    path.write_text("\n".join(lines))
    text = run.ngspice(path)
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["mismatch"]:
            values.setdefault(int(words[1]), []).append(float(words[3]))
    sigma = {}
    for k, size in enumerate(sizes):
        found = values.get(k, [])
        if len(found) != samples:
            raise SimulationError(f"read device mismatch run gave {len(found)} of {samples} samples")
        mean = sum(found) / samples
        sigma[size] = (sum((v - mean) ** 2 for v in found) / (samples - 1)) ** 0.5
    return {"ra": sigma[stack["XRA"]], "rd": sigma[stack["XRD"]], "samples": samples}


def noise(run, integration=150e-12, low=1e5):
    """Input-referred noise of the latch's first stage, integrated over its decision window.

    An estimate: ngspice has no periodic noise analysis, so the input pair and
    its tail are biased as while they integrate (both inputs at VREF, SAE and
    PRE_N at VDD, so that the tail and its PRE_N device conduct in series)
    with resistor loads holding the drains at mid supply, and .noise is
    integrated from the low frequency to 1 / (2 * integration).
    """
    latch = _subckt(run.netlist.read_text(), "rf_latch")
    names = ("XINR", "XINV", "XTAIL", "XTAILP")
    parts = {}
    for line in latch[1:-1]:
        words = line.split()
        if words and words[0] in names:
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            parts[words[0]] = (words[5], params["w"], params["l"])
    if sorted(parts) != sorted(names):
        raise SimulationError("rf_latch has no input pair XINR and XINV with the tail XTAIL and XTAILP")

    def device(name, drain, gate, source):
        model, w, l = parts[name]
        return f"{name} {drain} {gate} {source} 0 {model} w={w} l={l}"

    vin = run.vdd - 0.3
    lines = [".option sparse",
             f"Vdd vdd 0 {run.vdd}",
             f"Vin inr 0 dc {vin} ac 1",
             f"Vref inv 0 {vin}",
             "Rload_r vdd dn {rload}", "Rload_v vdd dp {rload}",
             ".param rload=10k",
             device("XINR", "dn", "inr", "tail"),
             device("XINV", "dp", "inv", "tail"),
             device("XTAIL", "tail", "vdd", "tailp"),
             device("XTAILP", "tailp", "vdd", "0"),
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


def _pwl(times, values):
    pairs = " ".join(f"{t:.5e} {v:.5f}" for t, v in zip(times, values))
    return f"pwl({pairs})"


def spread_deck(header, netlist, wordline, read, capacitance, vdd, samples):
    """The spread bench's deck: sampled cells storing 0, each on its own copy of the column's load.

    wordline is (times, volts) of the read path's RWL, read the code's row
    of readpath figures (t_sae, v_pre) and capacitance the column's C(V)
    as capacitance() gives it.
    """
    volts, farads = capacitance["v"], capacitance["c"]
    # Held flat past the table's ends, as the model holds it
    table = [(-1.0, farads[0])] + list(zip(volts, farads)) + [(vdd + 1.0, farads[-1])]
    curve = ", ".join(f"{v:.4f}, {c:.5e}" for v, c in table)
    lines = [f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd}",
             f"Vrwl rwl 0 {_pwl(*wordline)}",
             "* The column's read-bitline capacitance with its sense column, as the model's ramp measured it",
             ".subckt spread_load RBL",
             f"CL RBL 0 C = 'pwl(v(RBL), {curve})'",
             ".ends spread_load"]
    for k in range(samples):
        lines += [f"XCELL{k} 0 rwl vdd vdd rbl{k} q{k} qb{k} vdd 0 rf_bitcell",
                  f"XLOAD{k} rbl{k} spread_load",
                  f".ic v(rbl{k})={read['v_pre']:.5f} v(q{k})=0 v(qb{k})={vdd}"]
    lines += [".control", f"tran 2p {read['t_sae'] + 20e-12:.5e}"]
    for k in range(samples):
        lines += [f"meas tran rbl_{k} find v(rbl{k}) at={read['t_sae']:.5e}",
                  f"echo spread {k} $&rbl_{k}"]
    lines.append(".endc")
    return lines


def cell_spread(run, read, capacitance, samples=SPREAD_SAMPLES, seed=SPREAD_SEED):
    """Bitline of each mismatch sample of a cell storing 0 at the code's SAE, V.

    The cells are the schematic rf_bitcell with the kit's mismatch, one
    seed for the whole deck. Each drives its own bitline, loaded as the
    column is, from the read path's wordline at the code whose waveform
    the read path wrote.
    """
    wave = waves.read_wrdata(run.folder / SPREAD_WAVE)
    times = wave.time
    rwl = wave.column(lambda name: name.lower() == "v(rwl5)", "RWL5")
    header = run.folder / "spread_header.spice"
    header.write_text(mismatch_header(run.header.read_text(), seed))
    lines = spread_deck(header, run.netlist, (times, rwl), read, capacitance, run.vdd, samples)
    path = run.folder / "spread.sp"
    path.write_text("\n".join(["spread: cells with mismatch on the read path's wordline"] + lines
                               + [".end", ""]))
    text = run.ngspice(path)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["spread"] and len(words) == 3:
            found[int(words[1])] = float(words[2])
    if sorted(found) != list(range(samples)):
        raise SimulationError(f"spread run gave {len(found)} of {samples} samples")
    return [found[k] for k in range(samples)]
