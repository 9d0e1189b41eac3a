"""Write release of the rw_short bench, wordline off to write bitline let go."""

import sys
from dataclasses import dataclass

import numpy as np

from .rw import BITS, ROWS, PatternError, check_coverage, environment, load_pattern
from .waves import WaveformError, last_component, last_crossing, read_wrdata

RELEASE_FILE = "rw_release.txt"
LEVEL_FRACTION = 0.1


@dataclass
class Release:
    gap_ps: float
    cycle: int
    row: int
    column: int


def named_column(waves, name):
    return waves.column(lambda found: last_component(found) == name, name)


def release_columns(waves):
    wordlines = [named_column(waves, f"wwl{row}") for row in range(ROWS)]
    bitlines = [(named_column(waves, f"wbl{col}"), named_column(waves, f"wblb{col}"))
                for col in range(BITS)]
    return wordlines, bitlines


def let_go(t, v, level, start, stop, where):
    """Last rise of a bitline through level inside (start, stop), or None if
    it never rises there. A line still below level at stop fails, since its
    release is not in the cycle."""
    if np.interp(stop, t, v) <= level:
        raise WaveformError(f"{where} is still below {level:g} V at {stop:g} ns")
    return last_crossing(t, v, level, start, stop, direction=1)


def worst_release(pattern, waves, vdd):
    """Least gap over the write cycles and columns, from the selected WWL
    falling through 10 % of VDD to the rise of either write bitline through
    10 %. A negative gap means a bitline let go with the wordline still on.

    Each line's last crossing in the cycle counts. At ff the flipping cell
    lifts the driven bitline briefly above 10 % as the wordline rises, and
    that is not its release.
    """
    level = LEVEL_FRACTION * vdd
    writes = [(k, cycle) for k, cycle in enumerate(pattern.cycles) if cycle.we]
    if not writes:
        raise PatternError("the pattern has no write cycle")
    check_coverage(waves, writes[0][1].edge_ns, writes[-1][1].edge_ns + pattern.period_ns)

    t = waves.time * 1e9
    wordlines, bitlines = release_columns(waves)
    worst = None
    for k, cycle in writes:
        start = cycle.edge_ns
        stop = start + pattern.period_ns
        off = last_crossing(t, wordlines[cycle.wa], level, start, stop, direction=-1)
        if off is None:
            raise WaveformError(f"cycle {k}: wwl{cycle.wa} does not fall through {level:g} V "
                                f"within a period of {start:g} ns")
        for col, (wbl, wblb) in enumerate(bitlines):
            rises = [let_go(t, v, level, start, stop, f"cycle {k}: {name}{col}")
                     for name, v in (("wbl", wbl), ("wblb", wblb))]
            rises = [rise for rise in rises if rise is not None]
            if not rises:
                raise WaveformError(f"cycle {k}: neither write bitline of column {col} rises "
                                    f"through {level:g} V within a period of {start:g} ns")
            gap_ps = 1000 * (min(rises) - off)
            if worst is None or gap_ps < worst.gap_ps:
                worst = Release(gap_ps, k, cycle.wa, col)
    return worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m regfile.measure.release PATTERN.json", file=sys.stderr)
        return 2

    try:
        pattern = load_pattern(argv[0])
        folder, vdd = environment()
        waves = read_wrdata(folder / RELEASE_FILE)
        worst = worst_release(pattern, waves, vdd)
    except (PatternError, WaveformError) as error:
        print(f"release: {error}", file=sys.stderr)
        return 1

    print(f"release: least gap in cycle {worst.cycle}, row {worst.row}, column {worst.column}",
          file=sys.stderr)
    print(f"release_ps = {worst.gap_ps:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
