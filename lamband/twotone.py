# ----------------------------------------------------------------------------
# twotone.py  input intercept from a two-tone transient
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from .errors import MeasurementError
from .timeseries import clean_series, max_step, resample_uniform

__all__ = ["TwoToneResult", "vpeak_to_dbm", "dbm_to_vpeak", "coherent_record", "iip3_dbm", "iip3",
           "DriftResult", "iip3_drifting"]

# lower limits
MIN_POINTS_PER_CYCLE  = 10   # per highest-product cycle
MIN_IM3_OVER_FLOOR_DB = 6.0  # IM3 over floor, dB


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
    """Outcome of :func:`iip3`, amplitudes in signal units, peak."""

    iip3_dbm: float
    a_f1: float
    a_f2: float
    a_im3_low: float   # at 2 f1 - f2
    a_im3_high: float  # at 2 f2 - f1
    floor: float
    t0: float
    length: float
    n_spacing_periods: int


# The record is sampled coherently and read with a rectangular window. It
# holds a whole number M of spacing periods on which f1 and f2 complete whole
# cycles, so the tones and every intermodulation product sit exactly on FFT
# bins with no leakage. A Blackman-Harris window is not used because its
# main lobe is +/-4 bins wide, and over the usual 2 to 4 spacing periods the
# IM3 bin, M bins from a tone, would sit inside it. Tones with no such record
# raise rather than guess.
def coherent_record(f1: float, f2: float, start: float, stop: float, rel_tol: float = 1e-6):
    """Length and spacing periods M of the longest coherent record in [start, stop]."""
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

    # The least M that puts f1 on whole cycles is the denominator of f1/df.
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
    """IIP3 in dBm from the longest coherent record in [start, stop].

    ``pin_dbm`` is the available input power per tone. The figure is pin_dbm
    plus half the ratio in dB of the smaller fundamental to the larger IM3
    product.
    """
    t, v = clean_series(t, v, "two-tone transient")
    if not np.isfinite(pin_dbm):
        raise MeasurementError(f"pin_dbm must be finite, got {pin_dbm}")

    # record
    length, m = coherent_record(f1, f2, start, stop)
    df = abs(f2 - f1)
    if m < 2:
        # With one spacing period every bin near the tones may hold an
        # intermodulation product, leaving no empty bin to judge the floor by.
        raise MeasurementError(
            f"the record holds {m} period(s) of the tone spacing; at least 2 "
            f"({2 / df:.6g} s) are needed to tell IM3 from the spectral floor"
        )
    slack = 1e-6 * length
    if start < t[0] - slack or start + length > t[-1] + slack:
        raise MeasurementError(
            f"record {start:.6g}..{start + length:.6g} s is not inside the data {t[0]:.6g}..{t[-1]:.6g} s"
        )

    # input sampling
    f_top = max(f1, f2) + df
    h = max_step(t, start, start + length)
    if h > 1.0 / (MIN_POINTS_PER_CYCLE * f_top) * (1 + 1e-6):
        raise MeasurementError(
            f"transient too coarse: a step of {h:.3g} s in the record, need at most "
            f"{1.0 / (MIN_POINTS_PER_CYCLE * f_top):.3g} s"
        )

    # spectrum on a uniform grid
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

    # tone and IM3 bins
    k1, k2 = bin_of(f1), bin_of(f2)
    kl, kh = bin_of(2 * f1 - f2), bin_of(2 * f2 - f1)
    a1, a2, al, ah = amp[k1], amp[k2], amp[kl], amp[kh]

    # The floor is the largest bin within 10 spacings of the tones that no
    # intermodulation product can reach, as f - f1 is no multiple of df.
    lo_k = max(1, min(k1, k2) - 10 * m)
    hi_k = min(len(amp) - 1, max(k1, k2) + 10 * m)
    ks = np.arange(lo_k, hi_k + 1)
    empty = ks[(ks - k1) % m != 0]
    floor = float(np.max(amp[empty]))

    # clear of the floor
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

    # intercept
    val = float(pin_dbm + 10.0 * np.log10(a_fund / a_im3))  # (20 log10 ratio) / 2
    return TwoToneResult(
        iip3_dbm=val, a_f1=float(a1), a_f2=float(a2), a_im3_low=float(al), a_im3_high=float(ah),
        floor=floor, t0=float(max(start, t[0])), length=float(length), n_spacing_periods=m,
    )


def iip3_dbm(t, v, f1: float, f2: float, pin_dbm: float, start: float, stop: float) -> float:
    """IIP3 in dBm alone."""
    return iip3(t, v, f1, f2, pin_dbm, start, stop).iip3_dbm


# ----------------------------------------------------------------------------
# short records with a moving bias
# ----------------------------------------------------------------------------

MIN_IM3_OVER_ERROR_DB = 20.0  # IM3 over its standard error, dB


@dataclass(frozen=True)
class DriftResult:
    """Outcome of :func:`iip3_drifting`, amplitudes at the middle of the record."""
    iip3_dbm: float
    a_f1: float
    a_f2: float
    a_im3_low: float
    a_im3_high: float
    error_im3: float   # standard error of the larger product
    residual: float    # rms of what the fit leaves


# A record of a few ns after the tones start still sees the bias move, so
# the tones and their products drift in amplitude and leak into the FFT bins
# beside them. Here every tone and product of order two and three gets an
# amplitude that is linear in time, the mean a quadratic, and all are fitted
# by least squares. The products are read at the middle of the record.
def iip3_drifting(t, v, f1: float, f2: float, pin_dbm: float, start: float, stop: float,
                  samples_per_cycle: int = 20) -> DriftResult:
    """IIP3 in dBm from a short two-tone record whose tones drift slowly."""
    t, v = clean_series(t, v, "two-tone transient")
    df = abs(f2 - f1)
    if not (np.isfinite(f1) and np.isfinite(f2) and f1 > 0 and f2 > 0 and df > 0):
        raise MeasurementError(f"tones must be positive and distinct, got f1={f1}, f2={f2}")
    if not np.isfinite(pin_dbm):
        raise MeasurementError(f"pin_dbm must be finite, got {pin_dbm}")
    if not stop > start:
        raise MeasurementError(f"record stop {stop:.6g} s must come after start {start:.6g} s")
    if (stop - start) * df < 2:
        raise MeasurementError(
            f"the record holds {(stop - start) * df:.3g} periods of the tone spacing; at least 2 are needed"
        )
    slack = 1e-6 * (stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasurementError(f"record {start:.6g}..{stop:.6g} s is not inside the data {t[0]:.6g}..{t[-1]:.6g} s")

    # tones and products
    lo, hi = min(f1, f2), max(f1, f2)
    freqs = [f1, f2, 2 * lo - hi, 2 * hi - lo, df, 2 * df, 2 * f1, 2 * f2, f1 + f2,
             3 * lo - 2 * hi, 3 * hi - 2 * lo]
    f_top = max(freqs)
    h = max_step(t, start, stop)
    if h > 1.0 / (MIN_POINTS_PER_CYCLE * f_top) * (1 + 1e-6):
        raise MeasurementError(
            f"transient too coarse: a step of {h:.3g} s in the record, need at most "
            f"{1.0 / (MIN_POINTS_PER_CYCLE * f_top):.3g} s"
        )

    # least squares
    n = int(np.ceil((stop - start) * f_top * samples_per_cycle))
    dt = (stop - start) / n
    ts = start + dt * np.arange(n)
    y = resample_uniform(t, v, max(start, t[0]), dt, n)
    x = (ts - 0.5 * (start + stop)) / (stop - start)
    columns = [np.ones(n), x, x**2]
    for f in freqs:
        c, s = np.cos(2 * np.pi * f * ts), np.sin(2 * np.pi * f * ts)
        columns += [c, s, x * c, x * s]
    a = np.column_stack(columns)
    coef, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < a.shape[1]:
        raise MeasurementError("the tones and products cannot be told apart in this record")
    resid = y - a @ coef
    var = float(np.sum(resid**2)) / (n - a.shape[1])
    cov = var * np.linalg.inv(a.T @ a)

    def amplitude(k):
        i = 3 + 4 * k
        return float(np.hypot(coef[i], coef[i + 1])), float(np.sqrt(0.5 * (cov[i, i] + cov[i + 1, i + 1])))

    (a1, _), (a2, _), (al, el), (ah, eh) = (amplitude(k) for k in range(4))
    a_fund = min(a1, a2)
    a_im3, error = (al, el) if al >= ah else (ah, eh)
    if not a_fund > 0:
        raise MeasurementError("tone missing: a fundamental is zero")
    if not a_im3 > error * 10 ** (MIN_IM3_OVER_ERROR_DB / 20.0):
        raise MeasurementError(
            f"IM3 not resolved: {a_im3:.3g} is not {MIN_IM3_OVER_ERROR_DB:g} dB above its "
            f"standard error {error:.3g}"
        )
    return DriftResult(
        iip3_dbm=float(pin_dbm + 10.0 * np.log10(a_fund / a_im3)), a_f1=a1, a_f2=a2,
        a_im3_low=al, a_im3_high=ah, error_im3=error, residual=float(np.sqrt(var)),
    )
