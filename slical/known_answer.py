"""Known-answer converter run: two extra units across bit 9's plate on each side.

Calibration must store E_9 = +32 above the term that the array's own capacitances predict, so the
coarse units carry q = +1, and the inputs at the centres of codes 510 and 513 must convert exactly
three codes apart. Under signoff the corner and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import argparse
import os
import re
import sys

from slical import converter, measure, netlist, spice

EXTRA_UNITS = 2
CODES = (510, 513)

# Two conversions instead of six and no background request: the run ends six slots early
SETTINGS = {
    "inputs": "2",
    "vd1": f"{(CODES[0] + 0.5) / 512 - 1:.6f}",
    "vd2": f"{(CODES[1] + 0.5) / 512 - 1:.6f}",
    "tin2": "1.75e-06",
    "treq": "0",
    "tall": "2.15e-06",
    "tfirst": "1.625e-06",
    "tlast": "2.125e-06",
}


def unit_wiring(cells):
    """Mean wiring capacitance of one array unit to the top plate, in farads (zero on the schematic)."""
    units = netlist.mim_units(cells)
    couplings = netlist.top_couplings(cells)
    return sum(couplings.get(net, 0.0) for net in units) / sum(units.values())


def with_extra_units(cells, count=EXTRA_UNITS, wiring=0.0):
    """The cells with count unit capacitors added between top and p9 inside cdac.

    On an extracted array each extra unit also gets the mean wiring of the drawn units, so that it
    weighs exactly as much as one of them.
    """
    lines = cells.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"(?i)\.subckt\s+cdac\s", line):
            break
    else:
        raise netlist.NetlistError("the netlist has no subcircuit cdac")
    end = index + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    extra = [f"xknown{n} top p9 cap_cmim w=1.2u l=1.2u" for n in range(1, count + 1)]
    if wiring > 0:
        extra += [f"cknown{n} top p9 {wiring:.6e}" for n in range(1, count + 1)]
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


def known_deck(text):
    """The converter deck with the two code-centre inputs and a shorter run."""
    for name, value in SETTINGS.items():
        text, found = re.subn(rf"(?mi)^\.param {name}=\S+$", f".param {name}={value}", text)
        if found != 1:
            raise measure.MeasureError(f"the converter deck has no single .param {name}")
    return text


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/known_answer)")
    options = arguments.parse_args(argv)

    environment = dict(os.environ)
    try:
        header, cells, folder = spice.run_inputs(environment, options.folder, "known_answer")
        unit_farads = spice.unit_capacitance(header, folder / "unit", environment)
        own = netlist.plate_weights(cells, unit_farads)
        baseline = measure.predicted_terms(own, own)[9]
        result, pairs = converter.run(folder, header, with_extra_units(cells, wiring=unit_wiring(cells)), environment,
                                      deck_text=known_deck(converter.DECK.read_text()), fit_line=False,
                                      unit_farads=unit_farads)
        if len(pairs) != len(CODES):
            raise measure.MeasureError(f"the run converted {len(pairs)} inputs, not {len(CODES)}")
    except (measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"known answer: {error}", file=sys.stderr)
        return 1

    converter.report(result, pairs)
    print(f"term9_shift = {result['term9'] - baseline:g}")
    print(f"code_step = {pairs[1][1] - pairs[0][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
