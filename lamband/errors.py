# ----------------------------------------------------------------------------
# errors.py  exceptions raised by the measurement code
# ----------------------------------------------------------------------------

# No routine returns a zero or a default in place of a figure. It raises one
# of these instead, and the command line exits non-zero with the message.
class MeasurementError(ValueError):
    """A figure cannot be computed from the data given."""


class DataFileError(MeasurementError):
    """A data file is missing, empty, garbled, too short or holds NaN/inf."""


class BandError(MeasurementError):
    """The data does not cover the requested band or frequency."""
