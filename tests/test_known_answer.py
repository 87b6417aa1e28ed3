import pytest

from slical import known_answer, measure, netlist

CELLS = """.subckt other a b
.ends other
.subckt cdac vdda vssa top
+ b9 b8
xa9 top p9 cdac_c512
.ends cdac
"""

DECK = """.param inputs=6
.param vd1=0.88
.param vd2=-0.83
.param tin2=2.0e-06
.param treq=2.5e-06
.param tall=3.65e-06
.param tfirst=2.625e-06
.param tlast=3.625e-06
"""


def test_extra_units_go_inside_cdac_after_its_ports():
    lines = known_answer.with_extra_units(CELLS).splitlines()
    assert lines[4:6] == ["xknown1 top p9 cap_cmim w=1.2u l=1.2u", "xknown2 top p9 cap_cmim w=1.2u l=1.2u"]
    assert lines[3] == "+ b9 b8" and lines[6] == "xa9 top p9 cdac_c512"


def test_extra_units_need_the_cell():
    with pytest.raises(netlist.NetlistError, match="no subcircuit cdac"):
        known_answer.with_extra_units(CELLS.replace("cdac", "cdac2"))


def test_deck_converts_the_two_code_centres():
    text = known_answer.known_deck(DECK)
    assert ".param inputs=2" in text
    assert ".param vd1=-0.002930" in text and ".param vd2=0.002930" in text
    assert ".param tall=2.15e-06" in text and "-0.83" not in text
    assert ".param treq=0" in text and ".param tin2=1.75e-06" in text


def test_deck_without_a_parameter_fails():
    with pytest.raises(measure.MeasureError, match="tlast"):
        known_answer.known_deck(DECK.replace(".param tlast=3.625e-06\n", ""))


def test_extra_units_take_the_drawn_units_wiring():
    body = [f"x{plate} top {plate} cap_cmim w=1.2u l=1.2u\nc{plate} top {plate} 0.2f" for plate in netlist.PLATES]
    drawn = ".subckt cdac vdda vssa top\n" + "\n".join(body) + "\nx2 top p9 cap_cmim w=1.2u l=1.2u\nc3 top vssa 50f\n.ends cdac\n"
    # two units on p9 share 0.2 fF, so the mean over all units is a little under 0.2 fF
    units = len(netlist.PLATES) + 1
    assert known_answer.unit_wiring(drawn) == pytest.approx(0.2e-15 * len(netlist.PLATES) / units)
    lines = known_answer.with_extra_units(drawn, wiring=0.2e-15).splitlines()
    assert lines.count("cknown1 top p9 2.000000e-16") == 1 and lines.count("cknown2 top p9 2.000000e-16") == 1
    assert not any(line.startswith("cknown") for line in known_answer.with_extra_units(drawn).splitlines())
