# ----------------------------------------------------------------------------
# test_records.py  S22, IIP3 at a spacing, deck variants and exports
# ----------------------------------------------------------------------------
import importlib.util
import os

import numpy as np
import pytest

from lamband import records, twotone
from lamband.errors import MeasurementError
from lamband.io import TwoPort

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F1   = 7.7e9


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def two_port(s11, s22):
    f = np.linspace(7.0e9, 8.5e9, 31)
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = 5.0
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = s22(f)
    return TwoPort(f, s, 50.0, "test.s2p")


def cubic_tones(spacing, pin_dbm, aip3, t_stop, a1=10.0):
    """Output of a memoryless cubic driven by tones at F1 and F1 + spacing."""
    step = 1 / ((F1 + spacing) * 25)
    t = np.arange(0, t_stop + step / 2, step)
    a = float(twotone.dbm_to_vpeak(pin_dbm))
    x = a * np.cos(2 * np.pi * F1 * t) + a * np.cos(2 * np.pi * (F1 + spacing) * t + 0.4)
    a3 = -4.0 / 3.0 * a1 / aip3**2
    return t, a1 * x + a3 * x**3 + 0.3 * x**2


# ============================================================================
# S22
# ============================================================================
def test_s22_greatest_in_band():
    # |S22| rises from 0.25 at 7.125 GHz to 0.5 at 8.4 GHz; S11 is larger and must be ignored
    tp = two_port(0.9, lambda f: 0.25 + 0.25 * (f - 7.125e9) / (8.4e9 - 7.125e9))
    assert records.s22_max_db(tp, 7.125e9, 8.4e9) == pytest.approx(20 * np.log10(0.5), abs=1e-6)


def test_s22_band_not_covered_fails():
    tp = two_port(0.1, lambda f: 0.3 + 0 * f)
    with pytest.raises(MeasurementError):
        records.s22_max_db(tp, 7.125e9, 9.0e9)


# ============================================================================
# IIP3 at a tone spacing
# ============================================================================
def test_spacing_record():
    assert records.spacing_record(10e6, 20e-9) == pytest.approx((20e-9, 220e-9))
    assert records.spacing_record(350e6, 20e-9)[1] == pytest.approx(20e-9 + 2 / 350e6)
    for bad in ((0.0, 20e-9), (-10e6, 20e-9), (10e6, -1e-9)):
        with pytest.raises(MeasurementError):
            records.spacing_record(*bad)
    with pytest.raises(MeasurementError):
        records.spacing_record(10e6, 20e-9, periods=1)


@pytest.mark.parametrize("spacing", [10e6, 40e6, 350e6])
def test_iip3_at_spacing_cubic(spacing):
    aip3 = 0.2
    iip3 = float(twotone.vpeak_to_dbm(aip3))
    pin = iip3 - 30.0
    t, y = cubic_tones(spacing, pin, aip3, 20e-9 + 2 / spacing + 1e-9)
    assert records.iip3_at_spacing(t, y, F1, spacing, pin, 20e-9) == pytest.approx(iip3, abs=0.05)


def test_iip3_at_spacing_reads_the_upper_tone():
    # With tones at F1 and F1 - spacing the routine finds a product where it
    # looks for the second tone, and reads an intercept far below the true one.
    spacing, aip3 = 40e6, 0.2
    t, y = cubic_tones(-spacing, -40.0, aip3, 80e-9)
    value = records.iip3_at_spacing(t, y, F1, spacing, -40.0, 20e-9)
    assert value < float(twotone.vpeak_to_dbm(aip3)) - 20.0


def test_iip3_at_spacing_short_or_garbled_fails():
    t, y = cubic_tones(10e6, -40.0, 0.2, 150e-9)
    with pytest.raises(MeasurementError):
        records.iip3_at_spacing(t, y, F1, 10e6, -40.0, 20e-9)
    t, y = cubic_tones(350e6, -40.0, 0.2, 30e-9)
    y[len(y) // 2] = np.nan
    with pytest.raises(MeasurementError):
        records.iip3_at_spacing(t, y, F1, 350e6, -40.0, 20e-9)


# ============================================================================
# Model against the transistors
# ============================================================================
def test_difference_sign_and_aim():
    assert records.difference(-2.0, -7.0) == (pytest.approx(5.0), False)
    assert records.difference(-7.5, -7.0) == (pytest.approx(-0.5), True)
    assert records.difference(-8.0, -7.0)[1] is True
    assert records.difference(-8.01, -7.0)[1] is False
    for bad in ((None, -7.0), (-2.0, float("nan"))):
        with pytest.raises(MeasurementError):
            records.difference(*bad)


# ============================================================================
# Deck variants
# ============================================================================
def linearity_deck():
    with open(os.path.join(ROOT, "benches", "linearity.sp")) as fh:
        return fh.read()


def test_low_gain_deck():
    text = linearity_deck()
    deck = records.low_gain_deck(text, "* low gain")
    assert deck.splitlines()[0] == "* low gain"
    assert "vgsel   gsel_drive 0       0" in deck.splitlines()
    assert "{vdd}" in deck     # supply and enable keep theirs
    assert len(deck.splitlines()) == len(text.splitlines())


def test_low_gain_deck_needs_one_gsel_line():
    text = linearity_deck()
    with pytest.raises(MeasurementError):
        records.low_gain_deck(text.replace("vgsel ", "vgs "), "* low gain")
    line = "vgsel   gsel_drive 0       {vdd}"
    with pytest.raises(MeasurementError):
        records.low_gain_deck(text.replace(line, line + "\n" + line), "* low gain")
    with pytest.raises(MeasurementError):
        records.low_gain_deck(text.split("\n", 1)[1].lstrip("*"), "* low gain")


def test_model_deck():
    deck = records.model_deck(linearity_deck(), [".include card.spice"], "* model")
    lines = deck.splitlines()
    assert ".include card.spice" in lines
    assert ".include circuits/lna.spice" not in lines
    with pytest.raises(MeasurementError):
        records.model_deck(deck, [".include card.spice"], "* model")


# ============================================================================
# Exports and inputs of the scripts
# ============================================================================
def test_export_problem(tmp_path):
    commit = "0123456789abcdef0123456789abcdef01234567"
    assert records.export_problem(str(tmp_path / "revision" / commit[:12]), commit) is None
    assert records.export_problem(str(tmp_path / "revision" / "fedcba987654"), commit)
    assert records.export_problem(str(tmp_path / "work" / commit[:12]), commit)
    assert records.export_problem(str(tmp_path / "revision" / commit[:12]), commit[:12])
    assert records.export_problem(ROOT, commit)


def test_transistor_figure_missing_or_garbled(tmp_path):
    check = load("benches/linearity_check/check.py", "linearity_check")
    folder = tmp_path / "spec" / "linearity" / "tt"
    with pytest.raises(MeasurementError):
        check.transistor_iip3(str(tmp_path), "tt", "hg")
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("iip3_dbm = -7.4854\n")
    assert check.transistor_iip3(str(tmp_path), "tt", "hg") == pytest.approx(-7.4854)
    for text in ("iip3_dbm = n/a\n", "iip3_dbm = -7.4\niip3_dbm = -7.5\n", ""):
        (folder / "post.log").write_text(text)
        with pytest.raises(MeasurementError):
            check.transistor_iip3(str(tmp_path), "tt", "hg")


def test_model_card_missing(tmp_path):
    check = load("benches/linearity_check/check.py", "linearity_check")
    with pytest.raises(MeasurementError):
        check.model_iip3(str(tmp_path), str(tmp_path / "work"), "tt", "hg")


def test_records_corner_without_card(tmp_path):
    script = load("model/records.py", "model_records")
    rows, failures = script.one_corner(str(tmp_path), "ss_hot")
    assert rows == [] and failures and "ss_hot" in failures[0]


def test_datasheet_refuses_garbled_records(tmp_path):
    sheet = load("doc/datasheet.py", "datasheet")
    path = tmp_path / "model_records.csv"
    path.write_text("# model records, written by model/records.py at some time\n"
                    "corner,mode,figure,at,value\ntt,hg,s21_db,7.7e9,17.8\n")
    with pytest.raises(SystemExit):
        sheet.read_records(path)
    commit = "0123456789abcdef0123456789abcdef01234567"
    path.write_text(f"# model records of commit {commit}, written by model/records.py\n"
                    "# failed: ss_hot: the model bench did not finish\n"
                    "corner,mode,figure,at,value\ntt,hg,s21_db,7.7e9,17.8\n")
    assert sheet.read_records(path)[:2] == (commit, ["ss_hot: the model bench did not finish"])


def test_datasheet_refuses_records_without_mid_gain():
    sheet = load("doc/datasheet.py", "datasheet")
    rows = [{"corner": "tt", "mode": mode, "figure": "s21_db", "at": "7.125e9", "value": "17.8"}
            for mode in ("hg", "lg")]
    with pytest.raises(SystemExit, match="no mid gain"):
        sheet.record_rows(rows)
    rows.append({"corner": "tt", "mode": "mg", "figure": "s21_db", "at": "7.125e9", "value": "11.2"})
    table = {row[0]: row[2] for row in sheet.record_rows(rows)}
    assert table["S21 at 7.125 GHz, mid gain"] == "11.20"
    assert table["S21 at 6 GHz, mid gain"] == "missing"


def test_model_bench_that_failed(tmp_path):
    check = load("benches/linearity_check/check.py", "linearity_check")
    cards = tmp_path / "spec" / "model_full" / "tt"
    cards.mkdir(parents=True)
    for name in ("lna_model.spice", "lna.osdi", "header.spice"):
        (cards / name).write_text("*\n")
    (cards / "command.log").write_text("model: transistor two-tone\nmodel: error: twotone: ngspice exit 1\n")
    with pytest.raises(MeasurementError, match="did not finish"):
        check.model_iip3(str(tmp_path), str(tmp_path / "work"), "tt", "hg")
    script = load("model/records.py", "model_records")
    rows, failures = script.one_corner(str(tmp_path), "tt")
    assert rows == [] and "did not finish" in failures[0]
