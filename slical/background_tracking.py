"""Background recalibration following a step in temperature and in bit 9's weight (model).

Block simulations at -40 C and 85 C at the run's process, supply and seed give two parameter
sets. The model calibrates on the cold set without noise, then steps to the hot set with one
extra unit across bit 9 on each side, and holds bg_req high. E_9 must follow the unit's +16/32 LSB
as a first-order average of about 16 rounds: 16 (1 - (15/16)^n), 10 after 16 rounds and 14 after
32. A calibration of the hot set alone, without the unit, shows how far temperature by itself
moves E_9.

Under signoff the run folder is $SIGNOFF_DIR; run by hand (python3 -m slical.background_tracking)
it works at typical in build/background_tracking.
"""

import os
import re
import sys
from pathlib import Path

from slical import blocks, measure, model, netlist, spice

COLD, HOT = -40.0, 85.0
ROUNDS = 16


def at_temperature(header, celsius):
    """The header with its one .temp line set to celsius."""
    changed, count = re.subn(r"(?mi)^\.temp\s+\S+\s*$", f".temp {celsius:g}", header)
    if count != 1:
        raise measure.MeasureError(f"the header has {count} .temp lines, not one")
    return changed


def block_values(environment, folder, celsius):
    """The model's block values with the run's header moved to celsius."""
    header, _, _ = spice.run_inputs(environment, folder, "")
    return blocks.measure(environment, Path(folder) / f"blocks_{celsius:g}", at_temperature(header, celsius))


def main(argv=None):
    folder = model.run_folder(argv, __doc__.split("\n")[0], "background_tracking")
    environment = dict(os.environ)

    try:
        seed = model.run_seed(environment)
        cold = block_values(environment, folder, COLD)
        hot = block_values(environment, folder, HOT)
        cold_text = model.parameter_text(cold, COLD, seed)
        stepped = model.parameter_text(model.with_extra_units(hot, count=1), HOT, seed)
        tracked = model.run(folder, cold_text, [], noise="none", rounds=(ROUNDS, 2), replacement=stepped, name="tracked")
        hot_alone = model.run(folder, model.parameter_text(hot, HOT, seed), [], noise="none", name="hot")
    except (measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"background_tracking: {error}", file=sys.stderr)
        return 1

    start = tracked["terms"][9]
    for bit in measure.TERM_BITS:
        print(f"cold_term{bit} = {tracked['terms'][bit]}")
    print(f"temperature_move = {hot_alone['terms'][9] - start}")
    print(f"term9_move_16 = {tracked['background'][ROUNDS][9] - start}")
    print(f"term9_move_32 = {tracked['background'][2 * ROUNDS][9] - start}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
