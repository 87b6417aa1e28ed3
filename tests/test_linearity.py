import numpy as np
import pytest

from slical import linearity
from slical.measure import MeasureError


def ideal_codes(inputs, lsb=2.0 / 1024):
    return np.clip(np.floor(np.asarray(inputs) / lsb) + 512, 0, 1023).astype(int)


def test_ideal_ramp_has_no_dnl():
    dnl, inl = linearity.code_density(ideal_codes(linearity.ramp(40)))
    assert np.abs(dnl).max() < 0.03
    assert np.abs(inl).max() < 0.03


def test_wide_code_shows_in_dnl_and_inl():
    codes = ideal_codes(linearity.ramp(40))
    codes[codes == 301] = 300          # code 301 missing, code 300 twice as wide
    dnl, inl = linearity.code_density(codes)
    assert dnl[300 - 1] == pytest.approx(1.0, abs=0.05)
    assert dnl[301 - 1] == pytest.approx(-1.0, abs=0.01)
    assert np.argmax(dnl) == 299 and np.argmin(dnl) == 300
    assert inl[299] == pytest.approx(1.0, abs=0.05)


def test_ramp_short_of_an_end_fails():
    codes = ideal_codes(linearity.ramp(40, overrange=0.98))
    with pytest.raises(MeasureError):
        linearity.code_density(codes)


def test_too_few_hits_fail():
    with pytest.raises(MeasureError):
        linearity.code_density(ideal_codes(linearity.ramp(4)))


def test_code_out_of_range_fails():
    codes = list(ideal_codes(linearity.ramp(40))) + [1024]
    with pytest.raises(MeasureError):
        linearity.code_density(codes)


def test_ideal_ten_bits_give_the_textbook_sndr():
    tone = linearity.coherent_tone(4096, 1945, 0.999)
    assert linearity.sndr_db(ideal_codes(tone), 1945) == pytest.approx(61.96, abs=0.4)


def test_half_amplitude_loses_six_db():
    full = linearity.sndr_db(ideal_codes(linearity.coherent_tone(4096, 1945, 0.999)), 1945)
    half = linearity.sndr_db(ideal_codes(linearity.coherent_tone(4096, 1945, 0.4995)), 1945)
    assert full - half == pytest.approx(6.0, abs=0.6)


def test_tone_sharing_a_factor_with_the_record_fails():
    with pytest.raises(MeasureError):
        linearity.coherent_tone(4096, 1944, 0.9)


def test_wrong_bin_fails_or_reads_low():
    codes = ideal_codes(linearity.coherent_tone(4096, 1945, 0.999))
    assert linearity.sndr_db(codes, 1943) < 0
    with pytest.raises(MeasureError):
        linearity.sndr_db(codes, 3000)
