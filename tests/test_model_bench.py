# ----------------------------------------------------------------------------
# test_model_bench.py  device search and deck edits of the model bench
# ----------------------------------------------------------------------------
import importlib.util
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_devices_of_the_flat_core():
    found = bench.input_devices(os.path.join(CASES, "core_flat.spice"))
    assert found == {"q1": ["x1", "x2"], "q2": ["x3"]}


def test_devices_through_the_hierarchy():
    # Q2's collector reaches coll through the port out; a Q1 whose collector
    # is coll counts as Q1, by its base and emitter
    found = bench.input_devices(os.path.join(CASES, "core_hierarchy.spice"))
    assert found == {"q1": ["xpair.xq1a", "xq1z"], "q2": ["xpair.xq2a", "xpair.xq2b"]}


def test_core_without_q2_fails(tmp_path):
    path = tmp_path / "core.spice"
    text = open(os.path.join(CASES, "core_flat.spice")).read().replace("x3 coll cb", "x3 coll cx")
    path.write_text(text)
    with pytest.raises(bench.BenchError, match="2 Q1 and 0 Q2"):
        bench.input_devices(str(path))
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.input_devices(str(path), cell="core")


def test_mid_gain_wake_deck(tmp_path):
    deck = tmp_path / "wake.sp"
    shutil.copy(os.path.join(ROOT, "benches", "model", "wake.sp"), deck)
    text = open(bench.mid_gain_wake(str(deck))).read()
    assert "vgmid   gmid_drive 0       pwl(0 0 5n {vdd})" in text.splitlines()
    assert "wrdata wake_mg.dat v(rfout)" in text.splitlines()
    assert "wrdata wake.dat" not in text
    deck.write_text(text)
    with pytest.raises(bench.BenchError, match="0 lines match"):
        bench.mid_gain_wake(str(deck))
