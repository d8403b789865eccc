# ----------------------------------------------------------------------------
# band.py  band coverage checks and interpolation over frequency
# ----------------------------------------------------------------------------
from __future__ import annotations

import numpy as np

from .errors import BandError, MeasurementError

__all__ = ["REL_TOL", "check_band", "band_values", "band_min", "band_max", "value_at"]

# Frequencies are compared with this slack, since ngspice prints 7 to 9 digits.
REL_TOL = 1e-6


def _as_f_y(f, y):
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=float)
    if f.ndim != 1 or y.shape != f.shape:
        raise MeasurementError(f"frequency and values must be 1-D of equal length, got {f.shape} and {y.shape}")
    if len(f) < 2:
        raise MeasurementError(f"need at least 2 frequency points, got {len(f)}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise MeasurementError("frequency or values hold NaN/inf")
    if np.any(np.diff(f) <= 0):
        raise MeasurementError("frequencies must be strictly increasing")
    return f, y


def check_band(f, f_lo: float, f_hi: float, min_points: int = 3, what: str = "data") -> None:
    """Raise :class:`BandError` unless ``f`` reaches both edges of the inclusive band.

    The band must also hold at least ``min_points`` samples.
    """
    f = np.asarray(f, dtype=float)
    if not (np.isfinite(f_lo) and np.isfinite(f_hi)) or not f_lo < f_hi:
        raise BandError(f"band must satisfy f_lo < f_hi, got [{f_lo:.6g}, {f_hi:.6g}] Hz")
    if len(f) == 0:
        raise BandError(f"{what}: no frequency points")

    # both edges reached
    if f[0] > f_lo * (1 + REL_TOL):
        raise BandError(
            f"{what}: lowest frequency {f[0]:.6g} Hz is above the band edge {f_lo:.6g} Hz"
        )
    if f[-1] < f_hi * (1 - REL_TOL):
        raise BandError(
            f"{what}: highest frequency {f[-1]:.6g} Hz is below the band edge {f_hi:.6g} Hz"
        )

    # enough points inside
    inside = np.count_nonzero((f >= f_lo * (1 - REL_TOL)) & (f <= f_hi * (1 + REL_TOL)))
    if inside < min_points:
        raise BandError(
            f"{what}: {inside} point(s) inside [{f_lo:.6g}, {f_hi:.6g}] Hz, need at least {min_points}"
        )


def band_values(f, y, f_lo: float, f_hi: float, min_points: int = 3, what: str = "data"):
    """Return ``(fb, yb)``, the two band edges and every sample between them.

    The edge values are interpolated linearly in frequency and taken with the
    inside samples, so an extreme that lies between the last sample and an
    edge is not missed.
    """
    f, y = _as_f_y(f, y)
    check_band(f, f_lo, f_hi, min_points, what)
    inside = (f > f_lo) & (f < f_hi)
    fb = np.concatenate(([f_lo], f[inside], [f_hi]))
    yb = np.concatenate(([np.interp(f_lo, f, y)], y[inside], [np.interp(f_hi, f, y)]))
    return fb, yb


def band_min(f, y, f_lo, f_hi, min_points: int = 3, what: str = "data"):
    """Least value over the band and the frequency where it lies."""
    fb, yb = band_values(f, y, f_lo, f_hi, min_points, what)
    k = int(np.argmin(yb))
    return float(yb[k]), float(fb[k])


def band_max(f, y, f_lo, f_hi, min_points: int = 3, what: str = "data"):
    """Greatest value over the band and the frequency where it lies."""
    fb, yb = band_values(f, y, f_lo, f_hi, min_points, what)
    k = int(np.argmax(yb))
    return float(yb[k]), float(fb[k])


def value_at(f, y, f0: float, what: str = "data") -> float:
    """Value at ``f0`` interpolated linearly in frequency, never extrapolated."""
    f, y = _as_f_y(f, y)
    if not np.isfinite(f0):
        raise BandError(f"{what}: frequency must be finite, got {f0}")
    if f0 < f[0] * (1 - REL_TOL) or f0 > f[-1] * (1 + REL_TOL):
        raise BandError(
            f"{what}: {f0:.6g} Hz is outside the data, which spans {f[0]:.6g} to {f[-1]:.6g} Hz"
        )
    return float(np.interp(f0, f, y))
