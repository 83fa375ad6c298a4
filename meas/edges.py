# ------------------------------------------------------------------------------
# edges.py             Threshold crossings with hysteresis
# ------------------------------------------------------------------------------

import numpy as np

from .errors import MeasError


def _check(t, v, hyst):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasError("time and signal must be 1-D arrays of one length")
    if len(t) < 2:
        raise MeasError("a waveform needs at least two samples")
    if np.any(np.diff(t) <= 0):
        raise MeasError("time must rise strictly")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise MeasError("the waveform holds a value that is not finite")
    if hyst < 0:
        raise MeasError("hysteresis must not be negative")
    return t, v


# An edge is confirmed when the signal reaches the far side of the band level +- hyst/2. Its
# time is the last crossing of level itself before that, so ripple inside the band neither adds
# an edge nor moves one. The first confirmed state gives no edge.
def crossings(t, v, level, hyst=0.0):
    """(times, directions) of the confirmed crossings of level, +1 rising and -1 falling."""
    t, v = _check(t, v, hyst)
    high, low = level + hyst / 2, level - hyst / 2
    state = np.where(v >= high, 1.0, np.where(v <= low, 0.0, np.nan))
    if hyst == 0:
        state = (v >= level).astype(float)
    known = np.flatnonzero(~np.isnan(state))
    if len(known) == 0:
        return np.array([]), np.array([], dtype=int)
    # carry the last confirmed state forward through the band
    carried = state[known[np.searchsorted(known, np.arange(len(v)), side="right") - 1].clip(0)]
    carried[: known[0]] = state[known[0]]
    change = np.flatnonzero(np.diff(carried) != 0) + 1
    index = np.arange(len(v))
    below = np.maximum.accumulate(np.where(v < level, index, -1))
    above = np.maximum.accumulate(np.where(v >= level, index, -1))
    times, directions = [], []
    for k in change:
        rising = carried[k] > carried[k - 1]
        i = below[k] if rising else above[k]
        if i < 0 or i + 1 > k:
            i = k - 1
        v0, v1 = v[i], v[i + 1]
        frac = 0.0 if v1 == v0 else (level - v0) / (v1 - v0)
        times.append(t[i] + min(max(frac, 0.0), 1.0) * (t[i + 1] - t[i]))
        directions.append(1 if rising else -1)
    return np.array(times), np.array(directions, dtype=int)


def rising_edges(t, v, level, hyst=0.0):
    times, directions = crossings(t, v, level, hyst)
    return times[directions > 0]


def falling_edges(t, v, level, hyst=0.0):
    times, directions = crossings(t, v, level, hyst)
    return times[directions < 0]
