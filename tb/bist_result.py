"""The production test's result from the two halves of make bist."""

import pathlib
import re
import sys

OPERATIONS = 160  # 16 rows, w0 and r0 once each and four elements of two operations
CHECKS = 80       # one for each read

FIGURE = re.compile(r"^(bist_done|bist_fail|bist_addr) = (\S+)$", re.MULTILINE)
CHECK = re.compile(r"^bist \d+ ps check address (\S+) q (\S+) expected (\S+) unresolved (\S+)$",
                   re.MULTILINE)
DONE = re.compile(r"^bist \d+ ps done fail (\S+) address (\S+)$", re.MULTILINE)


class Unreadable(Exception):
    """A log that is missing or does not hold what the reader needs."""


def find_log(folder, name):
    logs = sorted(pathlib.Path(folder).glob(f"{name}/*/run.log"))
    if len(logs) != 1:
        raise Unreadable(f"{len(logs)} run logs for {name} under {folder}")
    return logs[0]


def read_half(path, background):
    """The figures, counts and mismatched checks of one half's log."""
    text = pathlib.Path(path).read_text(errors="replace")

    # Figures that the deck echoes after the transient
    figures = {}
    for key, value in FIGURE.findall(text):
        if key in figures:
            raise Unreadable(f"{path} gives {key} twice")
        figures[key] = value
    if len(figures) < 3:
        missing = sorted({"bist_done", "bist_fail", "bist_addr"} - figures.keys())
        raise Unreadable(f"{path} has no {', '.join(missing)}, so the run did not finish")
    try:
        values = {key: float(value) for key, value in figures.items()}
    except ValueError:
        raise Unreadable(f"{path} gives a figure that is not a number: {figures}") from None
    if values["bist_done"] not in (0, 1) or values["bist_fail"] not in (0, 1) \
            or values["bist_addr"] not in range(16):
        raise Unreadable(f"{path} gives figures out of range: {figures}")
    half = {key: int(value) for key, value in values.items()}

    # Operations of this half's background and the checks of its reads
    half["operations"] = len(re.findall(rf"^bist \d+ ps element \d background {re.escape(background)} ",
                                        text, re.MULTILINE))
    checks = CHECK.findall(text)
    half["checks"] = len(checks)
    half["mismatches"] = []
    for address, q, expected, unresolved in checks:
        if not re.fullmatch(r"[0-9a-f]{4}", expected.lower()) or not address.isdigit():
            raise Unreadable(f"{path} has a check that cannot be read: address {address} expected {expected}")
        if q.lower() != expected.lower() or unresolved != "0000":
            half["mismatches"].append(f"address {address} q {q} expected {expected}")

    # BIST_DONE's rising edge as Icarus logged it, with BIST_FAIL at that edge
    done_lines = DONE.findall(text)
    if len(done_lines) > 1:
        raise Unreadable(f"{path} logs BIST_DONE rising {len(done_lines)} times")
    half["done_line"] = done_lines[0] if done_lines else None
    return half


def judge(first, second):
    """The reasons that the run fails, empty when it passes, and the first failing address."""
    reasons = []
    for label, half in (("first", first), ("second", second)):
        if half["operations"] != OPERATIONS:
            reasons.append(f"the {label} half ran {half['operations']} of its {OPERATIONS} operations")
        if half["checks"] != CHECKS:
            reasons.append(f"the {label} half made {half['checks']} of its {CHECKS} checks")
        if half["bist_fail"]:
            reasons.append(f"BIST_FAIL is set in the {label} half")
        if half["mismatches"] and not half["bist_fail"]:
            reasons.append(f"the {label} half has {len(half['mismatches'])} mismatched checks "
                           "while BIST_FAIL is low")
    if not second["bist_done"]:
        reasons.append("BIST_DONE never rose")
    if second["done_line"] is None:
        reasons.append("the second half's log shows no rising BIST_DONE")
    elif second["done_line"][0] != str(second["bist_fail"]):
        reasons.append(f"BIST_FAIL was {second['done_line'][0]} when BIST_DONE rose, "
                       f"but {second['bist_fail']} at the end")

    address = None
    if first["bist_fail"]:
        address = first["bist_addr"]
    elif second["bist_fail"]:
        address = second["bist_addr"]
    return reasons, address


def main(argv):
    """Exits 0 only when both halves ran every operation and check of their
    data background, BIST_FAIL is low in both, no check saw a Q other than
    its word and BIST_DONE rose. Exits 1 when the part fails or the run did
    not finish, and 2 when a log is missing or cannot be read."""
    if len(argv) != 2:
        print("usage: bist_result.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        first = read_half(find_log(argv[1], "bist_first"), "0000/FFFF")
        second = read_half(find_log(argv[1], "bist_second"), "5555/AAAA")
    except (Unreadable, OSError) as error:
        print(f"bist_result: {error}", file=sys.stderr)
        return 2

    for label, data, half in (("first", "0x0000 and 0xFFFF", first), ("second", "0x5555 and 0xAAAA", second)):
        print(f"{label} half ({data}): {half['operations']} operations, {half['checks']} checks, "
              f"{len(half['mismatches'])} mismatched, fail {half['bist_fail']}, address {half['bist_addr']}")
        for mismatch in half["mismatches"]:
            print(f"  mismatch at {mismatch}")

    reasons, address = judge(first, second)
    print(f"done {second['bist_done']}, fail {int(first['bist_fail'] or second['bist_fail'])}, "
          f"first failing address {'-' if address is None else address}")
    for reason in reasons:
        print(f"bist_result: {reason}", file=sys.stderr)
    print("result fail" if reasons else "result pass")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
