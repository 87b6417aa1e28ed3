"""Linearity and spectrum of a list of codes."""

import math

import numpy as np

from slical.measure import MeasureError

CODES = 1024


def code_density(codes):
    """DNL and INL in LSB of each inner code (1 to 1022) from a uniform ramp's codes.

    INL is the sum of the DNL up to each code, less its best straight line.
    """
    histogram = np.bincount(np.asarray(codes, dtype=int), minlength=CODES)
    if len(histogram) != CODES:
        raise MeasureError("a code is out of range")
    inner = histogram[1:-1].astype(float)
    if histogram[0] == 0 or histogram[-1] == 0:
        raise MeasureError("the ramp does not reach both ends of the range")
    if inner.mean() < 16:
        raise MeasureError(f"{inner.mean():.1f} hits a code is too few for the DNL")
    dnl = inner / inner.mean() - 1.0
    inl = np.cumsum(dnl)
    inl -= np.polyval(np.polyfit(np.arange(len(inl)), inl, 1), np.arange(len(inl)))
    return dnl, inl


def ramp(points_per_code, overrange=1.01, full_scale=1.0):
    """A uniform ramp across the differential range, a little past both ends."""
    count = int(round(CODES * points_per_code * overrange))
    return np.linspace(-overrange * full_scale, overrange * full_scale, count)


def coherent_tone(samples, cycles, amplitude):
    """A sine of exactly `cycles` periods in `samples` conversions."""
    if math.gcd(samples, cycles) != 1:
        raise MeasureError("the tone's cycles and the record share a factor, so codes repeat")
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + 0.1)


def sndr_db(codes, cycles):
    """SNDR of a coherent record with the tone in bin `cycles`, DC left out."""
    values = np.asarray(codes, dtype=float)
    if len(values) < 64 or not 0 < cycles < len(values) // 2:
        raise MeasureError("the record is too short or the tone is not in it")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise MeasureError("the record has no noise or distortion at all")
    return 10 * math.log10(signal / rest)
