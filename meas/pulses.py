# ------------------------------------------------------------------------------
# pulses.py            Pulse counts, widths and levels
# ------------------------------------------------------------------------------

import numpy as np

from .edges import _check, crossings
from .errors import MeasError


def level_at(t, v, when):
    """The signal at time `when`, interpolated; the time must lie inside the waveform."""
    t, v = _check(t, v, 0.0)
    if not t[0] <= when <= t[-1]:
        raise MeasError(f"time {when:g} s lies outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, v))


def count_rising(t, v, level, hyst=0.0, start=None, stop=None):
    """Number of rising edges with start <= time < stop (None: the waveform's ends)."""
    t = np.asarray(t, dtype=float)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if stop <= start:
        raise MeasError(f"empty window {start:g} to {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasError(f"window {start:g} to {stop:g} s reaches outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    times, directions = crossings(t, v, level, hyst)
    rising = times[directions > 0]
    return int(np.count_nonzero((rising >= start) & (rising < stop)))


def pulse_widths(t, v, level, hyst=0.0, start=None, stop=None):
    """High and low widths (s) of the whole phases from start to stop; cut phases are left out."""
    t = np.asarray(t, dtype=float)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    times, directions = crossings(t, v, level, hyst)
    keep = (times >= start) & (times <= stop)
    times, directions = times[keep], directions[keep]
    highs, lows = [], []
    for (t0, d0), (t1, d1) in zip(zip(times, directions), zip(times[1:], directions[1:])):
        if d0 == d1:
            raise MeasError("two edges of one direction in a row")
        (highs if d0 > 0 else lows).append(t1 - t0)
    return np.array(highs), np.array(lows)
