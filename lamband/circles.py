# ----------------------------------------------------------------------------
# circles.py  noise and available-gain circles on the source plane
# ----------------------------------------------------------------------------
from __future__ import annotations

import numpy as np
import skrf

from .errors import MeasurementError
from .io import TwoPort
from .sparam import delta

__all__ = [
    "db_to_lin",
    "lin_to_db",
    "gamma_out",
    "gamma_in",
    "noise_factor_gamma",
    "noise_figure_gamma_db",
    "noise_circle",
    "available_gain",
    "available_gain_db",
    "available_gain_circle",
]

# Formulas follow Gonzalez, Microwave Transistor Amplifiers, 2nd ed.,
# chapters 3 and 4. Reflection coefficients are referred to z0.


def db_to_lin(x_db):
    """Power ratio from dB."""
    return 10.0 ** (np.asarray(x_db, dtype=float) / 10.0)


def lin_to_db(x):
    """dB from a power ratio."""
    return 10.0 * np.log10(np.asarray(x, dtype=float))


def _smat(s):
    if isinstance(s, TwoPort):
        s = s.s
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (2, 2):
        raise MeasurementError(f"S-matrix must have shape (..., 2, 2), got {s.shape}")
    return s


def gamma_out(s, gamma_s):
    """Output reflection coefficient with source reflection ``gamma_s``."""
    s = _smat(s)
    gs = np.asarray(gamma_s, dtype=complex)
    return s[..., 1, 1] + s[..., 0, 1] * s[..., 1, 0] * gs / (1 - s[..., 0, 0] * gs)


def gamma_in(s, gamma_l):
    """Input reflection coefficient with load reflection ``gamma_l``."""
    s = _smat(s)
    gl = np.asarray(gamma_l, dtype=complex)
    return s[..., 0, 0] + s[..., 0, 1] * s[..., 1, 0] * gl / (1 - s[..., 1, 1] * gl)


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------


def noise_factor_gamma(gamma_s, nfmin_db, gamma_opt, rn, z0: float = 50.0):
    """Linear noise factor at source reflection ``gamma_s``, with |gamma_s| < 1.

    F = Fmin + 4 (Rn/Z0) |Gs - Gopt|^2 / ((1 - |Gs|^2) |1 + Gopt|^2)
    """
    gs = np.asarray(gamma_s, dtype=complex)
    go = np.asarray(gamma_opt, dtype=complex)
    if np.any(np.abs(gs) >= 1):
        raise MeasurementError("|gamma_s| must be < 1")
    fmin = db_to_lin(nfmin_db)
    rn_n = np.asarray(rn, dtype=float) / z0
    return fmin + 4 * rn_n * np.abs(gs - go) ** 2 / ((1 - np.abs(gs) ** 2) * np.abs(1 + go) ** 2)


def noise_figure_gamma_db(gamma_s, nfmin_db, gamma_opt, rn, z0: float = 50.0):
    """Noise figure in dB at source reflection ``gamma_s``."""
    return lin_to_db(noise_factor_gamma(gamma_s, nfmin_db, gamma_opt, rn, z0))


def noise_circle(nf_db, nfmin_db, gamma_opt, rn, z0: float = 50.0):
    """Complex centre and radius of the constant-NF circle for ``nf_db``, from scikit-rf.

    scikit-rf draws the circle of a network that carries the noise
    parameters, centre Gopt / (1 + N) with N = (F - Fmin) |1 + Gopt|^2 / (4 Rn/Z0).
    The centre is the mean of its points and the radius their distance from it.
    """
    f = db_to_lin(nf_db)
    fmin = db_to_lin(nfmin_db)
    rn = np.asarray(rn, dtype=float)
    if np.any(rn <= 0):
        raise MeasurementError("Rn must be > 0")
    if np.any(f < fmin * (1 - 1e-12)):
        raise MeasurementError("NF below NFmin: no noise circle")

    # one network point a circle
    nf_b, nfmin_b, go_b, rn_b = np.broadcast_arrays(
        np.asarray(nf_db, dtype=float), np.asarray(nfmin_db, dtype=float),
        np.asarray(gamma_opt, dtype=complex), rn)
    shape = nf_b.shape
    nf_b, nfmin_b, go_b, rn_b = (np.ravel(a) for a in (nf_b, nfmin_b, go_b, rn_b))
    centre = np.empty(len(nf_b), complex)
    radius = np.empty(len(nf_b))
    for k in range(len(nf_b)):
        freq = skrf.Frequency.from_f([1.0], unit="Hz")
        net = skrf.Network(frequency=freq, s=np.zeros((1, 2, 2)), z0=z0)
        net.set_noise_a(freq, nfmin_db=nfmin_b[k], gamma_opt=go_b[k], rn=rn_b[k])
        # at NF = NFmin the circle is a point, which scikit-rf gives as NaN
        if nf_b[k] <= nfmin_b[k]:
            centre[k], radius[k] = go_b[k], 0.0
            continue
        points = net.nf_circle(nf=float(nf_b[k]), npoints=361)[:, 0]
        # the locus closes on its first point, which would weigh the mean
        if abs(points[-1] - points[0]) < 1e-12:
            points = points[:-1]
        centre[k] = np.mean(points)
        radius[k] = float(np.mean(np.abs(points - centre[k])))
    if shape == ():
        return complex(centre[0]), float(radius[0])
    return centre.reshape(shape), radius.reshape(shape)


# ----------------------------------------------------------------------------
# available gain
# ----------------------------------------------------------------------------


def available_gain(s, gamma_s):
    """Linear available power gain with source reflection ``gamma_s``.

    GA = |S21|^2 (1 - |Gs|^2) / (|1 - S11 Gs|^2 (1 - |Gout|^2))
    """
    s = _smat(s)
    gs = np.asarray(gamma_s, dtype=complex)
    go = gamma_out(s, gs)
    return (
        np.abs(s[..., 1, 0]) ** 2 * (1 - np.abs(gs) ** 2)
        / (np.abs(1 - s[..., 0, 0] * gs) ** 2 * (1 - np.abs(go) ** 2))
    )


def available_gain_db(s, gamma_s):
    """Available power gain in dB."""
    return lin_to_db(available_gain(s, gamma_s))


def available_gain_circle(s, ga_db):
    """Complex centre and radius of the constant-GA circle on the source plane.

    With ga = GA / |S21|^2, C1 = S11 - Delta conj(S22) and
    D = 1 + ga (|S11|^2 - |Delta|^2), the centre is ga conj(C1) / D and the
    radius sqrt(1 - 2 K |S12 S21| ga + |S12 S21|^2 ga^2) / |D|. A gain above
    the maximum available gain has no circle and raises.
    """
    s = _smat(s)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    d = delta(s)

    # centre
    ga = db_to_lin(ga_db) / np.abs(s21) ** 2
    c1 = s11 - d * np.conj(s22)
    den = 1 + ga * (np.abs(s11) ** 2 - np.abs(d) ** 2)
    centre = ga * np.conj(c1) / den

    # radius
    p = np.abs(s12 * s21)
    # 2 K |S12 S21| is written out so that a unilateral device, with K
    # infinite, still gives a circle.
    two_k_p = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(d) ** 2
    rad2 = 1 - two_k_p * ga + p**2 * ga**2
    if np.any(~(np.asarray(rad2) >= 0)):
        raise MeasurementError("no available-gain circle for this gain (above the maximum available gain)")
    radius = np.sqrt(rad2) / np.abs(den)
    return centre, radius
