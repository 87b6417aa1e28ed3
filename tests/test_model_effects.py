"""The model's noise, kT/C and offset each move its codes when scaled up, in the Verilator build."""

import re

import numpy as np
import pytest

from slical import logic_bench, model

INPUT = 0.5 * 2.0 / 1024   # the centre of code 512: half an LSB from either transition
REPEATS = 200


def parameters(offset=0.0, noise=0.0, temperature=27.0):
    converter = logic_bench.array(logic_bench.IDEAL_UNITS, offset)
    text = logic_bench.parameter_text(converter, "effects")
    text = re.sub(r"(?m)^noise .*$", f"noise {noise!r}", text)
    return re.sub(r"(?m)^temperature .*$", f"temperature {temperature!r}", text)


def codes(tmp_path, name, text, noise="conversion"):
    assert model.BINARY.exists(), "build/model/model_bench is missing: run make model"
    return np.array(model.run(tmp_path, text, [INPUT] * REPEATS, noise=noise, name=name)["codes"])


def test_quiet_model_repeats_its_code(tmp_path):
    found = codes(tmp_path, "quiet", parameters(noise=0.05e-3))
    assert set(found.tolist()) == {512}
    found = codes(tmp_path, "off", parameters(noise=3e-3), noise="none")
    assert set(found.tolist()) == {512}


def test_comparator_noise_scatters_the_codes(tmp_path):
    # 3 mV at the comparator is about 2 LSB at the input, so codes spread over several values
    found = codes(tmp_path, "noise", parameters(noise=3e-3))
    assert len(set(found.tolist())) >= 4
    assert 1.0 < found.std() < 4.0


def test_reset_kt_over_c_scatters_the_codes(tmp_path):
    # kT/C of a 3 pF top plate at 3e7 K is about 12 mV a side, several LSB at the input
    found = codes(tmp_path, "ktc", parameters(temperature=3e7))
    assert len(set(found.tolist())) >= 4
    assert found.std() > 2.0


@pytest.mark.parametrize("offset, shift", [(4 * 2.0 / 1024, 4), (-4 * 2.0 / 1024, -4)])
def test_offset_moves_the_code(tmp_path, offset, shift):
    # An offset at the comparator is an offset of the transfer that calibration leaves in place.
    # The array gain (below 1) divides it on the way to the input, so 4 LSB at the top plates
    # moves the code by 4 or 5, with the offset's sign.
    found = codes(tmp_path, f"offset{shift}", parameters(offset=offset), noise="none")
    moved = int(found[0]) - 512
    assert len(set(found.tolist())) == 1
    assert np.sign(moved) == np.sign(shift) and 4 <= abs(moved) <= 5
