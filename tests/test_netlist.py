from pathlib import Path

import pytest

from slical import netlist

ROOT = Path(__file__).parent.parent

TREE = """
.subckt unit a b
xc a b cap_cmim w=1.2u l=1.2u
.ends unit
.subckt pair a b
xa a b unit
xb a
+ b unit
.ends pair
.subckt cdac top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt ps
* plates
x9 top p9 pair
x8 p8 top unit ; either orientation
x7 top p7 unit
x6 top p6 unit
x5 top p5 unit
x4 top p4 unit
x3 top p3 unit
x2 top p2 unit
x1 top p1 unit
x0 top p0 unit
xt top pt unit
xs top ps pair
xqa top pqa unit
xqb pqb top unit
xother p9 p8 unit
xbig vdd 0 cap_cmim w=30u l=30u
.ends cdac
"""


def test_units_of_the_array():
    units = netlist.mim_units((ROOT / "spice" / "cdac.spice").read_text())
    assert {plate: units[plate] for plate in ("p9", "p5", "p0", "pt", "ps", "pqa", "pqb")} == {
        "p9": 512, "p5": 32, "p0": 1, "pt": 1, "ps": 16, "pqa": 1, "pqb": 1}


def test_units_flatten_the_tree():
    units = netlist.mim_units(TREE)
    assert units["p9"] == 2 and units["p8"] == 1 and units["ps"] == 2


def test_units_refuse_a_larger_capacitor_on_the_top_plate():
    with pytest.raises(netlist.NetlistError, match="not a unit"):
        netlist.mim_units(TREE.replace("x7 top p7 unit", "x7 top p7 cap_cmim w=2u l=2u"))


@pytest.mark.parametrize("text, message", [
    (TREE.replace("xs top ps pair", ""), "no unit capacitors found on ps"),
    (TREE.replace(".subckt cdac", ".subckt other"), "no subcircuit cdac"),
    (TREE.replace(".ends cdac", ""), "no .ends"),
    (TREE.replace("x9 top p9 pair", "x9 top pair"), "gives 1 nodes"),
])
def test_units_refuse_garbled_netlists(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.mim_units(text)
