"""Input third-order intercept from a two-tone transient.

Choice of window: exact coherent sampling with a rectangular window.  The
record is cut to the longest span inside [start, stop] that holds a whole
number M of periods of the tone spacing df = |f2 - f1| and on which f1 and
f2 themselves complete whole cycles (M*f1/df and M*f2/df integers).  Then
both tones, both IM3 products (2f1-f2 = f1-df, 2f2-f1 = f2+df) and every
other intermodulation product fall exactly on FFT bins, with no leakage
and no scalloping.  A Blackman-Harris window was rejected: its main lobe
is +/-4 bins wide, so over the usual 2 to 4 spacing periods the IM3 bin
(M bins from a tone) would sit inside the tone's main lobe.  When tones
are not commensurate with any whole-spacing record in the window, the
routine fails rather than guess.

Before the FFT the record is resampled onto a uniform grid of N points
over the record (cubic spline, :mod:`lamband.timeseries`).
"""

from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from .errors import MeasurementError
from .timeseries import clean_series, max_step, resample_uniform

__all__ = ["TwoToneResult", "vpeak_to_dbm", "dbm_to_vpeak", "coherent_record", "iip3_dbm", "iip3"]

#: coarsest input sampling: largest step at most 1/(this * highest tone)
MIN_POINTS_PER_CYCLE = 10
#: an IM3 product must stand this far (dB) above the empty bins near the tones
MIN_IM3_OVER_FLOOR_DB = 6.0


def vpeak_to_dbm(v_peak, r: float = 50.0):
    """Power in dBm of a sine of peak amplitude ``v_peak`` across ``r`` ohm."""
    v = np.asarray(v_peak, dtype=float)
    return 10.0 * np.log10(v**2 / (2.0 * r) / 1e-3)


def dbm_to_vpeak(p_dbm, r: float = 50.0):
    """Peak amplitude of a sine of power ``p_dbm`` (dBm) across ``r`` ohm."""
    p = np.asarray(p_dbm, dtype=float)
    return np.sqrt(2.0 * r * 1e-3 * 10.0 ** (p / 10.0))


@dataclass(frozen=True)
class TwoToneResult:
    """Outcome of :func:`iip3`.

    Amplitudes are peak, in the unit of the signal.  ``iip3_dbm`` is
    pin_dbm + (P_fund - P_IM3)/2 with P_fund the smaller fundamental and
    P_IM3 the larger IM3 product.
    """

    iip3_dbm: float
    a_f1: float
    a_f2: float
    a_im3_low: float   # at 2 f1 - f2
    a_im3_high: float  # at 2 f2 - f1
    floor: float
    t0: float
    length: float
    n_spacing_periods: int


def coherent_record(f1: float, f2: float, start: float, stop: float, rel_tol: float = 1e-6):
    """Longest record in [start, stop] of whole spacing periods on which f1, f2 are coherent.

    Returns ``(length, M)`` with length = M / |f2 - f1|.
    """
    df = abs(f2 - f1)
    if not (np.isfinite(f1) and np.isfinite(f2) and f1 > 0 and f2 > 0 and df > 0):
        raise MeasurementError(f"tones must be positive and distinct, got f1={f1}, f2={f2}")
    if not stop > start:
        raise MeasurementError(f"window stop {stop:.6g} s must come after start {start:.6g} s")
    m_max = int(np.floor((stop - start) * df * (1 + 1e-9)))
    if m_max < 1:
        raise MeasurementError(
            f"window {stop - start:.6g} s is shorter than one period of the tone spacing ({1 / df:.6g} s)"
        )
    # smallest M with M*f1/df integer: the denominator of f1/df as a fraction
    r = Fraction(f1 / df).limit_denominator(10**6)
    if abs(float(r) - f1 / df) > rel_tol * (f1 / df):
        raise MeasurementError(f"f1/df = {f1 / df:.12g} is not a usable ratio for coherent sampling")
    step = r.denominator
    m = (m_max // step) * step
    if m < 1:
        raise MeasurementError(
            f"no record of whole spacing periods in the window puts f1 on whole cycles: "
            f"need {step} spacing periods ({step / df:.6g} s), the window has {stop - start:.6g} s"
        )
    return m / df, m


def iip3(t, v, f1: float, f2: float, pin_dbm: float, start: float, stop: float,
         samples_per_cycle: int = 32) -> TwoToneResult:
    """IIP3 (dBm) of a two-tone transient; see the module docstring.

    Parameters
    ----------
    t, v : array_like
        Time (s, non-uniform allowed) and output signal.
    f1, f2 : float
        Tone frequencies (Hz).
    pin_dbm : float
        Available input power per tone at the port, dBm.
    start, stop : float
        The analysis window (s); the record used is the longest coherent
        part of it, starting at ``start``.

    Raises :class:`MeasurementError` if the data do not cover the window, are
    too coarse (under ``MIN_POINTS_PER_CYCLE`` points per cycle of the highest
    product), no coherent record of at least 2 spacing periods fits, a tone
    is not 20 dB above the spectral floor, or the larger IM3 product is not
    ``MIN_IM3_OVER_FLOOR_DB`` above it.  The floor is the largest bin within
    10 spacings of the tones that no intermodulation product can reach.
    """
    t, v = clean_series(t, v, "two-tone transient")
    if not np.isfinite(pin_dbm):
        raise MeasurementError(f"pin_dbm must be finite, got {pin_dbm}")
    length, m = coherent_record(f1, f2, start, stop)
    df = abs(f2 - f1)
    if m < 2:
        # with one spacing period every bin near the tones may hold an
        # intermodulation product, leaving no empty bin to judge the floor by
        raise MeasurementError(
            f"the record holds {m} period(s) of the tone spacing; at least 2 "
            f"({2 / df:.6g} s) are needed to tell IM3 from the spectral floor"
        )
    slack = 1e-6 * length
    if start < t[0] - slack or start + length > t[-1] + slack:
        raise MeasurementError(
            f"record {start:.6g}..{start + length:.6g} s is not inside the data {t[0]:.6g}..{t[-1]:.6g} s"
        )
    f_top = max(f1, f2) + df
    h = max_step(t, start, start + length)
    if h > 1.0 / (MIN_POINTS_PER_CYCLE * f_top) * (1 + 1e-6):
        raise MeasurementError(
            f"transient too coarse: a step of {h:.3g} s in the record, need at most "
            f"{1.0 / (MIN_POINTS_PER_CYCLE * f_top):.3g} s"
        )
    n = int(np.ceil(length * f_top * samples_per_cycle))
    n += n % 2
    dt = length / n
    y = resample_uniform(t, v, max(start, t[0]), dt, n)
    spec = np.fft.rfft(y) / n
    amp = 2.0 * np.abs(spec)

    def bin_of(f):
        k = f * length
        kr = int(round(k))
        if abs(k - kr) > 1e-6 * max(1.0, abs(k)) or kr <= 0 or kr >= len(amp):
            raise MeasurementError(f"{f:.6g} Hz is not on an FFT bin of the record")
        return kr

    k1, k2 = bin_of(f1), bin_of(f2)
    kl, kh = bin_of(2 * f1 - f2), bin_of(2 * f2 - f1)
    a1, a2, al, ah = amp[k1], amp[k2], amp[kl], amp[kh]
    # Spectral floor: bins near the tones that no intermodulation product
    # can reach (f - f1 not a multiple of df); M >= 2 makes sure there are some.
    lo_k = max(1, min(k1, k2) - 10 * m)
    hi_k = min(len(amp) - 1, max(k1, k2) + 10 * m)
    ks = np.arange(lo_k, hi_k + 1)
    empty = ks[(ks - k1) % m != 0]
    floor = float(np.max(amp[empty]))
    a_fund = float(min(a1, a2))
    a_im3 = float(max(al, ah))
    if not a_fund > 10.0 * floor:
        raise MeasurementError(
            f"tone missing: fundamental {a_fund:.3g} is not 20 dB above the floor {floor:.3g}"
        )
    if not a_im3 > floor * 10 ** (MIN_IM3_OVER_FLOOR_DB / 20.0):
        raise MeasurementError(
            f"IM3 not resolved: {a_im3:.3g} is not {MIN_IM3_OVER_FLOOR_DB:g} dB above the "
            f"spectral floor {floor:.3g} (raise the input power or tighten the simulator tolerances)"
        )
    val = float(pin_dbm + 10.0 * np.log10(a_fund / a_im3))  # (20 log10 ratio) / 2
    return TwoToneResult(
        iip3_dbm=val, a_f1=float(a1), a_f2=float(a2), a_im3_low=float(al), a_im3_high=float(ah),
        floor=floor, t0=float(max(start, t[0])), length=float(length), n_spacing_periods=m,
    )


def iip3_dbm(t, v, f1: float, f2: float, pin_dbm: float, start: float, stop: float) -> float:
    """IIP3 in dBm; shorthand for ``iip3(...).iip3_dbm``."""
    return iip3(t, v, f1, f2, pin_dbm, start, stop).iip3_dbm
