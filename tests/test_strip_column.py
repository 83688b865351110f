import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import strip  # noqa: E402

COLUMN = (ROOT / "blocks" / "column.spice").read_text()
NETLIST = (ROOT / "tests" / "cases" / "strip_hierarchical.spice").read_text()


def instance_lines(text):
    return [line for line in text.lower().splitlines() if line.startswith(("xpix", "xpref", "rstub", "xstrip"))]


def test_strip_replaces_four_pixels_and_their_stubs():
    lines = instance_lines(strip.strip_column(COLUMN, NETLIST))
    assert "rstubs vddp vddps 2" in lines
    assert ("xstrip e0 e1 e2 e3 sel0 sel1 sel2 sel3 stim stimen stimenb prst prstb prstb"
            " vpr pba col vddps vdd vss strip") in lines
    names = sorted(line.split()[0] for line in lines)
    assert names == ["rstub4", "rstub5", "rstub6", "rstub7", "rstubr", "rstubs",
                     "xpix4", "xpix5", "xpix6", "xpix7", "xpref", "xstrip"]


@pytest.mark.parametrize("change", [
    ("xpix3 E3", "* xpix3 E3"),  # a pixel missing
    ("rstub2 VDDP VDDP2 2\n", "rstub2 VDDP VDDP2 2\nrstub2 VDDP VDDP2 2\n"),  # a stub twice
    ("rstub1 VDDP VDDP1 2", "rstub1 VDDP VDDP1 3"),  # stubs that differ
    ("SEL1 VPR PBA COL VDDP1", "SEL1 VPR PBA COLX VDDP1"),  # a shared net that is not shared
    ("SEL2 VPR PBA COL VDDP2", "SEL2 VPR PBA COL VDDP2\n+ VDD"),  # a pixel on two lines
])
def test_column_that_does_not_match_raises(change):
    old, new = change
    assert old in COLUMN
    with pytest.raises(strip.ColumnError):
        strip.strip_column(COLUMN.replace(old, new, 1), NETLIST)
