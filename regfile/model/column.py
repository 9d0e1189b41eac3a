"""One column cut from the extracted array, for the read-path benches."""

import re
import sys

ROWS = 16
COLUMNS = 16


def _subckt_lines(text, name):
    lines = text.splitlines()
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = i
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:i + 1]
    raise ValueError(f"no subckt {name} in the netlist")


def _column_of(net):
    """The column that a storage, read-stack or bitline net belongs to, or None."""
    match = re.fullmatch(r"(?:q|qb)_\d+_(\d+)|xc_\d+_(\d+)_\w+|(?:RBL|WBLB|WBL)(\d+)", net)
    if not match:
        return None
    return int(next(group for group in match.groups() if group is not None))


def cut(text, column, name="rf_column"):
    """Return (subckt text, wordline load) for one column of the extracted rf_array.

    The subckt keeps every device of the column and every capacitor that
    touches one of its nets. A capacitor to another column's net goes to VSS,
    which is that net's AC ground. The wordline load is the capacitance of each
    RWL and WWL outside the column, in farads, for the bench to hang on the
    selected wordline.
    """
    if not 0 <= column < COLUMNS:
        raise ValueError(f"column {column} is outside 0 to {COLUMNS - 1}")
    lines = _subckt_lines(text, "rf_array")
    ports = lines[0].split()[2:]
    expected = ([f"WWL{r}" for r in range(ROWS)] + [f"RWL{r}" for r in range(ROWS)]
                + [f"WBL{c}" for c in range(COLUMNS)] + [f"WBLB{c}" for c in range(COLUMNS)]
                + [f"RBL{c}" for c in range(COLUMNS)] + ["VDD", "VSS"])
    if ports != expected:
        raise ValueError("rf_array ports differ from the schematic's order")

    rename = {f"RBL{column}": "RBL", f"WBL{column}": "WBL", f"WBLB{column}": "WBLB"}
    devices = []
    capacitors = []
    outside = {f"RWL{r}": 0.0 for r in range(ROWS)}
    outside.update({f"WWL{r}": 0.0 for r in range(ROWS)})

    def owner(net):
        found = _column_of(net)
        if found is None and net not in outside and net not in ("VDD", "VSS"):
            raise ValueError(f"net {net} belongs to no known line")
        return found

    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "X":
            nets = words[1:5]
            owners = {owner(net) for net in nets} - {None}
            if len(owners) > 1:
                raise ValueError(f"device {words[0]} joins two columns")
            if owners == {column}:
                devices.append(" ".join([words[0]] + [rename.get(n, n) for n in nets] + words[5:]))
        elif kind == "C":
            if len(words) < 4:
                raise ValueError(f"capacitor line without a value: {line}")
            first, second = words[1], words[2]
            value = float(words[3])
            mine = [owner(net) == column for net in (first, second)]
            if any(mine):
                ends = []
                for net, own in zip((first, second), mine):
                    if own or net in outside or net in ("VDD", "VSS"):
                        ends.append(rename.get(net, net))
                    else:
                        ends.append("VSS")
                if ends[0] != ends[1]:
                    capacitors.append(f"{words[0]} {ends[0]} {ends[1]} {value:.4e}")
            else:
                for net, other in ((first, second), (second, first)):
                    if net in outside:
                        outside[net] += value
        else:
            raise ValueError(f"unread line in rf_array: {line}")

    if len(devices) != 8 * ROWS:
        raise ValueError(f"column {column} has {len(devices)} devices, not {8 * ROWS}")
    header = (f".subckt {name} " + " ".join(f"WWL{r}" for r in range(ROWS)) + " "
              + " ".join(f"RWL{r}" for r in range(ROWS)) + " WBL WBLB RBL VDD VSS")
    body = [f"* column {column} of the extracted rf_array, cut by regfile/model/column.py", header]
    body += devices + capacitors + [f".ends {name}"]
    return "\n".join(body) + "\n", outside


def attached(text, net):
    """Total capacitance of the capacitor lines of a netlist that touch net, F."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and net in words[1:3]:
            total += float(words[3])
    return total


def wordline_loads(text, outside, row):
    """Wire of RWL and WWL of a row that a bench with two copies of the cut column must add, F.

    text and outside are what cut gave. The second copy brings its own
    share of each wordline a second time, so that share comes off the load
    outside, and the two copies with the load then carry the array's whole
    wordline.
    """
    return tuple(outside[f"{kind}{row}"] - attached(text, f"{kind}{row}") for kind in ("RWL", "WWL"))


def main():
    import argparse
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("column", type=int)
    args = parser.parse_args()
    with open(args.netlist) as handle:
        text, load = cut(handle.read(), args.column)
    sys.stdout.write(text)
    for net, value in sorted(load.items()):
        sys.stdout.write(f"* outside load {net} {value * 1e15:.3f} fF\n")


if __name__ == "__main__":
    main()
