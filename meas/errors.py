# ------------------------------------------------------------------------------
# errors.py            Measurement error type
# ------------------------------------------------------------------------------



class MeasError(Exception):
    """A figure can't be measured from the input given."""
