"""The datasheet's curves, each drawn from one named run folder."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from regfile.model import equations  # noqa: E402

DOC = pathlib.Path(__file__).resolve().parents[1] / "doc"
SIZE = (5.0, 3.4)


def _figure(text, name):
    match = re.search(rf"^{name} = (-?[0-9.eE+-]+)$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no {name} in the log")
    return float(match.group(1))


def _conditions(folder):
    """(temp, vdd) from a run folder's name such as ss_temp_-40.0_vdd_1.62."""
    temp = re.search(r"temp_(-?[0-9.]+)", folder.name)
    vdd = re.search(r"vdd_([0-9.]+)", folder.name)
    if not temp or not vdd:
        raise ValueError(f"{folder}: no temperature and supply in the folder's name")
    return float(temp.group(1)), float(vdd.group(1))


def access(run, out, more=()):
    """Read access against supply, one line for each temperature, from one run or several."""
    folders = []
    for each in (run, *more):
        folders += sorted(pathlib.Path(each, "spec", "rw_short").glob("*_temp_*_vdd_*"))
    if not folders:
        raise ValueError(f"no rw_short runs under {run}")
    points = {}
    for folder in folders:
        temp, vdd = _conditions(folder)
        value = _figure((folder / "post.log").read_text(), "access_ns")
        points.setdefault(temp, []).append((vdd, value))
    fig, axis = plt.subplots(figsize=SIZE)
    for temp in sorted(points):
        vdds, values = zip(*sorted(points[temp]))
        axis.plot(vdds, values, marker="o", label=f"{temp:g} C")
    axis.axhline(4.0, color="grey", linestyle="--", linewidth=1, label="limit")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("CLK to Q (ns)")
    axis.set_ylim(0, 4.4)
    names = ", ".join(pathlib.Path(each).name for each in (run, *more))
    axis.set_title(f"Read access, ss, code 4, extracted array\n(runs {names})", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def margin(run, out, corners=("tt", "ss", "ff", "sf", "fs")):
    """Weakest bit's read margin and the error probability of a read against trim code, from the margin runs."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 5.0), sharex=True)
    for corner in corners:
        path = pathlib.Path(run, "spec", "margin", corner, "fits.json")
        if not path.exists():
            raise ValueError(f"no fit data {path}")
        result = equations.evaluate(path)
        codes = [entry["code"] for entry in result["codes"]]
        top.plot(codes, [1000 * entry["least_margin"] for entry in result["codes"]], marker="o", label=corner)
        bottom.plot(codes, [entry["log10_read_error"] for entry in result["codes"]], marker="o", label=corner)
    top.axhline(100, color="grey", linestyle="--", linewidth=1, label="limit")
    top.set_ylabel("weakest bit's margin (mV)")
    top.set_title(f"Model on the extracted column (run {pathlib.Path(run).name})", fontsize=9)
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_ylabel("log10 error, read of a random cell")
    bottom.set_xlabel("trim code")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def _table(path):
    rows = [list(map(float, line.split())) for line in pathlib.Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip()[0].isalpha()]
    if len(rows) < 10:
        raise ValueError(f"{path} has {len(rows)} rows")
    return numpy.array(rows)


def butterfly(run, out):
    """Both transfer curves of the cell at hold, from the hold bench's files."""
    folders = sorted(pathlib.Path(run, "spec", "hold").glob("*"))
    if len(folders) != 1:
        raise ValueError(f"{run}: expected one hold run, found {len(folders)}")
    folder = folders[0]
    first = _table(folder / "vtc_q.txt")
    second = _table(folder / "vtc_qb.txt")
    snm = _figure((folder / "post.log").read_text(), "snm_mv")
    fig, axis = plt.subplots(figsize=(3.8, 3.6))
    # Columns: the swept source, v(q), v(qb)
    axis.plot(first[:, 1], first[:, 2], label="Q swept")
    axis.plot(second[:, 1], second[:, 2], label="QB swept")
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_aspect("equal")
    axis.set_title(f"Hold butterfly, {folder.name}, nominal SNM {snm:.0f} mV\n(run {pathlib.Path(run).name})",
                   fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def write_sweep(run, out):
    """Storage nodes against the write wordline in both directions."""
    folders = sorted(pathlib.Path(run, "spec", "write").glob("*"))
    if len(folders) != 1:
        raise ValueError(f"{run}: expected one write run, found {len(folders)}")
    folder = folders[0]
    data = _table(folder / "write_sweep.txt")
    margin_mv = _figure((folder / "run.log").read_text(), "margin_mv")
    # wrdata writes a time column before each vector, or one in all with wr_singlescale
    if data.shape[1] == 10:
        columns = (1, 3, 5, 7, 9)
    elif data.shape[1] == 6:
        columns = (1, 2, 3, 4, 5)
    else:
        raise ValueError(f"write_sweep.txt has {data.shape[1]} columns, not 6 or 10")
    wwl = data[:, columns[0]]
    fig, axis = plt.subplots(figsize=SIZE)
    styles = ("-", "-", "--", "--")
    for column, label, style in zip(columns[1:], ("Q, writing 1", "QB, writing 1", "Q, writing 0", "QB, writing 0"),
                                    styles):
        axis.plot(wwl, data[:, column], style, label=label)
    axis.set_xlabel("WWL (V)")
    axis.set_ylabel("storage node (V)")
    axis.set_title(f"Write sweep, {folder.name}, nominal margin {margin_mv:.0f} mV (run {pathlib.Path(run).name})",
                   fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


PLOTS = {"access": access, "margin": margin, "butterfly": butterfly, "write": write_sweep}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("run", help="the run's folder, named after the run")
    parser.add_argument("more", nargs="*", help="further run folders, for the access plot")
    parser.add_argument("--out", help="PNG to write, default doc/PLOT.png")
    args = parser.parse_args(argv)
    out = args.out or DOC / f"{args.plot}.png"
    try:
        if args.more and args.plot != "access":
            raise ValueError("only the access plot takes more than one run")
        PLOTS[args.plot](args.run, out, *([args.more] if args.more else []))
    except (ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
