"""Hold static noise margin of a bitcell from its two voltage transfer curves."""

import math
import os
import sys
from pathlib import Path

import numpy as np

CURVE_FILES = ("vtc_q.txt", "vtc_qb.txt")
MIN_POINTS = 10
GRID_STEP = 1e-4


class ButterflyError(Exception):
    pass


# Curve files

def read_curve(path):
    """Points (Q, QB) of one wrdata file that holds the columns v(q) and v(qb)."""
    path = Path(path)
    if not path.is_file():
        raise ButterflyError(f"{path}: missing")

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if fields:
                rows.append((number, fields))
    if not rows:
        raise ButterflyError(f"{path}: empty")

    names = [name.lower() for name in rows[0][1]]
    columns = []
    for wanted in ("v(q)", "v(qb)"):
        if names.count(wanted) != 1:
            raise ButterflyError(f"{path}: header {' '.join(rows[0][1])!r} has no single {wanted} column "
                                 "(wrdata needs wr_singlescale and wr_vecnames)")
        columns.append(names.index(wanted))

    points = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise ButterflyError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(fields[i]) for i in columns]
        except ValueError:
            raise ButterflyError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(v) for v in values):
            raise ButterflyError(f"{path}:{number}: not finite: {' '.join(fields)}")
        points.append(values)
    if len(points) < MIN_POINTS:
        raise ButterflyError(f"{path}: {len(points)} data rows, at least {MIN_POINTS} needed")

    points = np.array(points)
    return points[:, 0], points[:, 1]


# Geometry

def diagonal_coordinate(q, qb):
    """Position along the 45 degree direction, c = QB - Q, and Q at that point.

    Along a falling transfer curve c falls strictly, so Q is a function of c.
    The points come back sorted by c.
    """
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    if q.shape != qb.shape or q.ndim != 1 or q.size < 2:
        raise ButterflyError("a curve needs two equal one-dimensional arrays of at least two points")
    c = qb - q
    order = np.argsort(c, kind="stable")
    c, q = c[order], q[order]
    keep = np.concatenate(([True], np.diff(c) > 1e-12))
    return c[keep], q[keep]


def lobe_squares(curve_a, curve_b, step=GRID_STEP):
    """Sides of the largest squares in the two lobes of a butterfly.

    Each curve is a pair of arrays (Q, QB). A square with sides along the axes fits
    between two falling curves exactly when its diagonal, a line QB = Q + c, runs
    from one curve to the other, so its side is the difference in Q of the two curves
    at the same c. The lobe where curve A lies to the right gives the first side,
    the other lobe the second. A lobe that does not exist gives 0.
    """
    ca, qa = diagonal_coordinate(*curve_a)
    cb, qb = diagonal_coordinate(*curve_b)
    low = max(ca[0], cb[0])
    high = min(ca[-1], cb[-1])
    if high <= low:
        raise ButterflyError("the two curves share no range along the diagonal")

    count = max(int(math.ceil((high - low) / step)) + 1, 2)
    c = np.linspace(low, high, count)
    gap = np.interp(c, ca, qa) - np.interp(c, cb, qb)
    return max(float(gap.max()), 0.0), max(float(-gap.min()), 0.0)


def static_noise_margin(curve_a, curve_b, step=GRID_STEP):
    """Side of the largest square in the smaller lobe, in volts."""
    return min(lobe_squares(curve_a, curve_b, step))


# Command

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        if len(argv) != 2:
            print("usage: python3 -m regfile.measure.butterfly [VTC_Q VTC_QB]", file=sys.stderr)
            return 2
        paths = [Path(p) for p in argv]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("butterfly: SIGNOFF_DIR is not set and no curve files were given", file=sys.stderr)
            return 2
        paths = [Path(folder) / name for name in CURVE_FILES]

    try:
        curve_a = read_curve(paths[0])
        curve_b = read_curve(paths[1])
        upper, lower = lobe_squares(curve_a, curve_b)
    except ButterflyError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1

    print(f"lobe_a_mv = {1000 * upper:.2f}")
    print(f"lobe_b_mv = {1000 * lower:.2f}")
    print(f"snm_mv = {1000 * min(upper, lower):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
