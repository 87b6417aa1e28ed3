import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from slical import model_noise
from slical.measure import MeasureError

ROOT = Path(__file__).parent.parent
SOURCES = [ROOT / "model" / "gaussian_source.sv", ROOT / "tests" / "rtl" / "gaussian_check.sv"]


def figures(text):
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    names = ("draws", "mean", "sigma", "beyond_one_sigma", "repeats", "same_seed_equal", "other_seed_differ")
    missing = [name for name in names if name not in found]
    assert not missing, f"the check printed no {missing}"
    return {name: float(found[name]) for name in names}


def icarus(folder):
    subprocess.run(["iverilog", "-g2012", "-s", "gaussian_check", "-o", str(folder / "check.vvp")] + [str(path) for path in SOURCES],
                   check=True)
    return subprocess.run(["vvp", "-n", str(folder / "check.vvp")], check=True, capture_output=True, text=True).stdout


def verilator(folder):
    subprocess.run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    "--top-module", "gaussian_check", "--Mdir", str(folder / "obj"), "-o", "check"]
                   + [str(path) for path in SOURCES], check=True, capture_output=True)
    return subprocess.run([str(folder / "obj" / "check")], check=True, capture_output=True, text=True).stdout


@pytest.fixture(scope="module")
def draws(tmp_path_factory):
    for tool in ("iverilog", "vvp", "verilator"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    folder = tmp_path_factory.mktemp("gaussian")
    return {"icarus": figures(icarus(folder)), "verilator": figures(verilator(folder))}


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_draws_are_unit_gaussian(draws, simulator):
    found = draws[simulator]
    assert found["draws"] == 50000
    assert abs(found["mean"]) < 0.015
    assert found["sigma"] == pytest.approx(1.0, abs=0.01)
    assert found["beyond_one_sigma"] == pytest.approx(0.3173, abs=0.007)


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_draws_differ_and_follow_their_seed(draws, simulator):
    found = draws[simulator]
    assert found["repeats"] == 0
    assert found["same_seed_equal"] == found["draws"]
    assert found["other_seed_differ"] == found["draws"]


def test_both_simulators_draw_alike(draws):
    assert draws["icarus"] == draws["verilator"]


# Input-referred noise of the model
def side(values, name, sampled, others, parasitic):
    """One side whose sampled plates hold `sampled` farads and whose other plates `others`."""
    plates = {f"p{bit}": sampled * 2 ** bit / 1024 for bit in range(10)} | {"pt": sampled / 1024}
    plates |= {"ps": others / 4, "pqa": others / 4, "pqb": others / 4, "cal": others / 4, "parasitic": parasitic}
    values |= {f"{name}.{plate}": value for plate, value in plates.items()}


def test_input_sigma_known_answer():
    values = {"noise": 0.2e-3}
    side(values, "p", 2.4e-12, 0.1e-12, 0.5e-12)
    side(values, "n", 2.4e-12, 0.1e-12, 0.5e-12)
    kelvin = 300.0
    gain = 2.4 / 3.0
    expected = math.sqrt(0.2e-3 ** 2 + 2 * 1.380649e-23 * kelvin / 3.0e-12) / gain
    assert model_noise.input_sigma(values, kelvin) == pytest.approx(expected, rel=1e-9)
    assert 2.5e-4 < expected < 2.7e-4


def test_input_sigma_sides_in_either_order():
    values = {"noise": 0.1e-3}
    side(values, "p", 2.4e-12, 0.1e-12, 0.5e-12)
    side(values, "n", 2.0e-12, 0.1e-12, 0.9e-12)
    swapped = {"noise": 0.1e-3}
    side(swapped, "p", 2.0e-12, 0.1e-12, 0.9e-12)
    side(swapped, "n", 2.4e-12, 0.1e-12, 0.5e-12)
    assert model_noise.input_sigma(values, 250) == pytest.approx(model_noise.input_sigma(swapped, 250))
    gain = (2.4 / 3.0 + 2.0 / 3.0) / 2
    assert model_noise.input_sigma(values, 250) == pytest.approx(
        math.sqrt(1e-8 + 2 * 1.380649e-23 * 250 / 3.0e-12) / gain)


def test_input_sigma_refuses_missing_values():
    values = {"noise": 0.1e-3}
    side(values, "p", 2.4e-12, 0.1e-12, 0.5e-12)
    with pytest.raises(MeasureError, match="no 'n.p0'"):
        model_noise.input_sigma(values, 300)


def test_transition_of_a_ramp():
    inputs = [0, 1, 2, 3, 4, 5, 6, 7]
    codes = [599, 599, 600, 600, 600, 601, 601, 602]
    assert model_noise.transition(inputs, codes, 600) == (4.5, 1)
    assert model_noise.transition(inputs, codes, 599) == (1.5, 1)


@pytest.mark.parametrize("inputs, codes, message", [
    ([0, 1, 2, 3], [600, 601, 600, 601], "not monotonic"),
    ([0, 1, 2, 3], [600, 600, 600, 600], "does not cross"),
    ([0, 1, 2, 3], [598, 599, 601, 602], "does not cross"),
    ([3, 2, 1, 0], [600, 600, 601, 601], "rising ramp"),
    ([0, 1, 2], [600, 601], "rising ramp"),
])
def test_transition_refuses(inputs, codes, message):
    with pytest.raises(MeasureError, match=message):
        model_noise.transition(inputs, codes, 600)


def test_upper_share():
    assert model_noise.upper_share([600, 601, 601, 600], 600) == 0.5
    assert model_noise.upper_share([601, 601, 601, 600], 600) == 0.75
    assert model_noise.upper_share([600, 600, 600, 601], 600) == 0.25


@pytest.mark.parametrize("codes, message", [([], "no conversions"), ([600, 602], "gave codes \\[602\\]"),
                                            ([599, 601], "gave codes \\[599\\]")])
def test_upper_share_refuses(codes, message):
    with pytest.raises(MeasureError, match=message):
        model_noise.upper_share(codes, 600)
