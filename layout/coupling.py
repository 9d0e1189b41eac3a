#!/usr/bin/env python3
"""Prints the capacitance of one net of an extracted netlist to each other net, largest first."""
import argparse
import pathlib
import sys

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number in farads, with or without a scale suffix."""
    lowered = text.lower()
    scale = 1.0
    if lowered[-1:] in UNITS:
        scale = UNITS[lowered[-1]]
        lowered = lowered[:-1]
    try:
        return float(lowered) * scale
    except ValueError:
        raise NetlistError(f"not a capacitance: {text!r}") from None


def couplings(lines, net):
    """Capacitance in fF from NET to every other net, over the capacitor cards."""
    totals = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise NetlistError(f"line {number}: a capacitor needs two nodes and a value: {line.strip()!r}")
        first, second, farads = fields[1], fields[2], value(fields[3])
        if net not in (first, second) or first == second:
            continue
        other = second if first == net else first
        totals[other] = totals.get(other, 0.0) + farads * 1e15
    if not totals:
        raise NetlistError(f"no capacitor touches {net}")
    return sorted(totals.items(), key=lambda item: -item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("net")
    args = parser.parse_args(argv)
    try:
        table = couplings(args.netlist.read_text().splitlines(), args.net)
    except (OSError, NetlistError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(f"{'net':<16} {'fF':>8}")
    for other, femtofarads in table:
        print(f"{other:<16} {femtofarads:8.3f}")
    print(f"{'total':<16} {sum(f for _, f in table):8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
