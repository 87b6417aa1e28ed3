import pytest

from slical import blocks, netlist, spice
from slical.measure import MeasureError

OTHERS = ("p8", "p7", "p6", "p5", "p4", "p3", "p2", "p1", "p0", "pt", "ps", "pqa", "pqb", "cal")

# p9 has three units and a wire to the top, every other plate two units
TINY = """
.subckt unit top bot
xc top bot cap_cmim w=1.2u l=1.2u
.ends unit
.subckt pair top bot
xa top bot unit
xb bot top unit
.ends pair
.subckt cdac vdda vssa top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt ps pqa pqb cal
X9 top p9 pair
x9c top p9 cap_cmim l=1.2u w=1.2u
""" + "".join(f"x{plate} top {plate} pair\n" for plate in OTHERS) + """
Cw1 p9 top 0.5f
Cw2 top vssa 3e-15
xboost vdda vssa cap_cmim w=16u l=12u
.ends cdac
"""


def unit_log(prefix, values):
    """Printed unit capacitances: 2 fF each unless values names the unit."""
    paths = ["x9.xa.xc", "x9.xb.xc", "x9c"]
    paths += [f"x{plate}.{half}.xc" for plate in OTHERS for half in ("xa", "xb")]
    lines = []
    for side in ("xdp", "xdn"):
        for path in paths:
            value = values.get(f"{side}.{path}", 2e-15)
            lines.append(f"@c.{prefix}{side}.{path}.c1[capacitance] = {value:e}")
    return "\n".join(lines) + "\n"


def test_paths_of_the_tiny_array():
    units = netlist.top_units(TINY)
    assert units[:3] == [("x9.xa.xc", "p9"), ("x9.xb.xc", "p9"), ("x9c", "p9")]
    assert len(units) == 31 and ("xcal.xb.xc", "cal") in units


def test_plates_of_the_tiny_array():
    log = unit_log("xadc.", {"xdp.x9c": 2.5e-15, "xdn.xcal.xa.xc": 1.5e-15})
    plates, unit = blocks.plate_capacitances(TINY, log, "xadc.")
    assert plates["p"]["p9"] == pytest.approx(7e-15)
    assert plates["n"]["p9"] == pytest.approx(6.5e-15)
    assert plates["n"]["cal"] == pytest.approx(3.5e-15)
    assert plates["p"]["p0"] == pytest.approx(4e-15)
    assert unit == pytest.approx(2e-15)


def test_parasitic_takes_out_the_plates():
    log = unit_log("", {}) + "total_p = 7.0e-14\ntotal_n = 8.0e-14\n"
    # 31 units of 2 fF and the 0.5 fF wire to p9; the 3 fF wire to vssa belongs to the parasitic
    assert blocks.parasitics(TINY, log) == pytest.approx({"p": 7.5e-15, "n": 17.5e-15})


def test_parasitic_below_the_plates_is_refused():
    with pytest.raises(MeasureError, match="less than its plates"):
        blocks.parasitics(TINY, unit_log("", {}) + "total_p = 5.0e-14\ntotal_n = 8.0e-14\n")


def test_missing_unit_is_refused():
    log = unit_log("xadc.", {}).replace("@c.xadc.xdn.x9c.c1[capacitance] = 2.000000e-15\n", "")
    with pytest.raises(MeasureError, match="printed no @c.xadc.xdn.x9c"):
        blocks.plate_capacitances(TINY, log, "xadc.")


def test_plate_without_units_is_refused():
    with pytest.raises(netlist.NetlistError, match="no unit capacitors found on cal"):
        blocks.plate_capacitances(TINY.replace("xcal top cal pair", ""), unit_log("xadc.", {}), "xadc.")


def test_printed_values():
    log = "Doing analysis at TEMP = 27.000000\noffset_mv = 0.622559\nv(xcd.t1) = 3.153080e-02\n"
    assert spice.printed(log, ["offset_mv", "v(xcd.t1)"]) == {"offset_mv": 0.622559, "v(xcd.t1)": 0.0315308}


@pytest.mark.parametrize("log, message", [
    ("noise_mv = 0.22x\n", "is not a number"),
    ("noise_mv = nan\n", "is nan"),
    ("noise_mv = 2.1e-04,3.0e-05\n", "is not a number"),
    ("offset outside -10 mV to +10 mV, or an end decided the wrong way\n", "printed no noise_mv"),
])
def test_printed_garbled(log, message):
    with pytest.raises(MeasureError, match=message):
        spice.printed(log, ["noise_mv"])


def cal_log(levels_p, levels_n):
    lines = [f"calp{code} = {level:e}\n" for code, level in enumerate(levels_p)]
    return "".join(lines + [f"caln{code} = {level:e}\n" for code, level in enumerate(levels_n)])


def test_cal_levels_by_code():
    levels_p = [code / 32 for code in range(32)]
    levels_n = [(32 - code) / 32 for code in range(32)]
    found = blocks.cal_levels(cal_log(levels_p, levels_n))
    assert found["calp3"] == pytest.approx(3 / 32)
    assert found["caln3"] == pytest.approx(29 / 32)
    assert len(found) == 64


def test_cal_levels_keep_a_reversed_tree():
    levels = [code / 32 for code in range(32)]
    found = blocks.cal_levels(cal_log(levels, levels))
    assert found["caln31"] == pytest.approx(31 / 32)


def test_cal_level_missing_or_off_the_rails_is_refused():
    levels = [code / 32 for code in range(32)]
    with pytest.raises(MeasureError, match="printed no caln31"):
        blocks.cal_levels(cal_log(levels, levels[:-1]))
    with pytest.raises(MeasureError, match="outside the references: calp4"):
        blocks.cal_levels(cal_log(levels[:4] + [2.4] + levels[5:], levels))


def test_caldac_control_steps_every_code():
    control = blocks.caldac_control(1.2).splitlines()
    assert control.count("op") == 32
    assert control[:5] == [f"alter vc{bit} dc = 0" for bit in range(5)]
    code_5 = control[9 * 5:9 * 5 + 5]
    assert code_5 == ["alter vc0 dc = 1.2", "alter vc1 dc = 0", "alter vc2 dc = 1.2", "alter vc3 dc = 0",
                      "alter vc4 dc = 0"]
    assert control[-2:] == [".endc", ".end"]


def test_array_deck_keeps_the_netlist():
    deck = blocks.array_deck([("x0", "p9"), ("x1", "cal")])
    netlist_part, control = deck.split(".control\n")
    assert netlist_part == spice.CONVERTER_DECK.read_text().split(".control\n")[0]
    assert control.splitlines() == [
        "tran 1p 2p uic",
        "print @c.xadc.xdp.x0.c1[capacitance]", "print @c.xadc.xdp.x1.c1[capacitance]",
        "print @c.xadc.xdn.x0.c1[capacitance]", "print @c.xadc.xdn.x1.c1[capacitance]",
        ".endc", ".end"]


def test_bench_deck_keeps_the_title_first():
    deck = blocks.bench_deck(blocks.BENCHES["offset"])
    lines = deck.splitlines()
    assert lines[0] == "comparator input-referred offset by bisection"
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert 'echo "offset_mv = $&offset_mv"' in deck


def known_values():
    values = {name: 1e-15 * (number + 1) for number, name in enumerate(blocks.NAMES)}
    values |= {"vrefp": 1.0, "vrefn": 0.0, "vcmt": 0.4, "offset": -6.2e-4, "noise": 2.2e-4}
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "blocks.txt"
    blocks.write_parameters(path, known_values(), "tt", 1)
    lines = path.read_text().splitlines()
    assert lines[0] == "# slical blocks at corner tt, seed 1"
    assert lines[1:5] == ["vrefp 1", "vrefn 0", "vcmt 0.4", "unit 4e-15"]
    assert "p.parasitic 2e-14" in lines and "n.cal 3.5e-14" in lines and lines[-1] == "noise 0.00022"
    assert len(lines) == 1 + 4 + 2 * 16 + 64 + 2
    assert blocks.read_parameters(path) == pytest.approx(known_values())


def test_parameter_file_keeps_other_names(tmp_path):
    path = tmp_path / "blocks.txt"
    blocks.write_parameters(path, known_values(), "ss_hot", 3)
    path.write_text(path.read_text() + "temperature 85\n")
    assert blocks.read_parameters(path)["temperature"] == 85


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("calp17 ", "calp17x "), "no value for calp17"),
    (lambda text: text.replace("\nnoise 0.00022", ""), "no value for noise"),
    (lambda text: text.replace("offset -0.00062", "offset -0.000.62"), "is not a number"),
    (lambda text: text.replace("offset -0.00062", "offset"), "is not 'name value'"),
    (lambda text: text.replace("offset -0.00062", "offset inf"), "offset is inf"),
    (lambda text: text + "vcmt 0.5\n", "gives vcmt twice"),
])
def test_parameter_file_garbled(tmp_path, edit, message):
    path = tmp_path / "blocks.txt"
    blocks.write_parameters(path, known_values(), "tt", 1)
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        blocks.read_parameters(path)


def test_write_needs_every_value(tmp_path):
    values = known_values()
    del values["p.pqb"]
    with pytest.raises(MeasureError, match="no value for p.pqb"):
        blocks.write_parameters(tmp_path / "blocks.txt", values, "tt", 1)


def test_header_seed():
    assert blocks.header_seed(".lib x mos_tt\n.option seed=7 reltol=1e-4\n") == 7
    with pytest.raises(MeasureError, match="no seed"):
        blocks.header_seed(".lib x mos_tt\n")


def test_caldac_nodeset_puts_each_tap_at_its_share():
    line = blocks.caldac_nodeset(1.0)
    assert line.startswith(".nodeset ") and line.count("v(xcd.t") == 31
    assert "v(xcd.t1)=0.03125" in line and "v(xcd.t16)=0.5 " in line and "v(xcd.t31)=0.96875" in line
    assert "v(xcd.t16)=0.6 " in blocks.caldac_nodeset(1.2)
