"""The rw post script on synthetic waveforms built from the bench patterns."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from post_run import run_post
from regfile.measure import rw

ROOT = Path(__file__).resolve().parent.parent
SHORT = ROOT / "benches" / "generated" / "rw_short.json"
FULL = ROOT / "benches" / "generated" / "rw_full.json"

VDD = 1.8
RAMP = 0.1
CLOCK_DELAY = 0.12
WRITE_DELAY = 1.0
ACCESS = 2.0


def transitions(start, events):
    """Breakpoints (ns, V) of a logic waveform from (centre, level) events."""
    points = [(0.0, start)]
    level = start
    for centre, new in sorted(events):
        if new != level:
            points += [(centre - RAMP / 2, level), (centre + RAMP / 2, new)]
            level = new
    return points


def evaluate(points, t):
    times, levels = zip(*points)
    return np.interp(t, times, np.array(levels) * VDD)


def write_wrdata(path, names, t_ns, columns):
    lines = [" " + " ".join(f"{name:<15}" for name in ["time"] + names)]
    for i, t in enumerate(t_ns):
        values = [t * 1e-9] + [column[i] for column in columns]
        lines.append(" " + " ".join(f"{value: .8e}" for value in values) + " ")
    path.write_text("\n".join(lines) + "\n")


class Run:
    """Synthetic rw_q.txt and rw_store.txt of a working register file, with
    knobs to break it.

    Expected words are worked out here on their own, without the module's
    model: a read shows its row before the cycle's write, a read of the row
    that the cycle writes shows the new word, RE low holds Q.
    """

    def __init__(self, pattern_path):
        self.pattern = json.loads(Path(pattern_path).read_text())
        self.cycles = self.pattern["cycles"]
        self.access = {}
        self.q_words = {}
        self.extra_writes = []
        self.forced = []
        self.q_names = ["v(clk)"] + [f"v(q{i})" for i in range(16)]
        self.store_name = "v(xrf.xarray.q_{}_{})"
        self.store_start = 0.0

    def shown_words(self):
        memory = list(self.pattern["initial"])
        word = 0
        shown = []
        for k, cycle in enumerate(self.cycles):
            if cycle["re"] and cycle["we"] and cycle["ra"] == cycle["wa"]:
                word = cycle["d"]
            elif cycle["re"]:
                word = memory[cycle["ra"]]
            word = self.q_words.get(k, word)
            shown.append(word)
            if cycle["we"]:
                memory[cycle["wa"]] = cycle["d"]
        return shown

    def q_waveforms(self):
        edges = [cycle["edge_ns"] for cycle in self.cycles]
        period = self.pattern["period_ns"]
        clk = transitions(0, [(e + CLOCK_DELAY, 1) for e in edges]
                          + [(e + CLOCK_DELAY + period / 2, 0) for e in edges])
        events = [[] for _ in range(16)]
        for k, word in enumerate(self.shown_words()):
            at = edges[k] + CLOCK_DELAY + self.access.get(k, ACCESS)
            for i in range(16):
                events[i].append((at, (word >> i) & 1))
        return [clk] + [transitions(0, e) for e in events]

    def store_waveforms(self):
        events = {(r, c): [] for r in range(16) for c in range(16)}
        writes = [(k, cycle["wa"], cycle["d"]) for k, cycle in enumerate(self.cycles)
                  if cycle["we"]] + self.extra_writes
        for k, row, word in writes:
            at = self.cycles[k]["edge_ns"] + WRITE_DELAY
            for c in range(16):
                events[(row, c)].append((at, (word >> c) & 1))
        waves = {}
        for (r, c), e in events.items():
            start = (self.pattern["initial"][r] >> c) & 1
            waves[(r, c)] = transitions(start, e)
        return waves

    def write(self, folder, stop=None):
        stop = self.pattern["stop_ns"] if stop is None else stop

        q = self.q_waveforms()
        t = np.unique(np.concatenate([[0.0, stop]] + [[p[0] for p in w] for w in q]))
        t = t[t <= stop]
        write_wrdata(folder / "rw_q.txt", self.q_names, t, [evaluate(w, t) for w in q])

        grid = np.round(np.arange(self.store_start, stop + 1e-9, 0.1), 6)
        names, columns = [], []
        for (r, c), points in self.store_waveforms().items():
            v = evaluate(points, grid)
            for row, col, start, end, level in self.forced:
                if (row, col) == (r, c):
                    v[(grid >= start) & (grid <= end)] = level * VDD
            names.append(self.store_name.format(r, c))
            columns.append(v)
        write_wrdata(folder / "rw_store.txt", names, grid, columns)


def judge(monkeypatch, capsys, folder, pattern=SHORT):
    return run_post(rw.main, pattern, folder, VDD, monkeypatch, capsys)


# Working register file

def test_clean_short_run(tmp_path, monkeypatch, capsys):
    run = Run(SHORT)
    run.access = {2: 1.7, 3: 2.45, 7: 1.9}
    run.write(tmp_path)
    code, figures, _ = judge(monkeypatch, capsys, tmp_path)
    assert code == 0
    assert figures == {"errors": 0, "storage_errors": 0, "access_ns": 2.45,
                       "reads": 7, "holds": 2, "storage_checks": 10 * 256,
                       "write_through_errors": 0, "write_through_reads": 2,
                       "write_through_access_ns": 2.45}


def test_clean_full_run(tmp_path, monkeypatch, capsys):
    run = Run(FULL)
    run.access = {20: 2.8}
    run.q_names = ["clk"] + [f"xrf.q{i}" for i in range(16)]
    run.store_name = "xrf.xarray_q_{}_{}"
    run.write(tmp_path)
    code, figures, _ = judge(monkeypatch, capsys, tmp_path, FULL)
    assert code == 0
    assert figures == {"errors": 0, "storage_errors": 0, "access_ns": 2.8,
                       "reads": 32, "holds": 0, "storage_checks": 33 * 256}


@pytest.mark.parametrize("access", [{2: 1.6, 5: 3.3}, {2: 3.3, 5: 1.6}])
def test_worst_access_either_order(tmp_path, monkeypatch, capsys, access):
    run = Run(SHORT)
    run.access = access
    run.write(tmp_path)
    _, figures, _ = judge(monkeypatch, capsys, tmp_path)
    assert figures["access_ns"] == pytest.approx(3.3, abs=1e-4)


def test_first_read_and_repeated_word_not_timed(tmp_path, monkeypatch, capsys):
    # Q's word before the first read is unknown, and cycle 4 holds with RE low
    run = Run(SHORT)
    run.access = {1: 3.9, 4: 3.9}
    run.write(tmp_path)
    _, figures, _ = judge(monkeypatch, capsys, tmp_path)
    assert figures["access_ns"] == pytest.approx(ACCESS, abs=1e-4)


def test_q_sampled_just_before_next_edge(tmp_path, monkeypatch, capsys):
    # Cycle 3 settles 9.62 ns after its edge, before the sample at 9.8 ns
    run = Run(SHORT)
    run.access = {3: 9.5}
    run.write(tmp_path)
    _, figures, _ = judge(monkeypatch, capsys, tmp_path)
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(9.5, abs=1e-4)

    # Here it settles 9.87 ns after, too late for all 16 bits
    run.access = {3: 9.75}
    run.write(tmp_path)
    _, figures, _ = judge(monkeypatch, capsys, tmp_path)
    assert figures["errors"] == 16


# Read and storage faults

def test_one_wrong_read_bit(tmp_path, monkeypatch, capsys):
    run = Run(SHORT)
    run.q_words = {2: 0xAAAA ^ 0x0008}
    run.write(tmp_path)
    code, figures, err = judge(monkeypatch, capsys, tmp_path)
    assert code == 0
    assert figures["errors"] == 1
    assert figures["storage_errors"] == 0

    # q3 then has no edge in cycle 3, which drops out of access
    assert "cycle 3 left out of access: q3" in err


def test_one_wrong_storage_bit(tmp_path, monkeypatch, capsys):
    run = Run(SHORT)
    run.forced = [(5, 7, 54.0, 54.9, 1)]
    run.write(tmp_path)
    _, figures, _ = judge(monkeypatch, capsys, tmp_path)
    assert figures["storage_errors"] == 1
    assert figures["errors"] == 0


def test_write_into_second_row(tmp_path, monkeypatch, capsys):
    # Cycle 2 writes 0x5555 into row 6 as well, which then holds 8 wrong bits
    # at the samples of cycles 2 to 8, until cycle 9 writes it
    run = Run(SHORT)
    run.extra_writes = [(2, 6, 0x5555)]
    run.write(tmp_path)
    _, figures, _ = judge(monkeypatch, capsys, tmp_path)
    assert figures["storage_errors"] == 8 * 7
    assert figures["errors"] == 0


def test_stray_read_while_re_low(tmp_path, monkeypatch, capsys):
    run = Run(SHORT)
    run.q_words = {4: 0xAAAA}
    run.write(tmp_path)
    _, figures, _ = judge(monkeypatch, capsys, tmp_path)
    assert figures["errors"] == 16


def test_q_bit_lost_while_re_low(tmp_path, monkeypatch, capsys):
    run = Run(SHORT)
    run.q_words = {4: 0x5555 ^ 0x8000}
    run.write(tmp_path)
    _, figures, _ = judge(monkeypatch, capsys, tmp_path)
    assert figures["errors"] == 1
    assert figures["holds"] == 2


def test_no_access_when_q_never_moves(tmp_path, monkeypatch, capsys):
    run = Run(SHORT)
    run.q_words = {k: 0 for k in range(10)}
    run.write(tmp_path)
    code, figures, err = judge(monkeypatch, capsys, tmp_path)
    assert code == 0
    assert "access_ns" not in figures
    assert figures["errors"] > 0
    assert "access_ns not printed" in err


# Broken inputs

def broken(tmp_path, monkeypatch, capsys, pattern=SHORT):
    code, figures, err = judge(monkeypatch, capsys, tmp_path, pattern)
    assert code != 0
    assert figures == {}
    assert err.startswith("rw: ")
    return err


@pytest.mark.parametrize("name", ["rw_q.txt", "rw_store.txt"])
def test_missing_file(tmp_path, monkeypatch, capsys, name):
    Run(SHORT).write(tmp_path)
    (tmp_path / name).unlink()
    assert "missing" in broken(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("text", ["", " time v(clk)\n"])
def test_empty_file(tmp_path, monkeypatch, capsys, text):
    Run(SHORT).write(tmp_path)
    (tmp_path / "rw_q.txt").write_text(text)
    broken(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("damage", ["word", "short_row", "nan", "no_header"])
def test_garbled_file(tmp_path, monkeypatch, capsys, damage):
    Run(SHORT).write(tmp_path)
    path = tmp_path / "rw_q.txt"
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[40] = lines[40].replace("e-", "x-", 1)
    elif damage == "short_row":
        lines[40] = lines[40].rsplit(maxsplit=1)[0]
    elif damage == "nan":
        fields = lines[40].split()
        lines[40] = " ".join(fields[:3] + ["nan"] + fields[4:])
    else:
        lines = lines[1:]
    path.write_text("\n".join(lines) + "\n")
    broken(tmp_path, monkeypatch, capsys)


def test_missing_q_column(tmp_path, monkeypatch, capsys):
    run = Run(SHORT)
    run.write(tmp_path)
    path = tmp_path / "rw_q.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    drop = rows[0].index("v(q7)")
    path.write_text("\n".join(" ".join(row[:drop] + row[drop + 1:]) for row in rows) + "\n")
    assert "q7" in broken(tmp_path, monkeypatch, capsys)


def test_missing_storage_column(tmp_path, monkeypatch, capsys):
    Run(SHORT).write(tmp_path)
    path = tmp_path / "rw_store.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[:-1]) for row in rows) + "\n")
    assert "q_15_15" in broken(tmp_path, monkeypatch, capsys)


def test_ambiguous_clock_column(tmp_path, monkeypatch, capsys):
    run = Run(SHORT)
    run.q_names = ["v(clk)"] + [f"v(q{i})" for i in range(15)] + ["v(xrf.clk)"]
    run.write(tmp_path)
    broken(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["rw_q.txt", "rw_store.txt"])
def test_short_time_axis(tmp_path, monkeypatch, capsys, name):
    # The last sample is at 104.8 ns
    Run(SHORT).write(tmp_path)
    path = tmp_path / name
    rows = path.read_text().splitlines()
    kept = [rows[0]] + [row for row in rows[1:] if float(row.split()[0]) <= 104.7e-9]
    path.write_text("\n".join(kept) + "\n")
    assert "time axis ends" in broken(tmp_path, monkeypatch, capsys)


def test_late_start_of_time_axis(tmp_path, monkeypatch, capsys):
    run = Run(SHORT)
    run.store_start = 6.0
    run.write(tmp_path)
    assert "time axis starts" in broken(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_unset_environment(tmp_path, monkeypatch, capsys, variable):
    Run(SHORT).write(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv(variable)
    assert rw.main([str(SHORT)]) != 0
    assert variable in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    "{\"period_ns\": 10,",
    "[]",
    "{\"period_ns\": 10, \"stop_ns\": 86, \"initial\": [0], \"cycles\": []}",
    "{\"period_ns\": 10, \"stop_ns\": 86, \"initial\": " + str([0] * 16)
    + ", \"cycles\": [{\"edge_ns\": 5, \"we\": 1, \"wa\": 16, \"d\": 0, \"re\": 0, \"ra\": 0}]}",
])
def test_malformed_pattern(tmp_path, monkeypatch, capsys, text):
    Run(SHORT).write(tmp_path)
    pattern = tmp_path / "pattern.json"
    pattern.write_text(text)
    broken(tmp_path, monkeypatch, capsys, pattern)


def test_missing_pattern(tmp_path, monkeypatch, capsys):
    Run(SHORT).write(tmp_path)
    broken(tmp_path, monkeypatch, capsys, tmp_path / "nothing.json")


# Command line

def test_command_line(tmp_path):
    run = Run(SHORT)
    run.access = {5: 2.61}
    run.write(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "regfile.measure.rw", "benches/generated/rw_short.json"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "errors = 0", "storage_errors = 0", "access_ns = 2.6100",
        "reads = 7", "holds = 2", "storage_checks = 2560",
        "write_through_errors = 0", "write_through_reads = 2", "write_through_access_ns = 2.0000",
    ]


def test_command_line_fails_without_data(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "regfile.measure.rw", "benches/generated/rw_short.json"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "rw_q.txt" in result.stderr


# Expected behaviour of the short pattern, worked out by hand

def test_short_pattern_expectations():
    pattern = rw.load_pattern(SHORT)
    expected = rw.expected_outputs(pattern)
    assert [e.word for e in expected] == [None, 0x5555, 0xAAAA, 0x5555, 0x5555, 0xAAAA,
                                          0x5555, 0xAAAA, 0xAAAA, 0x5555]
    assert [e.read for e in expected] == [False, True, True, True, False, True, True, True,
                                          False, True]
    assert [e.through for e in expected] == [False, False, False, True, False, False, False,
                                             True, False, False]
    assert [len(bits) for bits in rw.changing_bits(expected)] == [0, 0, 16, 16, 0, 16, 16, 16,
                                                                  0, 16]


def test_read_and_storage_counts():
    expected = [rw.Expected(None, False), rw.Expected(0x00FF, True), rw.Expected(0x00FF, False)]
    q_bits = [rw.word_bits(0xFFFF), rw.word_bits(0x01FF), rw.word_bits(0x00FE)]
    assert rw.count_read_errors(q_bits, expected) == (2, 1, 1)

    memories = [[0] * 16, [0x0001] + [0] * 15]
    stored = np.zeros((2, 16, 16), dtype=int)
    stored[0, 3, 4] = 1
    assert rw.count_storage_errors(stored, memories) == (2, 512)


def test_read_of_row_written_in_same_cycle_sees_new_word():
    cycles = [rw.Cycle(5.0, 1, 4, 0x1234, 0, 0), rw.Cycle(15.0, 1, 4, 0xBEEF, 1, 4),
              rw.Cycle(25.0, 1, 5, 0x0F0F, 1, 4), rw.Cycle(35.0, 0, 4, 0x7777, 1, 4)]
    pattern = rw.Pattern(10.0, 46.0, [0] * 16, cycles)
    expected = rw.expected_outputs(pattern)
    assert [e.word for e in expected] == [None, 0xBEEF, 0xBEEF, 0xBEEF]
    assert [e.through for e in expected] == [False, True, False, False]
    assert [m[4] for m in rw.memory_after_cycles(pattern)] == [0x1234, 0xBEEF, 0xBEEF, 0xBEEF]


# Write-through

def test_write_through_returns_old_word(tmp_path, monkeypatch, capsys):
    # Cycle 7 shows row 1's old word, 0x5555, in place of the written 0xAAAA,
    # and RE-low cycle 8 holds it
    run = Run(SHORT)
    run.q_words = {7: 0x5555}
    run.write(tmp_path)
    _, figures, _ = judge(monkeypatch, capsys, tmp_path)
    assert figures["write_through_errors"] == 16
    assert figures["errors"] == 32
    assert "write_through_access_ns" in figures


def test_write_through_one_bit(tmp_path, monkeypatch, capsys):
    run = Run(SHORT)
    run.q_words = {3: 0x5555 ^ 0x0100}
    run.write(tmp_path)
    _, figures, _ = judge(monkeypatch, capsys, tmp_path)
    assert figures["write_through_errors"] == 1
    assert figures["errors"] == 2


@pytest.mark.parametrize("access", [{3: 1.2, 7: 3.1}, {3: 3.1, 7: 1.2}])
def test_write_through_worst_access_either_order(tmp_path, monkeypatch, capsys, access):
    run = Run(SHORT)
    run.access = access
    run.write(tmp_path)
    _, figures, _ = judge(monkeypatch, capsys, tmp_path)
    assert figures["write_through_access_ns"] == pytest.approx(3.1, abs=1e-4)
    assert figures["access_ns"] == pytest.approx(3.1, abs=1e-4)


def test_normal_read_slower_than_write_through(tmp_path, monkeypatch, capsys):
    run = Run(SHORT)
    run.access = {5: 3.4}
    run.write(tmp_path)
    _, figures, _ = judge(monkeypatch, capsys, tmp_path)
    assert figures["access_ns"] == pytest.approx(3.4, abs=1e-4)
    assert figures["write_through_access_ns"] == pytest.approx(ACCESS, abs=1e-4)


def test_full_pattern_has_no_write_through_figures(tmp_path, monkeypatch, capsys):
    run = Run(FULL)
    run.write(tmp_path)
    _, figures, _ = judge(monkeypatch, capsys, tmp_path, FULL)
    assert not [name for name in figures if name.startswith("write_through")]
