import cmath
import json
import math
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import chain  # noqa: E402
import model as bench  # noqa: E402
from pappixelcolumn import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
F = 1000.0
W = 2 * math.pi * F


# STAGES
def test_input_divider_is_cin_over_the_whole_input_capacitance():
    assert abs(model.input_divider(1e-12, 1.25e-12, 0.0, 0.0, 0.0, 0.0, -100.0, F)) == pytest.approx(0.8, rel=1e-9)


def test_miller_part_grows_with_an_inverting_gain_only():
    inverting = abs(model.input_divider(1e-12, 1.2e-12, 1e-15, 0.0, 0.0, 0.0, -99.0, F))
    following = abs(model.input_divider(1e-12, 1.2e-12, 1e-15, 0.0, 0.0, 0.0, 99.0, F))
    assert inverting == pytest.approx(1 / (1.2 + 0.099), rel=1e-9)
    assert following == pytest.approx(1 / (1.2 - 0.099), rel=1e-9)


def test_feedback_into_x_takes_charge_off_the_input():
    # 2 fF from a node that moves 100 times X in phase removes 198 fF
    divider = model.input_divider(1e-12, 1.2e-12, 0.0, 0.0, 0.0, 2e-15 * 100, 1.0, F)
    assert abs(divider) == pytest.approx(1 / (1.2 - 0.2), rel=1e-9)


def test_inverter_gain_is_minus_gm_over_gds():
    gain = model.inverter_gain(2e-6, 2e-8, 0.0, 0.0, 0.0, 0.0, 0.0, F)
    assert gain.real == pytest.approx(-100.0, rel=1e-9)
    assert abs(gain.imag) < 1e-9


def test_inverter_pole_of_its_load():
    gain = model.inverter_gain(2e-6, 2e-8, 2e-8 / W, 0.0, 0.0, 0.0, 0.0, F)
    assert abs(gain) == pytest.approx(100 / math.sqrt(2), rel=1e-9)
    assert math.degrees(cmath.phase(gain)) == pytest.approx(135.0, abs=1e-6)


def test_inverter_load_returned_from_z():
    # a load of 1 nS against 20 nS of gds
    gain = model.inverter_gain(2e-6, 2e-8, 0.0, 0.0, 0.0, 0.0, -1e-9, F)
    assert abs(gain) == pytest.approx(2e-6 / 2.1e-8, rel=1e-9)


def charge_amplifier(gm=1.0, gds=1e-8, c_zaa=0.0, a_aa=0.0):
    return model.charge_amplifier(gm, gds, 50e-15, 40e-15, 10e-15, c_zaa, 0.0, 0.0, 0.0, 0.0, 0, 0, 0, 0, a_aa, F)


def test_charge_amplifier_is_minus_c2_over_cf():
    gain, z_ratio = charge_amplifier()
    assert gain.real == pytest.approx(-4.0, rel=1e-6)
    assert abs(z_ratio) < 1e-6


def test_charge_amplifier_finite_loop_gain():
    # loop gain gm CF / (Cz gds) = 99
    gain, z_ratio = charge_amplifier(gm=4.95e-6)
    assert gain.real == pytest.approx(-4.0 * 99 / 100, rel=1e-9)
    assert z_ratio.real == pytest.approx((40 - 10 * 3.96) / 50, rel=1e-6)


def test_anti_alias_wiring_into_z_adds_to_cf():
    gain, _ = charge_amplifier(c_zaa=2e-15, a_aa=0.5)
    assert gain.real == pytest.approx(-40 / 11, rel=1e-6)


def test_pseudo_resistor_without_capacitance_is_two_channels_in_series():
    admittances = model.pseudo_resistor(1e-12, 3e-12, 0.0, 0.0, 0.0, 0.0, 0.0, F)
    assert admittances == pytest.approx([0.75e-12] * 4, rel=1e-9)


def test_pseudo_resistor_middle_node_follows_its_well():
    # 0.1 fF from a to m and 0.9 fF from m to b in series give 0.09 fF across
    y_aa, y_ab, y_bb, y_ba = model.pseudo_resistor(0.0, 0.0, 0.1e-15, 0.1e-15, 0.9e-15, 0.9e-15, 1e-15, F)
    assert y_ab == pytest.approx(1j * W * 0.09e-15, rel=1e-9) and y_ba == pytest.approx(y_ab, rel=1e-9)
    assert y_aa == pytest.approx(-1j * W * 0.01e-15, rel=1e-9)
    assert y_bb == pytest.approx(-1j * W * 0.81e-15, rel=1e-9)


def test_miller_of_the_middle_node_at_x():
    # wiring to the middle node that follows Y at -100 times X: 0.1 fF takes 9 fF off the input
    _, y_xy, _, _ = model.pseudo_resistor(0.0, 0.0, 0.1e-15, 0.1e-15, 0.9e-15, 0.9e-15, 1e-15, F)
    with_middle = abs(model.input_divider(1e-12, 1.2e-12, 0.0, 0.0, y_xy, 0.0, -100.0, F))
    assert with_middle == pytest.approx(1 / (1.2 + 0.09e-3 * 100), rel=1e-9)


def test_anti_alias_pole():
    gain = model.anti_alias_follower(28e-9, 0.0, 0.0, 0.5e-12, 0.0, 0.0, 0.0, F)
    pole = 28e-9 / (2 * math.pi * 0.5e-12)
    assert abs(gain) == pytest.approx(1 / math.sqrt(1 + (F / pole) ** 2), rel=1e-9)


def test_anti_alias_gds_and_bootstrap():
    assert abs(model.anti_alias_follower(28e-9, 2.8e-9, 0.0, 1e-21, 0.0, 0.0, 0.0, F)) == pytest.approx(1 / 1.1)
    bootstrapped = model.anti_alias_follower(28e-9, 0.0, 0.0, 0.5e-12, 0.0, 0.25e-12, 0.8, F)
    plain = model.anti_alias_follower(28e-9, 0.0, 0.0, 0.3e-12, 0.0, 0.0, 0.0, F)
    assert bootstrapped == pytest.approx(plain, rel=1e-12)


def test_row_follower_body_effect():
    assert model.row_follower(100e-6, 20e-6, 0.0, 1.0, 0.0, 1e-15) == pytest.approx(100 / 120, rel=1e-9)
    assert model.row_follower(100e-6, 20e-6, 0.0, 1.0, 0.0, 1e-6) == pytest.approx(100 / 121, rel=1e-6)


def test_row_follower_switch_on_col():
    gain = model.row_follower(100e-6, 20e-6, 0.0, 900e-6, 14.6e-6, 1e-15)
    assert gain == pytest.approx(100 / 120 * 900 / 914.6, rel=1e-9)


def test_cascode_conductance():
    assert model.cascode_conductance(1e-9, 100e-9, 20e-9, 1e-9) == pytest.approx(1e-18 / 122e-9, rel=1e-9)


# COMPOSED GAIN
def synthetic(**changes):
    """A pixel whose stages are 0.8, -100, -4, 0.9, 1/1.2 and 0.999."""
    values = dict.fromkeys(model.NAMES, 0.0)
    values.update(
        vddp=0.84, c_in=1e-12, c_x=1.25e-12, gm1=2e-6, gds1=2e-8, c_y=1e-21, c_yz=1e-21,
        gm2=1.0, gds2=1e-9, c_z=50e-15, c_zy=40e-15, c_zout=10e-15, c_out=1e-21,
        gm_aa=9e-6, gds_aa=1e-6, c_aa=1e-21, gm_row=100e-6, gmb_row=20e-6, gds_row=1e-15, c_m1=1e-18, c_m2=1e-18,
        g_switch=1.0, g_col=1e-15, buffer_slope=0.999,
    )
    values.update(changes)
    return model.checked(values)


def test_composed_gain_of_synthetic_pixel():
    expected = 0.8 * 100 * 4 * 0.9 / 1.2 * 0.999
    blocks = synthetic()
    assert model.gain_db(blocks) == pytest.approx(20 * math.log10(expected), abs=1e-4)
    total = model.gain(model.as_array([blocks])[0], F)
    assert total.real > 0  # two inversions
    stages = model.stage_gains_db(blocks)
    assert stages["inv1"] == pytest.approx(40.0, abs=1e-4)
    assert stages["c2_cf"] == pytest.approx(20 * math.log10(4), abs=1e-4)


def test_parameter_indices_follow_the_names():
    indices = {name: value for name, value in vars(model).items() if name.isupper() and name.lower() in model.INDEX}
    assert len(indices) == len(model.NAMES) - 7  # the seven levels are not in the gain
    for name, value in indices.items():
        assert model.NAMES[value] == name.lower()


def test_gains_over_a_table():
    table = model.as_array([synthetic(), synthetic(gm1=4e-6), synthetic(buffer_slope=0.5)])
    gains = model.gains_db(table, F)
    base = model.gain_db(synthetic())
    assert gains == pytest.approx([base, base + 20 * math.log10(2), base + 20 * math.log10(0.5 / 0.999)], abs=1e-3)


def test_offset_is_colb_minus_refl():
    blocks = synthetic(out_v=0.47, aa_v=1.20, col_v=0.40, colb_v=0.402, ref_out_v=0.46, ref_aa_v=1.19, refl_v=0.39)
    assert model.offset_v(blocks) == pytest.approx(0.012, abs=1e-12)
    swapped = replace(blocks, col_v=0.39, refl_v=0.40, colb_v=0.392)
    assert model.offset_v(swapped) == pytest.approx(-0.008, abs=1e-12)


def test_input_noise_of_a_flat_density():
    freq = np.geomspace(100, 10e3, 50)
    rms = model.input_noise_rms(freq, np.full(50, 100.0), np.full(50, 1e-6))
    assert rms == pytest.approx(1e-8 * math.sqrt(4700), rel=1e-6)


@pytest.mark.parametrize("freq", [np.geomspace(400, 10e3, 20), np.geomspace(100, 4e3, 20)])
def test_noise_band_must_be_covered(freq):
    with pytest.raises(model.BlockError):
        model.input_noise_rms(freq, np.ones(20), np.ones(20))


# BLOCK FIGURES
def test_missing_figure_is_refused():
    values = asdict(synthetic())
    del values["gm2"]
    with pytest.raises(model.BlockError, match="gm2"):
        model.checked(values)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1e-6", None, True, -2e-6, 0.0])
def test_bad_figure_is_refused(value):
    values = asdict(synthetic())
    values["gm1"] = value
    with pytest.raises(model.BlockError, match="gm1"):
        model.checked(values)


def test_unknown_figure_is_refused():
    with pytest.raises(model.BlockError, match="gm3"):
        model.checked(dict(asdict(synthetic()), gm3=1.0))


def test_file_round_trip(tmp_path):
    table = {("corner", 3, 9): synthetic(), ("production", 3, 9): synthetic(gm1=3e-6)}
    path = tmp_path / "blocks.json"
    model.dump(path, "tt", 4, table)
    loaded = model.load(path)
    assert loaded == table
    document = json.loads(path.read_text())
    assert document["records"][0]["condition"] == "corner" and document["units"]["c_in"] == "F"


def edited(tmp_path, edit):
    path = tmp_path / "blocks.json"
    model.dump(path, "tt", None, {("corner", 0, 9): synthetic(), ("corner", 1, 9): synthetic()})
    document = json.loads(path.read_text())
    edit(document)
    path.write_text(json.dumps(document))
    return path


@pytest.mark.parametrize("edit", [
    lambda d: d["records"].append(dict(d["records"][0])),
    lambda d: d["records"][0].update(row=8),
    lambda d: d["records"][0].update(code=True),
    lambda d: d["records"][0].update(condition="nokit"),
    lambda d: d["records"][1].update(c_in="big"),
    lambda d: d["records"][1].pop("g_col"),
    lambda d: d.update(format="other"),
    lambda d: d.update(records=[]),
])
def test_garbled_file_is_refused(tmp_path, edit):
    with pytest.raises(model.BlockError):
        model.load(edited(tmp_path, edit))


def test_file_that_is_not_json_is_refused(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text("records: none\n")
    with pytest.raises(model.BlockError):
        model.load(path)


# DEVICES OF THE EXTRACTED PIXEL
def pixel_text():
    return (CASES / "model_pixel.spice").read_text()


def test_devices_found_by_connection():
    roles = bench.pixel_roles(bench.read_pixel(pixel_text()))
    assert [device.name for device in roles.inv1] == ["x1", "x2"]
    assert [device.name for device in roles.inv2] == ["x6", "x7"]
    assert [device.name for device in roles.pr1] == ["x4", "x3"]
    assert [device.name for device in roles.pr2] == ["x8", "x9"]
    assert roles.aa_follower.name == "x10"
    assert sorted(device.name for device in roles.aa_sources) == ["x11", "x13"]
    assert roles.row_follower.name == "x17" and roles.row_switch.name == "x18" and roles.row_source == "row_s"
    assert roles.capacitors["cin"].name == "x19"


@pytest.mark.parametrize("line, role", [
    ("X1 VSS xamp_x xamp_y VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5.3", "INV1 NMOS"),
    ("X17 row_s aa VDD VSS sky130_fd_pr__nfet_01v8 w=4 l=1", "row follower"),
    ("X21 xamp_z out sky130_fd_pr__cap_mim_m3_1 l=2.45 w=2.45", "CF"),
])
def test_missing_device_is_refused(line, role):
    text = pixel_text().replace(line + "\n", "")
    with pytest.raises(bench.NetlistError, match=role):
        bench.pixel_roles(bench.read_pixel(text))


def test_doubled_device_is_refused():
    line = "X1 VSS xamp_x xamp_y VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5.3"
    text = pixel_text().replace(line, line + "\n" + line.replace("X1 ", "X99 "))
    with pytest.raises(bench.NetlistError, match="INV1 NMOS"):
        bench.pixel_roles(bench.read_pixel(text))


def test_repeated_instance_name_is_refused():
    line = "X5 xamp_y PRST xamp_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3"
    with pytest.raises(bench.NetlistError, match="x5"):
        bench.read_pixel(pixel_text().replace(line, line + "\n" + line))


def test_device_with_swapped_ends_is_found():
    line = "X1 VSS xamp_x xamp_y VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5.3"
    text = pixel_text().replace(line, "X1 xamp_y xamp_x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5.3")
    assert bench.pixel_roles(bench.read_pixel(text)).inv1[0].name == "x1"


@pytest.mark.parametrize("old, new", [
    ("C3 xamp_x xamp_y 1.4e-15", "R3 xamp_x xamp_y 1meg"),
    ("X5 xamp_y PRST xamp_x VSS sky130_fd_pr__nfet_01v8", "X5 xamp_y PRST xamp_x VSS nokit_nfet"),
    ("C3 xamp_x xamp_y 1.4e-15", "C3 xamp_x xamp_y big"),
    (".subckt pixel", ".subckt pixel2"),
])
def test_garbled_netlist_is_refused(old, new):
    with pytest.raises(bench.NetlistError):
        bench.read_pixel(pixel_text().replace(old, new))


def test_wiring_values():
    wiring = bench.read_pixel(pixel_text()).wiring
    assert wiring[0] == ("e", "xamp_x", pytest.approx(49e-15))
    assert bench.spice_number("2.5meg") == pytest.approx(2.5e6) and bench.spice_number("3p") == pytest.approx(3e-12)


# CAPACITANCE MATRIX
def figures(**values):
    result = dict.fromkeys(bench.INTRINSIC + bench.EXTRA + bench.OPERATING, 0.0)
    result.update(values)
    return result


def test_overlap_and_junction_are_two_terminal():
    matrix = bench.transistor_matrix(figures(cgdo=1.0, capbs=2.0), reverse=False)
    assert matrix["g", "d"] == -1.0 and matrix["d", "g"] == -1.0 and matrix["g", "g"] == 1.0
    assert matrix["s", "b"] == -2.0 and matrix["b", "b"] == 2.0


def test_reverse_device_swaps_intrinsic_drain_and_source():
    values = figures(cgd=-1.0, cgs=-10.0, cdg=-3.0, csg=-7.0, cgdo=0.5)
    normal = bench.transistor_matrix(values, reverse=False)
    swapped = bench.transistor_matrix(values, reverse=True)
    assert normal["g", "d"] == -1.5 and swapped["g", "d"] == -10.5
    assert normal["s", "g"] == -7.0 and swapped["s", "g"] == -3.0
    assert bench.is_reverse(-0.3) and not bench.is_reverse(0.3)


def test_net_matrix_adds_wiring_and_capacitors():
    pixel = bench.read_pixel(pixel_text())
    mims = {name: 1e-12 for name, device in pixel.devices.items() if device.kind == "cap_mim_m3_1"}
    matrix = bench.capacitance(pixel, {}, mims)
    assert -matrix["xamp_x", "e"] == pytest.approx(1.049e-12)
    assert -matrix["xamp_x", "xamp_y"] == pytest.approx(1.4e-15)
    assert matrix["xamp_x", "xamp_x"] == pytest.approx(1.049e-12 + 1.4e-15)


# NGSPICE OUTPUTS
def test_ascii_raw_with_complex_vectors(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(
        "Title: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
        "\t0\tfrequency\tfrequency\n\t1\tv(colb)\tvoltage\nValues:\n"
        " 0\t1.0e+02,0.0e+00\n\t3.0e+00,-4.0e+00\n\n 1\t1.0e+03,0.0e+00\n\t0.0e+00,2.0e+00\n"
    )
    vectors = bench.read_raw(path)
    assert list(vectors["frequency"]) == [100.0, 1000.0] and list(vectors["v(colb)"]) == [5.0, 2.0]


def test_raw_device_figure_in_volts_keeps_its_name(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(
        "Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
        "\t0\tv(@m.xpix0.x1.msky130_fd_pr__nfet_01v8[vds])\tvoltage\n\t1\tv(col0)\tvoltage\nValues:\n"
        " 0\t-9.0e-03\n\t4.0e-01\n"
    )
    vectors = bench.read_raw(path)
    assert vectors["@m.xpix0.x1.msky130_fd_pr__nfet_01v8[vds]"][0] == -9e-3 and vectors["v(col0)"][0] == 0.4


def test_short_raw_is_refused(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tf\tf\n\t1\tv\tv\n"
                    "Values:\n 0\t1\n\t2\n")
    with pytest.raises(bench.ngspice.SimulationError):
        bench.read_raw(path)


def test_printed_points_refuse_a_repeat():
    output = "POINT 9 0\n@m.x[gm] = 1e-6\nPOINT 9 1\nv(col) = 0.4\n"
    assert bench.printed_points(output, "POINT", 2) == {(9, 0): {"@m.x[gm]": 1e-6}, (9, 1): {"v(col)": 0.4}}
    with pytest.raises(bench.ngspice.SimulationError):
        bench.printed_points(output + "POINT 9 0\n", "POINT", 2)


# COMPARISON WITH THE CHAIN
def test_worst_row_first_in_both_orders():
    assert bench.gain_errors([42.0, 42.0], [41.9, 42.3]) == [(1, pytest.approx(0.3)), (0, pytest.approx(0.1))]
    assert bench.gain_errors([42.0, 42.0], [42.3, 41.9]) == [(0, pytest.approx(0.3)), (1, pytest.approx(0.1))]
    assert bench.gain_errors([41.0], [42.0])[0][1] == pytest.approx(1.0)


@pytest.mark.parametrize("modelled, measured", [([42.0], [42.0, 42.1]), ([], []), ([float("nan")], [42.0])])
def test_bad_gains_are_refused(modelled, measured):
    with pytest.raises(ValueError):
        bench.gain_errors(modelled, measured)


def light_results(rows=8):
    found = {"col": [0.39], "colb_refl": [2e-5], "gain": [42.0 + row / 100 for row in range(rows)]}
    for name in chain.STAGE_NODES:
        found[f"stage_{name}"] = [1.0] * rows
    return found


def test_light_chain_figures():
    rows, col_v, offset_mv = chain.light_figures(light_results())
    assert rows[3]["gain_1k_db"] == 42.03 and rows[3]["stages"]["inv1"] == 1.0
    assert col_v == 0.39 and offset_mv == pytest.approx(0.02)


@pytest.mark.parametrize("edit", [
    lambda found: found.pop("gain"),
    lambda found: found["stage_c2_cf"].pop(),
    lambda found: found["col"].append(0.4),
])
def test_light_chain_with_a_missing_result_fails(edit):
    found = light_results()
    edit(found)
    with pytest.raises(chain.ngspice.SimulationError):
        chain.light_figures(found)
