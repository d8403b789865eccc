# ----------------------------------------------------------------------------
# timeseries.py  checks and uniform resampling of transients
# ----------------------------------------------------------------------------
from __future__ import annotations

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasurementError

__all__ = ["clean_series", "max_step", "resample_uniform"]


def clean_series(t, v, what: str = "signal"):
    """Checked copy of a time series with repeated time points dropped.

    ngspice repeats a time point at a breakpoint. The later sample is kept.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if np.iscomplexobj(v):
        raise MeasurementError(f"{what}: expected a real signal, got complex")
    v = v.astype(float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"{what}: time and values must be 1-D of equal length, got {t.shape} and {v.shape}")
    if len(t) < 4:
        raise MeasurementError(f"{what}: {len(t)} time point(s), too few")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError(f"{what}: NaN/inf in the data")

    # time order
    dt = np.diff(t)
    if np.any(dt < 0):
        k = int(np.argmax(dt < 0))
        raise MeasurementError(f"{what}: time decreases at {t[k]:.6g} s")

    # repeated points
    keep = np.ones(len(t), dtype=bool)
    keep[:-1] = dt > 0  # later of a repeated pair
    return t[keep], v[keep]


def max_step(t, t0: float, t1: float) -> float:
    """Largest time step of ``t`` that overlaps [t0, t1]."""
    t = np.asarray(t, dtype=float)
    i0 = max(int(np.searchsorted(t, t0, side="right")) - 1, 0)
    i1 = min(int(np.searchsorted(t, t1, side="left")), len(t) - 1)
    if i1 <= i0:
        return float("inf")
    return float(np.max(np.diff(t[i0 : i1 + 1])))


def resample_uniform(t, v, t0: float, dt: float, n: int) -> np.ndarray:
    """Values at ``t0 + k*dt`` for k below n, never extrapolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    tg = t0 + dt * np.arange(n)
    slack = 1e-6 * dt
    if tg[0] < t[0] - slack or tg[-1] > t[-1] + slack:
        raise MeasurementError(
            f"resampling grid {tg[0]:.6g}..{tg[-1]:.6g} s leaves the data {t[0]:.6g}..{t[-1]:.6g} s"
        )

    # Resample with a cubic spline, whose error is about (w h)^4 / 384 of the
    # amplitude, -90 dB at 20 points per period. Linear interpolation would
    # leave spurs near -40 dBc there, above the IM3 tones of a two-tone test.
    i0 = max(int(np.searchsorted(t, tg[0], side="right")) - 3, 0)
    i1 = min(int(np.searchsorted(t, tg[-1], side="left")) + 3, len(t))
    ts, vs = t[i0:i1], v[i0:i1]  # data around the grid
    if len(ts) < 4:
        return np.interp(tg, ts, vs)
    cs = CubicSpline(ts, vs, bc_type="not-a-knot", extrapolate=True)
    return cs(np.clip(tg, ts[0], ts[-1]))
