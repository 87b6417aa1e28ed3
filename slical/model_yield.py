"""Calibrated, background-averaged and uncalibrated DNL of the converter model at one corner and seed.

The calibration runs with the comparator's noise and the reset's kT/C, as the converter would
calibrate at power-up, and the ramp that reads its DNL is converted without noise, so that the
ramp adds no spread of its own (64 points a code read each code's width to 1/64 LSB). The same
ramp is read after 32 background rounds with bg_req held high, also with noise, after a
calibration without noise, and without any terms. The known answer calibrates without noise too,
so that it reads the shift of E_9 alone. The background rounds run here rather than in a bench
of their own, so that the block simulations of the 40 seeds run once.

Under signoff the run folder is $SIGNOFF_DIR and the block simulations take the corner and seed
from $SIGNOFF_HEADER; run by hand (python3 -m slical.model_yield) it works at typical in
build/model_yield.
"""

import os
import sys

import numpy as np

from slical import linearity, measure, model, netlist

POINTS_PER_CODE = 64
DNL_LIMIT = 0.8
ROUNDS = 32


def code_centres(inputs, codes, wanted):
    """The mean input that gives each wanted code in a ramp."""
    inputs, codes = np.asarray(inputs), np.asarray(codes)
    centres = []
    for code in wanted:
        hits = inputs[codes == code]
        if len(hits) == 0:
            raise measure.MeasureError(f"the ramp never gave code {code}")
        centres.append(float(hits.mean()))
    return centres


def known_answer(folder, values, temperature, seed, centres):
    """Two extra units across bit 9 on each side, calibrated without noise: E_9 and the codes of
    the inputs at the centres of codes 510 and 513 without them."""
    parameters = model.parameter_text(model.with_extra_units(values), temperature, seed)
    result = model.run(folder, parameters, centres, noise="none", name="known_answer")
    return result["terms"][9], result["codes"][1] - result["codes"][0]


def main(argv=None):
    folder = model.run_folder(argv, __doc__.split("\n")[0], "model_yield")
    environment = dict(os.environ)

    try:
        parameters, values = model.block_parameters(environment, folder)
        inputs = linearity.ramp(POINTS_PER_CODE)
        calibrated = model.run(folder, parameters, inputs, noise="calibration", name="calibrated")
        background = model.run(folder, parameters, inputs, noise="calibration", rounds=(ROUNDS, 1), name="background")
        if background["terms"] != calibrated["terms"]:
            raise measure.MeasureError("the same seeds calibrated to other terms before the background rounds")
        quiet = model.run(folder, parameters, inputs, noise="none", name="quiet")
        uncalibrated = model.run(folder, parameters, inputs, uncalibrated=True, noise="none", name="uncalibrated")
        dnl_cal, inl_cal = linearity.code_density(calibrated["codes"])
        dnl_background, inl_background = linearity.code_density(background["codes"])
        dnl_quiet, _ = linearity.code_density(quiet["codes"])
        dnl_uncal, inl_uncal = linearity.code_density(uncalibrated["codes"])
        temperature = float(environment.get("SIGNOFF_TEMP") or 27)
        centres = code_centres(inputs, quiet["codes"], (510, 513))
        term9, code_step = known_answer(folder, values, temperature, model.run_seed(environment), centres)
    except (measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"model_yield: {error}", file=sys.stderr)
        return 1

    np.savetxt(folder / "linearity.csv",
               np.column_stack([np.arange(1, 1023), dnl_cal, inl_cal, dnl_uncal, inl_uncal, dnl_background, inl_background]),
               fmt="%.5f", delimiter=",", header="code,dnl_cal,inl_cal,dnl_uncal,inl_uncal,dnl_background,inl_background")
    worst, worst_uncal = float(np.abs(dnl_cal).max()), float(np.abs(dnl_uncal).max())
    for bit in measure.TERM_BITS:
        print(f"term{bit} = {calibrated['terms'][bit]}")
    print(f"dnl_cal_lsb = {worst:.4f}")
    print(f"dnl_uncal_lsb = {worst_uncal:.4f}")
    print(f"dnl_quiet_lsb = {np.abs(dnl_quiet).max():.4f}")
    print(f"dnl_background_lsb = {np.abs(dnl_background).max():.4f}")
    print(f"inl_background_lsb = {np.abs(inl_background).max():.4f}")
    for bit in measure.TERM_BITS:
        print(f"background_term{bit} = {background['background'][ROUNDS][bit]}")
    print(f"inl_cal_lsb = {np.abs(inl_cal).max():.4f}")
    print(f"inl_uncal_lsb = {np.abs(inl_uncal).max():.4f}")
    print(f"dnl_pass = {int(worst <= DNL_LIMIT)}")
    print(f"cal_costs_dnl = {int(worst > worst_uncal)}")
    print(f"known_answer_shift = {term9 - quiet['terms'][9]}")
    print(f"known_answer_codes = {code_step}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
