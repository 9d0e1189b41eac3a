"""The model's latch offset beside the offset row's, corner by corner."""

import csv
import pathlib
import re
import sys


def model_figures(folder):
    """offset_sigma_mv and offset_mean_mv of each corner's model run, from its command log."""
    found = {}
    for log in sorted(pathlib.Path(folder).glob("*/command.log")):
        figures = dict(re.findall(r"^(\w+) = (-?[0-9.]+)$", log.read_text(), re.MULTILINE))
        if "offset_sigma_mv" not in figures:
            raise ValueError(f"{log}: no offset_sigma_mv")
        found[log.parent.name] = {key: float(value) for key, value in figures.items()}
    if not found:
        raise ValueError(f"no model run under {folder}")
    return found


def offset_row(values):
    """The latch_offset figure of each corner from a sign-off run's values.csv."""
    found = {}
    with open(values) as handle:
        for record in csv.DictReader(handle):
            if record.get("row") == "latch_offset":
                found[record["where"]] = float(record["value"])
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: agreement MODEL_RUN_FOLDER SIGNOFF_VALUES_CSV", file=sys.stderr)
        return 2
    model = model_figures(argv[0])
    values = pathlib.Path(argv[1])
    row = offset_row(values) if values.exists() else {}
    if not row:
        print(f"No sign-off run's offset row in {values}; the model's offsets stand alone.")
    print("| Corner | Model sigma (mV) | Model mean (mV) | Offset row sigma (mV) | Ratio |")
    print("|---|---|---|---|---|")
    for corner, figures in model.items():
        sigma = figures["offset_sigma_mv"]
        other = row.get(corner)
        ratio = f"{sigma / other:.2f}" if other else "not run"
        shown = f"{other:.2f}" if other else "not run"
        print(f"| {corner} | {sigma:.2f} | {figures['offset_mean_mv']:.2f} | {shown} | {ratio} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
