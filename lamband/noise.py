# ----------------------------------------------------------------------------
# noise.py  noise figure from ngspice input-referred noise
# ----------------------------------------------------------------------------
from __future__ import annotations

import numpy as np

from . import band as _band
from .errors import MeasurementError

__all__ = ["K_BOLTZMANN", "T0", "noise_factor", "noise_figure_db", "nf_max_db", "nf_db_at"]

K_BOLTZMANN = 1.380649e-23  # J/K, exact SI value
T0          = 290.0         # K, IEEE standard noise temperature


# ngspice 45 sets a resistor's thermal noise at its instance temp plus TNOM
# in kelvin, so temp=16.85 gives 317 K and temp=-10.15 gives 290 K at every
# corner. A source resistor at any other temperature needs t_source.
def noise_factor(inoise, rs: float = 50.0, t: float = T0, t_source: float | None = None) -> np.ndarray:
    """Linear noise factor from ngspice ``inoise_spectrum`` in V/sqrt(Hz).

    F = (inoise^2 - 4 k (Ts - T0) Rs) / (4 k T0 Rs), which holds when Rs is
    the only noise source at the input and the load is noiseless. The excess
    noise term removes a source resistor that sat at ``t_source`` instead
    of ``t``.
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
    """Noise figure in dB from ngspice ``inoise_spectrum``, shaped like it."""
    return 10.0 * np.log10(noise_factor(inoise, rs, t, t_source))


def nf_max_db(f, inoise, f_lo: float, f_hi: float, rs: float = 50.0, t: float = T0,
              t_source: float | None = None, min_points: int = 3) -> float:
    """Greatest NF in dB over [f_lo, f_hi], edges included."""
    nf = noise_figure_db(inoise, rs, t, t_source)
    return _band.band_max(f, nf, f_lo, f_hi, min_points, what="noise")[0]


def nf_db_at(f, inoise, f0: float, rs: float = 50.0, t: float = T0,
             t_source: float | None = None) -> float:
    """NF at ``f0``, interpolated linearly in dB."""
    nf = noise_figure_db(inoise, rs, t, t_source)
    return _band.value_at(f, nf, f0, what="noise")
