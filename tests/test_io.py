# ----------------------------------------------------------------------------
# test_io.py  Touchstone and wrdata readers, good and broken
# ----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from lamband.errors import DataFileError, MeasurementError
from lamband.io import read_s2p, read_wrdata, real_column, to_skrf_network

from conftest import CASES


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------------


def test_read_s2p_values_and_order():
    tp = read_s2p(case("band_a.s2p"))
    assert tp.z0 == 50.0
    assert tp.f.shape == (7,)
    assert tp.f[0] == 7.0e9 and tp.f[-1] == 8.5e9

    # S11 S21 S12 S22 order
    assert np.allclose(20 * np.log10(abs(tp.s21)), [18, 17, 15.0, 18, 15.5, 17, 18], atol=1e-5)
    assert np.allclose(tp.s12, 0.01)
    assert np.allclose(tp.s22, 0.1)
    assert np.allclose(20 * np.log10(abs(tp.s11[2])), -9.0, atol=1e-5)


def test_read_s2p_agrees_with_skrf():
    import skrf

    tp = read_s2p(case("stab_unstable.s2p"))
    ref = skrf.Network(case("stab_unstable.s2p"))
    assert np.allclose(ref.f, tp.f)
    assert np.allclose(ref.s, tp.s)

    # and back
    net = to_skrf_network(tp)
    assert np.allclose(net.s, tp.s) and np.allclose(net.f, tp.f)


def test_read_s2p_ma_and_db_formats(tmp_path):
    # magnitude and angle
    p = tmp_path / "ma.s2p"
    p.write_text("# GHz S MA R 50\n1 0.5 90 2 180 0.1 0 0.3 -90\n2 0.5 0 2 0 0.1 0 0.3 0\n")
    tp = read_s2p(p)
    assert np.allclose(tp.f, [1e9, 2e9])
    assert np.isclose(tp.s11[0], 0.5j) and np.isclose(tp.s21[0], -2) and np.isclose(tp.s22[0], -0.3j)

    # dB and angle
    p = tmp_path / "db.s2p"
    p.write_text("# MHz S DB R 75\n100 -6.0206 0 6.0206 0 -20 0 -10 0\n200 -6.0206 0 6.0206 0 -20 0 -10 0\n")
    tp = read_s2p(p)
    assert tp.z0 == 75.0 and np.allclose(tp.f, [1e8, 2e8])
    assert np.isclose(abs(tp.s11[0]), 0.5, rtol=1e-4) and np.isclose(abs(tp.s21[0]), 2.0, rtol=1e-4)


@pytest.mark.parametrize(
    "name, words",
    [
        ("does_not_exist.s2p", "not found"),
        ("empty.s2p", "empty"),
        ("blank.s2p", "empty"),
        ("comments_only.s2p", "0 frequency point"),
        ("garbled_number.s2p", "garbled number"),
        ("garbled_columns.s2p", "expected 9 columns"),
        ("no_option.s2p", "option line"),
        ("nan.s2p", "non-finite"),
        ("one_point.s2p", "1 frequency point"),
        ("nonmonotonic.s2p", "not strictly increasing"),
        ("truncated.s2p", "expected 9 columns"),
    ],
)
def test_read_s2p_rejects(name, words):
    with pytest.raises(DataFileError) as exc:
        read_s2p(case(name))
    assert words in str(exc.value)
    assert name in str(exc.value)  # names the file


def test_read_s2p_rejects_binary(tmp_path):
    p = tmp_path / "bin.s2p"
    p.write_bytes(b"\x89PNG\r\n\x1a\n\x00\xff\xfe")
    with pytest.raises(DataFileError):
        read_s2p(p)


def test_read_s2p_rejects_non_s_parameters(tmp_path):
    p = tmp_path / "y.s2p"
    p.write_text("# Hz Y RI R 50\n1 0 0 0 0 0 0 0 0\n2 0 0 0 0 0 0 0 0\n")
    with pytest.raises(DataFileError, match="only S-parameter"):
        read_s2p(p)


# ----------------------------------------------------------------------------
# wrdata
# ----------------------------------------------------------------------------


def test_read_wrdata_complex_columns():
    d = read_wrdata(case("sp_table.dat"))
    assert list(d) == ["frequency", "S_1_1", "NFmin", "SOpt", "Rn"]
    assert d["frequency"].dtype == float
    assert np.allclose(d["frequency"], [7e9, 7.5e9, 8e9])
    assert np.iscomplexobj(d["S_1_1"])
    assert np.allclose(d["S_1_1"], [0.1 - 0.1j, 0.2 - 0.2j, 0.3 - 0.3j])
    assert np.allclose(d["SOpt"], [0.3 + 0.4j, 0.31 + 0.41j, 0.32 + 0.42j])

    # real columns
    assert np.allclose(real_column(d, "NFmin"), [2.5, 2.6, 2.7])
    assert np.allclose(real_column(d, "Rn"), [20, 21, 22])
    with pytest.raises(DataFileError, match="non-zero imaginary"):
        real_column(d, "SOpt")


def test_read_wrdata_names_with_parentheses_hash_dots():
    d = read_wrdata(case("names.dat"))
    assert list(d) == ["time", "v(out)", "v(en)", "v1#branch", "x1.q1.vce", "i(vdd)"]
    assert all(d[k].dtype == float for k in d)
    assert np.allclose(d["v1#branch"], [1e-3, 2e-3, 3e-3, 4e-3])
    assert np.allclose(d["x1.q1.vce"], [1.1, 1.0, 0.9, 1.0])
    assert np.allclose(d["i(vdd)"], [-1e-3, -2e-3, -3e-3, -2e-3])


def test_read_wrdata_real_ngspice_transient(tmp_path, ngspice):
    ngspice("burst_env.cir", tmp_path)
    d = read_wrdata(tmp_path / "burst_env.dat")
    assert list(d) == ["time", "v(out)", "v(en)", "i(vdd)", "i_q2e", "vce_q1"]
    t = d["time"]
    assert t[0] == 0.0 and abs(t[-1] - 400e-9) < 1e-15
    assert np.all(np.diff(t) >= 0)


def test_real_column_missing_lists_columns():
    d = read_wrdata(case("names.dat"))
    with pytest.raises(DataFileError) as exc:
        real_column(d, "v(nope)", "names.dat")
    assert "v(nope)" in str(exc.value) and "v(out)" in str(exc.value)


@pytest.mark.parametrize(
    "name, words",
    [
        ("does_not_exist.dat", "not found"),
        ("empty.dat", "empty"),
        ("header_only.dat", "0 data row"),
        ("one_row.dat", "1 data row"),
        ("garbled_row.dat", "columns"),
        ("garbled_token.dat", "garbled number"),
        ("nan.dat", "non-finite"),
        ("no_header.dat", "wr_vecnames"),
        ("no_singlescale.dat", "wr_singlescale"),
        ("two_plots.dat", "garbled number"),
    ],
)
def test_read_wrdata_rejects(name, words):
    with pytest.raises(DataFileError) as exc:
        read_wrdata(case(name))
    assert words in str(exc.value)
    assert name in str(exc.value)


def test_read_wrdata_rejects_decreasing_scale(tmp_path):
    p = tmp_path / "dec.dat"
    p.write_text(" time v(out)\n 0 1\n 2e-12 1\n 1e-12 1\n")
    with pytest.raises(DataFileError, match="decreases"):
        read_wrdata(p)


def test_read_wrdata_rejects_triple_name(tmp_path):
    p = tmp_path / "tri.dat"
    p.write_text(" time a a a\n 0 1 2 3\n 1 1 2 3\n")
    with pytest.raises(DataFileError, match="repeated 3 times"):
        read_wrdata(p)


def test_errors_are_value_errors():
    # caught as ValueError too
    assert issubclass(DataFileError, MeasurementError) and issubclass(MeasurementError, ValueError)
