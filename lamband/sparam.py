# ----------------------------------------------------------------------------
# sparam.py  gain, match and stability from S-parameters
# ----------------------------------------------------------------------------
from __future__ import annotations

import numpy as np
import skrf

from . import band as _band
from .errors import MeasurementError
from .io import TwoPort

__all__ = [
    "db20",
    "s21_db",
    "s11_db",
    "s21_min_db",
    "s11_max_db",
    "s21_db_at",
    "delta",
    "network",
    "rollett_k",
    "mu",
    "mu_prime",
    "stability",
    "mu_min",
    "mu_gain_min",
    "gain_step_db",
]


# ----------------------------------------------------------------------------
# gain and match
# ----------------------------------------------------------------------------


def db20(x) -> np.ndarray:
    """Magnitude in dB, raising on a zero magnitude rather than returning -inf."""
    m = np.abs(np.asarray(x))
    if np.any(m == 0) or not np.all(np.isfinite(m)):
        raise MeasurementError("cannot take dB of a zero or non-finite magnitude")
    return 20.0 * np.log10(m)


def s21_db(tp: TwoPort) -> np.ndarray:
    """|S21| in dB at every frequency."""
    return db20(tp.s21)


def s11_db(tp: TwoPort) -> np.ndarray:
    """|S11| in dB at every frequency."""
    return db20(tp.s11)


def s21_min_db(tp: TwoPort, f_lo: float, f_hi: float, min_points: int = 3) -> float:
    """Least |S21| in dB over [f_lo, f_hi], edges interpolated in dB."""
    return _band.band_min(tp.f, s21_db(tp), f_lo, f_hi, min_points, what=tp.path or "S21")[0]


def s11_max_db(tp: TwoPort, f_lo: float, f_hi: float, min_points: int = 3) -> float:
    """Greatest |S11| in dB over [f_lo, f_hi], edges interpolated in dB."""
    return _band.band_max(tp.f, s11_db(tp), f_lo, f_hi, min_points, what=tp.path or "S11")[0]


def s21_db_at(tp: TwoPort, f0: float) -> float:
    """|S21| in dB at ``f0``, interpolated linearly in dB between samples."""
    return _band.value_at(tp.f, s21_db(tp), f0, what=tp.path or "S21")


def gain_step_db(high: TwoPort, low: TwoPort, f0: float) -> float:
    """S21 (dB) of ``high`` less S21 (dB) of ``low`` at ``f0``."""
    return s21_db_at(high, f0) - s21_db_at(low, f0)


# ----------------------------------------------------------------------------
# stability
# ----------------------------------------------------------------------------


# The S-matrix argument is an array of shape (..., 2, 2), with s[..., 1, 0]
# holding S21, or a TwoPort.
def _smat(s) -> np.ndarray:
    if isinstance(s, TwoPort):
        s = s.s
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (2, 2):
        raise MeasurementError(f"S-matrix must have shape (..., 2, 2), got {s.shape}")
    return s


def delta(s) -> np.ndarray:
    """Determinant Delta = S11 S22 - S12 S21."""
    s = _smat(s)
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def network(s, z0: float = 50.0) -> skrf.Network:
    """scikit-rf network of S-matrices already read and checked by lamband.io.

    The points are numbered 1 Hz, 2 Hz and so on where only the matrices matter.
    """
    s = _smat(s)
    flat = s.reshape(-1, 2, 2)
    freq = skrf.Frequency.from_f(np.arange(1, len(flat) + 1, dtype=float), unit="Hz")
    return skrf.Network(frequency=freq, s=flat, z0=z0)


def rollett_k(s) -> np.ndarray:
    """Rollett K from scikit-rf, infinite when unilateral."""
    s = _smat(s)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = network(s).stability
    return np.asarray(k, dtype=float).reshape(s.shape[:-2])


def mu(s) -> np.ndarray:
    """Edwards-Sinsky load-side mu = (1-|S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|).

    mu is the distance from the chart centre to the nearest load that makes
    |Gamma_in| = 1. It goes negative when |S11| > 1 and is kept so.
    """
    s = _smat(s)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    num = 1 - abs(s11) ** 2
    den = abs(s22 - delta(s) * np.conj(s11)) + abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return num / den


def mu_prime(s) -> np.ndarray:
    """Source-side mu' = (1-|S22|^2) / (|S11 - Delta conj(S22)| + |S12 S21|)."""
    s = _smat(s)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    num = 1 - abs(s22) ** 2
    den = abs(s11 - delta(s) * np.conj(s22)) + abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return num / den


def stability(s) -> dict[str, np.ndarray]:
    """mu, mu', K and |Delta| in one dict."""
    s = _smat(s)
    return {
        "mu": mu(s),
        "mu_prime": mu_prime(s),
        "k": rollett_k(s),
        "delta_abs": abs(delta(s)),
    }


def mu_min(s) -> float:
    """Least of mu and mu' over every point given, so over the whole file.

    A 0/0 at any point, as from a lossless ideal match, raises.
    """
    s = _smat(s)
    if s.ndim == 2:
        s = s[None]
    if s.shape[0] < 1:
        raise MeasurementError("no S-parameter points")
    m = np.concatenate([np.ravel(mu(s)), np.ravel(mu_prime(s))])
    if np.any(np.isnan(m)):
        raise MeasurementError("mu or mu' is undefined (0/0) at some point")
    v = float(np.min(m))
    if not np.isfinite(v):
        raise MeasurementError("mu_min is not finite")
    return v


# Each sweep is judged on its own, so a gap between two files never makes a
# crossing. A crossing adds the point where S21 passes 0 dB, with mu taken
# linearly in frequency there, so a least mu at the edge of the gain is kept.
def mu_gain_min(sweeps) -> float:
    """Least of mu and mu' over the frequencies where |S21| is above 0 dB.

    ``sweeps`` is a TwoPort or a list of them. Raises when no frequency of any
    sweep has gain.
    """
    if isinstance(sweeps, TwoPort):
        sweeps = [sweeps]
    values = []
    for tp in sweeps:
        what = tp.path or "S-parameters"
        f = np.asarray(tp.f, dtype=float)
        if len(f) < 1:
            raise MeasurementError(f"{what}: no S-parameter points")
        if np.any(np.diff(f) <= 0):
            raise MeasurementError(f"{what}: frequencies must be strictly increasing")

        # per point
        s = _smat(tp)
        m = np.minimum(mu(s), mu_prime(s))
        if np.any(np.isnan(m)):
            raise MeasurementError(f"{what}: mu or mu' is undefined (0/0) at some point")
        gain = s21_db(tp)
        above = gain > 0
        values.extend(m[above])

        # 0 dB crossings
        for k in np.flatnonzero(above[:-1] != above[1:]):
            t = gain[k] / (gain[k] - gain[k + 1])
            values.append(m[k] + t * (m[k + 1] - m[k]))

    if not values:
        raise MeasurementError("no frequency where |S21| is above 0 dB, so mu_gain_min is undefined")
    v = float(np.min(values))
    if not np.isfinite(v):
        raise MeasurementError("mu_gain_min is not finite")
    return v
