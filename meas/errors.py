"""The one error type of the measurement code."""


class MeasError(Exception):
    """A figure can't be measured: missing or garbled input, or a waveform without the event asked for."""
