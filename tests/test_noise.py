# ----------------------------------------------------------------------------
# test_noise.py  noise figure from ngspice .noise results
# ----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from lamband import noise
from lamband.errors import BandError, MeasurementError
from lamband.io import read_wrdata, real_column

from conftest import CASES

K    = 1.380649e-23
BAND = (7.125e9, 8.4e9)


def table(name, where=CASES):
    d = read_wrdata(os.path.join(where, name))
    return d["frequency"], real_column(d, "inoise_spectrum")


# ----------------------------------------------------------------------------
# unit level
# ----------------------------------------------------------------------------


def test_noiseless_two_port_is_zero_db():
    # Rs alone at 290 K
    v = math.sqrt(4 * K * 290 * 50)
    assert float(noise.noise_figure_db(v)) == pytest.approx(0.0, abs=1e-9)


def test_analytic_attenuator():
    # pad NF equals its loss
    for loss_db, rs in ((3.0, 50.0), (6.0, 50.0), (10.0, 75.0)):
        v = math.sqrt(10 ** (loss_db / 10) * 4 * K * 290 * rs)
        assert float(noise.noise_figure_db(v, rs=rs)) == pytest.approx(loss_db, abs=1e-9)


def test_rs_and_t_are_used():
    # F = 2 from 75 ohm
    v = math.sqrt(2 * 4 * K * 290 * 75)
    assert float(noise.noise_figure_db(v, rs=75)) == pytest.approx(10 * math.log10(2), abs=1e-9)

    # read as 50 ohm
    assert float(noise.noise_figure_db(v, rs=50)) == pytest.approx(10 * math.log10(3), abs=1e-9)

    # reference temperature
    v = math.sqrt(2 * 4 * K * 300 * 50)
    assert float(noise.noise_figure_db(v, t=300.0)) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_t_source_correction():
    # Rs at 317 K and a two-port of F = 2 give inoise^2 = 4 k Rs (317 + 290).
    v = math.sqrt(4 * K * 50 * (317.0 + 290.0))
    assert float(noise.noise_figure_db(v, t_source=317.0)) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert float(noise.noise_figure_db(v)) > 3.2  # uncorrected


def test_array_in_array_out():
    v = np.sqrt(np.array([1.0, 2.0, 4.0]) * 4 * K * 290 * 50)
    assert np.allclose(noise.noise_figure_db(v), 10 * np.log10([1, 2, 4]))


@pytest.mark.parametrize("bad", [0.0, -1e-9, float("nan"), float("inf")])
def test_bad_inoise_raises(bad):
    with pytest.raises(MeasurementError):
        noise.noise_figure_db(np.array([1e-9, bad]))


def test_noise_factor_below_one_raises():
    # half the source's own noise
    v = math.sqrt(0.5 * 4 * K * 290 * 50)
    with pytest.raises(MeasurementError, match="below 1"):
        noise.noise_figure_db(v)


# ----------------------------------------------------------------------------
# band picks
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", ["noise_a.dat", "noise_b.dat"])
def test_nf_max_picks_the_greater_peak_in_either_order(name):
    f, v = table(name)
    # peaks of 3.6 and 3.4 dB
    assert noise.nf_max_db(f, v, *BAND) == pytest.approx(3.6, abs=1e-6)


def test_nf_at_7g7_interpolates():
    f, v = table("noise_a.dat")
    # 7.7 GHz lies 0.8 of the way from 3.6 dB at 7.5 GHz to 3.2 dB at 7.75 GHz.
    assert noise.nf_db_at(f, v, 7.7e9) == pytest.approx(3.28, abs=1e-6)


def test_nf_max_includes_the_band_edge():
    f, v = table("noise_edge.dat")
    # 8.4 GHz lies 0.6 of the way from 3.1 dB at 8.25 GHz to 6.1 dB at 8.5 GHz.
    # Inside the band the greatest is 3.2 dB.
    assert noise.nf_max_db(f, v, *BAND) == pytest.approx(4.9, abs=1e-6)


def test_nf_band_not_covered_fails():
    f, v = table("noise_short.dat")
    with pytest.raises(BandError, match="highest"):
        noise.nf_max_db(f, v, *BAND)


def test_nf_rs75_table():
    f, v = table("noise_rs75.dat")
    assert noise.nf_max_db(f, v, *BAND, rs=75) == pytest.approx(2.0, abs=1e-6)
    assert noise.nf_max_db(f, v, *BAND, rs=50) == pytest.approx(
        10 * math.log10(10 ** 0.2 * 1.5), abs=1e-6)


# ----------------------------------------------------------------------------
# ngspice pads
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("deck, loss_db", [("pad3db_noise.cir", 3.0), ("pad6db_noise.cir", 6.0)])
def test_ngspice_pad_nf_equals_loss(tmp_path, ngspice, deck, loss_db):
    ngspice(deck, tmp_path)
    f, v = table(deck.replace(".cir", ".dat"), str(tmp_path))
    nf = noise.noise_figure_db(v)
    assert np.all(np.abs(nf - loss_db) < 0.05)
    assert noise.nf_max_db(f, v, *BAND) == pytest.approx(loss_db, abs=0.05)
    assert noise.nf_db_at(f, v, 7.7e9) == pytest.approx(loss_db, abs=0.05)


def test_ngspice_resistor_temp_quirk(tmp_path, ngspice):
    """Pin down the ngspice resistor noise temperature the benches rely on.

    ``temp=16.85`` gives thermal noise at TNOM + 16.85 = 317 K and
    ``dtemp=-10.15`` from a 27 C circuit gives 290 K. A failure after an
    ngspice upgrade means the decks need checking again.
    """
    ngspice("rs_temp_quirk.cir", tmp_path)
    for name, t_expect in (("rs_temp_param.dat", 317.0), ("rs_dtemp_param.dat", 290.0)):
        _, v = table(name, str(tmp_path))
        t_eff = v**2 / (4 * K * 50)
        assert np.all(np.abs(t_eff - t_expect) < 0.1), (name, t_eff)

    # 317 K source corrected
    _, v = table("rs_temp_param.dat", str(tmp_path))
    assert np.allclose(noise.noise_figure_db(v, t_source=317.0), 0.0, atol=1e-3)


def test_bench_source_is_290_k_at_every_corner(tmp_path, ngspice):
    # temp=-10.15 as on the bench
    ngspice("rs_temp_bench.cir", tmp_path)
    for name in ("rs_bench_cold.dat", "rs_bench_typical.dat", "rs_bench_hot.dat"):
        _, v = table(name, str(tmp_path))
        t_eff = v**2 / (4 * K * 50)
        assert np.all(np.abs(t_eff - 290.0) < 0.1), (name, t_eff)
