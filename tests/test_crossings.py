import pytest

from slical import crossings

OUTPUT = """cdac_settle ff_hot_low: p0=-0.011535, n0=0.85477, settle_lsb=0.026477
row dac_settling, met on the schematic: 0.026477 LSB (at most 0.25) at ff_hot_low
"""


def test_figures_of_the_right_bench_and_corner():
    values = crossings.figures(OUTPUT, "cdac_settle", "ff_hot_low")
    assert values == {"p0": -0.011535, "n0": 0.85477, "settle_lsb": 0.026477}


@pytest.mark.parametrize("bench, corner", [("cdac_settle", "ff_cold_high"), ("reset_residue", "ff_hot_low")])
def test_figures_of_another_run_are_missing(bench, corner):
    with pytest.raises(crossings.CrossingError, match="no figures"):
        crossings.figures(OUTPUT, bench, corner)


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.figures(OUTPUT.replace("0.026477,", "nan?,").replace("settle_lsb=0.026477", "settle_lsb=x"),
                          "cdac_settle", "ff_hot_low")


def test_judge_holds_each_limit_on_its_side():
    limits = {"bench.high": [("upper", None, 1.0)], "bench.low": [("lower", 2.0, None)]}
    verdicts = crossings.judge("bench", {"high": 1.5, "low": 2.5, "other": 9.0}, limits)
    assert verdicts == [("high", 1.5, "upper", "miss"), ("low", 2.5, "lower", "met")]
    verdicts = crossings.judge("bench", {"high": 0.5, "low": 1.5}, limits)
    assert verdicts == [("high", 0.5, "upper", "met"), ("low", 1.5, "lower", "miss")]


def test_rows_at_named_corners_or_over_seeds_are_left_out(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text("""
[[spec]]
name = "everywhere"
figure = "a.x"
max = 1
[[spec]]
name = "typical"
figure = "a.y"
max = 1
corners = ["tt"]
[[spec]]
name = "seeds"
figure = "a.z"
max = 1
samples = 10
""")
    assert crossings.row_limits([config]) == {"a.x": [("everywhere", None, 1)]}
