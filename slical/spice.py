"""ngspice runs shared by every bench: the corner's header, the spice init, a run and its checks."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

from slical.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ("bootstrap", "cdac", "caldac", "comparator")
TOP_LEVEL = ROOT / "spice" / "slical.spice"
CONVERTER_DECK = ROOT / "benches" / "converter.sp"
SEQUENCER_IMAGE = ROOT / "build" / "rtl" / "sequencer_cosim.vvp"
NGSPICE_ERRORS = re.compile(r"(?mi)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                            r"unable to open|no such command|^Too (few|many) parameters")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def typical_header():
    """Models, options, temperature and supplies of the typical corner, for runs by hand."""
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}
    lines = [f".lib {kit_models()}/models/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [".option seed=1 reltol=1e-4 method=gear", ".temp 27", ".param vdd=1.2", ".param vref=1.0"]
    return "\n".join(lines) + "\n"


def spice_init(folder):
    """One thread and the kit's compiled models, as signoff sets them."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {path}" for path in sorted((kit_models() / "osdi").glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def schematic_cells(spice_folder=ROOT / "spice"):
    return "\n".join((Path(spice_folder) / f"{cell}.spice").read_text() for cell in LEAF_CELLS)


def run_inputs(environment, folder, name, spice_folder=ROOT / "spice"):
    """Header, cells and run folder: from signoff's environment, else typical on the schematics."""
    if "SIGNOFF_HEADER" in environment:
        header = Path(environment["SIGNOFF_HEADER"]).read_text()
        cells = Path(environment["SIGNOFF_NETLIST"]).read_text()
        return header, cells, Path(folder or environment["SIGNOFF_DIR"]) / name
    return typical_header(), schematic_cells(spice_folder), Path(folder or ROOT / "build" / name)


def deck_parameters(text):
    """The deck's plain numeric .param values, SPICE suffixes read."""
    found = {}
    for name, value, suffix in re.findall(r"(?mi)^\.param\s+(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?:\s|$)", text):
        found[name.lower()] = float(value) * SCALE.get(suffix.lower(), 1.0)
    return found


def printed(text, names):
    """name -> value of the 'name = value' lines that ngspice printed, for each of names."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s+=\s+(.*?)\s*", line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"the run printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise MeasureError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        values[name] = value
    return values


def write_deck(folder, deck, header, cells, environment, name="deck.sp"):
    """The deck beside header.spice and cells.spice, and the spice init unless the caller has one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    (folder / name).write_text(deck)
    if "SPICE_USERINIT_DIR" not in environment:
        spice_init(folder)


def run(folder, environment, name="deck.sp", watch=None):
    """Run ngspice on folder/name and return its log and CPU minutes.

    A run fails on any ngspice error, a non-zero exit or an operating point that converged only
    through the transient fallback. ngspice's notes on stderr can land inside a printed number,
    so the two streams go to separate files. watch, if given, is called about once a second
    while the run lasts.
    """
    folder = Path(folder)
    stem = Path(name).stem
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{stem}.log", "w") as log, open(folder / f"{stem}.err", "w") as notes:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, env=environment, stdout=log, stderr=notes)
        while True:
            try:
                process.wait(timeout=1)
                break
            except subprocess.TimeoutExpired:
                if watch:
                    watch()
    if watch:
        watch()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / f"{stem}.log").read_text()
    bad = NGSPICE_ERRORS.search(text + (folder / f"{stem}.err").read_text())
    if process.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {process.returncode}"
        raise MeasureError(f"ngspice failed ({reason}); see {folder / (stem + '.log')}")
    if "Transient op" in text:
        raise MeasureError(f"the operating point converged only through ngspice's transient fallback; see {folder}")
    return text, (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60


def simulate(folder, deck, header, cells, environment, name="deck.sp"):
    """Write deck beside the header and cells in folder, run it, and return its log."""
    write_deck(folder, deck, header, cells, environment, name)
    return run(folder, environment, name)[0]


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
    text = simulate(folder, UNIT_DECK, header, "", environment, "unit.sp")
    return printed(text, ["farads"])["farads"]


def prepare_converter(folder, header, cells, calibrate_only, deck_text, environment):
    """A converter run folder: the header with calibrate_only, the cells with the top level, the
    deck and the sequencer's Icarus image, which d_cosim loads by its file name."""
    if not SEQUENCER_IMAGE.exists():
        raise MeasureError(f"{SEQUENCER_IMAGE.relative_to(ROOT)} is missing: run make rtl first")
    folder = Path(folder)
    write_deck(folder, deck_text, header + f"\n.param calibrate_only={int(calibrate_only)}\n",
               cells + "\n" + TOP_LEVEL.read_text(), environment, "converter.sp")
    link = folder / "sequencer_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(SEQUENCER_IMAGE)
    (folder / "sequencer.log").unlink(missing_ok=True)
