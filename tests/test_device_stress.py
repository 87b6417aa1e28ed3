import subprocess

import pytest

from slical import device_stress, netlist
from slical.measure import MeasureError

PERIOD = device_stress.PERIOD
DELAY = device_stress.DELAY


def test_rst_rises_with_the_cycle_and_falls_one_and_a_half_later():
    rst = device_stress.control_levels()["rst"]
    assert rst[0] == (pytest.approx(DELAY), True)
    assert rst[1] == (pytest.approx(1.5 * PERIOD + DELAY), False)
    assert rst[2] == (pytest.approx(3 * PERIOD + DELAY), True)
    assert rst[3] == (pytest.approx(4.5 * PERIOD + DELAY), False)


def test_n_takes_the_complement_and_levels_alternate():
    lines = device_stress.control_levels()
    for bit in range(14):
        p, n = lines[f"dp{bit}"], lines[f"dn{bit}"]
        assert [time for time, _ in p] == [time for time, _ in n]
        assert all(high != low for (_, high), (_, low) in zip(p, n))
        assert all(first[1] != second[1] for first, second in zip(p, p[1:]))


def test_bit9_and_bs_follow_the_schedule():
    lines = device_stress.control_levels()
    # bs is high through both calibration slots and drops at bit 9's search
    assert lines["dp11"][:2] == [(pytest.approx(DELAY), True), (pytest.approx(5 * PERIOD + DELAY), False)]
    # b9 rises first in bit 9's search and again at the first decision of each conversion
    rises = [time / PERIOD for time, high in lines["dp9"] if high]
    assert rises == pytest.approx([5 + DELAY / PERIOD, 8 + DELAY / PERIOD, 12 + DELAY / PERIOD, 16 + DELAY / PERIOD])


def test_pwl_text():
    text = device_stress.pwl([(0.0, False), (1e-9, True), (3e-9, False)], "1.2")
    assert text == "pwl(0 0.0 1.000000e-09 0.0 1.100000e-09 1.2 3.000000e-09 1.2 3.100000e-09 0.0)"


DEVICES = [("xa.xn", "sg13_lv_nmos", "d", "g", "s", "0"), ("xa.xp", "sg13_lv_pmos", "pd", "pg", "ps", "pb")]

# g rises to 1.6 V and falls back; the NMOS channel forms once g passes s + 0.5 V = 0.7 V, so gate
# to bulk counts only up to 0.7 V. The PMOS gate falls from 1.2 V to -0.3 V under a 1.2 V source.
DECK = """stress of two devices at known voltages
vd d 0 1.0
vg g 0 pwl(0 0 1n 1.6 2n 0)
vs s 0 0.2
vpd pd 0 0.1
vpg pg 0 pwl(0 1.2 1n -0.3 2n 1.2)
vps ps 0 1.2
vpb pb 0 1.3
.control
tran 1p 2n
{lines}
.endc
.end
"""


def test_stress_of_known_voltages(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK.format(lines="\n".join(device_stress.stress_lines(DEVICES))))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    found = device_stress.stresses(done.stdout, DEVICES)
    gs, gd, ds, gb = found["xa.xn"]
    assert gs == pytest.approx(1.4, abs=2e-3)
    assert gd == pytest.approx(1.0, abs=2e-3)
    assert ds == pytest.approx(0.8, abs=2e-3)
    assert gb == pytest.approx(0.7, abs=5e-3)
    gs, gd, ds, gb = found["xa.xp"]
    assert gs == pytest.approx(1.5, abs=2e-3)
    assert gd == pytest.approx(1.1, abs=2e-3)
    assert ds == pytest.approx(1.1, abs=2e-3)
    # the PMOS has no channel while its gate stays above ps - 0.5 V = 0.7 V (pd - 0.5 V is lower)
    assert gb == pytest.approx(1.3 - 0.7, abs=5e-3)
    assert device_stress.worst(found) == [(pytest.approx(1.5, abs=2e-3), "xa.xp", "gate to source")]


LOG = "stress xa.xn 1.4 1.0 0.8 0.7\nstress xa.xp 1.5 1.1 1.05 0.6\n"


def test_worst_in_either_order():
    found = device_stress.stresses(LOG, DEVICES)
    reverse = device_stress.stresses("\n".join(reversed(LOG.splitlines())), DEVICES)
    assert device_stress.worst(found, 3) == device_stress.worst(reverse, 3)
    assert [(path, pair) for _, path, pair in device_stress.worst(found, 3)] == [
        ("xa.xp", "gate to source"), ("xa.xn", "gate to source"), ("xa.xp", "gate to drain")]


@pytest.mark.parametrize("text, message", [
    ("stress xa.xn 1.4 1.0 0.8 0.7\n", "no stress printed for 1"),
    (LOG + "stress xa.xn 1.4 1.0 0.8 0.7\n", "printed twice"),
    (LOG.replace("0.8", "0.8 0.1"), "not understood"),
    (LOG.replace("0.8", "x0.8"), "not understood"),
    (LOG.replace("0.8", "-0.8"), "out of range"),
    (LOG + "stress xb.xq 1 1 1 1\n", "no device of the converter"),
    ("", "no stress printed"),
])
def test_stresses_refuse(text, message):
    with pytest.raises(MeasureError, match=message):
        device_stress.stresses(text, DEVICES)


def test_devices_of_the_top_level_follow_the_hierarchy():
    cells = """
.subckt inv vdd vss a y
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inv
.subckt pair vdd vss a y
x1 vdd vss a mid inv
x2 vdd vss mid y inv
xc mid vss cap_cmim w=2u l=2u
.ends pair
"""
    devices = netlist.mos_devices(cells, [("xtop", "pair", ["vdda", "0", "in", "out"])])
    assert devices == [
        ("xtop.x1.xn", "sg13_lv_nmos", "xtop.mid", "in", "0", "0"),
        ("xtop.x1.xp", "sg13_lv_pmos", "xtop.mid", "in", "vdda", "vdda"),
        ("xtop.x2.xn", "sg13_lv_nmos", "out", "xtop.mid", "0", "0"),
        ("xtop.x2.xp", "sg13_lv_pmos", "out", "xtop.mid", "vdda", "vdda"),
    ]
    with pytest.raises(netlist.NetlistError, match="gives 3 nodes"):
        netlist.mos_devices(cells, [("xtop", "pair", ["vdda", "0", "in"])])
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.mos_devices(cells, [("xtop", "nokit_cell", [])])
