"""Measurement code of the Vilqar benches: ngspice wrdata files, threshold crossings, pulse counts
and widths, the non-paralysable counting rule, charge and the count error.

Every function raises MeasError with a message that names the input when it can't give a figure;
a bench script turns that into a failed run, never into a number.
"""

from .errors import MeasError
from .wrdata import read_wrdata, read_arrivals
from .edges import crossings, rising_edges, falling_edges
from .pulses import count_rising, pulse_widths, level_at
from .rule import nonparalysable, nonparalysable_rate
from .charge import integrate
from .figures import count_error_pct, worst

__all__ = [
    "MeasError", "read_wrdata", "read_arrivals", "crossings", "rising_edges", "falling_edges",
    "count_rising", "pulse_widths", "level_at", "nonparalysable", "nonparalysable_rate",
    "integrate", "count_error_pct", "worst",
]
