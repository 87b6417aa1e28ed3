"""Run the converter deck at one corner and print its figures.

Under signoff the corner's header and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST
and the run folder is $SIGNOFF_DIR. Run by hand (python3 -m slical.converter) it builds a typical
corner itself in build/converter.
"""

import argparse
import os
import shutil
import sys
from pathlib import Path

from slical import measure, model, netlist, spice

ROOT = spice.ROOT
DECK = spice.CONVERTER_DECK


def schedule(parameters):
    """The differential inputs and the times at which the deck applies each, in ns."""
    try:
        count = int(parameters["inputs"])
        entries = [(parameters[f"tin{n}"] * 1e9, parameters[f"vd{n}"]) for n in range(1, count + 1)]
    except KeyError as missing:
        raise measure.MeasureError(f"the deck defines no parameter {missing}") from None
    if any(later <= earlier for (earlier, _), (later, _) in zip(entries, entries[1:])):
        raise measure.MeasureError("the deck applies its inputs out of order")
    return entries


def requests(parameters):
    """How many of the first conversions end with bg_req high: those whose slot ends before treq.

    Conversion n's slot starts six cycles after its input and lasts twelve.
    """
    try:
        cycle = parameters["tclk"] * 1e9
        until = parameters["treq"] * 1e9
    except KeyError as missing:
        raise measure.MeasureError(f"the deck defines no parameter {missing}") from None
    count = 0
    for start, _ in schedule(parameters):
        if start + 18 * cycle < until:
            count += 1
    return count


def figures(folder, log_text, deck_text, predicted, calibrate_only, fit_line=True):
    """The run's figures, and the (input, code) pairs of its conversions."""
    events = measure.parse_sequencer_log((folder / "sequencer.log").read_text())
    result = {"cal_cycles": events["cal_cycles"]}
    result |= {f"term{bit}": events["terms"][bit] for bit in measure.TERM_BITS}
    if predicted is not None:
        result["term_error"] = measure.term_error(events["terms"], predicted)
    if calibrate_only:
        return result, []
    parameters = spice.deck_parameters(deck_text)
    inputs = schedule(parameters)
    pairs = measure.pair_codes(events["samples"], events["codes"], inputs, len(inputs))
    background = measure.background_results(events["results"])
    if len(background) != requests(parameters):
        raise measure.MeasureError(f"the run made {len(background)} background slots, not {requests(parameters)}")
    for slot, (power_up, measured) in background.items():
        name = "offset" if slot == "O" else f"bit{slot}"
        result[f"background_{name}"] = measured
        result[f"power_up_{name}"] = power_up
    if background:
        result["background_error"] = max(abs(measured - power_up) for power_up, measured in background.values())
    measures = measure.ngspice_measures(log_text)
    if fit_line:
        result["dc_error_lsb"] = measure.dc_error([volts for volts, _ in pairs], [code for _, code in pairs])
    result["idda_ua"] = measure.mean_current_ua(measures, "idda_avg")
    result["iref_ua"] = measure.mean_current_ua(measures, "iref_avg")
    return result, pairs


def has_mismatch(header):
    """True when the header loads the kit's mismatch models, whose draws the netlist cannot show."""
    return "_mismatch" in header


def model_agreement(folder, environment, pairs, requested):
    """The model at this corner and seed on the same inputs and requests: its figures and the
    predicted terms.

    The model runs without noise here, because the transistor deck is noiseless in transient.
    """
    parameters, values = model.block_parameters(environment, folder)
    converted = model.run(folder, parameters, [volts for volts, _ in pairs], noise="none", requests=requested)
    result = {"code_diff_lsb": max(abs(ours - theirs) for ours, (_, theirs) in zip(converted["codes"], pairs))}
    result |= {f"model_term{bit}": converted["terms"][bit] for bit in measure.TERM_BITS}
    result |= {f"model_code{number}": code for number, code in enumerate(converted["codes"], 1)}
    return result, model.predicted_terms(values)


SLOTS = ("offset", "bit 9", "bit 8", "bit 7", "bit 6", "bit 5")


class Progress:
    """Reports each sampling instant, the calibration and each code as sequencer.log records them."""

    def __init__(self, log, stream=sys.stderr):
        self.log = Path(log)
        self.stream = stream
        self.done = 0
        self.samples = 0
        self.calibrated = False
        self.power_up = {}

    def describe(self, line):
        """A line of the log in words, or None for one that needs none."""
        fields = dict(field.split("=", 1) for field in line.split()[1:] if "=" in field)
        kind = line.split(" ", 1)[0]
        if kind == "sample":
            self.samples += 1
            if self.calibrated or self.samples > len(SLOTS):
                return None
            return f"calibration slot {SLOTS[self.samples - 1]} sampled at {float(fields['time_ns']):.0f} ns"
        if kind == "cal_done":
            self.calibrated = True
            return f"calibration done after {fields['cycles']} cycles"
        if kind == "term":
            return f"  E_{fields['bit']} = {fields['value']}/32 LSB"
        if kind == "code":
            return f"code {fields['value']} at {float(fields['time_ns']):.0f} ns"
        if kind == "result":
            name = "offset" if fields["slot"] == "O" else f"bit {fields['slot']}"
            if fields["kind"] == "power-up":
                self.power_up[name] = fields["value"]
                return None
            return (f"background slot, {name}: {fields['value']}/32 LSB "
                    f"(power-up {self.power_up.get(name, '?')}/32 LSB) at {float(fields['time_ns']):.0f} ns")
        return line

    def __call__(self):
        if not self.log.exists():
            return
        text = self.log.read_text()
        lines = text.splitlines() if text.endswith("\n") else text.splitlines()[:-1]
        for line in lines[self.done:]:
            message = self.describe(line.strip()) if line.strip() else None
            if message:
                print(message, file=self.stream, flush=True)
        self.done = max(self.done, len(lines))


def missing_inputs(with_model):
    """What a converter run needs and does not find, checked before the long simulation."""
    missing = [f"{tool} is not on the PATH" for tool in ("ngspice", "vvp") if not shutil.which(tool)]
    needed = [(spice.SEQUENCER_IMAGE, "make rtl"), (spice.kit_models() / "models" / "cornerMOSlv.lib", "set PDK_ROOT")]
    if with_model:
        needed.append((model.BINARY, "make model"))
    missing += [f"{path} is missing ({remedy})" for path, remedy in needed if not path.exists()]
    if not list((spice.kit_models() / "osdi").glob("*.osdi")):
        missing.append(f"{spice.kit_models() / 'osdi'} holds no compiled models")
    return missing


def run(folder, header, cells, environment, calibrate_only=False, deck_text=None, fit_line=True,
        unit_farads=None, with_model=False, watch=None):
    """Simulate the converter in folder and return its figures and conversions.

    fit_line=False leaves out dc_error_lsb, for a deck with fewer than three inputs. unit_farads
    saves the unit capacitor run when the caller has already made it. with_model, for a run that
    converts, adds the model's codes and terms at the same corner and seed and takes the predicted
    terms from its block simulations, which see each seed's own capacitances. watch is called
    about once a second while ngspice runs.
    """
    deck_text = deck_text or DECK.read_text()
    predicted = None
    if not has_mismatch(header) and not with_model:
        unit_farads = unit_farads or spice.unit_capacitance(header, folder / "unit", environment)
        weights = netlist.plate_weights(cells, unit_farads)
        predicted = measure.predicted_terms(weights, weights)
    spice.prepare_converter(folder, header, cells, calibrate_only, deck_text, environment)
    log_text, cpu_minutes = spice.run(folder, environment, "converter.sp", watch)
    result, pairs = figures(folder, log_text, deck_text, predicted, calibrate_only, fit_line)
    if with_model:
        requested = requests(spice.deck_parameters(deck_text))
        agreement, predicted = model_agreement(folder / "model", environment, pairs, requested)
        terms = {bit: result[f"term{bit}"] for bit in measure.TERM_BITS}
        result |= agreement | {"term_error": measure.term_error(terms, predicted)}
    result["cpu_minutes"] = cpu_minutes
    return result, pairs


def report(result, pairs):
    for volts, code in pairs:
        print(f"input {volts:+.3f} V gives code {code}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/converter)")
    arguments.add_argument("--spice", default=spice.ROOT / "spice", help="folder of the leaf cells for a run by hand")
    arguments.add_argument("--calibrate-only", action="store_true", help="stop after calibration")
    options = arguments.parse_args(argv)

    environment = dict(os.environ)
    missing = missing_inputs(not options.calibrate_only)
    if missing:
        print("converter: " + "; ".join(missing), file=sys.stderr)
        return 1
    try:
        header, cells, folder = spice.run_inputs(environment, options.folder, "converter", options.spice)
        # A run by hand reports its progress; under signoff only the figures are printed
        watch = None if "SIGNOFF_DIR" in environment else Progress(folder / "sequencer.log")
        if watch:
            print(f"converter: simulating in {folder}, about 12 CPU minutes", file=sys.stderr, flush=True)
        result, pairs = run(folder, header, cells, environment, options.calibrate_only,
                            with_model=not options.calibrate_only, watch=watch)
    except (measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    report(result, pairs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
