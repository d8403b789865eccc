# ----------------------------------------------------------------------------
# test_sparam.py  band extremes, spot gain, gain step, stability
# ----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from lamband import sparam
from lamband.errors import BandError, MeasurementError
from lamband.io import TwoPort, read_s2p

from conftest import CASES

BAND = (7.125e9, 8.4e9)


def case(name):
    return read_s2p(os.path.join(CASES, name))


def smat(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


# ----------------------------------------------------------------------------
# band picks
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", ["band_a.s2p", "band_b.s2p"])
def test_s21_min_and_s11_max_pick_the_worst_in_either_order(name):
    tp = case(name)
    # minima 15.0 and 15.5 dB
    assert sparam.s21_min_db(tp, *BAND) == pytest.approx(15.0, abs=1e-4)

    # maxima -9.0 and -9.5 dB
    assert sparam.s11_max_db(tp, *BAND) == pytest.approx(-9.0, abs=1e-4)


def test_band_edges_are_included_low():
    tp = case("band_edge_lo.s2p")
    # 7.125 GHz lies midway between 10 dB at 7.0 GHz and 20 dB at 7.25 GHz.
    # The least inside the band is 18 dB.
    assert sparam.s21_min_db(tp, *BAND) == pytest.approx(15.0, abs=1e-4)

    # S11 lies midway between -2 and -18 dB. The greatest inside is -16 dB.
    assert sparam.s11_max_db(tp, *BAND) == pytest.approx(-10.0, abs=1e-4)


def test_band_edges_are_included_high():
    tp = case("band_edge_hi.s2p")
    # 8.4 GHz lies 0.6 of the way from 20 dB at 8.25 GHz to 5 dB at 8.5 GHz.
    assert sparam.s21_min_db(tp, *BAND) == pytest.approx(11.0, abs=1e-4)

    # S11 = -18 + 0.6 * (2 + 18) dB
    assert sparam.s11_max_db(tp, *BAND) == pytest.approx(-6.0, abs=1e-4)


@pytest.mark.parametrize("name, edge", [("short_lo.s2p", "lowest"), ("short_hi.s2p", "highest")])
def test_band_not_covered_fails(name, edge):
    tp = case(name)
    for fn in (sparam.s21_min_db, sparam.s11_max_db):
        with pytest.raises(BandError, match=edge):
            fn(tp, *BAND)


def test_too_few_points_in_band_fails():
    with pytest.raises(BandError, match="point"):
        sparam.s21_min_db(case("sparse.s2p"), *BAND)


def test_swapped_band_fails():
    with pytest.raises(BandError):
        sparam.s21_min_db(case("band_a.s2p"), BAND[1], BAND[0])


def test_s21_at_frequency_interpolates_in_db():
    tp = case("band_a.s2p")
    # 7.7 GHz lies 0.8 of the way from 15.0 dB at 7.5 GHz to 18 dB at 7.75 GHz.
    assert sparam.s21_db_at(tp, 7.7e9) == pytest.approx(17.4, abs=1e-4)
    assert sparam.s21_db_at(tp, 7.5e9) == pytest.approx(15.0, abs=1e-4)

    # no extrapolation
    with pytest.raises(BandError):
        sparam.s21_db_at(tp, 9e9)


def test_gain_step_sign():
    a, b = case("band_a.s2p"), case("band_b.s2p")
    # 15.0 against 15.5 dB
    assert sparam.gain_step_db(b, a, 7.5e9) == pytest.approx(0.5, abs=1e-4)
    assert sparam.gain_step_db(a, b, 7.5e9) == pytest.approx(-0.5, abs=1e-4)


def test_db_of_zero_raises():
    with pytest.raises(MeasurementError):
        sparam.db20(np.array([1.0, 0.0]))


# ----------------------------------------------------------------------------
# stability
# ----------------------------------------------------------------------------


def test_hand_computed_real_amplifier():
    # Delta = 0.15 - 0.2
    # K     = (1 - 0.25 - 0.09 + 0.0025) / (2 * 0.2)
    # mu    = 0.75 / (|0.3 + 0.05*0.5| + 0.2)
    # mu'   = 0.91 / (|0.5 + 0.05*0.3| + 0.2)
    s = smat(0.5, 2.0, 0.1, 0.3)
    st = sparam.stability(s)
    assert st["delta_abs"] == pytest.approx(0.05, abs=1e-12)
    assert st["k"] == pytest.approx(1.65625, rel=1e-12)
    assert st["mu"] == pytest.approx(0.75 / 0.525, rel=1e-12)
    assert st["mu_prime"] == pytest.approx(0.91 / 0.715, rel=1e-12)
    assert sparam.mu_min(s) == pytest.approx(0.91 / 0.715, rel=1e-12)


def test_swapping_ports_swaps_mu_and_mu_prime():
    a = smat(0.5, 2.0, 0.1, 0.3)
    b = smat(0.3, 0.1, 2.0, 0.5)  # the same device turned round
    assert sparam.mu(a) == pytest.approx(sparam.mu_prime(b), rel=1e-12)
    assert sparam.mu_prime(a) == pytest.approx(sparam.mu(b), rel=1e-12)
    assert sparam.rollett_k(a) == pytest.approx(sparam.rollett_k(b), rel=1e-12)


def test_matched_attenuator_closed_form():
    # matched pad of gain a
    for loss_db in (3.0, 6.0, 10.0):
        a = 10 ** (-loss_db / 20)
        s = smat(0, a, a, 0)
        assert sparam.mu(s) == pytest.approx(1 / a**2, rel=1e-12)
        assert sparam.mu_prime(s) == pytest.approx(1 / a**2, rel=1e-12)
        assert sparam.rollett_k(s) == pytest.approx((1 + a**4) / (2 * a**2), rel=1e-12)
        assert abs(sparam.delta(s)) == pytest.approx(a**2, rel=1e-12)


def test_potentially_unstable_cases_have_mu_below_one():
    # strong feedback, |S11| below 1
    s = smat(0.5, 5.0, 0.2, 0.5)
    # mu = 0.75 / (|0.5 + 0.75*0.5| + 1) and K = (1 - 0.5 + 0.5625) / 2
    assert sparam.mu(s) == pytest.approx(0.4, rel=1e-12)
    assert sparam.rollett_k(s) == pytest.approx(0.53125, rel=1e-12)
    assert sparam.mu_min(s) < 1

    # |S11| above 1 makes mu negative, and the sign must survive.
    s = smat(1.2, 2.0, 0.1, 0.5)
    # mu = (1 - 1.44) / (|0.5 - 0.4*1.2| + 0.2) with Delta = 0.4
    assert sparam.mu(s) == pytest.approx(-2.0, rel=1e-12)
    assert sparam.mu_min(s) == pytest.approx(-2.0, rel=1e-12)


def _mu_geometric(s11, s12, s21, s22):
    """Distance from the chart centre to the nearest load with |Gamma_in| = 1."""
    th = np.linspace(0, 2 * np.pi, 4001)

    def worst(r):
        gl = r * np.exp(1j * th)
        gin = s11 + s12 * s21 * gl / (1 - s22 * gl)
        return np.max(abs(gin))

    lo, hi = 0.0, 5.0
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if worst(mid) < 1:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def test_complex_case_against_geometric_definition():
    # Complex values, so that a dropped conjugate or a swapped index shows.
    s11 = 0.6 * np.exp(1j * np.deg2rad(-135))
    s21 = 3.2 * np.exp(1j * np.deg2rad(70))
    s12 = 0.08 * np.exp(1j * np.deg2rad(40))
    s22 = 0.45 * np.exp(1j * np.deg2rad(-40))
    s = smat(s11, s21, s12, s22)
    m = float(sparam.mu(s))
    mp = float(sparam.mu_prime(s))

    # mu against the geometry
    assert m == pytest.approx(_mu_geometric(s11, s12, s21, s22), abs=2e-4)

    # mu' with the ports swapped
    assert mp == pytest.approx(_mu_geometric(s22, s21, s12, s11), abs=2e-4)
    assert abs(m - mp) > 0.01  # the case tells mu from mu'


def test_mu_min_from_file_first_and_last():
    # The least, 0.91/0.715, is mu' at the first point of one file and mu at
    # the last point of the other. Every other value is 1.36 or 1.43.
    for name in ("stab_first.s2p", "stab_last.s2p"):
        assert sparam.mu_min(case(name)) == pytest.approx(0.91 / 0.715, rel=1e-6)


def test_mu_min_unstable_point_in_the_middle():
    assert sparam.mu_min(case("stab_unstable.s2p")) == pytest.approx(-2.0, rel=1e-5)


def test_mu_min_vectorised_matches_pointwise():
    tp = case("stab_last.s2p")
    per_point = [min(float(sparam.mu(s)), float(sparam.mu_prime(s))) for s in tp.s]
    assert sparam.mu_min(tp) == pytest.approx(min(per_point), rel=1e-12)


def test_mu_min_undefined_raises():
    # all-zero S, mu = 1/0
    tp = TwoPort(f=np.array([1e9, 2e9]), s=np.zeros((2, 2, 2), dtype=complex))
    with pytest.raises(MeasurementError):
        sparam.mu_min(tp)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------


def test_ngspice_pad_sparameters(tmp_path, ngspice):
    ngspice("pad6db_sp.cir", tmp_path)
    tp = read_s2p(tmp_path / "pad6db.s2p")
    assert tp.z0 == 50.0 and len(tp.f) == 27

    # gain and match
    assert sparam.s21_min_db(tp, *BAND) == pytest.approx(-6.0, abs=1e-3)
    assert sparam.s11_max_db(tp, *BAND) < -60

    # stability
    a2 = 10 ** (-6.0 / 10)
    assert sparam.mu_min(tp) == pytest.approx(1 / a2, rel=1e-4)
    assert float(np.min(sparam.rollett_k(tp))) == pytest.approx((1 + a2**2) / (2 * a2), rel=1e-4)


# ----------------------------------------------------------------------------
# stability where there is gain
# ----------------------------------------------------------------------------


def matched_sweep(f, gain_db, mu_values):
    # S11 = S22 = 0 makes mu = mu' = 1 / |S12 S21|, so S12 sets mu at each point.
    a = 10 ** (np.asarray(gain_db, dtype=float) / 20)
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 1, 0] = a
    s[:, 0, 1] = 1 / (np.asarray(mu_values, dtype=float) * a)
    return TwoPort(f=np.asarray(f, dtype=float), s=s)


F5    = [1e9, 2e9, 3e9, 4e9, 5e9]
GAIN5 = [-6.0, -1.0, 3.0, 6.0, 2.0]
MU5   = [0.5, 0.8, 1.3, 1.2, 1.4]


def test_matched_sweep_has_the_mu_it_was_built_for():
    tp = matched_sweep(F5, GAIN5, MU5)
    assert sparam.mu(tp.s) == pytest.approx(MU5, rel=1e-12)
    assert sparam.mu_prime(tp.s) == pytest.approx(MU5, rel=1e-12)
    assert sparam.s21_db(tp) == pytest.approx(GAIN5, abs=1e-12)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_mu_gain_min_takes_the_crossing(order):
    gain, mus = list(GAIN5), list(MU5)
    if order == "falling":
        gain, mus = gain[::-1], mus[::-1]
    tp = matched_sweep(F5, gain, mus)

    # S21 passes 0 dB a quarter of the way from -1 dB to 3 dB, where mu is
    # 0.8 + 0.25 * (1.3 - 0.8). The points without gain (0.5, 0.8) are left out.
    assert sparam.mu_gain_min(tp) == pytest.approx(0.925, rel=1e-12)
    assert sparam.mu_min(tp) == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("mus, least", [([1.3, 1.2, 1.4], 1.2), ([1.2, 1.3, 1.4], 1.2), ([1.4, 1.3, 1.2], 1.2)])
def test_mu_gain_min_picks_the_least_point_in_any_order(mus, least):
    tp = matched_sweep(F5[:3], [3.0, 6.0, 2.0], mus)
    assert sparam.mu_gain_min(tp) == pytest.approx(least, rel=1e-12)


def test_mu_gain_min_over_sweeps_in_either_order():
    a = matched_sweep(F5[:3], [3.0, 6.0, 2.0], [1.3, 1.25, 1.4])
    b = matched_sweep(F5[3:], [4.0, 5.0], [1.1, 1.6])
    assert sparam.mu_gain_min([a, b]) == pytest.approx(1.1, rel=1e-12)
    assert sparam.mu_gain_min([b, a]) == pytest.approx(1.1, rel=1e-12)


def test_mu_gain_min_includes_mu_prime():
    # The hand-computed amplifier above has 6 dB of gain and mu' below mu.
    s = smat(0.5, 2.0, 0.1, 0.3)
    tp = TwoPort(f=np.array([1e9, 2e9]), s=np.array([s, s]))
    assert sparam.mu_gain_min(tp) == pytest.approx(0.91 / 0.715, rel=1e-12)


def test_mu_gain_min_ignores_a_gap_between_sweeps():
    # No gain in a, gain in b: a crossing across the gap would give 0.9.
    a = matched_sweep([1e9, 2e9], [-3.0, -1.0], [0.5, 0.6])
    b = matched_sweep([3e9, 4e9], [1.0, 4.0], [1.2, 1.3])
    assert sparam.mu_gain_min([a, b]) == pytest.approx(1.2, rel=1e-12)


@pytest.mark.parametrize("gain", [[-6.0, -1.0, -3.0], [0.0, 0.0, 0.0]])
def test_mu_gain_min_without_gain_fails(gain):
    tp = matched_sweep(F5[:3], gain, [1.2, 1.3, 1.4])
    with pytest.raises(MeasurementError, match="above 0 dB"):
        sparam.mu_gain_min(tp)
    with pytest.raises(MeasurementError):
        sparam.mu_gain_min([])


def test_mu_gain_min_garbled_sweeps_fail():
    # unordered frequencies
    tp = matched_sweep([1e9, 3e9, 2e9], [3.0, 6.0, 2.0], [1.3, 1.2, 1.4])
    with pytest.raises(MeasurementError, match="increasing"):
        sparam.mu_gain_min(tp)

    # 0/0 at a point with gain, from a lossless input and no feedback
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 0, 0] = 1.0
    s[:, 1, 0] = 2.0
    with pytest.raises(MeasurementError, match="undefined"):
        sparam.mu_gain_min(TwoPort(f=np.array([1e9, 2e9]), s=s))


def test_k_from_scikit_rf_matches_the_written_formula():
    rng = np.random.default_rng(5)
    s = 0.6 * (rng.normal(size=(50, 2, 2)) + 1j * rng.normal(size=(50, 2, 2)))
    d = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(d) ** 2) / (2 * abs(s[:, 0, 1] * s[:, 1, 0]))
    assert np.allclose(sparam.rollett_k(s), k, rtol=1e-12)
