"""Block simulations for the converter model at the run's corner and seed."""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

from slical import netlist, spice
from slical.measure import MeasureError

ROOT = spice.ROOT
PLATES = netlist.PLATES + ("cal",)
SIDES = {"p": "xdp", "n": "xdn"}
CODES = 32
VCMT = 0.4
BENCHES = {"offset": ROOT / "benches" / "comparator_offset.sp", "noise": ROOT / "benches" / "comparator_noise.sp"}
NAMES = (("vrefp", "vrefn", "vcmt", "unit")
         + tuple(f"{side}.{plate}" for side in SIDES for plate in PLATES + ("parasitic",))
         + tuple(f"cal{side}{code}" for side in SIDES for code in range(CODES))
         + ("offset", "noise"))

SUPPLIES = """.include header.spice
.include cells.spice

* supplies and references
vdda vsup 0 {vdd}
rdda vsup vdda 1
vrp vrp_s 0 {vref}
rrp vrp_s vrefp 10
vrn vrn_s 0 0
rrn vrn_s vrefn 10
"""

PARASITIC_DECK = """slical top-plate parasitic at 1 MHz
""" + SUPPLIES + """vcm vcm_s 0 0.4
rcm vcm_s vcmt 10

* controls: sampling and reset off, clk high, code 512 on both sides, cal code 16
vhigh high_s 0 {vdd}
rhigh high_s high 50
vlow low_s 0 0
rlow low_s low 50
vin in_s 0 0.5
rinp in_s inp 50
rinn in_s inn 50

* top plates, differential
vtp topp_s 0 dc 0.4 ac 1
rtp topp_s topp 10
vtn topn_s 0 dc 0.4 ac 1 180
rtn topn_s topn 10

* blocks as slical connects them
xdp vdda 0 vrefp vrefn vcmt inp low low low high low low low low low low low low low low low low low calp topp cdac
xdn vdda 0 vrefp vrefn vcmt inn low low low high low low low low low low low low low low low low low caln topn cdac
xcd vdda 0 vrefp vrefn high low low low low calp caln caldac
xcmp vdda 0 vrefp topp topn high dec comparator

* next stage of dec
xloadn decb dec 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xloadp decb dec vdda vdda sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xwire dec 0 cparasitic c=5f

.control
ac lin 1 1meg 1meg
let total_p = imag(-i(vtp)/v(topp))/(2*pi*1e6)
let total_n = imag(-i(vtn)/v(topn))/(2*pi*1e6)
print total_p
print total_n
"""

CALDAC_DECK = """slical calibration DAC outputs at every code
""" + SUPPLIES + """
* code inputs, stepped by the control block
vc4 c4_s 0 0
rc4 c4_s c4 50
vc3 c3_s 0 0
rc3 c3_s c3 50
vc2 c2_s 0 0
rc2 c2_s c2 50
vc1 c1_s 0 0
rc1 c1_s c1 50
vc0 c0_s 0 0
rc0 c0_s c0 50
xcd vdda 0 vrefp vrefn c4 c3 c2 c1 c0 calp caln caldac

* next stage: the cal unit of each side
xcalp calp 0 cap_cmim w=1.2u l=1.2u
xcaln caln 0 cap_cmim w=1.2u l=1.2u

.control
"""


def caldac_nodeset(vref):
    """The string's taps at their ideal levels. Without them every operating point of the drawn
    cal DAC fell back to gmin stepping, five times slower, for the same levels."""
    return ".nodeset " + " ".join(f"v(xcd.t{tap})={vref * tap / 32:.6g}" for tap in range(1, 32)) + "\n"


def caldac_control(vdd):
    """An operating point at each code, printing both outputs."""
    lines = []
    for code in range(CODES):
        lines += [f"alter vc{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]
        lines += ["op", f"let calp{code} = v(calp)", f"let caln{code} = v(caln)", f"print calp{code} caln{code}"]
    return "\n".join(lines) + "\n.endc\n.end\n"


def capacitance_name(instance, unit):
    """The vector of a cap_cmim unit's capacitor (the kit's subcircuit names it c1)."""
    return f"@c.{instance}.{unit}.c1[capacitance]"


def unit_prints(units, prefix):
    return [f"print {capacitance_name(prefix + instance, path)}" for instance in SIDES.values() for path, _ in units]


def plate_capacitances(cells, text, prefix):
    """Each side's plate capacitances in farads, and the mean unit, from a deck's printed units.

    A plate is its units at the deck's draws plus the extracted wiring between it and the top.
    """
    units = netlist.top_units(cells)
    couplings = netlist.top_couplings(cells)
    used = {plate for _, plate in units}
    stray = sorted(used - set(PLATES))
    if stray:
        raise netlist.NetlistError(f"units on the top plate go to {', '.join(stray)}, which are no plates")
    empty = [plate for plate in PLATES if plate not in used]
    if empty:
        raise netlist.NetlistError(f"no unit capacitors found on {', '.join(empty)}")
    names = [capacitance_name(prefix + instance, path) for instance in SIDES.values() for path, _ in units]
    values = spice.printed(text, names)
    plates = {}
    for side, instance in SIDES.items():
        sums = {plate: couplings.get(plate, 0.0) for plate in PLATES}
        for path, plate in units:
            sums[plate] += values[capacitance_name(prefix + instance, path)]
        plates[side] = sums
    return plates, sum(values.values()) / len(values)


def parasitics(cells, text):
    """Each side's top-plate capacitance to everything but its plates, in farads."""
    plates, _ = plate_capacitances(cells, text, "")
    totals = spice.printed(text, [f"total_{side}" for side in SIDES])
    found = {}
    for side in SIDES:
        found[side] = totals[f"total_{side}"] - sum(plates[side].values())
        if not found[side] > 0:
            raise MeasureError(f"the {side} top plate has {totals[f'total_{side}']:.4g} F in all, less than its plates")
    return found


def cal_levels(text):
    """calp and caln at each code, which must lie between the references.

    Their direction is not checked: a tree wired the wrong way must reach the model as it is.
    """
    names = [f"cal{side}{code}" for side in SIDES for code in range(CODES)]
    values = spice.printed(text, names)
    outside = [name for name in names if not -0.05 < values[name] < 1.5]
    if outside:
        raise MeasureError(f"cal DAC outputs outside the references: {', '.join(outside)}")
    return values


def array_deck(units):
    """The converter deck with its control block replaced by prints of the top-plate units.

    The kit draws each unit's mismatch as the deck is parsed, in netlist order, so the netlist
    must stay exactly the converter's for the values to be the converter's own.
    """
    deck = spice.CONVERTER_DECK.read_text()
    control = re.search(r"(?mi)^\.control\b", deck)
    if not control:
        raise MeasureError(f"{spice.CONVERTER_DECK.name} has no .control block")
    # The instance values read 0 until an analysis has set the circuit up.
    lines = [".control", "tran 1p 2p uic"] + unit_prints(units, "xadc.") + [".endc", ".end"]
    return deck[:control.start()] + "\n".join(lines) + "\n"


def bench_deck(bench):
    """A bench's body after its title line, with the run's header and cells."""
    title, _, body = bench.read_text().partition("\n")
    return f"{title}\n.include header.spice\n.include cells.spice\n{body}"


def measure(environment, folder, header=None):
    """Run every block deck in its own subfolder of folder and return the model's values.

    header, if given, takes the place of the run's own (another temperature, say).
    """
    own, cells, folder = spice.run_inputs(environment, folder, "")
    header = header or own
    parameters = spice.deck_parameters(header)
    if "vref" not in parameters:
        raise MeasureError("the header sets no vref")
    units = netlist.top_units(cells)

    # array at the converter deck's own draws
    array_folder = folder / "array"
    spice.prepare_converter(array_folder, header, cells, False, array_deck(units), environment)
    text, _ = spice.run(array_folder, environment, "converter.sp")
    plates, unit = plate_capacitances(cells, text, "xadc.")

    # top-plate parasitic
    deck = PARASITIC_DECK + "\n".join(unit_prints(units, "")) + "\n.endc\n.end\n"
    parasitic = parasitics(cells, spice.simulate(folder / "parasitic", deck, header, cells, environment))

    # cal DAC outputs
    if "vdd" not in parameters:
        raise MeasureError("the header sets no vdd")
    deck = CALDAC_DECK.replace(".control", caldac_nodeset(parameters["vref"]) + ".control", 1)
    deck += caldac_control(parameters["vdd"])
    levels = cal_levels(spice.simulate(folder / "caldac", deck, header, cells, environment))

    # comparator
    comparator = {}
    for name, figure in (("offset", "offset_mv"), ("noise", "noise_mv")):
        text = spice.simulate(folder / name, bench_deck(BENCHES[name]), header, cells, environment)
        comparator[name] = spice.printed(text, [figure])[figure] * 1e-3

    values = {"vrefp": parameters["vref"], "vrefn": 0.0, "vcmt": VCMT, "unit": unit}
    for side in SIDES:
        values |= {f"{side}.{plate}": plates[side][plate] for plate in PLATES}
        values[f"{side}.parasitic"] = parasitic[side]
    values |= levels
    return values | comparator


def write_parameters(path, values, corner, seed):
    """The model's parameter file, one 'name value' line each after a line naming corner and seed."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"# slical blocks at corner {corner}, seed {seed}"]
    lines += [f"{name} {values[name]:.10g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """name -> value from a parameter file, which must hold every name once with a number."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path} line {number} is not 'name value': {line!r}")
        name, text = fields
        if name in values:
            raise MeasureError(f"{path} gives {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: {name} is {text}")
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path} has no value for {', '.join(missing)}")
    return values


def header_seed(header):
    match = re.search(r"(?mi)^\.options?\b.*\bseed\s*=\s*(\d+)", header)
    if not match:
        raise MeasureError("the header sets no seed")
    return int(match[1])


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("--folder", help="run folder for the blocks folder (default: $SIGNOFF_DIR, else build)")
    arguments.add_argument("--out", help="parameter file (default: parameters.txt in the blocks folder)")
    options = arguments.parse_args(argv)

    environment = dict(os.environ)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        header, _, folder = spice.run_inputs(environment, options.folder, "blocks")
        seed = header_seed(header)
        values = measure(environment, folder)
        out = Path(options.out or folder / "parameters.txt")
        write_parameters(out, values, environment.get("SIGNOFF_CORNER") or "tt", seed)
        read_parameters(out)
    except (MeasureError, netlist.NetlistError, OSError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
