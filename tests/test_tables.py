# ----------------------------------------------------------------------------
# test_tables.py  the corner table takes the worst value printed at a corner
# ----------------------------------------------------------------------------
import importlib.util

import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tables", ROOT / "doc" / "tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def write(tmp_path, config, values):
    (tmp_path / "c.toml").write_text(config)
    (tmp_path / "v.csv").write_text("row,where,value,unit,netlist\n" + values)
    tables.ROOT = tmp_path
    return "c.toml", str(tmp_path / "v.csv")


CONFIG = """
[[corner]]
name = "a"
[[corner]]
name = "b"
[[spec]]
name = "off"
max = 1
unit = "uA"
[[spec]]
name = "gain"
min = 12
unit = "dB"
[[spec]]
name = "step"
min = 12
max = 18
unit = "dB"
"""

VALUES = """off,a,0.50,uA,configured
off,a,0.40,uA,configured
off,b,0.01,uA,configured
gain,a,15,dB,configured
gain,a,14,dB,configured
gain,b,16,dB,configured
step,a,17.5,dB,configured
step,a,12.2,dB,configured
step,b,14,dB,configured
"""


def test_corner_table_takes_worst_of_each_corner(tmp_path, capsys):
    config, values = write(tmp_path, CONFIG, VALUES)
    tables.corners(config, values)
    cells = [line.strip()[2:] for line in capsys.readouterr().out.splitlines() if line.strip().startswith("- ")]
    # rows: name, limit, a, b
    assert cells[cells.index("1 uA or less") + 1] == "0.5"
    assert cells[cells.index("12 dB or more") + 1] == "14"
    # two-sided row: the value farthest from the middle, 12.2 from 15
    assert cells[cells.index("12 to 18 dB") + 1] == "12.2"


def test_readme_table_takes_worst_over_corners(tmp_path, capsys):
    config, values = write(tmp_path, CONFIG, VALUES)
    tables.readme(config, values)
    out = capsys.readouterr().out
    assert "| 0.5 uA | a |" in out
    assert "| 14 dB | a |" in out


# ============================================================================
# Tables of each gain mode from a run folder
# ============================================================================
EXPORT = ROOT / "tests" / "cases" / "export"


def rows_by_label(rows):
    return {row[0]: row[2:-1] for row in rows}


def test_mode_tables_read_each_mode(tmp_path):
    export = tables.Export(EXPORT)
    high = rows_by_label(tables.mode_rows(export, "hg", ["tt"]))
    mid = rows_by_label(tables.mode_rows(export, "mg", ["tt"]))
    low = rows_by_label(tables.mode_rows(export, "lg", ["tt"]))
    assert (high["S21 at 7.7 GHz"], mid["S21 at 7.7 GHz"], low["S21 at 7.7 GHz"]) == (["15.60"], ["9.20"], ["0.80"])
    assert mid["S11, greatest in the band"] == ["-11.30"]
    assert mid["mu, least from 0.1 to 30 GHz"] == ["1.006"]
    # NF of mid and low gain from the model bench's transistor run
    assert (high["NF, greatest in the band"], mid["NF, greatest in the band"]) == (["2.31"], ["4.47"])
    assert low["NF, greatest in the band"] == ["9.12"]
    # S22 across the band only, 0.5, 0.25 and 0.1
    assert high["S22, greatest in the band"] == ["-6.02"]
    assert mid["S22, greatest in the band"] == ["-12.04"]
    assert low["S22, greatest in the band"] == ["-20.00"]
    assert mid["IIP3, tones 350 MHz apart at -25 dBm"] == ["2.3"]
    # the greater of the two high-gain wakes, the low-gain wake alone
    wake = "Wake-up, -40 dBm tone within 1 dB"
    assert (high[wake], mid[wake], low[wake]) == (["180"], ["150"], ["170"])
    # swing and supply print high gain first
    assert (high["Input 1 dB compression"], low["Input 1 dB compression"]) == (["-14.5"], ["-8.5"])
    assert (high["Active power, IREF included"], low["Active power, IREF included"]) == (["9.50"], ["9.60"])


def test_mid_table_leaves_out_rows_that_no_bench_runs():
    rows = rows_by_label(tables.mode_rows(tables.Export(EXPORT), "mg", ["tt"]))
    assert "Input 1 dB compression" not in rows
    assert "Active power, IREF included" not in rows
    assert set(tables.absent("mg")) == {label for label, *_ in tables.MODE_ROWS} - set(rows)
    assert "Active power, IREF included" in tables.absent("mg")
    assert tables.absent("hg") == []


def test_missing_mid_figure_fails():
    export = tables.Export(EXPORT)
    with pytest.raises(SystemExit, match="sparam_mg/ff_cold: no figure s21_7g7_db"):
        tables.mode_rows(export, "mg", ["tt", "ff_cold"])
    # the environment of the case has no mid-gain figures
    with pytest.raises(SystemExit, match="no figure mu_min_mg"):
        tables.figure_rows(export, tables.ENVIRONMENT_ROWS, ["tt"])
    with pytest.raises(SystemExit, match="no gain mode"):
        tables.mode_rows(export, "xg", ["tt"])


def test_index_past_the_printed_values_fails():
    with pytest.raises(SystemExit, match="printed 2 times"):
        tables.Export(EXPORT).figure("swing", "tt", "p1db_in_dbm", 2)


def test_step_rows_at_a_corner():
    rows = rows_by_label(tables.figure_rows(tables.Export(EXPORT), tables.STEP_ROWS, ["tt"]))
    assert rows["Gain step at 7.7 GHz, high less low gain"] == ["14.50"]
    assert rows["Mid-gain step at 7.7 GHz, high less mid gain"] == ["6.60"]
    assert rows["Power-down current, IREF included"] == ["0.300"]


def test_modes_command_prints_every_mode(tmp_path, capsys):
    config, _ = write(tmp_path, '[[corner]]\nname = "tt"\n', "")
    tables.modes(config, str(EXPORT))
    out = capsys.readouterr().out
    for name in ("high gain", "mid gain", "low gain"):
        assert f"The {name} figures at each corner" in out
    assert "     - 6.60" in out
