# ----------------------------------------------------------------------------
# test_tables.py  the corner table takes the worst value printed at a corner
# ----------------------------------------------------------------------------
import importlib.util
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
