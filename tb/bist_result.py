"""The production test's result from the two halves of make bist."""

import pathlib
import re
import sys


def half(folder, name, background):
    logs = sorted(pathlib.Path(folder).glob(f"{name}/*/run.log"))
    if len(logs) != 1:
        raise SystemExit(f"bist_result: {len(logs)} run logs for {name} under {folder}")
    text = logs[0].read_text(errors="replace")
    figures = dict(re.findall(r"^(bist_done|bist_fail|bist_addr) = (-?[0-9.]+)$", text, re.MULTILINE))
    if len(figures) != 3:
        raise SystemExit(f"bist_result: {logs[0]} has no done, fail and address")
    operations = len(re.findall(rf"^bist \d+ ps element \d background {background} ", text, re.MULTILINE))
    return {key: int(float(value)) for key, value in figures.items()}, operations


def main():
    folder = sys.argv[1]
    first, first_operations = half(folder, "bist_first", "0000/FFFF")
    second, second_operations = half(folder, "bist_second", "5555/AAAA")
    print(f"first half (0x0000 and 0xFFFF): {first_operations} operations, fail {first['bist_fail']}, "
          f"address {first['bist_addr']}")
    print(f"second half (0x5555 and 0xAAAA): {second_operations} operations, fail {second['bist_fail']}, "
          f"address {second['bist_addr']}, done {second['bist_done']}")
    failed = first["bist_fail"] or second["bist_fail"]
    address = first["bist_addr"] if first["bist_fail"] else second["bist_addr"]
    print(f"done {second['bist_done']}, fail {failed}, first failing address {address if failed else '-'}")
    return 0 if second["bist_done"] and first_operations == 160 and second_operations == 160 else 1


if __name__ == "__main__":
    sys.exit(main())
