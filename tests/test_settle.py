# ----------------------------------------------------------------------------
# test_settle.py  wake-up time from known tone envelopes
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from lamband import settle
from lamband.errors import MeasurementError
from lamband.io import read_wrdata

F0   = 7.7e9
T    = 1 / F0
K1DB = math.log(1 / (1 - 10 ** (-1 / 20)))  # 1 - exp(-t/tau) reaches -1 dB at 2.21937 tau


def nonuniform_time(t_stop, seed=1, lo=1 / 40, hi=1 / 20):
    """Random steps between T/40 and T/20, as ngspice takes them."""
    rng = np.random.default_rng(seed)
    n = int(t_stop / (T * lo)) + 10
    steps = rng.uniform(lo * T, hi * T, n)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_stop]
    return np.append(t, t_stop)


def tone(t, env, phase=0.3):
    return env * np.sin(2 * np.pi * F0 * t + phase)


def expected_crossing(env_fn, t_edge, t_end, span_frac=0.1, tol_db=1.0, n=200001):
    """Last crossing of the analytic envelope out of the band around its span mean."""
    span = span_frac * (t_end - t_edge)
    ts = np.linspace(t_end - span, t_end, 20001)
    level = float(np.mean(env_fn(ts)))
    lo, hi = level * 10 ** (-tol_db / 20), level * 10 ** (tol_db / 20)
    tt = np.linspace(t_edge, t_end, n)
    e = env_fn(tt)
    out = (e < lo) | (e > hi)
    k = int(np.flatnonzero(out)[-1])
    bound = lo if e[k] < lo else hi
    return brentq(lambda x: env_fn(x) - bound, tt[k], tt[k + 1], xtol=1e-15) - t_edge, level


def test_exponential_rise_known_time():
    A, tau = 0.05, 20e-9
    t_end = 400e-9
    t = nonuniform_time(t_end)
    env = lambda x: A * (1 - np.exp(-x / tau))
    r = settle.settling_time(t, tone(t, env(t)), F0, 0.0, t_end)
    assert r.level == pytest.approx(A, rel=1e-4)
    assert r.t_settle == pytest.approx(K1DB * tau, abs=0.03e-9)  # 44.387 ns


def test_overshoot_that_decays():
    # A (1 + b exp(-t/tau)) starts 6 dB high and comes inside +1 dB at
    # tau ln(b / (10^(1/20) - 1)).
    A, b, tau = 0.03, 1.0, 15e-9
    t_end = 300e-9
    t = nonuniform_time(t_end, seed=2)
    r = settle.settling_time(t, tone(t, A * (1 + b * np.exp(-t / tau))), F0, 0.0, t_end)
    expect = tau * math.log(b / (10 ** (1 / 20) - 1))  # 31.55 ns
    assert r.t_settle == pytest.approx(expect, abs=0.03e-9)


def test_rise_with_ringing_overshoot_takes_the_last_crossing():
    # decaying ring on the rise
    A, tr, fr = 0.04, 40e-9, 50e6
    env_fn = lambda x: A * (1 - np.exp(-x / tr) * np.cos(2 * np.pi * fr * x))
    t_end = 400e-9
    t = nonuniform_time(t_end, seed=3)
    r = settle.settling_time(t, tone(t, env_fn(t)), F0, 0.0, t_end)
    expect, _ = expected_crossing(env_fn, 0.0, t_end)
    assert expect > 60e-9  # several crossings happen before this one
    assert r.t_settle == pytest.approx(expect, abs=0.05e-9)


def test_edge_time_offset_is_subtracted_and_earlier_signal_ignored():
    # earlier burst still decaying
    A, tau, t_edge, t_end = 0.05, 20e-9, 137e-9, 537e-9
    t = nonuniform_time(t_end, seed=4)
    pre = np.where(t < t_edge, 0.2 * np.exp(-t / 30e-9), 0.0)
    post = np.where(t >= t_edge, A * (1 - np.exp(-(t - t_edge) / tau)), 0.0)
    r = settle.settling_time(t, tone(t, pre + post), F0, t_edge, t_end)
    assert r.t_settle == pytest.approx(K1DB * tau, abs=0.03e-9)


def test_late_excursion_is_the_one_reported():
    # Settled by about 44 ns, then a 3 dB dip from 150 to 160 ns whose end is the
    # wake time.
    A, tau, t_end = 0.05, 20e-9, 400e-9
    t = nonuniform_time(t_end, seed=5)

    def env_fn(x):
        x = np.asarray(x, dtype=float)
        e = A * (1 - np.exp(-x / tau))
        dip = np.clip(1 - np.abs(x - 155e-9) / 5e-9, 0, None)  # triangle, 10 ns wide
        return e * (1 - 0.3 * dip)

    r = settle.settling_time(t, tone(t, env_fn(t)), F0, 0.0, t_end)
    expect, _ = expected_crossing(env_fn, 0.0, t_end)
    assert 155e-9 < expect < 160e-9
    assert r.t_settle == pytest.approx(expect, abs=0.05e-9)


def test_inside_from_the_edge_is_zero():
    t = nonuniform_time(200e-9, seed=6)
    r = settle.settling_time(t, tone(t, 0.02 + 0 * t) + 0.7, F0, 10e-9, 200e-9)  # DC offset too
    assert r.t_settle == 0.0
    assert r.level == pytest.approx(0.02, rel=1e-4)


def test_dc_and_harmonics_do_not_read_as_amplitude():
    # bias step and 2nd harmonic
    A, tau, t_end = 0.05, 20e-9, 400e-9
    t = nonuniform_time(t_end, seed=7, lo=1 / 60, hi=1 / 30)
    env = A * (1 - np.exp(-t / tau))
    v = tone(t, env) + 0.8 * (1 - np.exp(-t / 3e-9)) + 0.3 * env * np.sin(4 * np.pi * F0 * t)
    r = settle.settling_time(t, v, F0, 0.0, t_end)
    assert r.t_settle == pytest.approx(K1DB * tau, abs=0.05e-9)


def test_moving_bias_point_does_not_read_as_amplitude():
    # A plain one-period lock-in would read a DC ramp of 0.1 V/ns as 2 s / w,
    # 4 mV. The envelope of this steady 10 mV tone must stay at 10 mV.
    t = nonuniform_time(100e-9, seed=16)
    v = tone(t, 0.01 + 0 * t) + 1e8 * t
    te, e = settle.tone_envelope(t, v, F0, 5e-9, 95e-9)
    assert np.allclose(e, 0.01, rtol=1e-4)

    # inside from the edge
    r = settle.settling_time(t, v, F0, 5e-9, 95e-9)
    assert r.t_settle == 0.0


def test_custom_settle_span_and_tolerance():
    A, tau, t_end = 0.05, 20e-9, 400e-9
    t = nonuniform_time(t_end, seed=8)
    v = tone(t, A * (1 - np.exp(-t / tau)))

    # settling span
    r = settle.settling_time(t, v, F0, 0.0, t_end, settle_span=20e-9)
    assert r.t_settle == pytest.approx(K1DB * tau, abs=0.03e-9)

    # tolerance
    r = settle.settling_time(t, v, F0, 0.0, t_end, tol_db=0.5)
    assert r.t_settle == pytest.approx(tau * math.log(1 / (1 - 10 ** (-0.5 / 20))), abs=0.03e-9)


def test_gain_db():
    assert settle.gain_db(0.05, 0.01) == pytest.approx(20 * math.log10(5), abs=1e-12)
    assert settle.gain_db(0.005, 0.01) == pytest.approx(-20 * math.log10(2), abs=1e-12)
    with pytest.raises(MeasurementError):
        settle.gain_db(0.05, 0.0)


def test_envelope_of_a_steady_tone_is_flat_and_exact():
    t = nonuniform_time(20e-9, seed=9)
    te, e = settle.tone_envelope(t, tone(t, 0.1 + 0 * t) - 0.4, F0, 1e-9, 19e-9)
    assert np.allclose(e, 0.1, rtol=1e-4)

    # first value one period in
    assert te[0] == pytest.approx(1e-9 + T, abs=T / 32)
    assert te[-1] <= 19e-9 - T + T / 32


# ----------------------------------------------------------------------------
# failures
# ----------------------------------------------------------------------------


def test_absent_tone_fails():
    t = nonuniform_time(200e-9, seed=10)
    with pytest.raises(MeasurementError, match="tone absent"):
        settle.settling_time(t, 0.6 + 0 * t, F0, 0.0, 200e-9)


def test_other_frequency_is_not_the_tone():
    t = nonuniform_time(200e-9, seed=11)
    v = 0.05 * np.sin(2 * np.pi * 3.1e9 * t)
    with pytest.raises(MeasurementError, match="tone absent"):
        settle.settling_time(t, v, F0, 0.0, 200e-9)


def test_window_too_short_fails():
    t = nonuniform_time(20e-9, seed=12)
    v = tone(t, 0.05 + 0 * t)
    with pytest.raises(MeasurementError, match="too short"):
        settle.settling_time(t, v, F0, 1e-9, 1e-9 + 10 * T)

    # span too short
    with pytest.raises(MeasurementError, match="too short"):
        settle.settling_time(t, v, F0, 0.0, 19e-9, settle_span=2 * T)


def test_not_settled_by_the_end_fails():
    t = nonuniform_time(300e-9, seed=13)
    v = tone(t, 0.05 * (1 - np.exp(-t / 200e-9)))
    with pytest.raises(MeasurementError, match="not settled"):
        settle.settling_time(t, v, F0, 0.0, 300e-9)


def test_window_outside_data_fails():
    t = nonuniform_time(100e-9, seed=14)
    v = tone(t, 0.05 + 0 * t)
    with pytest.raises(MeasurementError, match="not inside the data"):
        settle.settling_time(t, v, F0, 10e-9, 150e-9)

    # swapped edge and end
    with pytest.raises(MeasurementError):
        settle.settling_time(t, v, F0, 50e-9, 40e-9)


def test_coarse_sampling_fails():
    t = np.arange(0, 100e-9, T / 5)
    with pytest.raises(MeasurementError, match="too coarse"):
        settle.settling_time(t, tone(t, 0.05 + 0 * t), F0, 0.0, 99e-9)


def test_nan_fails():
    t = nonuniform_time(100e-9, seed=15)
    v = tone(t, 0.05 + 0 * t)
    v[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        settle.settling_time(t, v, F0, 0.0, 100e-9)


# ----------------------------------------------------------------------------
# fast-charge pulse
# ----------------------------------------------------------------------------
EDGE, RISE, FALL, END = 10e-9, 12e-9, 160e-9, 400e-9


def pulse_wave(t, rise=RISE, fall=FALL, high=1.5):
    return high * np.clip(np.minimum(t - rise, fall - t) / 0.1e-9 + 0.5, 0.0, 1.0)


def pulse_record(dips=((10e-9, 0.3), (25e-9, 0.2))):
    """Tone at 0.8 of its level through the pulse, then dips of given depth after it."""
    t = nonuniform_time(END)
    rise = 1 - np.exp(-np.clip(t - EDGE, 0, None) / 2e-9)
    gain = np.where(t < FALL, 0.8, 1.0)
    for delay, depth in dips:
        gain = gain - depth * (t >= FALL) * np.exp(-(((t - FALL - delay) / 4e-9) ** 2))
    return t, tone(t, 0.05 * rise * gain)


def test_pulse_edges_at_half_swing():
    t = nonuniform_time(END)
    t_rise, t_fall = settle.pulse_edges(t, pulse_wave(t), EDGE, END)
    assert t_rise == pytest.approx(RISE, abs=2e-12)
    assert t_fall == pytest.approx(FALL, abs=2e-12)

    # the first pulse of two
    two = pulse_wave(t) + pulse_wave(t, 250e-9, 300e-9)
    assert settle.pulse_edges(t, two, EDGE, END)[1] == pytest.approx(FALL, abs=2e-12)

    # high from the window start, as the one-shot idles
    t_rise, t_fall = settle.pulse_edges(t, pulse_wave(t), 50e-9, END)
    assert t_rise == pytest.approx(50e-9, abs=T) and t_fall == pytest.approx(FALL, abs=2e-12)


def test_pulse_edges_fail():
    t = nonuniform_time(END)
    with pytest.raises(MeasurementError, match="no pulse"):
        settle.pulse_edges(t, 0 * t + 1.5, EDGE, END)
    with pytest.raises(MeasurementError, match="does not end"):
        settle.pulse_edges(t, pulse_wave(t), EDGE, 100e-9)


@pytest.mark.parametrize("dips", [((10e-9, 0.3), (25e-9, 0.2)), ((10e-9, 0.2), (25e-9, 0.3))])
def test_levels_in_and_after_the_pulse(dips):
    t, v = pulse_record(dips)
    r = settle.settling_time(t, v, F0, EDGE, END)
    assert r.level == pytest.approx(0.05, rel=1e-4)

    # 0.8 through the pulse, the deeper dip after it
    assert settle.level_db(r, FALL - 20e-9, FALL) == pytest.approx(20 * math.log10(0.8), abs=0.01)
    assert settle.least_level_db(r, FALL, FALL + 40e-9) == pytest.approx(20 * math.log10(0.7), abs=0.02)

    # a span past the envelope fails
    with pytest.raises(MeasurementError, match="not inside"):
        settle.least_level_db(r, FALL, END + 40e-9)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------


def _mean_exp(a, b, tau):
    """Mean of 1 - exp(-x/tau) over [a, b]."""
    return 1 - tau / (b - a) * (math.exp(-a / tau) - math.exp(-b / tau))


def test_ngspice_burst_envelopes(tmp_path, ngspice):
    ngspice("burst_env.cir", tmp_path)
    d = read_wrdata(tmp_path / "burst_env.dat")
    t, v = d["time"], d["v(out)"]
    for (t_edge, t_end, A, tau) in ((20e-9, 200e-9, 0.05, 10e-9), (220e-9, 400e-9, 0.02, 25e-9)):
        r = settle.settling_time(t, v, F0, t_edge, t_end)
        w = t_end - t_edge
        m = _mean_exp(0.9 * w, w, tau)  # mean over the last 10 %
        assert r.level == pytest.approx(A * m, rel=2e-4)
        expect = tau * math.log(1 / (1 - m * 10 ** (-1 / 20)))
        assert r.t_settle == pytest.approx(expect, abs=0.03e-9)
