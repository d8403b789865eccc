"""Noise figure from ngspice ``.noise`` results.

ngspice's ``inoise_spectrum`` is the output noise referred back to the
input voltage source (V/sqrt(Hz)), the source being in series with the
source resistor Rs.  When Rs is the only noise source at the input, is at
T0 = 290 K, and the load is noiseless, the noise factor is

    F = inoise^2 / (4 k T0 Rs).

If the bench cannot put Rs at exactly T0 (see ``t_source``), the excess
source noise 4 k (Ts - T0) Rs is taken out first:

    F = (inoise^2 - 4 k (Ts - T0) Rs) / (4 k T0 Rs).

Note (measured on ngspice 45, see tests/test_noise.py): an instance
parameter ``temp=16.85`` on a plain resistor sets its resistance at
16.85 C but its *noise* at TNOM + 16.85 K (317 K with the default TNOM of
27 C), not 290 K.  ``dtemp`` (relative to the circuit temperature) gives
the intended noise temperature.
"""

from __future__ import annotations

import numpy as np

from . import band as _band
from .errors import MeasurementError

__all__ = ["K_BOLTZMANN", "T0", "noise_factor", "noise_figure_db", "nf_max_db", "nf_db_at"]

#: Boltzmann constant, J/K (exact SI value)
K_BOLTZMANN = 1.380649e-23
#: IEEE standard noise temperature, K
T0 = 290.0


def noise_factor(inoise, rs: float = 50.0, t: float = T0, t_source: float | None = None) -> np.ndarray:
    """Linear noise factor F from the input-referred noise voltage density.

    Parameters
    ----------
    inoise : array_like
        ngspice ``inoise_spectrum`` in V/sqrt(Hz) (not squared).
    rs : float
        Source resistance in ohm.
    t : float
        Reference temperature T0 in K (290).
    t_source : float, optional
        Noise temperature the source resistor actually had in the
        simulation, if not ``t``; its excess noise is removed.
    """
    v = np.asarray(inoise, dtype=float)
    if not np.all(np.isfinite(v)):
        raise MeasurementError("inoise holds NaN/inf")
    if np.any(v <= 0):
        raise MeasurementError("inoise must be > 0 (a noiseless input cannot give a noise figure)")
    if not rs > 0 or not t > 0:
        raise MeasurementError(f"rs and t must be > 0, got rs={rs}, t={t}")
    ts = t if t_source is None else float(t_source)
    if not ts > 0:
        raise MeasurementError(f"t_source must be > 0, got {t_source}")
    ref = 4.0 * K_BOLTZMANN * t * rs
    f = (v**2 - 4.0 * K_BOLTZMANN * (ts - t) * rs) / ref
    if np.any(f < 1.0 - 1e-6):
        raise MeasurementError(
            f"noise factor below 1 (least {float(np.min(f)):.6g}): the input noise is less than "
            "the source resistor's own; check Rs, its temperature and the noise source"
        )
    return f


def noise_figure_db(inoise, rs: float = 50.0, t: float = T0, t_source: float | None = None) -> np.ndarray:
    """Noise figure in dB, 10*log10(F), from ngspice ``inoise_spectrum``.

    F = inoise^2 / (4 k t rs) (see :func:`noise_factor` for ``t_source``).
    Returns an array shaped like ``inoise`` (a 0-d array for a scalar).
    """
    return 10.0 * np.log10(noise_factor(inoise, rs, t, t_source))


def nf_max_db(f, inoise, f_lo: float, f_hi: float, rs: float = 50.0, t: float = T0,
              t_source: float | None = None, min_points: int = 3) -> float:
    """Greatest NF (dB) over [f_lo, f_hi]; the band edges must be covered."""
    nf = noise_figure_db(inoise, rs, t, t_source)
    return _band.band_max(f, nf, f_lo, f_hi, min_points, what="noise")[0]


def nf_db_at(f, inoise, f0: float, rs: float = 50.0, t: float = T0,
             t_source: float | None = None) -> float:
    """NF (dB) at ``f0``, interpolated linearly in dB."""
    nf = noise_figure_db(inoise, rs, t, t_source)
    return _band.value_at(f, nf, f0, what="noise")
