"""Top-plate couplings of the cdac netlist, in fF and in units, and the terms they predict.

Under signoff the netlist and the corner come from $SIGNOFF_NETLIST and $SIGNOFF_HEADER (cell
cdac); by hand, give the netlist and the unit capacitance is taken at typical.
"""

import argparse
import os
import sys
from pathlib import Path

from slical import measure, netlist, spice

ROOT = spice.ROOT


def figures(text, unit_farads):
    """The couplings to the top plate, each calibrated bit's excess and the predicted terms."""
    units = netlist.mim_units(text)
    couplings = netlist.top_couplings(text)
    weights = netlist.plate_weights(text, unit_farads)
    result = {"unit_ff": unit_farads * 1e15}
    result["top_parasitic_ff"] = sum(value for net, value in couplings.items() if net not in units) * 1e15
    for plate in netlist.PLATES:
        result[f"{plate}_ff"] = couplings.get(plate, 0.0) * 1e15
    excess = measure.bit_slot_errors(weights)
    for bit in measure.TERM_BITS:
        result[f"excess{bit}_units"] = excess[bit]
    result["bit9_stray_units"] = abs(excess[9])
    predicted = measure.predicted_terms(weights, weights)
    for bit in measure.TERM_BITS:
        result[f"predicted{bit}"] = predicted[bit]
    return result


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("netlist", nargs="?", help="a netlist holding cdac (default: $SIGNOFF_NETLIST)")
    arguments.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/strays)")
    options = arguments.parse_args(argv)

    environment = dict(os.environ)
    try:
        if options.netlist:
            text = Path(options.netlist).read_text()
            header = spice.typical_header()
            folder = Path(options.folder or ROOT / "build" / "strays")
        elif "SIGNOFF_NETLIST" in environment:
            text = Path(environment["SIGNOFF_NETLIST"]).read_text()
            header = Path(environment["SIGNOFF_HEADER"]).read_text()
            folder = Path(options.folder or environment["SIGNOFF_DIR"]) / "strays"
        else:
            raise measure.MeasureError("give a netlist, or run under signoff")
        result = figures(text, spice.unit_capacitance(header, folder, environment))
    except (measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"strays: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
