"""Noise of the converter model at one code transition, with the stored terms held fixed.

A calibration without noise finds the input at which code 600 turns to 601. With the same
calibration (the noise is off until it ends), the model then converts that input and one noise
sigma above it, each 300 times, with the comparator's noise and the reset's kT/C on, and prints
the share of the upper code for each: 0.5 and 0.84 for Gaussian noise of the predicted size.

Under signoff the run folder is $SIGNOFF_DIR; run by hand (python3 -m slical.model_noise) it
works at typical in build/model_noise.
"""

import math
import os
import sys

import numpy as np

from slical import measure, model, netlist

BOLTZMANN = 1.380649e-23
LSB = 2.0 / 1024
CODE = 600
REPEATS = 300
SAMPLED = tuple(f"p{bit}" for bit in range(10)) + ("pt",)
UNSAMPLED = ("ps", "pqa", "pqb", "cal", "parasitic")


def side_totals(values, side):
    """(sampled plates, everything on the top plate) of one side, in farads."""
    try:
        sampled = sum(values[f"{side}.{plate}"] for plate in SAMPLED)
        total = sampled + sum(values[f"{side}.{plate}"] for plate in UNSAMPLED)
    except KeyError as missing:
        raise measure.MeasureError(f"the block values have no {missing}") from None
    if not 0 < sampled < total:
        raise measure.MeasureError(f"the {side} side's capacitances are not an array")
    return sampled, total


def input_sigma(values, kelvin):
    """The comparator's noise and both top plates' kT/C together, referred to the differential input.

    The top-plate difference moves by G = (W_p/T_p + W_n/T_n)/2 of the differential input, with W
    the sampled plates and T all capacitance on a top plate.
    """
    gain, variance = 0.0, values["noise"] ** 2
    for side in "pn":
        sampled, total = side_totals(values, side)
        gain += sampled / total / 2
        variance += BOLTZMANN * kelvin / total
    return math.sqrt(variance) / gain


def transition(inputs, codes, code):
    """The midpoint between the last input that gives `code` and the first above it that gives more.

    The ramp must rise, reach both codes and be monotonic around the step.
    """
    inputs, codes = np.asarray(inputs, dtype=float), np.asarray(codes)
    if len(inputs) != len(codes) or len(inputs) < 2 or np.any(np.diff(inputs) <= 0):
        raise measure.MeasureError("the transition needs a rising ramp with one code per input")
    below = np.flatnonzero(codes <= code)
    above = np.flatnonzero(codes > code)
    if not len(below) or not len(above) or code not in codes:
        raise measure.MeasureError(f"the ramp does not cross from code {code} to a higher one")
    if below[-1] + 1 != above[0]:
        raise measure.MeasureError(f"the codes are not monotonic around code {code}")
    return (inputs[below[-1]] + inputs[above[0]]) / 2, inputs[above[0]] - inputs[below[-1]]


def upper_share(codes, code):
    """Share of the conversions above `code`; each must give code or code + 1."""
    codes = np.asarray(codes)
    if len(codes) == 0:
        raise measure.MeasureError("no conversions to count")
    stray = sorted(set(codes.tolist()) - {code, code + 1})
    if stray:
        raise measure.MeasureError(f"conversions at the step of code {code} gave codes {stray}")
    return float(np.mean(codes == code + 1))


def find_transition(folder, parameters, code):
    """The step from code to code + 1 of the calibration without noise, to 1e-4 LSB, and its terms."""
    centre = (code + 1 - 512) * LSB
    low, high, terms = centre - 3 * LSB, centre + 3 * LSB, None
    for number, points in enumerate((601, 201), 1):
        inputs = np.linspace(low, high, points)
        result = model.run(folder, parameters, inputs, noise="none", name=f"ramp{number}")
        if terms is not None and result["terms"] != terms:
            raise measure.MeasureError("two calibrations without noise stored different terms")
        terms = result["terms"]
        middle, width = transition(inputs, result["codes"], code)
        low, high = middle - width, middle + width
    return middle, width, terms


def main(argv=None):
    folder = model.run_folder(argv, __doc__.split("\n")[0], "model_noise")
    environment = dict(os.environ)

    try:
        parameters, values = model.block_parameters(environment, folder)
        kelvin = float(environment.get("SIGNOFF_TEMP") or 27) + 273.15
        sigma = input_sigma(values, kelvin)
        step, resolution, terms = find_transition(folder, parameters, CODE)
        inputs = [step] * REPEATS + [step + sigma] * REPEATS
        noisy = model.run(folder, parameters, inputs, noise="conversion", name="repeats")
        if noisy["terms"] != terms:
            raise measure.MeasureError("the calibration before the noisy conversions stored other terms")
        at_step = upper_share(noisy["codes"][:REPEATS], CODE)
        one_sigma = upper_share(noisy["codes"][REPEATS:], CODE)
    except (measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"model_noise: {error}", file=sys.stderr)
        return 1

    print(f"step_input_mv = {step * 1e3:.5f}")
    print(f"step_resolution_lsb = {resolution / LSB:.2e}")
    print(f"noise_sigma_lsb = {sigma / LSB:.4f}")
    print(f"comparator_noise_mv = {values['noise'] * 1e3:.4f}")
    print(f"share_at_step = {at_step:.4f}")
    print(f"share_one_sigma = {one_sigma:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
