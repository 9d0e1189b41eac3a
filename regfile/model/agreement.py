"""The margin bench's latch offset beside the offset row's, corner by corner."""

import csv
import pathlib
import re
import sys

# The margin bench prints six decimals and the row's table four significant digits
EQUAL_MV = 0.01


def model_figures(folder):
    """offset_sigma_mv and offset_mean_mv of each corner's margin run, from its command log."""
    found = {}
    for log in sorted(pathlib.Path(folder).glob("*/command.log")):
        figures = dict(re.findall(r"^(\w+) = (-?[0-9.]+)$", log.read_text(), re.MULTILINE))
        for key in ("offset_sigma_mv", "offset_mean_mv"):
            if key not in figures:
                raise ValueError(f"{log}: no {key}")
        found[log.parent.name] = {key: float(value) for key, value in figures.items()}
    if not found:
        raise ValueError(f"no margin run under {folder}")
    return found


def offset_row(values):
    """The latch_offset figure of each corner from a sign-off run's values.csv.

    The column where names the corner and then the statistic, as in
    "ss, sigma of 40 samples".
    """
    found = {}
    with open(values) as handle:
        for record in csv.DictReader(handle):
            if record.get("row") == "latch_offset":
                found[record["where"].split(",")[0].strip()] = float(record["value"])
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: agreement MARGIN_RUN_FOLDER SIGNOFF_VALUES_CSV", file=sys.stderr)
        return 2
    model = model_figures(argv[0])
    values = pathlib.Path(argv[1])
    row = offset_row(values) if values.exists() else {}
    if not row:
        print(f"No sign-off run's offset row in {values}; the margin bench's offsets stand alone.")
    print("The margin bench reruns the offset row's 40 samples, so the two sigmas must agree.")
    print("| Corner | Margin bench sigma (mV) | Margin bench mean (mV) | Offset row sigma (mV) | Agree |")
    print("|---|---|---|---|---|")
    differ = 0
    for corner, figures in model.items():
        sigma = figures["offset_sigma_mv"]
        other = row.get(corner)
        if other is None:
            shown, agree = "not run", "not run"
        else:
            shown = f"{other:.2f}"
            agree = "yes" if abs(sigma - other) <= EQUAL_MV else f"no, {sigma - other:+.2f} mV"
            differ += agree != "yes"
        print(f"| {corner} | {sigma:.2f} | {figures['offset_mean_mv']:.2f} | {shown} | {agree} |")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
