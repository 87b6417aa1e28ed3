import math
from pathlib import Path

import numpy as np
import pytest

from slical import converter, measure, spice

CASES = Path(__file__).parent / "cases"
VOLTS = [-0.6, -0.2, 0.2, 0.6]


def ideal(volts):
    return [measure.MID_CODE + measure.CODES_PER_VOLT * v for v in volts]


# residuals [+a, -a, -a, +a] are orthogonal to the fit, so the error is exactly a
@pytest.mark.parametrize("size", [1.0, 2.0])
def test_dc_error_known_answer(size):
    codes = np.array(ideal(VOLTS)) + size * np.array([1, -1, -1, 1])
    assert measure.dc_error(VOLTS, codes) == pytest.approx(size, abs=1e-9)


def test_dc_error_ideal_is_zero():
    assert measure.dc_error(VOLTS, ideal(VOLTS)) == pytest.approx(0, abs=1e-9)


def test_dc_error_worst_in_either_order():
    volts = [-0.83, -0.52, -0.17, 0.22, 0.55, 0.88]
    first = np.array(ideal(volts))
    first[0] += 3
    last = np.array(ideal(volts))
    last[-1] += 3
    one, other = measure.dc_error(volts, first), measure.dc_error(volts, last)
    assert one > 1 and other > 1
    assert measure.dc_error(volts[::-1], first[::-1]) == pytest.approx(one)


@pytest.mark.parametrize("codes", [
    [512, 512, 512, 512],                       # input ignored
    ideal([-v for v in VOLTS]),                  # inverted
    [511.5 + 256 * v for v in VOLTS],            # half gain
    [511.5 + 1024 * v for v in VOLTS],           # double gain
])
def test_dc_error_refuses_wrong_gain(codes):
    with pytest.raises(measure.MeasureError, match="codes per volt"):
        measure.dc_error(VOLTS, codes)


def test_dc_error_refuses_large_offset():
    with pytest.raises(measure.MeasureError, match="offset"):
        measure.dc_error(VOLTS, [code + 20 for code in ideal(VOLTS)])
    assert measure.dc_error(VOLTS, [code - 10 for code in ideal(VOLTS)]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("volts, codes", [
    (VOLTS, ideal(VOLTS)[:3]),
    (VOLTS, [math.nan] + ideal(VOLTS)[1:]),
    ([0.1, 0.1, 0.1], [563, 563, 563]),
    ([], []),
])
def test_dc_error_refuses_garbled_input(volts, codes):
    with pytest.raises(measure.MeasureError):
        measure.dc_error(volts, codes)


def test_parse_log():
    events = measure.parse_sequencer_log((CASES / "sequencer_good.log").read_text())
    assert events["cal_cycles"] == 77
    assert events["terms"] == {9: 16, 8: -3, 7: 0, 6: 2, 5: -1}
    assert events["samples"] == [1700.0, 1950.0]
    assert events["codes"] == [(1950.0, 87), (2200.0, 246)]


@pytest.mark.parametrize("name, message", [
    ("sequencer_garbled.log", "not understood"),
    ("sequencer_unfinished.log", "never finished"),
])
def test_parse_log_refuses(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.parse_sequencer_log((CASES / name).read_text())


def test_parse_log_refuses_missing_term():
    text = (CASES / "sequencer_good.log").read_text().replace("term bit=5 value=-1\n", "")
    with pytest.raises(measure.MeasureError, match="no term"):
        measure.parse_sequencer_log(text)


def test_pair_codes_takes_input_at_sampling_instant():
    schedule = [(1000.0, -0.5), (1800.0, 0.25)]
    pairs = measure.pair_codes([1700.0, 1950.0], [(1950.0, 87), (2200.0, 640)], schedule, 2)
    assert pairs == [(-0.5, 87), (0.25, 640)]


def test_pair_codes_refuses_too_few():
    with pytest.raises(measure.MeasureError, match="only 1"):
        measure.pair_codes([1700.0], [(1950.0, 87)], [(0.0, 0.1)], 6)
    with pytest.raises(measure.MeasureError, match="no input"):
        measure.input_at([(100.0, 0.1)], 50.0)


def test_supply_current_sign_and_scale():
    measures = measure.ngspice_measures((CASES / "converter_measures.log").read_text())
    assert measure.mean_current_ua(measures, "idda_avg") == pytest.approx(245.0)
    assert measure.mean_current_ua(measures, "iref_avg") == pytest.approx(61.0)
    with pytest.raises(measure.MeasureError, match="no idda"):
        measure.mean_current_ua({}, "idda_avg")
    with pytest.raises(measure.MeasureError, match="failed"):
        measure.mean_current_ua(measure.ngspice_measures("meas tran idda_avg avg i(vdda) failed!\n"), "idda_avg")


DECK_PARAMETERS = """.param tclk=20.833333n
.param tin1=1.5e-06
.param tin2=2.0e-06
.param tin3=2.5e-06
.param treq=2.2u
.param vd1=-0.83
.param vd2=0.5
.param vd3=0.7
.param inputs=3
"""


def test_deck_parameters_read_spice_suffixes():
    found = spice.deck_parameters(DECK_PARAMETERS)
    assert found["tclk"] == pytest.approx(20.833333e-9)
    assert found["treq"] == pytest.approx(2.2e-6)
    assert found["vd1"] == pytest.approx(-0.83)
    assert converter.schedule(found) == [(pytest.approx(1500.0), -0.83), (pytest.approx(2000.0), 0.5),
                                         (pytest.approx(2500.0), 0.7)]
    with pytest.raises(measure.MeasureError, match="no parameter"):
        converter.schedule({"inputs": 1.0})
    with pytest.raises(measure.MeasureError, match="out of order"):
        converter.schedule(found | {"tin2": 1.4e-6})


def test_requests_count_the_conversions_that_end_before_treq():
    found = spice.deck_parameters(DECK_PARAMETERS)
    # conversion slots end 18 cycles (375 ns) after their inputs: at 1875, 2375 and 2875 ns
    assert converter.requests(found) == 1
    assert converter.requests(found | {"treq": 2.5e-6}) == 2
    assert converter.requests(found | {"treq": 0.0}) == 0
    assert converter.requests(found | {"treq": 3.0e-6}) == 3
    with pytest.raises(measure.MeasureError, match="no parameter"):
        converter.requests({"inputs": 1.0, "tin1": 1e-6, "vd1": 0.1, "tclk": 2e-8})


RESULTS = [(100.0, "O", "power-up", 512), (350.0, "9", "power-up", 500), (600.0, "8", "power-up", 520),
           (850.0, "7", "power-up", 510), (1100.0, "6", "power-up", 512), (1350.0, "5", "power-up", 513)]


def test_background_results_pair_each_slot_with_its_power_up_result():
    results = RESULTS + [(1850.0, "O", "background", 514), (2350.0, "9", "background", 497)]
    assert measure.background_results(results) == {"O": (512, 514), "9": (500, 497)}
    assert measure.background_results(RESULTS) == {}


@pytest.mark.parametrize("results, message", [
    (RESULTS[:5], "power-up results are for slots"),
    (RESULTS[1:] + RESULTS[:1], "power-up results are for slots"),
    (RESULTS + [(1850.0, "O", "background", 514), (2850.0, "O", "background", 511)], "measured twice"),
    (RESULTS[:3] + [(700.0, "O", "background", 514)] + RESULTS[3:], "before the power-up calibration ended"),
])
def test_background_results_refuse(results, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.background_results(results)


def test_sequencer_log_results():
    text = "cal_done cycles=75\n" + "".join(f"term bit={bit} value=0\n" for bit in (9, 8, 7, 6, 5))
    text += "result time_ns=100.000 slot=O kind=power-up value=512\nresult time_ns=1850.000 slot=9 kind=background value=497\n"
    events = measure.parse_sequencer_log(text)
    assert events["results"] == [(100.0, "O", "power-up", 512), (1850.0, "9", "background", 497)]
    with pytest.raises(measure.MeasureError, match="not understood"):
        measure.parse_sequencer_log(text + "result time_ns=1.0 slot=4 kind=background value=1\n")


def test_predicted_terms_of_a_heavy_bit9():
    from slical import netlist
    units = netlist.mim_units((Path(__file__).parent.parent / "spice" / "cdac.spice").read_text())
    assert measure.predicted_terms(units, units) == {9: 0, 8: 0, 7: 0, 6: 0, 5: 0}
    heavy = dict(units, p9=units["p9"] + 1)
    assert measure.predicted_terms(heavy, heavy) == {9: 16, 8: -8, 7: -4, 6: -2, 5: -1}
    # one side alone moves the plates' difference half as far
    assert measure.predicted_terms(heavy, units)[9] == 8


def test_predicted_terms_sign_follows_the_bit():
    units = {f"p{k}": 2 ** k for k in range(10)} | {"pt": 1, "ps": 16}
    # bit 7 two units light: ideal weights of the 1022-unit array are 511, 255.5 and 127.75
    light = dict(units, p7=units["p7"] - 2)
    assert measure.predicted_terms(light, light) == {9: 32, 8: 16, 7: -56, 6: 4, 5: 2}
    shift = dict(units, ps=17)
    assert all(term < 0 for term in measure.predicted_terms(shift, shift).values())


def test_predicted_terms_refuse_a_missing_plate():
    units = {f"p{k}": 2 ** k for k in range(10)} | {"pt": 1}
    with pytest.raises(measure.MeasureError, match="no plate"):
        measure.predicted_terms(units, units)


def test_term_error_picks_the_worst_in_either_order():
    predicted = {9: 16, 8: -8, 7: -4, 6: -2, 5: -1}
    first = predicted | {9: 21, 5: 1}
    last = predicted | {9: 18, 5: -6}
    assert measure.term_error(first, predicted) == 5
    assert measure.term_error(last, predicted) == 5
    assert measure.term_error(predicted, predicted) == 0
    with pytest.raises(measure.MeasureError, match="no term"):
        measure.term_error({9: 0}, predicted)


def test_decisions_and_their_change():
    lsb = 2.0 / 1024
    reference = measure.decisions("decision 1 0.0100\ndecision 2 -0.0020\ndecision 3 0.00001\n")
    assert reference == {1: 0.01, 2: -0.002, 3: 0.00001}
    other = {1: 0.01 + 3 * lsb, 2: 0.002, 3: -0.00001}
    largest, flipped = measure.decision_change(reference, other)
    assert largest == pytest.approx(3.0)
    assert flipped == [2]
    assert measure.decision_change(other, reference)[1] == [2]


@pytest.mark.parametrize("text, message", [
    ("", "no decision"),
    ("decision 1 0.01\ndecision 3 0.02\n", "numbered"),
    ("decision 1 -\n", "not understood"),
])
def test_decisions_refuse_garbled_runs(text, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.decisions(text)


def test_decision_change_refuses_unequal_runs():
    with pytest.raises(measure.MeasureError, match="decisions"):
        measure.decision_change({1: 0.1}, {1: 0.1, 2: 0.2})


def test_mismatch_header_is_recognised():
    assert not converter.has_mismatch(spice.typical_header())
    assert converter.has_mismatch(".lib models/cornerMOSlv.lib mos_tt_mismatch\n")
