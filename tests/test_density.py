# ----------------------------------------------------------------------------
# test_density.py  current density, ratings and bar inductance
# ----------------------------------------------------------------------------
import importlib.util
import json
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from lamband import rules
from lamband.rules import RuleError, Terminal

DENSITY = os.path.join(CASES, "density")
HALF    = 0.499734   # rating share at 125 C


def case(name):
    return os.path.join(DENSITY, name)


@pytest.fixture
def geometry():
    return rules.load_geometry(case("geometry.json"))


@pytest.fixture
def currents():
    return rules.load_currents(case("currents.csv"))


def loading(loadings, item, mode="hg"):
    found = [entry for entry in loadings if entry.item == item and entry.mode == mode]
    assert len(found) == 1, item
    return found[0]


def wire(net, layer, width, carries="net"):
    return {"net": net, "layer": layer, "width_um": width, "length_um": 10.0, "carries": carries}


def terminal_of(carries_device, paths=1):
    return {"device": "npn13g2", "terminal": carries_device, "paths": paths}


# ============================================================================
# Ratings
# ============================================================================
def test_derating_is_one_up_to_105_and_halved_at_125():
    assert rules.derating(-40) == 1.0
    assert rules.derating(27) == 1.0
    assert rules.derating(105) == pytest.approx(1.0, abs=1e-12)
    assert rules.derating(125) == pytest.approx(HALF, abs=1e-5)


def test_wire_ratings_per_width():
    assert rules.wire_rating_a("Metal3", 2.0, 27) == pytest.approx(4e-3)
    assert rules.wire_rating_a("Metal1", 2.0, 27) == pytest.approx(2e-3)
    assert rules.wire_rating_a("TopMetal1", 2.0, 27) == pytest.approx(30e-3)
    assert rules.wire_rating_a("TopMetal2", 2.0, 27) == pytest.approx(32e-3)
    assert rules.wire_rating_a("Metal3", 2.0, 125) == pytest.approx(4e-3 * HALF, rel=1e-5)


def test_narrow_wire_ratings():
    assert rules.wire_rating_a("Metal1", 0.3, 27) == pytest.approx(0.36e-3)
    assert rules.wire_rating_a("Metal1", 0.16, 27) == pytest.approx(0.36e-3)
    assert rules.wire_rating_a("Metal1", 0.5, 27) == pytest.approx(0.5e-3)
    assert rules.wire_rating_a("Metal2", 0.2, 27) == pytest.approx(0.6e-3)
    assert rules.wire_rating_a("Metal4", 0.25, 27) == pytest.approx(0.6e-3)
    assert rules.wire_rating_a("Metal5", 0.4, 27) == pytest.approx(0.8e-3)
    with pytest.raises(RuleError):
        rules.wire_rating_a("Metal2", 0.15, 27)


def test_via_ratings_per_cut():
    assert rules.via_rating_a("Cont", 3, 27) == pytest.approx(0.9e-3)
    assert rules.via_rating_a("Via4", 10, 27) == pytest.approx(4e-3)
    assert rules.via_rating_a("TopVia1", 2, 27) == pytest.approx(2.8e-3)
    assert rules.via_rating_a("TopVia2", 1, 125) == pytest.approx(10e-3 * HALF, rel=1e-5)
    with pytest.raises(RuleError):
        rules.via_rating_a("Via1", 0, 27)
    with pytest.raises(RuleError):
        rules.via_rating_a("Via5", 1, 27)


def test_inductance_of_100_um_of_metal3():
    inductance = rules.partial_inductance_h(100.0, 0.6, rules.THICKNESS_UM["Metal3"])
    assert inductance == pytest.approx(114.29e-12, rel=1e-3)
    assert rules.partial_inductance_h(200.0, 0.6, 0.49) > 2 * inductance
    with pytest.raises(RuleError):
        rules.partial_inductance_h(100.0, 0.0, 0.49)


# ============================================================================
# Net currents and names
# ============================================================================
def test_inner_net_carries_half_the_magnitudes():
    on_net = [Terminal("hg", "X1", "npn13g2", "c", "casc", 1e-3),
              Terminal("hg", "X2", "npn13g2", "c", "casc", 2e-3),
              Terminal("hg", "X3", "npn13g2", "e", "casc", -3e-3)]
    assert rules.net_current_a(on_net) == pytest.approx(3e-3)


def test_port_net_counts_its_pin_current():
    on_net = [Terminal("hg", "X1", "npn13g2", "e", "emit", -1e-3),
              Terminal("hg", "X2", "npn13g2", "e", "emit", -2e-3)]
    assert rules.net_current_a(on_net) == pytest.approx(3e-3)


def test_net_names_map_exactly_or_by_suffix():
    nets = {"emit", "xcascode_casc", "xbias_store", "store_ramp"}
    assert rules.map_net("emit", nets) == "emit"
    assert rules.map_net("casc", nets) == "xcascode_casc"
    assert rules.map_net("store", nets) == "xbias_store"
    with pytest.raises(RuleError):
        rules.map_net("coll", nets)
    with pytest.raises(RuleError):
        rules.map_net("casc", nets | {"xother_casc"})


# ============================================================================
# Known answers
# ============================================================================
def test_track_of_known_width_and_current(geometry, currents):
    loadings, _ = rules.density(geometry, currents, 27)
    emit = loading(loadings, "wire 0")
    assert emit.current_a == pytest.approx(3.03e-3)
    assert emit.rating_a == pytest.approx(4e-3)
    assert emit.ratio == pytest.approx(0.7575)
    assert loading(loadings, "wire 1").ratio == pytest.approx(0.375)


def test_track_at_125_has_half_the_rating(geometry, currents):
    loadings, _ = rules.density(geometry, currents, 125)
    assert loading(loadings, "wire 0").ratio == pytest.approx(0.7575 / HALF, rel=1e-5)


def test_via_group_of_known_count(geometry, currents):
    loadings, _ = rules.density(geometry, currents, 27)
    coll = loading(loadings, "via 0")
    assert coll.rating_a == pytest.approx(4e-3)
    assert coll.ratio == pytest.approx(0.7425)


def test_greatest_instance_on_a_shared_net(geometry, currents):
    loadings, _ = rules.density(geometry, currents, 27)
    assert loading(loadings, "wire 3").current_a == pytest.approx(2e-3)
    assert "X2" in loading(loadings, "wire 3").source
    assert loading(loadings, "via 1").ratio == pytest.approx(2e-3 / 2.4e-3)


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_greatest_instance_in_both_orders(first, second):
    geometry = {"wires": [wire("casc", "Metal2", 4.0, terminal_of("c"))], "vias": []}
    terminals = [Terminal("hg", "X1", "npn13g2", "c", "xcascode_casc", first),
                 Terminal("hg", "X2", "npn13g2", "c", "xcascode_casc", second),
                 Terminal("hg", "X3", "npn13g2", "e", "xcascode_casc", -3e-3)]
    _, worst = rules.density(geometry, terminals, 27)
    assert worst.current_a == pytest.approx(2e-3)


def test_paths_share_the_terminal_current(geometry, currents):
    loadings, _ = rules.density(geometry, currents, 27)
    path = loading(loadings, "wire 2")
    assert path.current_a == pytest.approx(0.6e-3)
    assert path.ratio == pytest.approx(0.6e-3 / 1.8e-3)
    assert "one of 5 paths" in path.source


def test_narrow_metal1_track(geometry, currents):
    loadings, _ = rules.density(geometry, currents, 27)
    base = loading(loadings, "wire 4")
    assert base.rating_a == pytest.approx(0.36e-3)
    assert base.ratio == pytest.approx(3e-5 / 0.36e-3)


def test_worst_item_is_named(geometry, currents):
    loadings, worst = rules.density(geometry, currents, 27)
    assert len(loadings) == 7
    assert worst.item == "via 1"
    assert worst.ratio == pytest.approx(2e-3 / 2.4e-3)
    assert "Via2" in worst.line() and "xcascode_casc" in worst.line()


@pytest.mark.parametrize("widths", [(2.0, 1.0), (1.0, 2.0)])
def test_worst_wire_in_both_orders(widths):
    geometry = {"wires": [wire("casc", "Metal3", width) for width in widths], "vias": []}
    terminals = [Terminal("hg", "X1", "npn13g2", "e", "xcascode_casc", -3e-3),
                 Terminal("hg", "X2", "npn13g2", "c", "xcascode_casc", 3e-3)]
    _, worst = rules.density(geometry, terminals, 27)
    assert worst.ratio == pytest.approx(1.5)
    assert worst.item == f"wire {widths.index(1.0)}"


@pytest.mark.parametrize("ends", [("a", "b"), ("b", "a")])
def test_resistor_picked_by_size_at_either_end(ends):
    # a 24 um rppd carries 5 mA and a 1 um one 12 uA on the same supply net;
    # each one's 0.3 um Metal2 pin carries its own current only
    small = {"device": "rppd", "terminal": "a", "paths": 1, "size": "w=1 l=1.6"}
    large = {"device": "rppd", "terminal": "a", "paths": 1, "size": "w=24 l=1"}
    geometry = {"wires": [wire("vdd", "Metal2", 0.3, small), wire("vdd", "Metal2", 6.0, large)], "vias": []}
    terminals = [Terminal("hg", "X1", "rppd", ends[0], "vdd", 5e-3, "w=24 l=1"),
                 Terminal("hg", "X1", "rppd", ends[1], "vq3", -5e-3, "w=24 l=1"),
                 Terminal("hg", "X2", "rppd", ends[1], "vdd", 12e-6, "w=1 l=1.6"),
                 Terminal("hg", "X2", "rppd", ends[0], "cb", -12e-6, "w=1 l=1.6")]
    loadings, worst = rules.density(geometry, terminals, 27)
    assert loading(loadings, "wire 0").current_a == pytest.approx(12e-6)
    assert worst.item == "wire 1"
    assert worst.ratio == pytest.approx(5e-3 / 12e-3)


def test_resistor_size_not_on_net_fails():
    carries = {"device": "rppd", "terminal": "a", "paths": 1, "size": "w=2 l=1"}
    geometry = {"wires": [wire("vdd", "Metal2", 0.3, carries)], "vias": []}
    terminals = [Terminal("hg", "X1", "rppd", "a", "vdd", 5e-3, "w=24 l=1"),
                 Terminal("hg", "X1", "rppd", "b", "vq3", -5e-3, "w=24 l=1")]
    with pytest.raises(RuleError, match="size w=2 l=1"):
        rules.density(geometry, terminals, 27)


def test_device_size_of_extracted_resistor():
    assert rules.device_size("rppd", {"w": "24u", "l": "1u"}) == "w=24 l=1"
    assert rules.device_size("rppd", {"w": "0.5u", "l": "29.665u"}) == "w=0.5 l=29.665"
    assert rules.device_size("npn13g2", {"nx": "10"}) == ""
    with pytest.raises(RuleError):
        rules.device_size("rppd", {"w": "24u"})
    with pytest.raises(RuleError):
        rules.device_size("rppd", {"w": "wide", "l": "1u"})


@pytest.mark.parametrize("modes", [("hg", "lg"), ("lg", "hg")])
def test_worst_mode_in_both_orders(modes):
    geometry = {"wires": [wire("vdd", "Metal3", 1.0)], "vias": []}
    terminals = []
    for mode, current in zip(modes, (0.5e-3, 1.5e-3)):
        terminals.append(Terminal(mode, "X9", "npn13g2", "c", "vdd", current))
        terminals.append(Terminal(mode, "X9", "npn13g2", "e", "xcascode_casc", -current))
    loadings, worst = rules.density(geometry, terminals, 27)
    assert len(loadings) == 2
    assert worst.mode == modes[1]
    assert worst.ratio == pytest.approx(0.75)


def test_bench_example_geometry_loads():
    geometry = rules.load_geometry(case("example.wires.json"))
    assert geometry["cell"] == "lna_core"
    assert geometry["acground"][0]["inductance_ph"] == 8.5


# ============================================================================
# Missing and garbled input
# ============================================================================
@pytest.mark.parametrize("name", [
    "absent.json", "garbled.json", "no_width.json", "negative_width.json", "text_width.json",
    "unknown_layer.json", "via_as_wire.json", "unknown_kind.json", "unknown_terminal.json",
    "zero_paths.json", "fraction_count.json", "no_carries.json", "no_wires.json",
])
def test_bad_geometry_fails(name):
    with pytest.raises(RuleError):
        rules.load_geometry(case(name))


@pytest.mark.parametrize("name", [
    "absent.csv", "currents_bad_number.csv", "currents_nan.csv", "currents_bad_kind.csv",
    "currents_bad_terminal.csv", "currents_short_row.csv", "currents_no_header.csv",
    "currents_header_only.csv", "currents_repeated.csv",
])
def test_bad_currents_fail(name):
    with pytest.raises(RuleError):
        rules.load_currents(case(name))


def test_unmapped_net_fails(currents):
    geometry = rules.load_geometry(case("unmapped_net.json"))
    with pytest.raises(RuleError):
        rules.density(geometry, currents, 27)


def test_terminal_absent_from_net_fails(currents):
    geometry = {"wires": [wire("emit", "Metal3", 2.0, terminal_of("c"))], "vias": []}
    with pytest.raises(RuleError):
        rules.density(geometry, currents, 27)


def test_written_currents_read_back(tmp_path, currents):
    path = tmp_path / "currents.csv"
    rules.write_currents(str(path), currents)
    assert rules.load_currents(str(path)) == currents


# ============================================================================
# Probed netlist of the bench
# ============================================================================
def bench():
    spec = importlib.util.spec_from_file_location("density_bench", os.path.join(ROOT, "benches", "density", "density.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_probes_on_every_terminal_but_capacitors(tmp_path):
    target = tmp_path / "probed.spice"
    devices = bench().probe_netlist(case("extracted.spice"), str(target))
    assert len(devices) == 4 + 4 + 3 + 4
    text = target.read_text().splitlines()
    assert "X1 probe_x1_c probe_x1_b probe_x1_e probe_x1_s npn13g2 nx=10" in text
    assert "vprobe_x1_e emit probe_x1_e 0" in text
    assert any(line.startswith("X4 probe_x4_d") and line.endswith("pre_layout=0") for line in text)
    assert "X5 cb vss cap_cmim l=36u w=36u" in text
    assert "Rfloat0 net_103_81_1 0 1e15" in text
    q3 = [device for device in devices if device["device"] == "X4"]
    assert [device["net"] for device in q3] == ["q3b", "enb", "vss", "vss"]


@pytest.mark.parametrize("name", ["extracted_unknown.spice", "extracted_resistor.spice", "extracted_short.spice"])
def test_unprobed_device_fails(tmp_path, name):
    module = bench()
    with pytest.raises(module.BenchError):
        module.probe_netlist(case(name), str(tmp_path / "probed.spice"))


def test_failed_operating_point_is_caught(tmp_path):
    log = tmp_path / "density_hg.log"
    log.write_text("Note: Starting source stepping\nWarning: source stepping failed\n"
                   "Note: Transient op started\nNote: Transient op finished successfully\n")
    module = bench()
    with pytest.raises(module.BenchError):
        module.check_log(str(log))
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    module.check_log(str(log))


def test_probed_point_reached_by_true_gmin_stepping(tmp_path):
    # as the probed point of ss_hot logged it with the RFIN diodes
    log = tmp_path / "density_hg_probed.log"
    log.write_text("Note: Starting dynamic gmin stepping\n"
                   "Warning: singular matrix:  check nodes probe_x87_s and vprobe_x87_s#branch\n"
                   "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                   "Note: True gmin stepping completed\n")
    module = bench()
    assert module.check_log(str(log), stepping=True)
    # the plain point must converge by itself
    with pytest.raises(module.BenchError):
        module.check_log(str(log))
    # stepping that ends in a transient operating point still fails
    log.write_text("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                   "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
                   "Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(module.BenchError):
        module.check_log(str(log), stepping=True)


# ============================================================================
# Command line over the corners
# ============================================================================
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def corner_results(root, ratios):
    for corner, ratio in ratios.items():
        folder = root / "spec" / "density" / corner
        folder.mkdir(parents=True)
        (folder / rules.DENSITY_RESULT).write_text(json.dumps(
            {"corner": corner, "temp_c": 125 if corner.endswith("hot") else 27, "ratio": ratio,
             "item": f"hg wire 0 at {corner}"}))


def run_density_cli(folder):
    return subprocess.run([sys.executable, "-m", "lamband.rules", "density", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_passes_every_corner_at_or_below_one(tmp_path):
    corner_results(tmp_path, dict(zip(CORNERS, (0.4, 0.5, 1.0, 0.3, 0.9))))
    result = run_density_cli(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "hg wire 0 at ss_hot" in result.stdout
    assert "5 corners met, 0 missed" in result.stdout


def test_cli_fails_above_one(tmp_path):
    corner_results(tmp_path, dict(zip(CORNERS, (0.4, 0.5, 1.02, 0.3, 0.9))))
    result = run_density_cli(tmp_path)
    assert result.returncode == 1
    assert "MISSED" in result.stdout


def test_cli_fails_on_a_missing_corner(tmp_path):
    corner_results(tmp_path, dict(zip(CORNERS[:4], (0.4, 0.5, 0.6, 0.3))))
    result = run_density_cli(tmp_path)
    assert result.returncode == 1
    assert "ff_hot" in result.stdout


def test_cli_fails_on_a_garbled_result(tmp_path):
    corner_results(tmp_path, dict(zip(CORNERS, (0.4, 0.5, 0.6, 0.3, 0.9))))
    (tmp_path / "spec" / "density" / "tt" / rules.DENSITY_RESULT).write_text('{"corner": "tt", "ratio": "low"}')
    assert run_density_cli(tmp_path).returncode == 1
