# ------------------------------------------------------------------------------
# charge.py            Charge of a sampled current
# ------------------------------------------------------------------------------

import numpy as np

from .edges import _check
from .errors import MeasError


def integrate(t, i, start=None, stop=None):
    """Integral of i from start to stop (s) by trapezoids, the ends interpolated."""
    t, i = _check(t, i, 0.0)
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if stop <= start:
        raise MeasError(f"empty window {start:g} to {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasError(f"window {start:g} to {stop:g} s reaches outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    ii = np.concatenate([[np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]])
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))
