# ------------------------------------------------------------------------------
# figures.py           Count error, worst figure, log figures
# ------------------------------------------------------------------------------

import math
import numbers
import re

from .errors import MeasError


def count_error_pct(counted, expected):
    """|counted - expected| / expected x 100; expected must be a positive count."""
    if not (isinstance(expected, numbers.Real) and math.isfinite(expected) and expected > 0):
        raise MeasError(f"expected count must be positive, not {expected!r}")
    if not (isinstance(counted, numbers.Real) and math.isfinite(counted) and counted >= 0):
        raise MeasError(f"counted must be a count, not {counted!r}")
    return abs(counted - expected) / expected * 100.0


def worst(values, bound="max"):
    """(setting, value) of the largest figure for a max bound, the smallest for a min bound."""
    if not values:
        raise MeasError("no values to take the worst of")
    for name, value in values.items():
        if not (isinstance(value, numbers.Real) and math.isfinite(value)):
            raise MeasError(f"{name}: {value!r} is not a finite number")
    if bound not in ("max", "min"):
        raise MeasError(f"bound must be 'max' or 'min', not {bound!r}")
    pick = max if bound == "max" else min
    name = pick(values, key=values.get)
    return name, values[name]


def parse_figure(text, name):
    """The number on the one line 'name = number' of a log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasError(f"expected one line '{name} = number', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasError(f"'{name}' is garbled: {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasError(f"'{name}' is not finite")
    return value
