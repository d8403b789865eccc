"""lamband: measurement code for the lamband UWB LNA testbenches.

Every routine here either returns a real figure or raises a
:class:`~lamband.errors.MeasurementError` subclass with a message that says
what was wrong.  Nothing returns a zero or a default in place of a figure.

Modules
-------
io       readers for ngspice ``wrs2p`` Touchstone files and ``wrdata`` tables
band     band coverage checks and interpolation helpers
timeseries  validation and uniform (cubic-spline) resampling of transients
sparam   S21/S11 in dB, band extremes, Edwards-Sinsky mu/mu', Rollett K
noise    noise figure from ngspice ``.noise`` input-referred spectra
settle   tone envelope and wake-up (settling) time from a transient
twotone  IIP3 from a two-tone transient (coherent FFT)
circles  noise and available-gain circles, GA(Gamma_s), NF(Gamma_s)
post     the ``python3 -m lamband.post KIND ...`` command line
"""

from .errors import BandError, DataFileError, MeasurementError

__all__ = ["MeasurementError", "DataFileError", "BandError"]
__version__ = "0.1.0"
