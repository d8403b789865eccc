# ----------------------------------------------------------------------------
# test_twotone.py  IIP3 of a memoryless cubic
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from lamband import twotone
from lamband.errors import MeasurementError
from lamband.io import read_wrdata

F1, F2 = 7.7e9, 7.71e9
A1, A3 = 10.0, None    # a3 set per test


def a3_for(aip3, a1=A1):
    """Compressive a3 for the IIP3 amplitude aip3 = sqrt(4/3 |a1/a3|)."""
    return -4.0 / 3.0 * a1 / aip3**2


def time_grid(t_stop, uniform=True, seed=0):
    step = 1 / (F2 * 25)
    if uniform:
        return np.arange(0, t_stop + step / 2, step)
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, step, int(t_stop / (0.5 * step)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop], t_stop)


def cubic(x, a1, a3, a2=0.0, dc=0.0):
    return dc + a1 * x + a2 * x**2 + a3 * x**3


def test_vpeak_dbm_round_trip():
    assert twotone.vpeak_to_dbm(0.1) == pytest.approx(-10.0, abs=1e-12)  # in 50 ohm
    assert twotone.vpeak_to_dbm(np.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)
    assert twotone.dbm_to_vpeak(-30.0) == pytest.approx(np.sqrt(2 * 50 * 1e-6), rel=1e-12)


@pytest.mark.parametrize("uniform", [True, False])
def test_known_iip3_cubic(uniform):
    # tones 30 dB below IIP3
    aip3 = 0.1
    a3 = a3_for(aip3)
    iip3_dbm = float(twotone.vpeak_to_dbm(aip3))
    pin = iip3_dbm - 30.0
    a = float(twotone.dbm_to_vpeak(pin))
    t = time_grid(260e-9, uniform)
    x = a * np.cos(2 * np.pi * F1 * t) + a * np.cos(2 * np.pi * F2 * t + 0.7)
    y = cubic(x, A1, a3, a2=2.0, dc=0.9)  # even order and DC make no IM3
    r = twotone.iip3(t, y, F1, F2, pin, 50e-9, 250e-9)
    assert r.iip3_dbm == pytest.approx(iip3_dbm, abs=0.2)

    # The exact figure includes the 9/4 a3 A^3 compression of each fundamental.
    fund = A1 * a + 9 / 4 * a3 * a**3
    im3 = 3 / 4 * abs(a3) * a**3
    assert r.iip3_dbm == pytest.approx(pin + 10 * math.log10(abs(fund) / im3), abs=0.005)
    assert r.a_im3_low == pytest.approx(im3, rel=1e-3)
    assert r.a_im3_high == pytest.approx(im3, rel=1e-3)
    assert r.length == pytest.approx(200e-9) and r.n_spacing_periods == 2


def test_a_factor_of_two_in_a3_moves_iip3_by_3db():
    t = time_grid(260e-9)
    a = 1e-3
    x = a * np.cos(2 * np.pi * F1 * t) + a * np.cos(2 * np.pi * F2 * t)
    r1 = twotone.iip3(t, cubic(x, A1, a3_for(0.1)), F1, F2, -50.0, 50e-9, 250e-9)
    r2 = twotone.iip3(t, cubic(x, A1, 2 * a3_for(0.1)), F1, F2, -50.0, 50e-9, 250e-9)
    assert r1.iip3_dbm - r2.iip3_dbm == pytest.approx(10 * math.log10(2), abs=0.02)


@pytest.mark.parametrize("order", ["f1_strong", "f2_strong"])
def test_unequal_tones_pick_smaller_fundamental_and_larger_im3(order):
    # With tones 2 to 1 apart IM3 goes as a1^2 a2 at 2f1-f2 and as a1 a2^2 at 2f2-f1.
    aip3 = 0.1
    a3 = a3_for(aip3)
    big, small = 2e-3, 1e-3
    a_f1, a_f2 = (big, small) if order == "f1_strong" else (small, big)
    t = time_grid(260e-9)
    x = a_f1 * np.cos(2 * np.pi * F1 * t) + a_f2 * np.cos(2 * np.pi * F2 * t)
    pin = -40.0  # any stated power
    r = twotone.iip3(t, cubic(x, A1, a3), F1, F2, pin, 50e-9, 250e-9)
    fund_small = A1 * small + a3 * (3 / 4 * small**3 + 3 / 2 * small * big**2)
    im3_big = 3 / 4 * abs(a3) * big**2 * small
    assert r.iip3_dbm == pytest.approx(pin + 10 * math.log10(abs(fund_small) / im3_big), abs=0.005)

    # Picking the first or last tone instead would be off by about 3 dB.
    wrong = pin + 10 * math.log10(A1 * big / (3 / 4 * abs(a3) * big * small**2))
    assert abs(r.iip3_dbm - wrong) > 2.0


def test_tones_in_reverse_order_give_the_same():
    t = time_grid(260e-9)
    a = 1e-3
    x = a * np.cos(2 * np.pi * F1 * t) + a * np.cos(2 * np.pi * F2 * t)
    y = cubic(x, A1, a3_for(0.1))
    r1 = twotone.iip3(t, y, F1, F2, -50.0, 50e-9, 250e-9)
    r2 = twotone.iip3(t, y, F2, F1, -50.0, 50e-9, 250e-9)
    assert r1.iip3_dbm == pytest.approx(r2.iip3_dbm, abs=1e-9)


def test_window_is_cut_to_whole_spacing_periods():
    # Of the 230 ns offered, two spacing periods or 200 ns are used.
    t = time_grid(300e-9)
    a = 1e-3
    x = a * np.cos(2 * np.pi * F1 * t) + a * np.cos(2 * np.pi * F2 * t)
    r = twotone.iip3(t, cubic(x, A1, a3_for(0.1)), F1, F2, -50.0, 50e-9, 280e-9)
    assert r.length == pytest.approx(200e-9) and r.n_spacing_periods == 2
    assert r.iip3_dbm == pytest.approx(-10.0, abs=0.05)


def test_half_integer_tone_ratio_uses_an_even_number_of_periods():
    # With f1/df = 770.5 only an even number of spacing periods is coherent.
    f1, f2 = 7.705e9, 7.715e9
    t = time_grid(460e-9)
    a = 1e-3
    x = a * np.cos(2 * np.pi * f1 * t) + a * np.cos(2 * np.pi * f2 * t)
    r = twotone.iip3(t, cubic(x, A1, a3_for(0.1)), f1, f2, -50.0, 50e-9, 360e-9)
    assert r.n_spacing_periods == 2
    assert r.iip3_dbm == pytest.approx(-10.0, abs=0.05)


def test_linear_output_fails_rather_than_printing_a_huge_iip3():
    t = time_grid(260e-9)
    x = 1e-3 * np.cos(2 * np.pi * F1 * t) + 1e-3 * np.cos(2 * np.pi * F2 * t)
    with pytest.raises(MeasurementError, match="IM3 not resolved"):
        twotone.iip3(t, 10 * x, F1, F2, -50.0, 50e-9, 250e-9)


def test_missing_tone_fails():
    t = time_grid(260e-9)
    x = 1e-3 * np.cos(2 * np.pi * F1 * t)
    rng = np.random.default_rng(3)
    y = cubic(x, A1, a3_for(0.1)) + 1e-6 * rng.standard_normal(len(t))
    with pytest.raises(MeasurementError):
        twotone.iip3(t, y, F1, F2, -50.0, 50e-9, 250e-9)


def test_window_shorter_than_a_spacing_period_fails():
    t = time_grid(260e-9)
    y = np.cos(2 * np.pi * F1 * t)
    with pytest.raises(MeasurementError, match="shorter than one period"):
        twotone.iip3(t, y, F1, F2, -50.0, 50e-9, 120e-9)


def test_one_spacing_period_is_not_enough():
    # one spacing period only
    t = time_grid(260e-9)
    x = 1e-3 * np.cos(2 * np.pi * F1 * t) + 1e-3 * np.cos(2 * np.pi * F2 * t)
    with pytest.raises(MeasurementError, match="at least 2"):
        twotone.iip3(t, cubic(x, A1, a3_for(0.1)), F1, F2, -50.0, 50e-9, 170e-9)


def test_window_outside_data_fails():
    t = time_grid(200e-9)
    y = np.cos(2 * np.pi * F1 * t)
    with pytest.raises(MeasurementError, match="not inside the data"):
        twotone.iip3(t, y, F1, F2, -50.0, 50e-9, 250e-9)


def test_coarse_sampling_fails():
    t = np.arange(0, 260e-9, 1 / (F2 * 4))
    y = np.cos(2 * np.pi * F1 * t)
    with pytest.raises(MeasurementError, match="too coarse"):
        twotone.iip3(t, y, F1, F2, -50.0, 50e-9, 250e-9)


def test_incommensurate_tones_fail():
    t = time_grid(260e-9)
    y = np.cos(2 * np.pi * F1 * t)
    with pytest.raises(MeasurementError):
        twotone.iip3(t, y, 7.7e9 + math.pi, 7.71e9, -50.0, 50e-9, 250e-9)


def test_ngspice_two_tone_cubic(tmp_path, ngspice):
    ngspice("twotone_cubic.cir", tmp_path)
    d = read_wrdata(tmp_path / "twotone_cubic.dat")
    t, v = d["time"], d["v(out)"]
    assert np.min(np.diff(t)) < np.max(np.diff(t))  # ngspice's own, non-uniform steps
    r = twotone.iip3(t, v, F1, F2, -50.0, 50e-9, 250e-9)
    assert r.iip3_dbm == pytest.approx(-10.0, abs=0.2)

    # with compression
    a, a3 = 1e-3, a3_for(0.1)
    expect = -50 + 10 * math.log10((A1 * a + 9 / 4 * a3 * a**3) / (3 / 4 * abs(a3) * a**3))
    assert r.iip3_dbm == pytest.approx(expect, abs=0.01)


# ============================================================================
# Short records with drifting tones
# ============================================================================
G1, G2 = 7.7e9, 8.05e9


def drifting_record(im3=1e-3, drift=0.05, t_stop=11e-9, seed=2):
    """Tones of 0.1 V that fall by ``drift`` over the record, products of ``im3``, a ramping mean."""
    t = time_grid(t_stop, uniform=False, seed=seed)
    x = (t - 7e-9) / 8e-9
    fund = 0.1 * (1 - drift * x)
    v = 0.02 + 0.003 * x
    v = v + fund * np.cos(2 * np.pi * G1 * t + 0.3) + fund * np.cos(2 * np.pi * G2 * t - 1.1)
    v = v + im3 * np.cos(2 * np.pi * (2 * G1 - G2) * t + 0.7)
    v = v + 0.8 * im3 * np.cos(2 * np.pi * (2 * G2 - G1) * t + 2.0)
    v = v + 2e-3 * np.cos(2 * np.pi * (G2 - G1) * t)
    return t, v


def test_drifting_record_known_intercept():
    # at the middle of the record the tones are 0.1 V and the larger product 1 mV
    t, v = drifting_record()
    r = twotone.iip3_drifting(t, v, G1, G2, -25.0, 3e-9, 11e-9)
    assert r.a_f1 == pytest.approx(0.1, rel=1e-4)
    assert r.a_im3_low == pytest.approx(1e-3, rel=1e-3)
    assert r.a_im3_high == pytest.approx(0.8e-3, rel=1e-3)
    assert r.iip3_dbm == pytest.approx(-25.0 + 20.0, abs=0.01)


def test_drifting_record_products_twice_as_large():
    t, v = drifting_record(im3=2e-3)
    r = twotone.iip3_drifting(t, v, G1, G2, -25.0, 3e-9, 11e-9)
    assert r.iip3_dbm == pytest.approx(-25.0 + 20.0 - 10 * math.log10(2), abs=0.01)


def test_drifting_record_fft_reading_misses_the_products():
    # The FFT reading sees the drifting tones leak over the products.
    t, v = drifting_record(im3=2e-4, drift=0.2)
    with pytest.raises(MeasurementError, match="IM3 not resolved"):
        twotone.iip3(t, v, G1, G2, -25.0, 5e-9, 5e-9 + 2 / (G2 - G1))
    r = twotone.iip3_drifting(t, v, G1, G2, -25.0, 3e-9, 11e-9)
    assert r.iip3_dbm == pytest.approx(-25.0 + 10 * math.log10(0.1 / 2e-4), abs=0.05)


def test_drifting_record_without_products_fails():
    t, v = drifting_record(im3=0.0)
    rng = np.random.default_rng(4)
    v = v + 1e-4 * rng.normal(size=len(v))
    with pytest.raises(MeasurementError, match="IM3 not resolved"):
        twotone.iip3_drifting(t, v, G1, G2, -25.0, 3e-9, 11e-9)


def test_drifting_record_too_short_fails():
    t, v = drifting_record()
    with pytest.raises(MeasurementError, match="periods of the tone spacing"):
        twotone.iip3_drifting(t, v, G1, G2, -25.0, 3e-9, 8e-9)


def test_drifting_record_nan_fails():
    t, v = drifting_record()
    v[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        twotone.iip3_drifting(t, v, G1, G2, -25.0, 3e-9, 11e-9)
