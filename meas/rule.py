# ------------------------------------------------------------------------------
# rule.py              Non-paralysable counting rule
# ------------------------------------------------------------------------------

import math
import numbers

import numpy as np

from .errors import MeasError


# A photon counts when it arrives at least tau after the last counted one; photons inside the
# dead time are lost and do not extend it.
def nonparalysable(arrivals, tau, last=None):
    """Arrival times (s) that the rule counts; last: a photon counted before the list."""
    times = np.asarray(arrivals, dtype=float)
    if not (isinstance(tau, numbers.Real) and math.isfinite(tau) and tau > 0):
        raise MeasError(f"dead time must be a positive finite number, not {tau!r}")
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasError("arrivals must be a 1-D list of finite times")
    if np.any(np.diff(times) <= 0):
        raise MeasError("arrivals must rise strictly")
    counted = []
    ready = -math.inf if last is None else last + tau
    # compare in a tolerance of 1e-18 s so that tau exactly between two float times counts
    for when in times:
        if when >= ready - 1e-18:
            counted.append(when)
            ready = when + tau
    return np.array(counted)


def nonparalysable_rate(incident, tau):
    """Counted rate m = n / (1 + n tau) for an incident rate n (1/s) and a dead time tau (s)."""
    if not (math.isfinite(incident) and incident >= 0):
        raise MeasError(f"incident rate must be finite and not negative, not {incident!r}")
    if not (math.isfinite(tau) and tau >= 0):
        raise MeasError(f"dead time must be finite and not negative, not {tau!r}")
    return incident / (1.0 + incident * tau)
