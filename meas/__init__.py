# ------------------------------------------------------------------------------
# __init__.py          Measurement code of the benches
# ------------------------------------------------------------------------------

# A function that can't give a figure raises MeasError, which a bench turns into a failed
# run, never into a number.

from .errors import MeasError
from .wrdata import read_wrdata, read_arrivals
from .edges import crossings, rising_edges, falling_edges
from .pulses import count_rising, pulse_widths, level_at
from .rule import nonparalysable, nonparalysable_rate
from .charge import integrate
from .figures import count_error_pct, parse_figure, worst

__all__ = [
    "MeasError", "read_wrdata", "read_arrivals", "crossings", "rising_edges", "falling_edges",
    "count_rising", "pulse_widths", "level_at", "nonparalysable", "nonparalysable_rate",
    "integrate", "count_error_pct", "parse_figure", "worst",
]
