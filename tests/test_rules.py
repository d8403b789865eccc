# ----------------------------------------------------------------------------
# test_rules.py  latch-up and wide-metal figures on known layouts
# ----------------------------------------------------------------------------
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from lamband import rules
from lamband.rules import ACTIV, CONT, NWELL, PSD, RuleError

LAYERS = {name: layer for name, layer, rules_of_layer in rules.WIDE_RULES}
METAL1 = LAYERS["Metal1"]
METAL2 = LAYERS["Metal2"]
TOP2   = LAYERS["TopMetal2"]


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def draw(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell, x1, y1, x2, y2):
    draw(layout, cell, ACTIV, x1, y1, x2, y2)
    draw(layout, cell, PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    draw(layout, cell, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def by_name(figures, name):
    found = [figure for figure in figures if figure.name == name]
    assert len(found) == 1, name
    return found[0]


# ============================================================================
# LU.b
# ============================================================================
def test_farthest_nplus_corner():
    layout, cell = new_layout()
    draw(layout, cell, ACTIV, 0, 0, 10, 1)
    tie(layout, cell, -2, 0, -1, 1)
    figure = rules.lu_b_distance(layout, cell)
    assert figure.value == pytest.approx(11.0, abs=0.01)
    assert figure.met


def test_farthest_nplus_between_two_ties():
    # farthest point is the middle of the bar, 15 um from either tie
    layout, cell = new_layout()
    draw(layout, cell, ACTIV, 0, 0, 30, 1)
    tie(layout, cell, -2, 0, 0 - 0.5, 1)
    tie(layout, cell, 30.5, 0, 32, 1)
    figure = rules.lu_b_distance(layout, cell)
    assert figure.value == pytest.approx(15.5, abs=0.08)


def test_lu_b_missed_past_twenty():
    layout, cell = new_layout()
    draw(layout, cell, ACTIV, 0, 0, 25, 1)
    tie(layout, cell, -2, 0, -1, 1)
    figure = rules.lu_b_distance(layout, cell)
    assert figure.value == pytest.approx(26.0, abs=0.01)
    assert not figure.met


def test_nplus_in_well_and_uncontacted_tie():
    # N+ inside an NWell is not counted, and P+ without a contact is no tie
    layout, cell = new_layout()
    draw(layout, cell, ACTIV, 0, 0, 5, 1)
    draw(layout, cell, NWELL, -1, -1, 6, 2)
    draw(layout, cell, ACTIV, 0, 10, 2, 11)
    tie(layout, cell, 0, 20, 1, 21)
    draw(layout, cell, ACTIV, 0, 12, 1, 13)
    draw(layout, cell, PSD, -0.1, 11.9, 1.1, 13.1)
    figure = rules.lu_b_distance(layout, cell)
    assert figure.value == pytest.approx(10.05, abs=0.1)


def test_nplus_without_tie_fails():
    layout, cell = new_layout()
    draw(layout, cell, ACTIV, 0, 0, 5, 1)
    figure = rules.lu_b_distance(layout, cell)
    assert figure.value is None
    assert not figure.met


# ============================================================================
# Wide metal
# ============================================================================
def test_two_wide_lines_at_known_space():
    layout, cell = new_layout()
    draw(layout, cell, METAL1, 0, 0, 1, 20)
    draw(layout, cell, METAL1, 1.5, 0, 2.5, 20)
    figure = by_name(rules.wide_spacing(layout, cell), "wide_space_metal1_0p3_um")
    assert figure.value == pytest.approx(0.5, abs=1e-6)
    assert figure.met


@pytest.mark.parametrize("left, right", [(0.4, 0.6), (0.6, 0.4)])
def test_least_side_taken_in_both_orders(left, right):
    layout, cell = new_layout()
    draw(layout, cell, METAL2, 0, 0, 1, 20)
    draw(layout, cell, METAL2, -left - 0.2, 0, -left, 20)
    draw(layout, cell, METAL2, 1 + right, 0, 1.2 + right, 20)
    figure = by_name(rules.wide_spacing(layout, cell), "wide_space_metal2_0p39_um")
    assert figure.value == pytest.approx(0.4, abs=1e-6)


def test_narrow_lines_and_short_runs_not_counted():
    # 0.3 um lines on Metal2 are not wide, and a 0.5 um run is too short
    layout, cell = new_layout()
    draw(layout, cell, METAL2, 0, 0, 0.3, 20)
    draw(layout, cell, METAL2, 0.5, 0, 0.8, 20)
    draw(layout, cell, METAL2, 10, 0, 11, 20)
    draw(layout, cell, METAL2, 11.3, 0, 11.5, 0.5)
    figure = by_name(rules.wide_spacing(layout, cell), "wide_space_metal2_0p39_um")
    assert figure.value is None
    assert figure.met


def test_very_wide_lines_need_six_tenths():
    layout, cell = new_layout()
    draw(layout, cell, METAL2, 0, 0, 12, 30)
    draw(layout, cell, METAL2, 12.5, 0, 25, 30)
    figures = rules.wide_spacing(layout, cell)
    assert by_name(figures, "wide_space_metal2_0p39_um").met
    very = by_name(figures, "wide_space_metal2_10p0_um")
    assert very.value == pytest.approx(0.5, abs=1e-6)
    assert not very.met


def test_metal1_under_rule_missed():
    layout, cell = new_layout()
    draw(layout, cell, METAL1, 0, 0, 1, 5)
    draw(layout, cell, METAL1, 1.2, 0, 2, 5)
    figure = by_name(rules.wide_spacing(layout, cell), "wide_space_metal1_0p3_um")
    assert figure.value == pytest.approx(0.2, abs=1e-6)
    assert not figure.met


def test_topmetal2_rule():
    layout, cell = new_layout()
    draw(layout, cell, TOP2, 0, 0, 6, 60)
    draw(layout, cell, TOP2, 10, 0, 16, 60)
    figure = by_name(rules.wide_spacing(layout, cell), "wide_space_topmetal2_5p0_um")
    assert figure.value == pytest.approx(4.0, abs=1e-6)
    assert not figure.met


def test_layer_without_wide_line_said_plainly():
    layout, cell = new_layout()
    draw(layout, cell, METAL1, 0, 0, 0.2, 5)
    lines = rules.measure(layout, cell)
    assert any("Metal4, no line wider than 0.39 um" in line for line in lines)
    assert lines[-1] == "kit rules measured: 12 met, 0 missed"


# ============================================================================
# Missing and empty input
# ============================================================================
def test_empty_cell_fails():
    layout, cell = new_layout()
    with pytest.raises(RuleError):
        rules.measure(layout, cell)


def test_unknown_cell_fails():
    layout, cell = new_layout()
    draw(layout, cell, METAL1, 0, 0, 1, 1)
    with pytest.raises(RuleError):
        rules.measure(layout, "lna_core")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(RuleError):
        rules.measure_file(str(tmp_path / "absent.gds"), "top")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(RuleError):
        rules.measure_file(str(garbled), "top")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "lamband.rules", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_exit_codes(tmp_path):
    layout, cell = new_layout()
    draw(layout, cell, METAL1, 0, 0, 1, 5)
    draw(layout, cell, METAL1, 1.5, 0, 2.5, 5)
    good = tmp_path / "good.gds"
    layout.write(str(good))
    assert run_cli(str(good), "top").returncode == 0

    draw(layout, cell, METAL1, 2.6, 0, 3.6, 5)
    bad = tmp_path / "bad.gds"
    layout.write(str(bad))
    result = run_cli(str(bad), "top")
    assert result.returncode == 1
    assert "MISSED" in result.stdout

    assert run_cli(str(tmp_path / "absent.gds"), "top").returncode == 2
