# ----------------------------------------------------------------------------------------------
# test_spice_run.py: tests of spice_run.py and held.py
# ----------------------------------------------------------------------------------------------
"""Short tests of benches/spice_run.py and of held.py's own pieces."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import held  # noqa: E402
import spice_run  # noqa: E402


def case(name):
    return open(os.path.join(CASES, name)).read()


# figures

def test_figures_reads_printed_lines():
    text = "Circuit: x\npm_deg = 74.9054\ncase clk=1 il=0: pm=74.9\nugf_hz = 4.15e5\n"
    assert spice_run.figures(text) == {"pm_deg": 74.9054, "ugf_hz": 415000.0}


def test_figures_rejects_garbled_and_conflicting_values():
    with pytest.raises(ValueError):
        spice_run.figures("psrr_db = 53.6x\n")
    with pytest.raises(ValueError):
        spice_run.figures("psrr_db = 53.6\npsrr_db = 54.1\n")


def test_need_fails_on_a_missing_figure():
    assert spice_run.need({"vn": 28.7, "pm": 70.0}, ["pm", "vn"], "deck") == [70.0, 28.7]
    with pytest.raises(RuntimeError):
        spice_run.need({"vn": 28.7}, ["pm"], "deck")


# header

HEAD = ".lib m.lib mos_ss\n.option seed=1\n.temp -40\n.param vdd=1.5\n.param vref=1.0\n"


def test_header_replaces_temp_and_vdd(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEAD)
    text = spice_run.header(temp=27, vdd=1.44, path=str(path))
    assert ".temp 27\n" in text and ".param vdd=1.44\n" in text
    assert ".temp -40" not in text and "vdd=1.5" not in text
    assert spice_run.header(path=str(path)) == HEAD


def test_header_without_vdd_line_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n")
    with pytest.raises(RuntimeError):
        spice_run.header(vdd=1.44, path=str(path))


def test_missing_header_fails(tmp_path):
    with pytest.raises(OSError):
        spice_run.header(path=str(tmp_path / "none.spice"))


# wrnodev files

def test_node_voltages_known_answer():
    volts = spice_run.node_voltages(case("held_nodes.ic"), at=8e-6)
    assert volts["vout"] == 1.20053
    assert volts["xdut.gate"] == 0.821851
    assert len(volts) == 5


def test_node_voltages_checks_the_time():
    with pytest.raises(ValueError):
        spice_run.node_voltages(case("held_nodes.ic"), at=9e-6)


def test_node_voltages_garbled_or_empty_fails():
    with pytest.raises(ValueError):
        spice_run.node_voltages(case("held_nodes_garbled.ic"))
    with pytest.raises(ValueError):
        spice_run.node_voltages(case("held_nodes_empty.ic"))
    with pytest.raises(ValueError):
        spice_run.node_voltages(".ic v(vout) 1.2\n")


def test_node_lines_nodeset_and_held_subset():
    volts = spice_run.node_voltages(case("held_nodes.ic"))
    lines = spice_run.node_lines(volts).splitlines()
    assert ".nodeset v(xdut.gate)=0.821851" in lines and len(lines) == 5
    held_lines = spice_run.node_lines(volts, ".ic", ("xdut.", "vout")).splitlines()
    assert held_lines == [".ic v(vout)=1.20053", ".ic v(xdut.gate)=0.821851",
                          ".ic v(xdut.xea.n1)=0.75"]
    with pytest.raises(ValueError):
        spice_run.node_lines({})
    with pytest.raises(ValueError):
        spice_run.node_lines(volts, ".ic", ("xnone.",))


# chopped devices by their nets

def test_chopped_devices_in_an_extracted_netlist():
    groups = held.chopped_devices(case("held_extracted.spice"))
    assert groups["pair"] == ["@n.xdut.xea.x0.nsg13_hv_nmos", "@n.xdut.xea.x1.nsg13_hv_nmos",
                              "@n.xdut.xea.x2.nsg13_hv_nmos"]
    assert groups["pmos_mirror"] == [f"@n.xdut.xea.x{i}.nsg13_hv_pmos" for i in (3, 4, 5, 6)]
    assert groups["nmos_mirror"] == ["@n.xdut.xea.x11.nsg13_hv_nmos",
                                     "@n.xdut.xea.x12.nsg13_hv_nmos"]


def test_chopped_devices_in_the_schematic():
    netlist = os.path.join(ROOT, "build", "cells", "ea.spice")
    if not os.path.exists(netlist):
        pytest.fail("build/cells/ea.spice missing: run make netlists")
    text = open(netlist).read() + case("../../cells/ldo.spice")
    groups = held.chopped_devices(text)
    names = {g: [d.split(".")[3] for d in ds] for g, ds in groups.items()}
    assert names == {"pair": ["xm1a", "xm1b"],
                     "pmos_mirror": ["xm2a", "xm2b", "xm2c", "xm2d"],
                     "nmos_mirror": ["xm4a", "xm4b"]}


def test_a_group_with_no_device_fails():
    with pytest.raises(RuntimeError, match="nmos_mirror"):
        held.chopped_devices(case("held_no_mirror.spice"))


def test_netlist_without_top_fails():
    with pytest.raises(ValueError):
        held.chopped_devices(".subckt ea a b\n.ends\n")
    with pytest.raises(ValueError):
        spice_run.subcircuits(".subckt ea a b\nX1 a b c d sg13_hv_nmos\n")


def test_net_names_with_instance_prefixes():
    assert spice_run.net_is("xea_DA", ["da"])
    assert spice_run.net_is("xdut.xea.da", ["DA"])
    assert spice_run.net_is("DA", ["DA"])
    assert not spice_run.net_is("DAB", ["DA"])
    assert not spice_run.net_is("xea_dma", ["DA"])


# held.py: worst case and the settle chain

def test_worst_in_both_orders():
    cases = [{"pm": 74.9}, {"pm": 92.6}]
    assert held.worst(cases, "pm", min) == 74.9
    assert held.worst(cases[::-1], "pm", min) == 74.9
    assert held.worst(cases, "pm", max) == 92.6
    assert held.worst(cases[::-1], "pm", max) == 92.6
    with pytest.raises(ValueError):
        held.worst([], "pm", min)
    with pytest.raises(KeyError):
        held.worst([{"ugf": 1.0}], "pm", min)


def test_chain_sets_the_load_only_after_the_start():
    runs, states = held.chain([0.0, 1e-4, 1e-3, 1e-2])
    start = runs[0]
    assert start[0] == "start" and start[1] is None and start[3] == start[4] == 0.0
    assert start[2] == 2
    assert set(states) == {(p, load) for p in (1, 2) for load in (0.0, 1e-4, 1e-3, 1e-2)}
    assert states[(2, 0.0)] == "start"
    by_name = {r[0]: r for r in runs}
    for (phase, load), name in states.items():
        assert by_name[name][2] == phase and by_name[name][4] == load
    # every run starts from a state written before it, and loads only rise along a chain
    seen = set()
    for name, start_from, phase, before, after, length in runs:
        assert start_from is None or start_from in seen
        assert after >= before and length > 0
        seen.add(name)


def test_chain_for_one_load():
    runs, states = held.chain([1e-3])
    assert [r[0] for r in runs] == ["start", "p1_1ma", "p2_1ma"]
    assert states == {(1, 1e-3): "p1_1ma", (2, 1e-3): "p2_1ma"}


def test_fixture_guesses_are_dropped():
    text = held.fixture_without_guesses()
    assert not [line for line in text.splitlines() if line.lower().startswith(".nodeset")]
    assert "xdut vin 0 vout" in text


# D2 record: chopper switches and their loads by their nets

def switch_names(taus):
    return {node: (sorted(d.split(".")[3] for d in on), sorted(d.split(".")[3] + q for d, q in loads))
            for node, (on, loads) in taus.items()}


def test_switch_taus_in_an_extracted_netlist():
    one = switch_names(held.switch_taus(case("held_switches.spice"), 1))
    assert one["ina"] == (["x8", "x9"], ["x1cgg", "x2cgg"])
    assert one["inb"] == (["x12", "x13"], ["x3cgg"])
    assert one["dc"] == (["x16"], ["x6css"])
    assert one["dd"] == (["x17"], ["x7cdd"])
    assert one["dma"] == (["x26"], ["x24css"])
    assert one["dmb"] == (["x27"], ["x25cdd"])
    two = switch_names(held.switch_taus(case("held_switches.spice"), 2))
    assert two["ina"][0] == ["x10", "x11"] and two["inb"][0] == ["x14", "x15"]
    assert two["dc"][0] == ["x18"] and two["dd"][0] == ["x19"]
    assert two["dma"][0] == ["x28"] and two["dmb"][0] == ["x29"]


def test_switch_taus_without_a_switch_fails():
    text = "\n".join(line for line in case("held_switches.spice").splitlines()
                     if not line.startswith("X19 "))
    assert held.switch_taus(text, 1)["dd"][0]
    with pytest.raises(RuntimeError, match="DD"):
        held.switch_taus(text, 2)


def test_chopped_devices_beside_every_switch():
    groups = held.chopped_devices(case("held_switches.spice"))
    names = {g: [d.split(".")[3] for d in ds] for g, ds in groups.items()}
    assert names == {"pair": ["x1", "x2", "x3"], "pmos_mirror": ["x4", "x5", "x6", "x7"],
                     "nmos_mirror": ["x24", "x25"]}


@pytest.mark.parametrize("group, lines", [("pair", ("X1 ", "X2 ", "X3 ")),
                                          ("pmos_mirror", ("X4 ", "X5 ", "X6 ", "X7 ")),
                                          ("nmos_mirror", ("X24 ", "X25 "))])
def test_each_group_with_no_device_fails(group, lines):
    text = "\n".join(line for line in case("held_switches.spice").splitlines()
                     if not line.startswith(lines))
    with pytest.raises(RuntimeError, match=group):
        held.chopped_devices(text)
