"""Run the converter deck at one corner and print its figures.

Under signoff the corner's header and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST
and the run folder is $SIGNOFF_DIR. Run by hand (python3 -m slical.converter) it builds a typical
corner itself in build/converter.
"""

import argparse
import os
import resource
import re
import subprocess
import sys
from pathlib import Path

from slical import measure, model, netlist

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "converter.sp"
LEAF_CELLS = ("bootstrap", "cdac", "caldac", "comparator")
VVP = ROOT / "build" / "rtl" / "sequencer_cosim.vvp"
NGSPICE_ERRORS = re.compile(r"(?mi)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                            r"unable to open|no such command|^Too (few|many) parameters")


def typical_header():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}
    lines = [f".lib {kit}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [".option seed=1 reltol=1e-4 method=gear", ".temp 27", ".param vdd=1.2", ".param vref=1.0"]
    return "\n".join(lines) + "\n"


def spice_init(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


UNIT_DECK = """unit capacitor
.include header.spice
xunit a 0 cap_cmim w=1.2u l=1.2u
va a 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let farads = abs(imag(i(va))) / (2 * pi * 1e6)
print farads
.endc
.end
"""


def unit_capacitance(header, folder, environment):
    """One unit's capacitance in farads at the header's corner, from a small ngspice run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "unit.sp").write_text(UNIT_DECK)
    if "SPICE_USERINIT_DIR" not in environment:
        spice_init(folder)
    done = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "unit.log").write_text(done.stdout)
    match = re.search(r"(?m)^farads\s*=\s*(\S+)", done.stdout)
    if done.returncode != 0 or not match:
        raise measure.MeasureError(f"the unit capacitor run failed; see {folder / 'unit.log'}")
    return float(match[1])


def deck_parameters(text):
    """The deck's plain numeric .param values."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = {}
    for name, value, suffix in re.findall(r"(?mi)^\.param\s+(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?:\s|$)", text):
        found[name.lower()] = float(value) * scale.get(suffix.lower(), 1.0)
    return found


def schedule(parameters):
    """The six differential inputs and the times at which the deck applies each, in ns."""
    try:
        count = int(parameters["inputs"])
        start, period = parameters["tin0"] * 1e9, parameters["tconv"] * 1e9
        levels = [parameters[f"vd{n}"] for n in range(1, count + 1)]
    except KeyError as missing:
        raise measure.MeasureError(f"the deck defines no parameter {missing}") from None
    return [(start + n * period, level) for n, level in enumerate(levels)]


def prepare(folder, header, cells, top_level, calibrate_only, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header + f"\n.param calibrate_only={int(calibrate_only)}\n")
    (folder / "cells.spice").write_text(cells + "\n" + top_level)
    (folder / "converter.sp").write_text(deck_text)
    if not VVP.exists():
        raise measure.MeasureError(f"{VVP.relative_to(ROOT)} is missing: run make rtl first")
    link = folder / "sequencer_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    (folder / "sequencer.log").unlink(missing_ok=True)


def simulate(folder, environment):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "converter.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "converter.sp"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / "converter.log").read_text()
    bad = NGSPICE_ERRORS.search(text)
    if done.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise measure.MeasureError(f"ngspice failed ({reason}); see {folder / 'converter.log'}")
    if "Transient op" in text:
        raise measure.MeasureError("the operating point converged only through ngspice's transient fallback")
    cpu_minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    return text, cpu_minutes


def figures(folder, log_text, deck_text, predicted, calibrate_only, fit_line=True):
    """The run's figures, and the (input, code) pairs of its conversions."""
    events = measure.parse_sequencer_log((folder / "sequencer.log").read_text())
    result = {"cal_cycles": events["cal_cycles"]}
    result |= {f"term{bit}": events["terms"][bit] for bit in measure.TERM_BITS}
    if predicted is not None:
        result["term_error"] = measure.term_error(events["terms"], predicted)
    if calibrate_only:
        return result, []
    inputs = schedule(deck_parameters(deck_text))
    pairs = measure.pair_codes(events["samples"], events["codes"], inputs, len(inputs))
    measures = measure.ngspice_measures(log_text)
    if fit_line:
        result["dc_error_lsb"] = measure.dc_error([volts for volts, _ in pairs], [code for _, code in pairs])
    result["idda_ua"] = measure.mean_current_ua(measures, "idda_avg")
    result["iref_ua"] = measure.mean_current_ua(measures, "iref_avg")
    return result, pairs


def has_mismatch(header):
    """True when the header loads the kit's mismatch models, whose draws the netlist cannot show."""
    return "_mismatch" in header


def model_agreement(folder, environment, pairs):
    """The model at this corner and seed on the same inputs: its figures and the predicted terms.

    The model runs without noise here, because the transistor deck is noiseless in transient.
    """
    parameters, values = model.block_parameters(environment, folder)
    converted = model.run(folder, parameters, [volts for volts, _ in pairs], noiseless=True)
    result = {"code_diff_lsb": max(abs(ours - theirs) for ours, (_, theirs) in zip(converted["codes"], pairs))}
    result |= {f"model_term{bit}": converted["terms"][bit] for bit in measure.TERM_BITS}
    result |= {f"model_code{number}": code for number, code in enumerate(converted["codes"], 1)}
    return result, model.predicted_terms(values)


def run(folder, header, cells, environment, calibrate_only=False, deck_text=None, fit_line=True,
        unit_farads=None, with_model=False):
    """Simulate the converter in folder and return its figures and conversions.

    fit_line=False leaves out dc_error_lsb, for a deck with fewer than three inputs. unit_farads
    saves the unit capacitor run when the caller has already made it. with_model, for a run that
    converts, adds the model's codes and terms at the same corner and seed and takes the predicted
    terms from its block simulations, which see each seed's own capacitances.
    """
    deck_text = deck_text or DECK.read_text()
    predicted = None
    if not has_mismatch(header) and not with_model:
        unit_farads = unit_farads or unit_capacitance(header, folder / "unit", environment)
        weights = netlist.plate_weights(cells, unit_farads)
        predicted = measure.predicted_terms(weights, weights)
    prepare(folder, header, cells, (ROOT / "spice" / "slical.spice").read_text(), calibrate_only, deck_text)
    if "SPICE_USERINIT_DIR" not in environment:
        spice_init(folder)
    log_text, cpu_minutes = simulate(folder, environment)
    result, pairs = figures(folder, log_text, deck_text, predicted, calibrate_only, fit_line)
    if with_model:
        agreement, predicted = model_agreement(folder / "model", environment, pairs)
        terms = {bit: result[f"term{bit}"] for bit in measure.TERM_BITS}
        result |= agreement | {"term_error": measure.term_error(terms, predicted)}
    result["cpu_minutes"] = cpu_minutes
    return result, pairs


def report(result, pairs):
    for volts, code in pairs:
        print(f"input {volts:+.3f} V gives code {code}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def schematic_cells(spice_folder):
    return "\n".join((Path(spice_folder) / f"{cell}.spice").read_text() for cell in LEAF_CELLS)


def run_inputs(environment, folder, name, spice=ROOT / "spice"):
    """Header, cells and run folder: from signoff's environment, else typical on the schematics."""
    if "SIGNOFF_HEADER" in environment:
        header = Path(environment["SIGNOFF_HEADER"]).read_text()
        cells = Path(environment["SIGNOFF_NETLIST"]).read_text()
        return header, cells, Path(folder or environment["SIGNOFF_DIR"]) / name
    return typical_header(), schematic_cells(spice), Path(folder or ROOT / "build" / name)


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/converter)")
    arguments.add_argument("--spice", default=ROOT / "spice", help="folder of the leaf cells for a run by hand")
    arguments.add_argument("--calibrate-only", action="store_true", help="stop after calibration")
    options = arguments.parse_args(argv)

    environment = dict(os.environ)
    try:
        header, cells, folder = run_inputs(environment, options.folder, "converter", options.spice)
        result, pairs = run(folder, header, cells, environment, options.calibrate_only,
                            with_model=not options.calibrate_only)
    except (measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    report(result, pairs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
