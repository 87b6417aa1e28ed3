"""Largest voltage across any MOS of the converter under full-scale inputs and steps.

The deck drives the top level slical (both bootstraps, both cdac sides, the cal DAC and the
comparator) with the sequencer's own words: the offset slot, bit 9's precharge (the worst
calibration kick) and search, then three conversions of full-scale inputs of alternating sign,
each with its first decision and its final code, so that every plate steps a full reference
between samples. For every MOS it prints the largest gate to source, gate to drain, drain to
source and, while neither end of the channel is inverted, gate to bulk.

Under signoff the corner and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; run by hand
(python3 -m slical.device_stress) it works at typical on the schematics in build/device_stress.
"""

import argparse
import os
import re
import sys

from slical import measure, netlist, spice

PERIOD = 20.833e-9
DELAY = 0.2e-9
EDGE = 0.1e-9
STEP_LIMIT = "20p"

# A channel counts as formed once the gate is this far beyond its source or drain, above the
# kit's thresholds (0.35 to 0.47 V), so gate to bulk counts until then.
CHANNEL = 0.5

# Sequencer words on P, {qb, qa, bs, bt, b9..b0}; N takes the complement
REST = 0b01 << 12
BS, BT, B9, B4 = 1 << 11, 1 << 10, 1 << 9, 1 << 4
ALL_BITS = (1 << 10) - 1

# (cycle, rst and smp from this cycle, word on P, cal code); rst falls 1.5 cycles after it rises
SCHEDULE = (
    (0, True, False, REST | BS | B4, 0),             # offset slot precharge
    (2, False, False, REST | BS | B4, 16),           # offset slot search
    (3, True, False, REST | BS | BT | (B9 - 1), 0),  # bit 9 precharge, the worst calibration kick
    (5, False, False, REST | B9 | B4, 31),           # bit 9 search, bs drops
    (6, True, True, REST, 16),                       # sample P at full scale
    (8, False, False, REST | B9, 16),                # first decision: P's plates fall from the input
    (9, False, False, REST | ALL_BITS, 16),          # code 1023
    (10, True, True, REST, 16),                      # sample N at full scale: a full-scale step
    (12, False, False, REST | B9, 16),
    (13, False, False, REST, 0),                     # code 0
    (14, True, True, REST, 16),                      # sample P at full scale again
    (16, False, False, REST | B9, 31),
    (17, False, False, REST | ALL_BITS, 16),
)
CYCLES = 18

# Differential input from each time on, in cycles: it steps between samples, in a decision phase
INPUTS = ((0, 1.0), (8.5, -1.0), (12.5, 1.0))

PAIRS = ("gate to source", "gate to drain", "drain to source", "gate to bulk")
TOP = "xadc"


def control_levels():
    """{line: [(seconds, high)]} of every control the sequencer drives, at each change."""
    lines = {}

    def level(name, seconds, high):
        changes = lines.setdefault(name, [])
        if not changes or changes[-1][1] != high:
            changes.append((seconds, high))

    for cycle, reset, sampling, word, code in SCHEDULE:
        start = cycle * PERIOD + DELAY
        level("rst", start, reset)
        if reset:
            level("rst", start + 1.5 * PERIOD, False)
        level("smp", start, sampling)
        for bit in range(14):
            level(f"dp{bit}", start, bool(word >> bit & 1))
            level(f"dn{bit}", start, not word >> bit & 1)
        for bit in range(5):
            level(f"c{bit}", start, bool(code >> bit & 1))
    return lines


def pwl(changes, high, low=0.0):
    """A PWL source text from [(seconds, high)], the first entry being the level at time zero."""
    points = [f"0 {high if changes[0][1] else low}"]
    for seconds, state in changes[1:]:
        before, after = (low, high) if state else (high, low)
        points.append(f"{seconds:.6e} {before} {seconds + EDGE:.6e} {after}")
    return "pwl(" + " ".join(points) + ")"


def stimulus():
    """The deck's sources and the converter instance, without the models or the cells."""
    lines = ["* supplies and references from the bench",
             "vdda vdda 0 {vdd}",
             "vrp vrp_s 0 {vref}", "rrp vrp_s vrp_l 10", "lrp vrp_l vrefp 1n",
             "vrn vrn_s 0 0", "rrn vrn_s vrn_l 10", "lrn vrn_l vrefn 1n",
             "vcm vcm_s 0 0.4", "rcm vcm_s vcmt 10", "",
             "* 48 MHz clock through 50 Ohm",
             f"vclk clk_s 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
             "rclk clk_s clk 50", "",
             "* inputs around 0.5 V through 50 Ohm a side, full scale at every sample"]
    for name, sign in (("inp", 1), ("inn", -1)):
        points = []
        for number, (cycle, volts) in enumerate(INPUTS):
            level = 0.5 + sign * volts / 2
            if number:
                points.append(f"{cycle * PERIOD:.6e} {points[-1].split()[-1]} {cycle * PERIOD + 1e-9:.6e} {level:g}")
            else:
                points.append(f"0 {level:g}")
        lines += [f"v{name} {name}_s 0 pwl(" + " ".join(points) + ")", f"r{name} {name}_s {name} 50"]
    lines += ["", "* the sequencer's words, 0.2 ns after the clock edge, through 100 Ohm"]
    for name, changes in control_levels().items():
        lines += [f"v{name} {name}_s 0 {pwl(changes, '{vdd}')}", f"r{name} {name}_s {name} 100"]
    ports = top_ports()
    lines += ["", "* converter", f"{TOP} " + " ".join(ports) + " slical", "",
              "* next stage of dec: a minimum inverter and its wire",
              "xloadn decb dec 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u",
              "xloadp decb dec vdda vdda sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u",
              "xwire dec 0 cparasitic c=5f"]
    return "\n".join(lines) + "\n"


def top_ports():
    """The nets of the slical instance, named as its ports, with vssa on ground."""
    ports = netlist.subcircuits(spice.TOP_LEVEL.read_text())["slical"][0]
    return ["0" if port == "vssa" else port for port in ports]


def deck(devices):
    """The whole deck: title, header and cells, stimulus, and the stress of every device."""
    nets = sorted({net for device in devices for net in device[2:] if net != "0"})
    lines = ["slical device stress under full-scale inputs and steps", ".include header.spice",
             ".include cells.spice", "", stimulus(), ".control"]
    lines += ["save " + " ".join(f"v({net})" for net in nets[start:start + 20]) for start in range(0, len(nets), 20)]
    lines.append(f"tran 20p {CYCLES * PERIOD:.6e} 0 {STEP_LIMIT}")
    lines += stress_lines(devices)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stress_lines(devices):
    """Control lines that print each device's four largest voltages as 'stress PATH GS GD DS GB'."""
    def volts(net):
        return "0" if net == "0" else f"v({net})"

    lines = []
    for path, model, drain, gate, source, bulk in devices:
        sign = "" if "nmos" in model else "-"
        lines += [f"let gs = {volts(gate)} - {volts(source)}",
                  f"let gd = {volts(gate)} - {volts(drain)}",
                  f"let ds = {volts(drain)} - {volts(source)}",
                  f"let gb = {volts(gate)} - {volts(bulk)}",
                  f"let off = ({sign}gs lt {CHANNEL}) * ({sign}gd lt {CHANNEL})",
                  "let sgs = vecmax(abs(gs))", "let sgd = vecmax(abs(gd))", "let sds = vecmax(abs(ds))",
                  "let sgb = vecmax(abs(gb) * off)",
                  f'echo "stress {path} $&sgs $&sgd $&sds $&sgb"']
    return lines


def stresses(text, devices):
    """{path: (gate to source, gate to drain, drain to source, gate to bulk)} from the run's log.

    Every device must be printed exactly once with four numbers.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith("stress "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise measure.MeasureError(f"stress line not understood: {line!r}")
        try:
            values = tuple(float(field) for field in fields[2:])
        except ValueError:
            raise measure.MeasureError(f"stress line not understood: {line!r}") from None
        if fields[1] in found:
            raise measure.MeasureError(f"{fields[1]} is printed twice")
        if not all(0 <= value < 100 for value in values):
            raise measure.MeasureError(f"stress line out of range: {line!r}")
        found[fields[1]] = values
    missing = [path for path, *_ in devices if path not in found]
    if missing:
        raise measure.MeasureError(f"no stress printed for {len(missing)} devices, {missing[0]} the first")
    extra = sorted(set(found) - {path for path, *_ in devices})
    if extra:
        raise measure.MeasureError(f"stress printed for {extra[0]}, which is no device of the converter")
    return found


def worst(found, count=1):
    """The largest voltages, as [(volts, device, pair)], largest first."""
    ranked = sorted(((value, path, pair) for path, values in found.items() for pair, value in zip(PAIRS, values)),
                    key=lambda entry: (-entry[0], entry[1], entry[2]))
    if not ranked:
        raise measure.MeasureError("no device stress to rank")
    return ranked[:count]


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/device_stress)")
    options = arguments.parse_args(argv)

    environment = dict(os.environ)
    try:
        header, cells, folder = spice.run_inputs(environment, options.folder, "device_stress")
        cells += "\n" + spice.TOP_LEVEL.read_text()
        devices = netlist.mos_devices(cells, [(TOP, "slical", top_ports())])
        text = spice.simulate(folder, deck(devices), header, cells, environment)
        found = stresses(text, devices)
        ranked = worst(found, 8)
    except (measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"device_stress: {error}", file=sys.stderr)
        return 1

    # extracted devices have bare numbers, so each is named with its model and nets too
    terminals = {path: (model, nets) for path, model, *nets in devices}
    for volts, path, pair in ranked:
        model, nets = terminals[path]
        named = ", ".join(f"{end} {net}" for end, net in zip("dgsb", nets))
        print(f"{path} {pair}: {volts:.3f} V ({model}, {named})")
    volts, path, pair = ranked[0]
    print(f"worst device: {path}, {pair}")
    print(f"devices = {len(found)}")
    print(f"stress_v = {volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
