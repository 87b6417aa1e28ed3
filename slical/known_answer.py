"""Known-answer calibration: one extra unit across bit 9's plate on each side must read E_9 = +16.

The patch is applied to a copy of spice/ in the run folder, the converter calibrates at typical,
and the stored E_9 is compared with the term that the unpatched array's own capacitances predict.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from slical import converter, measure, netlist

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "known_answer_bit9.patch"
EXPECTED = 16
TOLERANCE = 2


def patched_copy(folder):
    copy = folder / "project"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT / "spice", copy / "spice")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise measure.MeasureError(f"the known-answer patch does not apply:\n{done.stdout}")
    return copy / "spice"


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("--folder", default=ROOT / "build" / "known_answer")
    options = arguments.parse_args(argv)
    folder = Path(options.folder)

    try:
        spice = patched_copy(folder)
        own = netlist.mim_units((ROOT / "spice" / "cdac.spice").read_text())
        baseline = measure.predicted_terms(own, own)[9]
        result, _ = converter.run(folder / "run", converter.typical_header(), converter.schematic_cells(spice),
                                  dict(os.environ), calibrate_only=True)
    except (measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"known answer: {error}", file=sys.stderr)
        return 1

    converter.report(result, [])
    shift = result["term9"] - baseline
    met = abs(shift - EXPECTED) <= TOLERANCE
    print(f"term9_shift = {shift:g}")
    print(f"known answer: E_9 reads {shift:+g} above the array's own {baseline:g}, "
          f"{'within' if met else 'outside'} {EXPECTED:+d} +/- {TOLERANCE}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
