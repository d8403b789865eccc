"""Wake-up (settling) time of a tone after an enable edge.

Method
------
1. The output is resampled onto a uniform grid of exactly
   ``samples_per_period`` points per tone period (cubic spline, see
   :mod:`lamband.timeseries`); ngspice's own steps are non-uniform.
2. Envelope: a quadrature lock-in over one tone period.  The local DC
   (the mean over one period centred on each sample) is taken out first;
   that mean holds neither the tone nor any harmonic, and equals a linear
   DC ramp exactly, so a bias point moving after the enable edge does not
   read as amplitude (a plain lock-in reads a ramp of slope s as 2 s / w,
   4 mV for 0.1 V/ns at 7.7 GHz).  Then A = 2*sqrt(I^2 + Q^2), with I, Q
   the one-period means of v*cos(wt) and v*sin(wt), which is exact for a
   steady tone and rejects every harmonic.  Each value spans two periods
   of data and is time-stamped at its centre; only spans lying wholly in
   [t_edge, t_end] are used, so the first envelope sample is at
   t_edge + T and the last at t_end - T.
3. The settled level is the mean envelope over the last part of the
   window (``settle_span``, by default the last 10 %).  The output must
   really be settled there: the envelope may spread at most tol_db/4
   (max/min) over that span, and the tone's amplitude over the whole span
   must be at least half the signal's AC content (else: tone absent).
4. The settling time is the last instant in the window at which the
   envelope lies outside level * 10^(+/-tol_db/20), found to sub-sample
   precision by linear interpolation to the crossing, less t_edge.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .timeseries import clean_series, max_step, resample_uniform

__all__ = [
    "SettleResult",
    "MIN_POINTS_PER_PERIOD",
    "tone_envelope",
    "settling_time",
    "max_span_spread_db",
    "gain_db",
]

#: coarsest input sampling accepted: the largest step in the window must be
#: at most one period divided by this
MIN_POINTS_PER_PERIOD = 12
#: the window must hold at least this many tone periods
MIN_WINDOW_PERIODS = 20
#: the span that sets the settled level must hold at least this many periods
MIN_SPAN_PERIODS = 4


@dataclass(frozen=True)
class SettleResult:
    """Outcome of :func:`settling_time`.

    t_settle : seconds from t_edge until the envelope stays within the band
    level    : settled envelope amplitude (same unit as the signal, peak)
    t_env, env : the envelope (window centres, amplitude)
    lo, hi   : the band limits around ``level``
    """

    t_settle: float
    level: float
    t_env: np.ndarray
    env: np.ndarray
    lo: float
    hi: float


def tone_envelope(t, v, f_tone: float, t_start: float, t_stop: float,
                  samples_per_period: int = 33):
    """Amplitude of the tone at ``f_tone`` per period over [t_start, t_stop].

    Returns ``(t_env, env)``: window-centre times and peak amplitudes from
    a one-period quadrature lock-in (see the module docstring).

    Raises :class:`MeasurementError` if the data do not cover the window,
    are sampled more coarsely than 1/``MIN_POINTS_PER_PERIOD`` of a period
    inside it, or the window is shorter than two periods.
    """
    if not (np.isfinite(f_tone) and f_tone > 0):
        raise MeasurementError(f"tone frequency must be > 0, got {f_tone}")
    t, v = clean_series(t, v, "transient")
    period = 1.0 / f_tone
    slack = 1e-3 * period
    if not t_stop > t_start:
        raise MeasurementError(f"window end {t_stop:.6g} s is not after its start {t_start:.6g} s")
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasurementError(
            f"window {t_start:.6g}..{t_stop:.6g} s is not inside the data {t[0]:.6g}..{t[-1]:.6g} s"
        )
    t_start = max(t_start, t[0])
    t_stop = min(t_stop, t[-1])
    if t_stop - t_start < 2 * period:
        raise MeasurementError("window shorter than two tone periods")
    h = max_step(t, t_start, t_stop)
    if h > period / MIN_POINTS_PER_PERIOD * (1 + 1e-6):
        raise MeasurementError(
            f"transient too coarse: a step of {h:.3g} s in the window, need at most "
            f"{period / MIN_POINTS_PER_PERIOD:.3g} s ({MIN_POINTS_PER_PERIOD} points per tone period)"
        )
    n_per = int(samples_per_period) | 1  # odd, so a period is centred on a sample
    if n_per < 9:
        raise MeasurementError("samples_per_period must be at least 9")
    dt = period / n_per
    n = int(np.floor((t_stop - t_start) / dt * (1 + 1e-12))) + 1
    if n < 2 * n_per - 1:
        raise MeasurementError("window shorter than two tone periods")
    tg = t_start + dt * np.arange(n)
    y = resample_uniform(t, v, t_start, dt, n)
    env = _lockin(y, f_tone * (tg - t_start), n_per)
    t_env = tg[n_per - 1 : n_per - 1 + len(env)]  # the middle sample of each window
    return t_env, env


def _lockin(y, cycles, n):
    """Tone amplitude per one-period window of a uniformly sampled ``y``.

    ``n`` (odd) samples make one period; ``cycles`` is the tone phase in
    cycles at each sample.  First the local DC, the mean over one period
    centred on each sample, is taken out: that mean holds no tone and no
    harmonic (each completes whole cycles), and for a linear ramp it equals
    the ramp exactly.  Then a quadrature lock-in over one period gives
    2*hypot(mean(z cos), mean(z sin)).  Returns one value per window of
    2n-1 samples, centred on its middle sample.
    """
    h = (n - 1) // 2
    box = np.ones(n) / n
    dc = np.correlate(y, box, mode="valid")  # centred on samples h .. len(y)-1-h
    z = y[h : len(y) - h] - dc
    th = 2 * np.pi * cycles[h : len(y) - h]
    i_ = np.correlate(z * np.cos(th), box, mode="valid")
    q_ = np.correlate(z * np.sin(th), box, mode="valid")
    return 2.0 * np.hypot(i_, q_)


def settling_time(t, v, f_tone: float, t_edge: float, t_end: float, tol_db: float = 1.0,
                  settle_span: float | None = None, min_level: float = 1e-6,
                  samples_per_period: int = 33) -> SettleResult:
    """Time from ``t_edge`` until the tone envelope stays within +/-``tol_db`` of its settled level.

    Parameters
    ----------
    t, v : array_like
        Transient time (s, non-uniform steps allowed) and output signal.
    f_tone : float
        Tone frequency (Hz).
    t_edge, t_end : float
        The enable edge and the end of this wake's window (s).
    tol_db : float
        Half-width of the band, dB (1 dB).
    settle_span : float, optional
        Length (s) at the end of the window over which the settled level is
        averaged; default the last 10 % of the window.
    min_level : float
        A settled level below this (signal units, peak) means no tone.

    Returns
    -------
    SettleResult
        ``t_settle`` is the last time in the window at which the envelope
        is outside the band, less ``t_edge``.  It is 0.0 only when the
        envelope is inside the band at every envelope sample from the
        edge on, i.e. from its first sample at t_edge + T (an envelope
        needs two periods of data, so nothing earlier can be judged).

    Raises
    ------
    MeasurementError
        If the window is too short (under ``MIN_WINDOW_PERIODS`` periods,
        or a settling span under ``MIN_SPAN_PERIODS`` periods or not
        shorter than the window), if the tone is absent (level below
        ``min_level``, or the tone's amplitude over the whole span under
        half the signal's AC content there), or if the output is not
        settled by t_end (the envelope spreads more than tol_db/4 over the
        span that sets the settled level, or leaves the band inside it).
    """
    if not tol_db > 0:
        raise MeasurementError(f"tol_db must be > 0, got {tol_db}")
    if not (np.isfinite(t_edge) and np.isfinite(t_end)) or not t_end > t_edge:
        raise MeasurementError(f"wake window end {t_end:.6g} s must come after its edge {t_edge:.6g} s")
    period = 1.0 / f_tone
    window = t_end - t_edge
    if window < MIN_WINDOW_PERIODS * period:
        raise MeasurementError(
            f"wake window {window:.6g} s is too short: under {MIN_WINDOW_PERIODS} tone periods"
        )
    span = 0.1 * window if settle_span is None else float(settle_span)
    if span < MIN_SPAN_PERIODS * period:
        raise MeasurementError(
            f"settling span {span:.6g} s is too short: under {MIN_SPAN_PERIODS} tone periods"
        )
    if span >= window:
        raise MeasurementError(f"settling span {span:.6g} s is not shorter than the window {window:.6g} s")
    t_env, env = tone_envelope(t, v, f_tone, t_edge, t_end, samples_per_period)
    t_stop_eff = t_env[-1] + period  # each envelope value spans +/- one period
    in_span = t_env - period >= t_stop_eff - span - 1e-9 * period  # spans wholly in the span
    if np.count_nonzero(in_span) < 2:
        raise MeasurementError("settling span holds too few envelope samples")
    level = float(np.mean(env[in_span]))
    if not (np.isfinite(level) and level >= min_level):
        raise MeasurementError(
            f"tone absent: settled amplitude {level:.3g} is below {min_level:.3g}"
        )
    # Is the tone what the output carries?  A one-period lock-in rejects
    # other frequencies poorly, so project the span (whole periods, local
    # DC taken out as in the envelope) onto the tone and compare with the
    # AC content left in the span.
    n_odd = int(samples_per_period) | 1
    h = (n_odd - 1) // 2
    n_span = int(np.floor(span / period))
    dtg = period / n_odd
    t0s = max(t_stop_eff - n_span * period, t_edge)
    tc, vc = clean_series(t, v, "transient")
    ys = resample_uniform(tc, vc, max(t0s, tc[0]), dtg, n_span * n_odd)
    z = ys[h : len(ys) - h] - np.correlate(ys, np.ones(n_odd) / n_odd, mode="valid")
    z = z[: (len(z) // n_odd) * n_odd]  # whole periods
    ph = 2 * np.pi * f_tone * dtg * (h + np.arange(len(z)))
    a_long = 2.0 * float(np.abs(np.mean(z * np.exp(-1j * ph))))
    ac_peak = np.sqrt(2.0) * float(np.std(z))
    if a_long < 0.5 * ac_peak:
        raise MeasurementError(
            f"tone absent or not dominant: {a_long:.3g} at {f_tone:.6g} Hz against "
            f"{ac_peak:.3g} of AC content (peak) over the settling span"
        )
    e_span = env[in_span]
    spread = 20.0 * np.log10(float(np.max(e_span)) / float(np.min(e_span)))
    if spread > max_span_spread_db(tol_db):
        raise MeasurementError(
            f"not settled: the envelope moves {spread:.3g} dB over the settling span "
            f"(more than {max_span_spread_db(tol_db):.3g} dB); lengthen the window"
        )
    lo = level * 10.0 ** (-tol_db / 20.0)
    hi = level * 10.0 ** (tol_db / 20.0)
    outside = (env < lo) | (env > hi)
    if np.any(outside & in_span):
        raise MeasurementError(
            "not settled: the envelope leaves the band inside the span used for the settled level "
            "(lengthen the window or shorten settle_span)"
        )
    if not np.any(outside):
        t_settle = 0.0
    else:
        k = int(np.flatnonzero(outside)[-1])
        # k + 1 exists: the samples in the span are inside
        e0, e1 = env[k], env[k + 1]
        bound = lo if e0 < lo else hi
        frac = (bound - e0) / (e1 - e0) if e1 != e0 else 0.0
        frac = min(max(frac, 0.0), 1.0)
        t_cross = t_env[k] + frac * (t_env[k + 1] - t_env[k])
        t_settle = float(t_cross - t_edge)
    return SettleResult(t_settle=t_settle, level=level, t_env=t_env, env=env, lo=lo, hi=hi)


def max_span_spread_db(tol_db: float) -> float:
    """Greatest envelope spread (max/min, dB) allowed over the settling span: tol_db/4."""
    return tol_db / 4.0


def gain_db(level: float, vin_peak: float) -> float:
    """20*log10(level / vin_peak): tone gain of a settled output amplitude."""
    if not (np.isfinite(vin_peak) and vin_peak > 0):
        raise MeasurementError(f"input amplitude must be > 0, got {vin_peak}")
    if not (np.isfinite(level) and level > 0):
        raise MeasurementError(f"output amplitude must be > 0, got {level}")
    return float(20.0 * np.log10(level / vin_peak))
