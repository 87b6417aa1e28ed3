import pytest

from slical import netlist, strays

UNIT = 2.0e-15
COUNTS = {"p9": 512, "p8": 256, "p7": 128, "p6": 64, "p5": 32, "p4": 16, "p3": 8, "p2": 4, "p1": 2,
          "p0": 1, "pt": 1, "cal": 1, "ps": 16, "pqa": 1, "pqb": 1}


def extracted(extra=""):
    lines = [".subckt cdac top " + " ".join(COUNTS)]
    index = 0
    for net, count in COUNTS.items():
        for _ in range(count):
            lines.append(f"X{index} top {net} cap_cmim l=1.2u w=1.2u")
            index += 1
        # every unit brings the same wiring to the top plate, so the ratios stay exact
        lines.append(f"Cw{net} {net} top {count * 0.1 * UNIT:.6e}")
    lines.append("Cwvss top vssa 3e-13")
    lines.append(extra)
    lines.append(".ends cdac")
    return "\n".join(lines) + "\n"


def test_uniform_wiring_predicts_no_error():
    result = strays.figures(extracted(), UNIT)
    assert result["top_parasitic_ff"] == pytest.approx(300)
    assert result["p9_ff"] == pytest.approx(512 * 0.2)
    assert all(abs(result[f"excess{bit}_units"]) < 1e-9 for bit in range(5, 10))
    assert all(abs(result[f"predicted{bit}"]) < 1e-6 for bit in range(5, 10))


@pytest.mark.parametrize("line", ["Cx top p9 0.6f", "Cx p9 top 0.6f"])
def test_stray_on_bit_nine_in_either_order(line):
    result = strays.figures(extracted(line), UNIT)
    assert result["excess9_units"] == pytest.approx(0.3)
    assert result["bit9_stray_units"] == pytest.approx(0.3)
    assert result["predicted9"] == pytest.approx(16 * 0.3 * 2 / 2)


def test_stray_on_a_lower_bit_lowers_bit_nine():
    result = strays.figures(extracted("Cx top p8 0.6f"), UNIT)
    assert result["excess9_units"] == pytest.approx(-0.3)
    assert result["excess8_units"] == pytest.approx(0.3)


def test_coupling_between_bottom_plates_does_not_count():
    result = strays.figures(extracted("Cx p9 p8 5f"), UNIT)
    assert result["bit9_stray_units"] == pytest.approx(0.0, abs=1e-9)


def test_garbled_capacitor_fails():
    with pytest.raises(netlist.NetlistError, match="not a number"):
        strays.figures(extracted("Cx top p9 lots"), UNIT)
    with pytest.raises(netlist.NetlistError, match="no value"):
        strays.figures(extracted("Cx top p9"), UNIT)


def test_unit_must_be_a_capacitance():
    with pytest.raises(netlist.NetlistError, match="not a capacitance"):
        strays.figures(extracted(), 0.0)
