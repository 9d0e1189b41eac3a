"""Read errors, storage errors and read access of the rw_short and rw_full benches."""

import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .access import read_access, worst_access
from .waves import (WaveformError, last_component, last_crossing, read_wrdata,
                    sample_bits, storage_position)

ROWS = 16
BITS = 16
Q_FILE = "rw_q.txt"
STORE_FILE = "rw_store.txt"

# Q and storage are sampled this long before the next rising edge
SAMPLE_MARGIN_NS = 0.2


class PatternError(Exception):
    pass


@dataclass
class Cycle:
    edge_ns: float
    we: int
    wa: int
    d: int
    re: int
    ra: int


@dataclass
class Pattern:
    period_ns: float
    stop_ns: float
    initial: list
    cycles: list

    def sample_ns(self, cycle):
        return cycle.edge_ns + self.period_ns - SAMPLE_MARGIN_NS


@dataclass
class Expected:
    """Word that Q must show at the end of a cycle; None where unchecked.
    through marks a read of the row that the same cycle writes."""
    word: object
    read: bool
    through: bool = False


@dataclass
class Verdict:
    errors: int
    reads: int
    holds: int
    storage_errors: int
    storage_checks: int
    access_ns: object
    notes: list
    through_errors: int = 0
    through_reads: int = 0
    through_access_ns: object = None


# Pattern file

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PatternError(f"{where} is not a number")
    return float(value)


def _integer(value, where, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise PatternError(f"{where} is not an integer from {low} to {high}")
    return value


def load_pattern(path):
    path = Path(path)
    try:
        content = json.loads(path.read_text())
    except OSError as error:
        raise PatternError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise PatternError(f"{path}: malformed JSON ({error})") from None
    if not isinstance(content, dict):
        raise PatternError(f"{path}: not a JSON object")

    for key in ("period_ns", "stop_ns", "initial", "cycles"):
        if key not in content:
            raise PatternError(f"{path}: no {key}")
    period = _number(content["period_ns"], f"{path}: period_ns")
    if period <= SAMPLE_MARGIN_NS:
        raise PatternError(f"{path}: period_ns {period:g} is too short")
    stop = _number(content["stop_ns"], f"{path}: stop_ns")

    initial = content["initial"]
    if not isinstance(initial, list) or len(initial) != ROWS:
        raise PatternError(f"{path}: initial must list {ROWS} words")
    initial = [_integer(word, f"{path}: initial[{row}]", 0, 2**BITS - 1)
               for row, word in enumerate(initial)]

    cycles = []
    entries = content["cycles"]
    if not isinstance(entries, list) or not entries:
        raise PatternError(f"{path}: cycles must be a non-empty list")
    for k, entry in enumerate(entries):
        where = f"{path}: cycle {k}"
        if not isinstance(entry, dict):
            raise PatternError(f"{where} is not an object")
        missing = [key for key in ("edge_ns", "we", "wa", "d", "re", "ra") if key not in entry]
        if missing:
            raise PatternError(f"{where} has no {', '.join(missing)}")
        cycles.append(Cycle(
            edge_ns=_number(entry["edge_ns"], f"{where} edge_ns"),
            we=_integer(entry["we"], f"{where} we", 0, 1),
            wa=_integer(entry["wa"], f"{where} wa", 0, ROWS - 1),
            d=_integer(entry["d"], f"{where} d", 0, 2**BITS - 1),
            re=_integer(entry["re"], f"{where} re", 0, 1),
            ra=_integer(entry["ra"], f"{where} ra", 0, ROWS - 1),
        ))

    for k in range(1, len(cycles)):
        if cycles[k].edge_ns - cycles[k - 1].edge_ns < period - 1e-9:
            raise PatternError(f"{path}: cycle {k} starts less than a period after cycle {k - 1}")
    return Pattern(period, stop, initial, cycles)


# Expected behaviour

def word_bits(word):
    return np.array([(word >> i) & 1 for i in range(BITS)])


def memory_after_cycles(pattern):
    """Memory contents at the end of each cycle, after its write."""
    memory = list(pattern.initial)
    states = []
    for cycle in pattern.cycles:
        if cycle.we:
            memory[cycle.wa] = cycle.d
        states.append(list(memory))
    return states


def is_write_through(cycle):
    return bool(cycle.re and cycle.we and cycle.ra == cycle.wa)


def expected_outputs(pattern):
    """A read shows its row as it was before the cycle's write, except a read
    of the row that the cycle writes, which shows the new word (write-through).
    With RE low, Q holds the last word read, which is unchecked before the
    first read."""
    memory = list(pattern.initial)
    word = None
    expected = []
    for cycle in pattern.cycles:
        through = is_write_through(cycle)
        if through:
            word = cycle.d
        elif cycle.re:
            word = memory[cycle.ra]
        expected.append(Expected(word, bool(cycle.re), through))
        if cycle.we:
            memory[cycle.wa] = cycle.d
    return expected


def changing_bits(expected):
    """For each cycle, the Q bits that a read must move; empty where the
    previous word is unknown, Q holds, or the word repeats."""
    changes = []
    previous = None
    for entry in expected:
        if entry.read and previous is not None:
            moved = previous ^ entry.word
            changes.append([i for i in range(BITS) if (moved >> i) & 1])
        else:
            changes.append([])
        previous = entry.word
    return changes


# Counting

def count_read_errors(q_bits, expected):
    """Wrong Q bits over the checked cycles; q_bits holds one sampled row of
    BITS per cycle. Returns (errors, reads, holds)."""
    errors = reads = holds = 0
    for sampled, entry in zip(q_bits, expected):
        if entry.word is None:
            continue
        errors += int(np.sum(np.asarray(sampled) != word_bits(entry.word)))
        if entry.read:
            reads += 1
        else:
            holds += 1
    return errors, reads, holds


def count_through_errors(q_bits, expected):
    """Wrong Q bits of the write-through reads alone. Returns (errors, reads)."""
    chosen = [(sampled, entry) for sampled, entry in zip(q_bits, expected) if entry.through]
    errors, reads, _ = count_read_errors([c[0] for c in chosen], [c[1] for c in chosen])
    return errors, reads


def count_storage_errors(stored_bits, memories):
    """Wrong storage bits; stored_bits is (cycles, ROWS, BITS) and memories
    the expected words after each cycle. Returns (errors, checks)."""
    stored_bits = np.asarray(stored_bits)
    expected = np.array([[word_bits(word) for word in memory] for memory in memories])
    if stored_bits.shape != expected.shape:
        raise ValueError(f"stored bits have shape {stored_bits.shape}, expected {expected.shape}")
    return int(np.sum(stored_bits != expected)), int(expected.size)


# Waveform files

def check_coverage(waves, start_ns, end_ns):
    t = waves.time * 1e9
    if t[0] > start_ns:
        raise WaveformError(f"{waves.path}: time axis starts at {t[0]:g} ns, after {start_ns:g} ns")
    if t[-1] < end_ns - 1e-6:
        raise WaveformError(f"{waves.path}: time axis ends at {t[-1]:g} ns, before the last "
                            f"sample at {end_ns:g} ns")


def q_columns(waves):
    clk = waves.column(lambda name: last_component(name) == "clk", "the CLK pin")
    bits = [waves.column(lambda name, i=i: last_component(name) == f"q{i}", f"Q bit q{i}")
            for i in range(BITS)]
    return clk, bits


def storage_columns(waves):
    found = {}
    for index, name in enumerate(waves.names[1:], 1):
        position = storage_position(name)
        if position is None:
            continue
        row, col = position
        if row >= ROWS or col >= BITS:
            raise WaveformError(f"{waves.path}: storage column {name} is outside the array")
        if position in found:
            raise WaveformError(f"{waves.path}: several columns for q_{row}_{col}")
        found[position] = index

    missing = [f"q_{row}_{col}" for row in range(ROWS) for col in range(BITS)
               if (row, col) not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (", ..." if len(missing) > 4 else "")
        raise WaveformError(f"{waves.path}: no column for {len(missing)} storage nodes ({shown})")
    return [[waves.data[:, found[(row, col)]] for col in range(BITS)] for row in range(ROWS)]


def judge(pattern, q_waves, store_waves, vdd):
    level = vdd / 2
    samples = np.array([pattern.sample_ns(cycle) for cycle in pattern.cycles])
    first_edge = pattern.cycles[0].edge_ns
    for waves in (q_waves, store_waves):
        check_coverage(waves, first_edge, samples[-1])

    # Read errors
    t = q_waves.time * 1e9
    clk, q = q_columns(q_waves)
    q_bits = np.array([sample_bits(t, v, samples, level) for v in q]).T
    expected = expected_outputs(pattern)
    errors, reads, holds = count_read_errors(q_bits, expected)
    through_errors, through_reads = count_through_errors(q_bits, expected)

    # Storage errors
    ts = store_waves.time * 1e9
    nodes = storage_columns(store_waves)
    stored = np.array([[sample_bits(ts, v, samples, level) for v in row] for row in nodes])
    storage_errors, storage_checks = count_storage_errors(stored.transpose(2, 0, 1),
                                                          memory_after_cycles(pattern))

    # Read access
    notes = []
    accesses = []
    through_accesses = []
    for k, (cycle, bits, entry) in enumerate(zip(pattern.cycles, changing_bits(expected), expected)):
        if not bits:
            continue
        access = read_access(t, clk, [q[i] for i in bits], level, cycle.edge_ns,
                             pattern.period_ns)
        if access is None:
            stuck = [f"q{i}" for i in bits
                     if last_crossing(t, q[i], level, cycle.edge_ns,
                                      cycle.edge_ns + pattern.period_ns) is None]
            notes.append(f"cycle {k} left out of access: {', '.join(stuck)} must change "
                         f"but does not cross {level:g} V within a period of {cycle.edge_ns:g} ns")
        accesses.append(access)
        if entry.through:
            through_accesses.append(access)

    access_ns = worst_access(accesses)
    through_access_ns = worst_access(through_accesses)
    if through_reads and through_access_ns is None:
        notes.append("write_through_access_ns not printed: no write-through read in which "
                     "Q must change gave an access time")
    if access_ns is None:
        if accesses:
            notes.append("access_ns not printed: no read cycle in which Q must change "
                         "gave an access time")
        else:
            notes.append("access_ns not printed: the pattern has no read in which Q must "
                         "change after a known word")
    return Verdict(errors, reads, holds, storage_errors, storage_checks, access_ns, notes,
                   through_errors, through_reads, through_access_ns)


# Command

def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PatternError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise PatternError(f"SIGNOFF_DIR {folder} is not a folder")
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise PatternError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise PatternError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise PatternError(f"SIGNOFF_VDD {text!r} is not a positive supply")
    return Path(folder), vdd


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m regfile.measure.rw PATTERN.json", file=sys.stderr)
        return 2

    try:
        pattern = load_pattern(argv[0])
        folder, vdd = environment()
        q_waves = read_wrdata(folder / Q_FILE)
        store_waves = read_wrdata(folder / STORE_FILE)
        verdict = judge(pattern, q_waves, store_waves, vdd)
    except (PatternError, WaveformError) as error:
        print(f"rw: {error}", file=sys.stderr)
        return 1

    for note in verdict.notes:
        print(f"rw: {note}", file=sys.stderr)
    print(f"errors = {verdict.errors}")
    print(f"storage_errors = {verdict.storage_errors}")
    if verdict.access_ns is not None:
        print(f"access_ns = {verdict.access_ns:.4f}")
    print(f"reads = {verdict.reads}")
    print(f"holds = {verdict.holds}")
    print(f"storage_checks = {verdict.storage_checks}")

    # Only a pattern with write-through reads has these figures
    if verdict.through_reads:
        print(f"write_through_errors = {verdict.through_errors}")
        print(f"write_through_reads = {verdict.through_reads}")
        if verdict.through_access_ns is not None:
            print(f"write_through_access_ns = {verdict.through_access_ns:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
