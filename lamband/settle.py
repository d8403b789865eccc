# ----------------------------------------------------------------------------
# settle.py  wake-up time of a tone after an enable edge
# ----------------------------------------------------------------------------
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
    "pulse_edges",
    "level_db",
    "least_level_db",
]

# lower limits
MIN_POINTS_PER_PERIOD = 12  # input points per period
MIN_WINDOW_PERIODS    = 20  # periods per wake window
MIN_SPAN_PERIODS      = 4   # periods per settling span


@dataclass(frozen=True)
class SettleResult:
    """Outcome of :func:`settling_time`, amplitudes in signal units, peak."""

    t_settle: float    # from t_edge, s
    level: float       # settled envelope
    t_env: np.ndarray  # envelope window centres
    env: np.ndarray    # envelope
    lo: float          # band around level
    hi: float


def tone_envelope(t, v, f_tone: float, t_start: float, t_stop: float,
                  samples_per_period: int = 33):
    """Window-centre times and peak amplitudes of the tone over [t_start, t_stop].

    Each value spans two periods of data, so the first is stamped one period
    after ``t_start`` and the last one period before ``t_stop``.
    """
    if not (np.isfinite(f_tone) and f_tone > 0):
        raise MeasurementError(f"tone frequency must be > 0, got {f_tone}")
    t, v = clean_series(t, v, "transient")

    # window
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

    # input sampling
    h = max_step(t, t_start, t_stop)
    if h > period / MIN_POINTS_PER_PERIOD * (1 + 1e-6):
        raise MeasurementError(
            f"transient too coarse: a step of {h:.3g} s in the window, need at most "
            f"{period / MIN_POINTS_PER_PERIOD:.3g} s ({MIN_POINTS_PER_PERIOD} points per tone period)"
        )

    # The ngspice steps are not uniform, so the output is resampled onto a
    # grid of an odd number of points per period, centred on a sample.
    n_per = int(samples_per_period) | 1
    if n_per < 9:
        raise MeasurementError("samples_per_period must be at least 9")
    dt = period / n_per
    n = int(np.floor((t_stop - t_start) / dt * (1 + 1e-12))) + 1
    if n < 2 * n_per - 1:
        raise MeasurementError("window shorter than two tone periods")

    # envelope
    tg = t_start + dt * np.arange(n)
    y = resample_uniform(t, v, t_start, dt, n)
    env = _lockin(y, f_tone * (tg - t_start), n_per)
    t_env = tg[n_per - 1 : n_per - 1 + len(env)]  # middle of each window
    return t_env, env


def _lockin(y, cycles, n):
    """Tone amplitude per window of 2n-1 samples, with ``n`` samples, odd, to a period.

    The mean over one period centred on each sample is taken out before the
    quadrature lock-in. A bias point still moving after the enable edge
    would otherwise read as amplitude, 4 mV for a ramp of 0.1 V/ns at
    7.7 GHz. That mean holds no tone and no harmonic and follows a linear
    ramp exactly.
    """
    # local DC
    h = (n - 1) // 2
    box = np.ones(n) / n
    dc = np.correlate(y, box, mode="valid")  # centred on samples h .. len(y)-1-h
    z = y[h : len(y) - h] - dc

    # quadrature lock-in
    th = 2 * np.pi * cycles[h : len(y) - h]
    i_ = np.correlate(z * np.cos(th), box, mode="valid")
    q_ = np.correlate(z * np.sin(th), box, mode="valid")
    return 2.0 * np.hypot(i_, q_)


def settling_time(t, v, f_tone: float, t_edge: float, t_end: float, tol_db: float = 1.0,
                  settle_span: float | None = None, min_level: float = 1e-6,
                  samples_per_period: int = 33) -> SettleResult:
    """Time from ``t_edge`` until the tone envelope stays within ``tol_db`` of its settled level.

    The settled level is the mean envelope over the last ``settle_span`` of
    the window, by default its last 10 %.
    """
    if not tol_db > 0:
        raise MeasurementError(f"tol_db must be > 0, got {tol_db}")
    if not (np.isfinite(t_edge) and np.isfinite(t_end)) or not t_end > t_edge:
        raise MeasurementError(f"wake window end {t_end:.6g} s must come after its edge {t_edge:.6g} s")

    # window and span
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

    # settled level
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

    # The span is projected onto the tone over whole periods and compared with
    # its AC content. A one-period lock-in rejects other frequencies poorly,
    # so the envelope alone cannot tell that the tone is there.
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

    # The output must really be settled over the span. Its envelope may
    # spread at most tol_db/4 there and may not leave the band.
    e_span = env[in_span]
    spread = 20.0 * np.log10(float(np.max(e_span)) / float(np.min(e_span)))
    if spread > max_span_spread_db(tol_db):
        raise MeasurementError(
            f"not settled: the envelope moves {spread:.3g} dB over the settling span "
            f"(more than {max_span_spread_db(tol_db):.3g} dB); lengthen the window"
        )

    # band
    lo = level * 10.0 ** (-tol_db / 20.0)
    hi = level * 10.0 ** (tol_db / 20.0)
    outside = (env < lo) | (env > hi)
    if np.any(outside & in_span):
        raise MeasurementError(
            "not settled: the envelope leaves the band inside the span used for the settled level "
            "(lengthen the window or shorten settle_span)"
        )

    # A zero wake time means the envelope is inside the band from its first
    # sample at t_edge + T. An envelope value needs two periods of data, so
    # nothing earlier can be judged.
    if not np.any(outside):
        t_settle = 0.0
    else:
        # last crossing, interpolated
        k = int(np.flatnonzero(outside)[-1])  # k + 1 exists, the span is inside
        e0, e1 = env[k], env[k + 1]
        bound = lo if e0 < lo else hi
        frac = (bound - e0) / (e1 - e0) if e1 != e0 else 0.0
        frac = min(max(frac, 0.0), 1.0)
        t_cross = t_env[k] + frac * (t_env[k + 1] - t_env[k])
        t_settle = float(t_cross - t_edge)
    return SettleResult(t_settle=t_settle, level=level, t_env=t_env, env=env, lo=lo, hi=hi)


def max_span_spread_db(tol_db: float) -> float:
    """Greatest envelope spread in dB, max over min, allowed over the settling span."""
    return tol_db / 4.0


def gain_db(level: float, vin_peak: float) -> float:
    """Tone gain in dB of a settled output amplitude."""
    if not (np.isfinite(vin_peak) and vin_peak > 0):
        raise MeasurementError(f"input amplitude must be > 0, got {vin_peak}")
    if not (np.isfinite(level) and level > 0):
        raise MeasurementError(f"output amplitude must be > 0, got {level}")
    return float(20.0 * np.log10(level / vin_peak))


def pulse_edges(t, y, t_start: float, t_stop: float, min_swing: float = 0.1):
    """Rise and fall of the first pulse of ``y`` in [t_start, t_stop], at half its swing there.

    A pulse already high at ``t_start`` rises there. The one-shot output
    idles high through power-down and falls once the enable has charged
    its ramp, so its pulse starts at the enable edge.
    """
    t, y = clean_series(t, y, "pulse")
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"pulse: fewer than 4 samples in {t_start:.6g}..{t_stop:.6g} s")
    t, y = t[inside], y[inside]
    low, high = float(np.min(y)), float(np.max(y))
    if high - low < min_swing:
        raise MeasurementError(f"no pulse in {t_start:.6g}..{t_stop:.6g} s: the swing is {high - low:.3g}")
    half = 0.5 * (low + high)

    # half-swing crossings
    above = y > half
    if above[0]:
        k, t_rise = 0, float(t[0])
    else:
        k = int(np.flatnonzero(~above[:-1] & above[1:])[0])
        t_rise = _crossing(t, y, k, half)
    falling = np.flatnonzero(above[k:-1] & ~above[k + 1 :])
    if not len(falling):
        raise MeasurementError(f"the pulse from {t_rise:.6g} s does not end before {t_stop:.6g} s")
    t_fall = _crossing(t, y, k + int(falling[0]), half)
    return t_rise, t_fall


def _crossing(t, y, k, level):
    return float(t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k]))


def _envelope_in(result: SettleResult, t_start: float, t_stop: float, what: str):
    step = result.t_env[1] - result.t_env[0]
    if t_start < result.t_env[0] - step or t_stop > result.t_env[-1] + step:
        raise MeasurementError(
            f"{what}: {t_start:.6g}..{t_stop:.6g} s is not inside the envelope "
            f"{result.t_env[0]:.6g}..{result.t_env[-1]:.6g} s"
        )
    inside = (result.t_env >= t_start) & (result.t_env <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(
            f"{what}: the envelope holds fewer than 2 values in {t_start:.6g}..{t_stop:.6g} s"
        )
    return result.env[inside]


def level_db(result: SettleResult, t_start: float, t_stop: float) -> float:
    """Mean envelope over [t_start, t_stop] against the settled level, dB."""
    env = _envelope_in(result, t_start, t_stop, "mean level")
    if not np.mean(env) > 0:
        raise MeasurementError(f"the tone vanishes in {t_start:.6g}..{t_stop:.6g} s")
    return float(20.0 * np.log10(np.mean(env) / result.level))


def least_level_db(result: SettleResult, t_start: float, t_stop: float) -> float:
    """Least envelope over [t_start, t_stop] against the settled level, dB."""
    env = _envelope_in(result, t_start, t_stop, "least level")
    if not np.min(env) > 0:
        raise MeasurementError(f"the tone vanishes in {t_start:.6g}..{t_stop:.6g} s")
    return float(20.0 * np.log10(np.min(env) / result.level))
