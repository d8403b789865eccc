"""Exceptions raised by lamband.

All of them derive from :class:`MeasurementError` (itself a ``ValueError``),
which is what the command line catches to exit non-zero with a message.
"""


class MeasurementError(ValueError):
    """A figure cannot be computed from the data given."""


class DataFileError(MeasurementError):
    """A data file is missing, empty, garbled, too short or holds NaN/inf."""


class BandError(MeasurementError):
    """The data does not cover the requested band or frequency."""
