import pytest

from slical import model, model_yield
from slical.measure import MeasureError

LOG = """cal_done cycles=75
term bit=9 value=-3
term bit=8 value=2
term bit=7 value=1
term bit=6 value=0
term bit=5 value=0
code value=86
code value=962
done codes=2
"""


def test_log_with_background_rounds():
    text = LOG.replace("code value=86", "background rounds=16 e9=42 e8=-5 e7=-35 e6=-1 e5=-1\nbackground rounds=32 e9=46 e8=-7 e7=-35 e6=-2 e5=-1\ncode value=86")
    result = model.parse_log(text, 2)
    assert result["background"] == {16: {9: 42, 8: -5, 7: -35, 6: -1, 5: -1}, 32: {9: 46, 8: -7, 7: -35, 6: -2, 5: -1}}
    with pytest.raises(MeasureError, match="not understood"):
        model.parse_log(text.replace("e6=-2 e5=-1", "e6=-2"), 2)


def test_log_with_known_values():
    result = model.parse_log(LOG, 2)
    assert result["cal_cycles"] == 75
    assert result["terms"] == {9: -3, 8: 2, 7: 1, 6: 0, 5: 0}
    assert result["codes"] == [86, 962]


@pytest.mark.parametrize("text, expected, message", [
    (LOG.replace("done codes=2\n", ""), 2, "converted 2 of 2"),
    (LOG, 3, "converted 2 of 3"),
    (LOG.replace("term bit=7 value=1\n", ""), 2, "no calibration result"),
    (LOG.replace("code value=962", "code value=1024"), 2, "out of range"),
    (LOG.replace("code value=86", "code value=8x6"), 2, "not understood"),
    ("", 0, "no calibration result"),
])
def test_log_broken(text, expected, message):
    with pytest.raises(MeasureError, match=message):
        model.parse_log(text, expected)


def ideal_values(unit=2.0e-15):
    values = {"unit": unit}
    for side in "pn":
        values |= {f"{side}.p{bit}": unit * 2 ** bit for bit in range(10)}
        values |= {f"{side}.pt": unit, f"{side}.ps": 16 * unit, f"{side}.pqa": unit, f"{side}.pqb": unit}
    return values


def test_ideal_array_predicts_no_terms():
    assert all(term == 0 for term in model.predicted_terms(ideal_values()).values())


def test_bit9_heavier_on_both_sides_predicts_plus_16():
    values = ideal_values()
    values["p.p9"] += values["unit"]
    values["n.p9"] += values["unit"]
    terms = model.predicted_terms(values)
    assert terms[9] == pytest.approx(16)
    values["p.p9"] -= 2 * values["unit"]
    values["n.p9"] -= 2 * values["unit"]
    assert model.predicted_terms(values)[9] == pytest.approx(-16)


def test_extra_units_carry_the_mean_wiring():
    values = ideal_values()
    for side in "pn":
        for bit in range(10):
            values[f"{side}.p{bit}"] *= 1.1
        values[f"{side}.pt"] *= 1.1
    extra = model.with_extra_units(values)
    assert extra["p.p9"] - values["p.p9"] == pytest.approx(2 * 1.1 * values["unit"])
    assert extra["n.p8"] == values["n.p8"]
    assert values["p.p9"] == pytest.approx(512 * 1.1 * 2.0e-15)


def test_parameter_text_names_seeds_and_temperature():
    text = model.parameter_text({"vrefp": 1.0}, 85, 3)
    lines = text.splitlines()
    assert "vrefp 1" in lines and "temperature 85" in lines
    assert "p.seed 3101" in lines and "n.seed 3202" in lines and "comparator.seed 3303" in lines


def test_code_centres():
    inputs = [0.0, 0.1, 0.2, 0.3, 0.4]
    codes = [510, 510, 511, 513, 513]
    assert model_yield.code_centres(inputs, codes, (510, 513)) == pytest.approx([0.05, 0.35])
    with pytest.raises(MeasureError, match="never gave code 512"):
        model_yield.code_centres(inputs, codes, (512,))


def test_run_seed():
    assert model.run_seed({}) == 0
    assert model.run_seed({"SIGNOFF_SEED": "7"}) == 7
    with pytest.raises(MeasureError):
        model.run_seed({"SIGNOFF_SEED": "seven"})
