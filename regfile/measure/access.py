"""Read access time, CLK rising to the last Q bit settled."""

from .waves import WaveformError, first_crossing, last_crossing


def clock_rise(t, clk, level, edge, period):
    """CLK pin crossing level upwards near the nominal edge.

    The search runs from half a period before the edge to half a period after,
    so it finds the pin's own edge behind the bench buffer and never the
    falling edge.
    """
    rise = first_crossing(t, clk, level, edge - period / 2, edge + period / 2, direction=1)
    if rise is None:
        raise WaveformError(f"CLK does not rise through {level:g} near the edge at {edge:g}")
    return rise


def settle_time(t, bits, level, start, stop):
    """Last crossing of level inside (start, stop) over the given bit waveforms,
    or None if one of them does not cross at all."""
    latest = None
    for v in bits:
        crossing = last_crossing(t, v, level, start, stop)
        if crossing is None:
            return None
        latest = crossing if latest is None else max(latest, crossing)
    return latest


def read_access(t, clk, bits, level, edge, period):
    """Access of one read: CLK rise at the edge to the last crossing, within
    one period after the edge, of every bit that must change.

    Returns None when a bit that must change does not cross.
    """
    if not bits:
        raise ValueError("no bit is expected to change")
    rise = clock_rise(t, clk, level, edge, period)
    settled = settle_time(t, bits, level, edge, edge + period)
    return None if settled is None else settled - rise


def worst_access(values):
    """Largest access, ignoring reads that gave none; None if none did."""
    measured = [value for value in values if value is not None]
    return max(measured) if measured else None
