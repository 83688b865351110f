import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import leakage  # noqa: E402
from pappixelcolumn import ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases"
PORTS = {"a": "a", "y": "y", "vddp": "vddp0", "vss": "0", "sub": "sub", "well": "well"}


def case(name):
    return (CASES / name).read_text()


def described(found):
    return sorted((j.transistor.path, j.terminal, j.kind, j.anode, j.cathode) for j in found)


# JUNCTIONS
def test_pair_gives_each_diffusion_off_its_body():
    transistors, wiring = leakage.pixel_devices(case("leakage_pair.spice"))
    assert [(t.path, t.polarity, t.nets) for t in transistors] == [
        ("xn", "n", ("y", "a", "m", "vss")), ("xp", "p", ("m", "a", "vddp", "vddp"))]
    assert described(leakage.junctions(transistors)) == [
        ("xn", "d", "n_plus", "vss", "y"),  # n+ is the cathode, the substrate the anode
        ("xn", "s", "n_plus", "vss", "m"),
        ("xp", "d", "p_plus", "m", "vddp"),  # p+ is the anode; its source sits on the well
    ]
    assert wiring == [("y", "a", 0.5e-15)]
    assert transistors[1].params == "ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15"


def test_order_of_devices_and_of_drain_and_source_does_not_matter():
    text = case("leakage_pair.spice")
    lines = text.splitlines()
    nmos = next(index for index, line in enumerate(lines) if line.startswith("XN "))
    pmos = next(index for index, line in enumerate(lines) if line.startswith("XP "))
    reordered = lines[:nmos] + lines[pmos:pmos + 2] + [lines[nmos].replace("XN Y A M", "XN M A Y")] + lines[pmos + 2:]
    transistors, _ = leakage.pixel_devices("\n".join(reordered))
    assert [t.path for t in transistors] == ["xp", "xn"]
    found = described(leakage.junctions(transistors))
    swapped = {("xn", "d"): "s", ("xn", "s"): "d"}
    original = described(leakage.junctions(leakage.pixel_devices(text)[0]))
    assert found == sorted((p, swapped.get((p, t), t), k, a, c) for p, t, k, a, c in original)


def test_hierarchy_names_inner_nets_and_keeps_both_ends_of_a_shared_node():
    transistors, _ = leakage.pixel_devices(case("leakage_hierarchical.spice"))
    assert [t.path for t in transistors] == ["xamp.xm1", "xamp.xm2", "xamp.xm3"]
    assert described(leakage.junctions(transistors)) == [
        ("xamp.xm1", "d", "n_plus", "vss", "y"),
        ("xamp.xm2", "d", "p_plus", "y", "vddp"),
        ("xamp.xm3", "d", "n_plus", "vss", "a"),
        ("xamp.xm3", "s", "n_plus", "vss", "a"),
    ]
    assert transistors[0].probe("xpix", "ibd") == "@m.xpix.xamp.xm1.msky130_fd_pr__nfet_01v8[ibd]"


def test_inverters_pair_by_gate_and_output_in_either_order():
    transistors, _ = leakage.pixel_devices(case("leakage_hierarchical.spice"))
    pairs = leakage.inverters(transistors)
    assert [(p.path, n.path) for p, n in pairs] == [("xamp.xm2", "xamp.xm1")]
    assert [(p.path, n.path) for p, n in leakage.inverters(transistors[::-1])] == [("xamp.xm2", "xamp.xm1")]
    assert leakage.inverters(leakage.pixel_devices(case("leakage_pair.spice"))[0]) == []


# SOURCES
# An n+ drain of 0.12 um2 at 0.4 V and 70 C carries -71.5 fA (ibd, forward
# positive), of which gmin carries -0.4 fA.
def sizing_of_pair():
    found = leakage.junctions(leakage.pixel_devices(case("leakage_pair.spice"))[0])
    by_name = {(j.transistor.path, j.terminal): j for j in found}
    currents = {by_name["xn", "d"]: -71.5e-15, by_name["xn", "s"]: -1e-23, by_name["xp", "d"]: -66.0e-15}
    levels = {"y": 0.4, "m": 0.0, "vddp": 0.8, "vss": 0.0}
    return found, currents, levels


def test_sources_carry_factor_less_one_of_the_kit_current():
    found, currents, levels = sizing_of_pair()
    nets = {"vddp": "vddp0", "vss": "0"}
    assert leakage.sources(found, currents, levels, "n_plus", 3.0, nets=nets) == [
        "ileak0 0 xpix.y dc -1.422000e-13",  # 142 fA more from y into the substrate
        "ileak1 0 xpix.m dc -2.000000e-23",  # no voltage across: stays without current
    ]
    assert leakage.sources(found, currents, levels, "n_plus", 1 / 3, nets=nets)[0] == "ileak0 0 xpix.y dc 4.740000e-14"
    assert leakage.sources(found, currents, levels, "p_plus", 3.0, nets=nets) == [
        "ileak2 xpix.m vddp0 dc -1.304000e-13"]  # 2 x (-66.0 + 0.8) fA
    assert leakage.sources(found, currents, levels, None, 1.0, nets=nets) == []


def test_extra_current_refuses_garbled_figures():
    assert leakage.extra_current(-71.5e-15, -0.4, 3.0) == pytest.approx(-142.2e-15)
    for current, voltage, factor in [(float("nan"), -0.4, 3.0), (-71.5e-15, None, 3.0), (-71.5e-15, -0.4, 0.0),
                                     ("-71.5e-15", -0.4, 3.0), (-71.5e-15, -0.4, True)]:
        with pytest.raises(ValueError):
            leakage.extra_current(current, voltage, factor)


def test_kind_without_junctions_raises():
    found, currents, levels = sizing_of_pair()
    only_nmos = [j for j in found if j.kind == "n_plus"]
    with pytest.raises(leakage.NetlistError, match="no p_plus"):
        leakage.sources(only_nmos, currents, levels, "p_plus", 3.0)


# OPERATING-POINT RESULTS
def printed(found, nets, probes, values):
    names = [f"j{index}" for index in range(len(found))] + [f"n{index}" for index in range(len(nets))]
    names += [f"c{index}" for index in range(len(probes))]
    return "\n".join(f"RESULT {name} {value}" for name, value in zip(names, values)) + "\n"


def test_read_sizing_maps_figures_back():
    found, _, _ = sizing_of_pair()
    nets = leakage.junction_nets(found)
    assert nets == ["m", "vddp", "y"]
    text = printed(found, nets, ["@m.xpix.xn.msky130_fd_pr__nfet_01v8[cgg]"], [-7e-14, -1e-23, -6e-14, 0, 0.8, 0.4, 2e-15])
    sizing, figures = leakage.read_sizing(ngspice.results(text), found, nets, ["@m.xpix.xn.msky130_fd_pr__nfet_01v8[cgg]"])
    assert [sizing.currents[j] for j in found] == [-7e-14, -1e-23, -6e-14]
    assert sizing.levels == {"m": 0.0, "vddp": 0.8, "y": 0.4, "vss": 0.0, "0": 0.0}
    assert figures == {"@m.xpix.xn.msky130_fd_pr__nfet_01v8[cgg]": 2e-15}


@pytest.mark.parametrize("change", [
    ("RESULT j1 -1e-23\n", ""),  # a junction missing
    ("RESULT j1 -1e-23\n", "RESULT j1 -1e-23\nRESULT j1 -1e-23\n"),  # printed twice
    ("RESULT n2 0.4\n", "RESULT n2 0.4V\n"),  # not a number
    ("RESULT j0 -7e-14\n", "RESULT j0 nan\n"),  # not finite
])
def test_read_sizing_refuses_a_missing_or_garbled_line(change):
    found, _, _ = sizing_of_pair()
    nets = leakage.junction_nets(found)
    text = printed(found, nets, [], [-7e-14, -1e-23, -6e-14, 0, 0.8, 0.4])
    old, new = change
    assert old in text
    with pytest.raises(ngspice.SimulationError):
        leakage.read_sizing(ngspice.results(text.replace(old, new)), found, nets, [])


# NETLISTS THAT ARE NOT A PIXEL
@pytest.mark.parametrize("text, match", [
    ("* nothing\n.subckt other a b\n.ends\n", "no subckt pixel"),
    (".subckt pixel a b vss\nxc a b sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n.ends\n", "no kit NMOS and PMOS"),
    (".subckt pixel a b vss\nxn a b vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "has 3 nodes"),
    (".subckt pixel a b vss\nxu a b vss missing_block\n.ends\n", "neither defined nor a kit device"),
])
def test_netlist_without_the_devices_raises(text, match):
    with pytest.raises(leakage.NetlistError, match=match):
        leakage.pixel_devices(text)


# SEQUENCE
def test_sequence_follows_the_sequencer():
    # RST_N crosses at 9.001 us, the rising edges 13 and 14 synchronise it and
    # edge 15 starts slot 0; code 8 restarts PRST's frame at edge 17
    changes = leakage.sequence(10e-6, 600e-6, 8)
    assert changes["prst"] == [(0.0, 1), (145, 0)]
    assert changes["fast"] == [(0.0, 0), (145, 1), (209, 0)]
    assert changes["sel0"][:5] == [(0.0, 0), (15.5, 1), (31, 0), (143.5, 1), (159, 0)]
    assert changes["ts3"] == [(0.0, 0), (16, 1)] and changes["ts0"] == [(0.0, 0)]
    unchanged = leakage.sequence(10e-6, 600e-6, 0)
    assert unchanged["prst"] == [(0.0, 1), (142, 0)] and unchanged["fast"][-1] == (206, 0)


# ONE NMOS AND ONE PMOS IN THE KIT'S MODELS
HEADER = """.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/corners/tt.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.temp 70
.option gmin=1e-15
"""
WELLS = """.subckt pixel A Y SUB WELL VDDP VSS
XN Y VSS VSS SUB sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
XP Y VDDP VDDP WELL sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
.ends
"""


def wells_deck(extra, control):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = ["* junction sources on one NMOS and one PMOS", HEADER.format(kit=kit), WELLS,
             "vy y 0 0.4", "vsub sub 0 0", "vvddp vddp0 0 0.8", "vwell vddp0 well 0",
             "xpix 0 y sub well vddp0 0 pixel"] + extra + [".control", "op"] + control + [
             "let body = i(vsub)", "echo RESULT sub $&body >> figures.txt",
             "let body = i(vwell)", "echo RESULT well $&body >> figures.txt", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("kind, body", [("n_plus", "sub"), ("p_plus", "well")])
def test_sources_scale_the_body_current_in_the_kit(tmp_path, kind, body):
    transistors, _ = leakage.pixel_devices(WELLS)
    found = leakage.junctions(transistors)
    nets = leakage.junction_nets(found)
    control = leakage.sizing_control(found, nets, [], ports=PORTS)
    kit = leakage.run_figures(wells_deck([], control), tmp_path / "kit", "kit")
    sizing, _ = leakage.read_sizing(kit, found, nets, [])
    for factor in (3.0, 1 / 3):
        extra = leakage.sources(found, sizing.currents, sizing.levels, kind, factor, nets=PORTS)
        scaled = leakage.run_figures(wells_deck(extra, []), tmp_path / f"x{factor:.2f}", "scaled")
        # gmin carries 0.4 fA of each body's current and is not scaled
        gmin = 0.4 * leakage.GMIN
        expected = factor * (kit[body][0] - gmin) + gmin
        assert scaled[body][0] == pytest.approx(expected, rel=1e-3)
        other = "well" if body == "sub" else "sub"
        assert scaled[other][0] == pytest.approx(kit[other][0], rel=1e-3)
    assert abs(kit["sub"][0]) > 10e-15 and abs(kit["well"][0]) > 10e-15
