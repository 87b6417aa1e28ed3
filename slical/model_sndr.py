"""SNDR of the converter model for a coherent tone near 1.9 MHz at 4 MS/s, and its stored terms.

The tone is converted after a calibration, both with the comparator's noise and the reset's kT/C.
The terms of a calibration without noise are compared with the terms that the block simulations'
capacitances predict, as the converter bench does for the transistors. Three more calibrations
without noise give the known answers at the corner: two extra units across bit 9 on each side
move E_9 by 32, one extra unit across bit 5 on each side moves E_5 by 31 (the unit also lowers
each of the four upper terms, by 16, 8, 4 and 2, and the recursion takes their sum back at half
weight), and one extra unit across bit 9 on the P side only moves E_9 by 8. The first two are
whole coarse steps of the search, so only the last needs the cal DAC's codes to come out right.

Under signoff the run folder is $SIGNOFF_DIR; run by hand (python3 -m slical.model_sndr) it works
at typical in build/model_sndr.
"""

import os
import sys

import numpy as np

from slical import linearity, measure, model, netlist

SAMPLES = 4096
CYCLES = 1945            # 1.8994 MHz at 4 MS/s, odd so that every code phase is distinct
AMPLITUDE = 0.944        # -0.5 dBFS of the 1 V differential peak


def main(argv=None):
    folder = model.run_folder(argv, __doc__.split("\n")[0], "model_sndr")
    environment = dict(os.environ)

    try:
        parameters, values = model.block_parameters(environment, folder)
        calibration = model.run(folder, parameters, [], noise="none", name="calibration")
        term_error = measure.term_error(calibration["terms"], model.predicted_terms(values))
        temperature = float(environment.get("SIGNOFF_TEMP") or 27)
        seed = model.run_seed(environment)
        extra = model.parameter_text(model.with_extra_units(values), temperature, seed)
        known = model.run(folder, extra, [], noise="none", name="known_answer")
        extra = model.parameter_text(model.with_extra_units(values, count=1, plate="p5"), temperature, seed)
        known_bit5 = model.run(folder, extra, [], noise="none", name="known_answer_bit5")
        extra = model.parameter_text(model.with_extra_units(values, count=1, sides="p"), temperature, seed)
        known_fine = model.run(folder, extra, [], noise="none", name="known_answer_fine")
        tone = linearity.coherent_tone(SAMPLES, CYCLES, AMPLITUDE)
        result = model.run(folder, parameters, tone, name="tone")
        sndr = linearity.sndr_db(result["codes"], CYCLES)
    except (measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1

    np.savetxt(folder / "codes.csv", result["codes"], fmt="%d", header="code")
    for bit in measure.TERM_BITS:
        print(f"term{bit} = {calibration['terms'][bit]}")
    print(f"term_error = {term_error:.4f}")
    print(f"known_answer_shift = {known['terms'][9] - calibration['terms'][9]}")
    print(f"known_answer_bit5_shift = {known_bit5['terms'][5] - calibration['terms'][5]}")
    print(f"known_answer_fine_shift = {known_fine['terms'][9] - calibration['terms'][9]}")
    print(f"tone_mhz = {CYCLES / SAMPLES * 4.0:.4f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"enob = {(sndr - 1.76) / 6.02:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
