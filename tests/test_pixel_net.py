import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
import strip  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# SCHEMATIC AND EXTRACTED PIXEL
def test_hierarchical_pixel_keeps_dots():
    text = case("pixel_hierarchical.spice")
    assert common.pixel_net(text, "aa") == "aa"
    assert common.pixel_net(text, "xamp.y") == "xamp.y"
    assert common.pixel_net(text, "XAMP.X") == "xamp.x"


def test_port_of_a_sub_block_takes_the_pixel_net():
    assert common.pixel_net(case("pixel_hierarchical.spice"), "xamp.out") == "out"


def test_flat_pixel_joins_with_underscores():
    text = case("pixel_flat.spice")
    assert common.pixel_net(text, "aa") == "aa"
    assert common.pixel_net(text, "xamp.y") == "xamp_y"
    assert common.pixel_net(text, "xamp.x") == "xamp_x"


# STRIP
def test_strip_pixel_in_both_netlists():
    assert common.pixel_net(case("strip_hierarchical.spice"), "xamp.y", strip_pixel=3) == "xpix3.xamp.y"
    flat = case("strip_flat.spice")
    assert common.pixel_net(flat, "aa", strip_pixel=2) == "xpix2_aa"
    assert common.pixel_net(flat, "xamp.x", strip_pixel=2) == "xpix2_xamp_x"
    assert common.pixel_net(flat, "aa", strip_pixel=0) == "xpix0_aa"


def test_row_net_mixes_strip_and_schematic_pixels():
    where = common.Corner(
        name="tt", header="", netlist=str(CASES / "strip_flat.spice"), folder=Path("."), vdd=1.8, temp=27.0,
        sample=None, pixel=CASES / "pixel_hierarchical.spice", strip_rows=strip.STRIP_ROWS,
    )
    assert common.row_net(where, 2, "aa") == "xcol.xstrip.xpix2_aa"
    assert common.row_net(where, 5, "xamp.y") == "xcol.xpix5.xamp.y"
    assert common.row_net(where, 5, "aa", top="xdut.xcol") == "xdut.xcol.xpix5.aa"


# MISSING NETS
@pytest.mark.parametrize("name, net, strip_pixel", [
    ("pixel_flat.spice", "xamp.z", None),
    ("pixel_hierarchical.spice", "xamp.q", None),
    ("pixel_hierarchical.spice", "xstim.x", None),
    ("strip_flat.spice", "aa", 1),
    ("strip_flat.spice", "xamp.y", 0),
])
def test_missing_net_raises(name, net, strip_pixel):
    with pytest.raises(common.NetlistError, match="has no net"):
        common.pixel_net(case(name), net, strip_pixel=strip_pixel)


def test_missing_cell_raises():
    with pytest.raises(common.NetlistError, match="no subckt pixel"):
        common.pixel_net(case("strip_flat.spice"), "aa")
    with pytest.raises(common.NetlistError, match="no subckt strip"):
        common.pixel_net(case("pixel_flat.spice"), "aa", strip_pixel=0)


def test_parameter_lines_and_comments_are_skipped():
    text = "w=1\n.param len = 2\n" + case("pixel_flat.spice").replace("X1 XAMP_Y", "* X9 XAMP_Q\nX1 XAMP_Y")
    assert common.pixel_net(text, "xamp.y") == "xamp_y"
    with pytest.raises(common.NetlistError):
        common.pixel_net(text, "xamp.q")
