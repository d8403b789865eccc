# ----------------------------------------------------------------------------
# __init__.py  measurement code for the lamband testbenches
# ----------------------------------------------------------------------------
from .errors import BandError, DataFileError, MeasurementError

__all__ = ["MeasurementError", "DataFileError", "BandError"]
__version__ = "0.1.0"
