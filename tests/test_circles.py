# ----------------------------------------------------------------------------
# test_circles.py  noise circles, gain circles, GA and NF
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from lamband import circles
from lamband.errors import MeasurementError


def smat(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


# unconditionally stable bilateral device
S = smat(
    0.55 * np.exp(1j * np.deg2rad(-150)),
    2.8 * np.exp(1j * np.deg2rad(60)),
    0.06 * np.exp(1j * np.deg2rad(35)),
    0.40 * np.exp(1j * np.deg2rad(-60)),
)


def on_circle(c, r, n=73):
    return c + r * np.exp(1j * np.linspace(0, 2 * np.pi, n, endpoint=False))


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------


def test_nf_at_gamma_opt_is_nfmin():
    go = 0.4 * np.exp(1j * 0.8)
    assert float(circles.noise_figure_gamma_db(go, 1.2, go, 12.0)) == pytest.approx(1.2, abs=1e-12)


def test_nf_hand_value():
    # F = Fmin + 4 (10/50) 0.25 / 2.25 at Gs = 0 and Gopt = 0.5
    fmin = 10 ** 0.1
    f = circles.noise_factor_gamma(0.0, 1.0, 0.5, 10.0)
    assert float(f) == pytest.approx(fmin + 0.2 / 2.25, rel=1e-12)

    # Rn/Z0 doubles at 25 ohm
    f25 = circles.noise_factor_gamma(0.0, 1.0, 0.5, 10.0, z0=25.0)
    assert float(f25) == pytest.approx(fmin + 0.4 / 2.25, rel=1e-12)


def test_noise_circle_hand_value():
    # N = (F - Fmin) / 4 = 0.1 with Gopt = 0 and Rn = Z0
    fmin_db = 1.0
    f_db = 10 * math.log10(10 ** 0.1 + 0.4)
    c, r = circles.noise_circle(f_db, fmin_db, 0.0, 50.0)
    assert abs(complex(c)) == pytest.approx(0.0, abs=1e-15)
    assert float(r) == pytest.approx(math.sqrt(0.1 * 1.1) / 1.1, rel=1e-12)


@pytest.mark.parametrize("nf_db", [1.5, 2.0, 3.0])
def test_points_on_the_noise_circle_have_that_nf(nf_db):
    go, nfmin, rn = 0.45 * np.exp(1j * np.deg2rad(120)), 1.1, 9.0
    c, r = circles.noise_circle(nf_db, nfmin, go, rn)
    nf = circles.noise_figure_gamma_db(on_circle(complex(c), float(r)), nfmin, go, rn)
    assert np.allclose(nf, nf_db, atol=1e-9)

    # centre between 0 and Gopt
    assert np.angle(complex(c)) == pytest.approx(np.angle(go), abs=1e-12)
    assert abs(complex(c)) < abs(go)


def test_noise_circle_at_nfmin_is_a_point_and_below_fails():
    go = 0.3 + 0.2j
    c, r = circles.noise_circle(1.1, 1.1, go, 9.0)
    assert complex(c) == pytest.approx(go) and float(r) == pytest.approx(0.0, abs=1e-12)

    with pytest.raises(MeasurementError):
        circles.noise_circle(1.0, 1.1, go, 9.0)


def test_noise_circle_broadcasts():
    c, r = circles.noise_circle(np.array([1.5, 2.0, 3.0]), 1.1, 0.3j, 9.0)
    assert c.shape == (3,) and r.shape == (3,)
    assert np.all(np.diff(r) > 0)  # higher NF, bigger circle


# ----------------------------------------------------------------------------
# available gain
# ----------------------------------------------------------------------------


def test_available_gain_unilateral_hand_value():
    # conjugate source match
    s = smat(0.5, 2.0, 0.0, 0.5)
    assert float(circles.available_gain(s, 0.5)) == pytest.approx(4 / 0.5625, rel=1e-12)

    # matched source
    assert float(circles.available_gain(s, 0.0)) == pytest.approx(4 / 0.75, rel=1e-12)
    assert float(circles.available_gain_db(s, 0.0)) == pytest.approx(10 * math.log10(4 / 0.75), rel=1e-12)


def test_available_gain_bilateral_hand_value():
    # real S, Gs = 0.2
    s = smat(0.5, 2.0, 0.1, 0.3)
    gout = 0.3 + 0.2 * 0.2 / (1 - 0.1)  # 0.344444
    ga = 4 * (1 - 0.04) / ((1 - 0.1) ** 2 * (1 - gout**2))
    assert complex(circles.gamma_out(s, 0.2)).real == pytest.approx(gout, rel=1e-12)
    assert float(circles.available_gain(s, 0.2)) == pytest.approx(ga, rel=1e-12)


@pytest.mark.parametrize("ga_db", [8.0, 10.0, 11.5])
def test_points_on_the_gain_circle_have_that_gain(ga_db):
    c, r = circles.available_gain_circle(S, ga_db)
    g = circles.available_gain_db(S, on_circle(complex(c), float(r)))
    assert np.allclose(g, ga_db, atol=1e-9)

    # higher gain inside
    assert float(circles.available_gain_db(S, complex(c))) > ga_db


def test_gain_circle_unilateral():
    s = smat(0.5, 2.0, 0.0, 0.5)
    ga_db = 10 * math.log10(6.0)
    c, r = circles.available_gain_circle(s, ga_db)
    g = circles.available_gain_db(s, on_circle(complex(c), float(r)))
    assert np.allclose(g, ga_db, atol=1e-9)


def test_gain_circle_above_maximum_fails():
    s = smat(0.5, 2.0, 0.0, 0.5)  # GA at most 8.52 dB
    with pytest.raises(MeasurementError):
        circles.available_gain_circle(s, 9.0)


def test_unit_helpers():
    assert float(circles.db_to_lin(3.0)) == pytest.approx(10 ** 0.3)
    assert float(circles.lin_to_db(2.0)) == pytest.approx(10 * math.log10(2))

    # matched load gives S11
    assert complex(circles.gamma_in(S, 0.0)) == pytest.approx(complex(S[0, 0]))


def test_noise_circle_from_scikit_rf_matches_the_written_formula():
    go, nfmin, rn = 0.3 - 0.4j, 1.2, 14.0
    for nf_db in (1.3, 2.0, 4.0):
        n = (10 ** (nf_db / 10) - 10 ** (nfmin / 10)) / (4 * rn / 50) * abs(1 + go) ** 2
        c, r = circles.noise_circle(nf_db, nfmin, go, rn)
        assert c == pytest.approx(go / (1 + n), abs=1e-9)
        assert r == pytest.approx(np.sqrt(n * (n + 1 - abs(go) ** 2)) / (1 + n), abs=1e-9)
