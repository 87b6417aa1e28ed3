"""Decision voltages of the converter deck with its fast settings against the slow ones.

The deck runs with xtrtol=7 and a 1 ns step. This runs it at typical twice, once so and once
with the XSPICE trtol of 1 and a 0.1 ns step, and compares the top-plate difference at every
falling clock edge.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from slical import converter, measure, netlist, spice

ROOT = spice.ROOT
FAST = (".param tstep=1n\n", ".options xtrtol=7\n")
SLOW = (".param tstep=0.1n\n", "* trtol left at 1 as XSPICE sets it\n")


def slow_deck(text):
    for fast, slow in zip(FAST, SLOW):
        if text.count(fast) != 1:
            raise measure.MeasureError(f"the deck has no single line {fast.strip()!r}")
        text = text.replace(fast, slow)
    return text


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("--folder", default=ROOT / "build" / "step_check")
    arguments.add_argument("--spice", default=ROOT / "spice", help="folder of the leaf cells")
    options = arguments.parse_args(argv)
    folder = Path(options.folder)
    header = spice.typical_header()
    cells = spice.schematic_cells(options.spice)
    deck = converter.DECK.read_text()

    def one(name, text):
        result, pairs = converter.run(folder / name, header, cells, dict(os.environ), deck_text=text)
        return result, pairs, measure.decisions((folder / name / "converter.log").read_text())

    try:
        with ThreadPoolExecutor(2) as pool:
            fast, slow = pool.map(lambda job: one(*job), [("fast", deck), ("slow", slow_deck(deck))])
        # The latch fires on every falling edge, also in reset and while rst holds the plates
        period = spice.deck_parameters(deck)["tclk"] * 1e9
        samples = measure.parse_sequencer_log((folder / "fast" / "sequencer.log").read_text())["samples"]
        unused = {edge for edge in fast[2]
                  if (edge - 0.5) * period <= samples[0] + 2
                  or any(0 <= sample - (edge - 0.5) * period <= period + 2 for sample in samples)}
        decide = [{edge: volts for edge, volts in run[2].items() if edge not in unused} for run in (slow, fast)]
        held = [{edge: volts for edge, volts in run[2].items() if edge in unused} for run in (slow, fast)]
        largest, flipped = measure.decision_change(*decide)
        largest_held, _ = measure.decision_change(*held)
    except (measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"step check: {error}", file=sys.stderr)
        return 1

    for name, (result, pairs, _) in (("fast", fast), ("slow", slow)):
        codes = " ".join(str(code) for _, code in pairs)
        terms = " ".join(str(result[f"term{bit}"]) for bit in measure.TERM_BITS)
        print(f"{name}: codes {codes}, terms {terms}, {result['cpu_minutes']:.1f} CPU minutes")
    print(f"decision_change_lsb = {largest:.4g} over {len(decide[0])} deciding edges")
    print(f"decisions_flipped = {len(flipped)}" + (f" (edges {flipped})" if flipped else ""))
    print(f"unused_change_lsb = {largest_held:.4g} over {len(held[0])} edges that fire in reset or while rst is high")
    same = fast[1] == slow[1] and all(fast[0][f"term{bit}"] == slow[0][f"term{bit}"] for bit in measure.TERM_BITS)
    print("codes and terms " + ("equal" if same else "differ"))
    return 0 if same and not flipped else 1


if __name__ == "__main__":
    sys.exit(main())
