"""Self-checking logic bench: the sequencer RTL inside the converter model, one Icarus run per array."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slical import netlist

ROOT = Path(__file__).resolve().parent.parent
BENCH = "benches/logic_bench.sv"
SEQUENCER = "rtl/sequencer.sv"

# Array and references
UNIT = 2.35e-15
PARASITIC = 170e-15
VREFP = 1.0
VREFN = 0.0
VCMT = 0.4
COMMON_MODE = 0.5
LSB = 2 * (VREFP - VREFN) / 1024
TAPS = VREFN + np.arange(33) / 32 * (VREFP - VREFN)

# Plates in the order of the drive word {qb, qa, bs, bt, b9..b0}
PLATES = tuple(f"p{k}" for k in range(10)) + ("pt", "ps", "pqa", "pqb")
IDEAL_UNITS = {**{f"p{k}": 2**k for k in range(10)}, "pt": 1, "ps": 16, "pqa": 1, "pqb": 1, "cal": 1}
SAMPLED_PLATES = 11
WORD_MASK = (1 << 14) - 1

# Sequencer words
REST, DOWN, UP = 0b01, 0b00, 0b11
BS, BT, B4 = 1 << 11, 1 << 10, 1 << 4
SUM_LOW, SUM_HIGH = -47, 48
TERM_BITS = (9, 8, 7, 6, 5)

# Checks
DC_INPUTS = (-0.83, -0.52, -0.17, 0.22, 0.55, 0.88)
KNOWN_CODES = (510, 513)
STEP_CODE = 24
RESET_INPUT = 0.3
DNL_LIMIT = 0.3
TRANSITION_STEP = LSB / 128
NARROWEST_CODE = 1e-3 * LSB

# A residual comparator offset of about a quarter calibration step keeps every decision of an
# ideal array clear of an exact tie, whose outcome would hang on the model's rounding.
BASE_OFFSET = 15e-6

# Smallest distance, in volts at the comparator, that a reference decision may have from its
# threshold; the model's own rounding is some 1e-16 V.
MARGIN = 1e-9

COUNTS = ("failures", "unknown_outputs", "checks")
COUNT_LINE = re.compile(r"(failures|unknown_outputs|checks) = (\d+)")
BENCH_LINES = (r"(FAIL|UNKNOWN) at .*", r"\S+: \$finish called at .*", r"")


class LogicBenchError(Exception):
    pass


@dataclass
class Array:
    """Both sides of the capacitor array in units, with the comparator offset in volts."""

    units_p: dict
    units_n: dict
    offset: float = BASE_OFFSET

    def side(self, name):
        units = self.units_p if name == "p" else self.units_n
        weights = np.array([units[plate] for plate in PLATES]) * UNIT
        cal = units["cal"] * UNIT
        return weights, cal, weights.sum() + cal + PARASITIC


def array(base, offset=BASE_OFFSET, **extra):
    """The base array with extra units per plate, as p_p9=1.0 or n_p7=-1.0."""
    units = {"p": dict(base), "n": dict(base)}
    for key, value in extra.items():
        side, plate = key.split("_", 1)
        units[side][plate] += value
    return Array(units["p"], units["n"], offset)


def random_array(base, seed, sigma_unit=0.02, offset_sigma=3e-3):
    """Every capacitor of n units off by sigma_unit * sqrt(n) units, and a random comparator offset."""
    draw = np.random.default_rng(seed)
    sides = []
    for _ in "pn":
        sides.append({plate: units + sigma_unit * np.sqrt(units) * draw.standard_normal()
                      for plate, units in base.items()})
    return Array(*sides, offset_sigma * draw.standard_normal())


def parameter_text(converter, name):
    lines = [f"# {name}"]
    for side in "pn":
        units = converter.units_p if side == "p" else converter.units_n
        lines += [f"{side}.{plate} {units[plate] * UNIT:.17g}" for plate in PLATES + ("cal",)]
        lines += [f"{side}.parasitic {PARASITIC:.17g}", f"{side}.seed {11 if side == 'p' else 12}"]
    lines += [f"vrefp {VREFP:.17g}", f"vrefn {VREFN:.17g}", f"vcmt {VCMT:.17g}", "temperature 27"]

    # The cal DAC as taps of one string, and as each side's level at every code
    lines += [f"tap{k} {volts:.17g}" for k, volts in enumerate(TAPS)]
    lines += [f"calp{k} {TAPS[k]:.17g}" for k in range(32)] + [f"caln{k} {TAPS[32 - k]:.17g}" for k in range(32)]
    lines += [f"offset {converter.offset:.17g}", "noise 0", "comparator.seed 13"]
    return "\n".join(lines) + "\n"


# Charge equations
def levels(drive, sampling, vin):
    """Bottom-plate voltages, one row per point: bits 9..0 and bt follow vin while sampling."""
    bits = (drive[:, None] >> np.arange(len(PLATES))) & 1
    driven = np.where(bits == 1, VREFP, VREFN)
    follows = sampling[:, None] & (np.arange(len(PLATES)) < SAMPLED_PLATES)
    return np.where(follows, vin[:, None], driven)


def difference(converter, now, sampled, vd):
    """Top-plate difference P - N after the switch from the sampled phase to the present one.

    A phase is (drive word of P, sampling, cal code); N takes the complement and tap 32 - code.
    The top plates keep the charge that they held when rst fell, so each moves by the sum of
    C_k times its plate's step over its total capacitance.
    """
    points = len(vd)
    vd = np.asarray(vd, dtype=float)
    tops = []
    for name, vin in (("p", COMMON_MODE + vd / 2), ("n", COMMON_MODE - vd / 2)):
        weights, cal_weight, total = converter.side(name)
        phases = []
        for drive, sampling, cal in (now, sampled):
            drive = np.broadcast_to(drive, points).astype(np.int64)
            cal = np.broadcast_to(cal, points).astype(np.int64)
            if name == "n":
                drive, cal = ~drive & WORD_MASK, 32 - cal
            phases.append((levels(drive, np.broadcast_to(sampling, points), vin), TAPS[cal]))
        (plates_now, cal_now), (plates_then, cal_then) = phases
        tops.append(((plates_now - plates_then) @ weights + cal_weight * (cal_now - cal_then)) / total)
    return tops[0] - tops[1]


def approximate(converter, phase, sampled, vd, start):
    """Ten successive-approximation steps from start, with dec = (P - N - offset > 0) dropping the bit.

    phase(trial) gives the present phase of each point's trial word; returns the results and the
    smallest distance of any decision from its threshold.
    """
    vd = np.atleast_1d(np.asarray(vd, dtype=float))
    trial = np.full(len(vd), start, dtype=np.int64)
    margin = np.full(len(vd), np.inf)
    for bit in range(9, -1, -1):
        excess = difference(converter, phase(trial), sampled, vd) - converter.offset
        margin = np.minimum(margin, np.abs(excess))
        kept = np.where(excess > 0, 0, 1 << bit)
        trial = (trial & ~(1 << bit)) | kept | ((1 << bit) >> 1)
    return trial, margin


def slot_words(slot):
    """Precharge and search words of a calibration slot: 0 the offset, 1..5 bits 9..5."""
    if slot == 0:
        word = REST << 12 | BS | B4
        return word, word
    bit = 10 - slot
    return REST << 12 | BS | BT | ((1 << bit) - 1), REST << 12 | (1 << bit) | B4


def error_term(residue, higher):
    half = (residue - higher + 1) >> 1
    return max(-512, min(511, half))


def calibrate(converter):
    """Stored terms {bit: E_k} in 1/32 LSB, the smallest decision margin in volts, and the six
    slots' results (the offset, then bits 9 to 5)."""
    results, margins = [], []
    for slot in range(6):
        precharge, search = slot_words(slot)
        sampled = (precharge, False, 0)

        def phase(trial, search=search):
            return ((search & ~0x1F) | (trial >> 5), False, trial & 0x1F)

        result, margin = approximate(converter, phase, sampled, [0.0], 512)
        results.append(int(result[0]))
        margins.append(float(margin[0]))
    terms = {}
    for slot, bit in enumerate(TERM_BITS, 1):
        terms[bit] = error_term(results[0] - results[slot], sum(terms.values()))
    return terms, min(margins), results


def averaged(word, measured):
    """A result word after one background result: W + (16 X - W) / 16, rounded half up."""
    return word + ((16 * measured - word + 8) >> 4)


def recomputed_terms(words):
    """Terms from the six result words (in 1/16 of a result), rounded half up once at the end."""
    r9, r8, r7, r6, r5 = (words[0] - word for word in words[1:])
    fine = {9: 16 * r9, 8: 16 * r8 - 8 * r9, 7: 16 * r7 - 8 * r8 - 4 * r9,
            6: 16 * r6 - 8 * r7 - 4 * r8 - 2 * r9, 5: 16 * r5 - 8 * r6 - 4 * r7 - 2 * r8 - r9}
    return {bit: max(-512, min(511, (value + 256) >> 9)) for bit, value in fine.items()}


def correction(total):
    """Coarse units {qb, qa} and cal code for a running sum in 1/32 LSB."""
    clipped = max(SUM_LOW, min(SUM_HIGH, total))
    coarse = (clipped + 15) >> 5
    remainder = clipped - 32 * coarse
    units = DOWN if coarse > 0 else UP if coarse < 0 else REST
    return units, 16 - remainder


def correction_table(terms):
    """Coarse units and cal code for every trial word: the sum of the terms of its bits 9..5."""
    units, codes = np.zeros(1024, dtype=np.int64), np.zeros(1024, dtype=np.int64)
    for word in range(1024):
        units[word], codes[word] = correction(sum(terms[bit] for bit in TERM_BITS if word >> bit & 1))
    return units, codes


def conversion_phases(terms):
    units, codes = correction_table(terms)
    sampled = (REST << 12, True, 16)

    def phase(trial):
        return (units[trial] << 12 | trial, False, codes[trial])

    return phase, sampled


def convert(converter, terms, vd):
    """Codes of the differential inputs vd and each one's smallest decision margin."""
    phase, sampled = conversion_phases(terms)
    return approximate(converter, phase, sampled, vd, 512)


def transitions(converter, terms):
    """[(volts, code below, code above, narrower code's width)] of every step, from the decision tree.

    Each decision keeps its bit for inputs at or above a threshold, so code c holds the inputs from
    the largest threshold that it kept to the smallest that it dropped.
    """
    phase, sampled = conversion_phases(terms)
    codes = np.arange(1024)
    low, high = np.full(1024, -np.inf), np.full(1024, np.inf)
    for bit in range(9, -1, -1):
        trial = (codes & ~((2 << bit) - 1)) | (1 << bit)
        at_zero = difference(converter, phase(trial), sampled, np.zeros(1024))
        slope = difference(converter, phase(trial), sampled, np.ones(1024)) - at_zero
        if np.any(slope >= 0):
            raise LogicBenchError("the top-plate difference does not fall with the input")
        threshold = (converter.offset - at_zero) / slope
        kept = (codes >> bit & 1) == 1
        low = np.where(kept, np.maximum(low, threshold), low)
        high = np.where(kept, high, np.minimum(high, threshold))
    present = [code for code in range(1024) if low[code] < high[code]]
    steps = []
    for below, above in zip(present, present[1:]):
        if not np.isclose(high[below], low[above], rtol=0, atol=1e-12):
            raise LogicBenchError(f"codes {below} and {above} do not meet")
        steps.append((float(low[above]), below, above, min(high[below] - low[below], high[above] - low[above])))
    return steps


def transfer_dnl(steps):
    """Largest |DNL| in LSB over the codes between the first and last step, as the bench finds it."""
    edges = {}
    for volts, below, above, *_ in steps:
        for code in range(below + 1, above + 1):
            edges[code] = volts
    known = sorted(code for code in edges if 1 <= code <= 1023)
    mean = (edges[known[-1]] - edges[known[0]]) / (known[-1] - known[0])
    return max(abs((edges[code + 1] - edges[code]) / mean - 1) for code in known[:-1] if code + 1 in edges)


# Cases
@dataclass
class Case:
    name: str
    converter: Array
    sweep: bool = False
    dnl_limit: bool = False
    reset: bool = False
    split: bool = False
    known_term9: int = None
    known_step: int = None
    same_terms_as: str = None
    background: bool = False
    request_in_calibration: bool = False
    step: Array = None


def cases(base=IDEAL_UNITS):
    """Every case on the base array: known errors of both signs, offsets and random arrays."""
    mixed = {"p_p9": 1, "n_p9": 1, "p_p7": -1, "n_p7": -1}
    return [
        Case("ideal_array", array(base), split=True),
        Case("bit9_heavy", array(base, p_p9=1, n_p9=1), sweep=True, dnl_limit=True, known_term9=16),
        Case("bit9_light", array(base, p_p9=-1, n_p9=-1), known_term9=-16),
        Case("bit7_heavy_p", array(base, p_p7=2)),
        Case("bit7_light_n", array(base, n_p7=-2)),
        Case("odd_residues", array(base, p_p9=1 / 16, n_p7=-3 / 16, p_p6=5 / 16)),
        Case("two_units_heavy", array(base, p_p9=2, n_p9=2), sweep=True, dnl_limit=True, known_term9=32, known_step=3),
        Case("two_units_light", array(base, p_p9=-2, n_p9=-2), sweep=True, dnl_limit=True, known_term9=-32, known_step=3),
        Case("mixed_errors", array(base, **mixed), reset=True),
        Case("offset_plus", array(base, 5e-3, **mixed), same_terms_as="mixed_errors"),
        Case("offset_minus", array(base, -5e-3, **mixed), same_terms_as="mixed_errors"),
        Case("background_slots", array(base, **mixed), background=True),
        Case("request_in_calibration", array(base, **mixed), request_in_calibration=True),
        Case("background_step", array(base, **mixed), step=array(base, **mixed | {"p_p9": 2, "n_p9": 2})),
    ] + [Case(f"random_array_{seed}", random_array(base, seed), sweep=True) for seed in (11, 12, 13)]


def drawn_units(environment):
    """Unit counts of the cdac in $SIGNOFF_NETLIST under signoff, else the binary ones."""
    if "SIGNOFF_NETLIST" not in environment:
        return IDEAL_UNITS
    units = netlist.mim_units(Path(environment["SIGNOFF_NETLIST"]).read_text())
    missing = [plate for plate in IDEAL_UNITS if plate not in units]
    if missing:
        raise LogicBenchError(f"the cdac in $SIGNOFF_NETLIST has no units on {', '.join(missing)}")
    return {plate: units[plate] for plate in IDEAL_UNITS}


def code_lines(case, terms, inputs):
    codes, margin = convert(case.converter, terms, inputs)
    if margin.min() < MARGIN:
        raise LogicBenchError(f"{case.name}: an input sits on a decision threshold of the reference")
    return [f"code {volts:.12f} {code}" for volts, code in zip(inputs, codes)], codes


def sweep_lines(case, terms):
    """Two conversions astride every step of the transfer, and the DNL bounds."""
    steps = [step for step in transitions(case.converter, terms) if step[3] > 4 * NARROWEST_CODE]
    steps = [step for step in steps if 1 <= step[2] <= 1023]
    lines, points, expected = [], [], []
    for volts, below, above, narrowest in steps:
        delta = min(TRANSITION_STEP, narrowest / 4)
        lines.append(f"transition {volts:.15e} {delta:.6e} {below} {above}")
        points += [volts - delta, volts + delta]
        expected += [below, above]
    codes, margin = convert(case.converter, terms, points)
    if np.any(codes != expected) or margin.min() < MARGIN:
        raise LogicBenchError(f"{case.name}: the decision tree and the direct search of the reference disagree")
    uncalibrated = transfer_dnl(transitions(case.converter, dict.fromkeys(TERM_BITS, 0)))
    lines.append(f"dnl_uncalibrated {uncalibrated:.6f}")
    if case.dnl_limit:
        lines.append(f"dnl_limit {DNL_LIMIT}")
    return lines


def background_lines(case, terms, results):
    """Requests after single conversions, held rounds and a reset inside a background slot.

    The codes before and after each background slot come from the charge equations, and rounds
    on results that do not change must leave every term as it was.
    """
    words = " ".join(str(result) for result in results)
    calibration = "calibrate " + " ".join(str(terms[bit]) for bit in TERM_BITS)
    dc, _ = code_lines(case, terms, DC_INPUTS)
    requested = ["code_requesting " + line.split(" ", 1)[1] for line in dc]
    lines = [requested[0], dc[1], requested[2], dc[3], requested[4], dc[5]]
    lines += ["rounds 2 " + dc[2].split(" ", 1)[1], "terms " + " ".join(str(terms[bit]) for bit in TERM_BITS) + " 0"]
    lines += ["reset_in_background " + dc[3].split(" ", 1)[1], calibration, f"results {words}", requested[1], dc[4]]
    return lines


def step_lines(case, terms, results):
    """A heavier bit 9 from the calibrated state on: E_9 after 16 and 32 rounds, within 1 of
    16 (1 - (15/16)^n) above its power-up value for one unit on each side."""
    stepped, margin, new_results = calibrate(case.step)
    if margin < MARGIN:
        raise LogicBenchError(f"{case.name}: a calibration decision of the stepped array sits on its threshold")
    if stepped[9] - terms[9] != 16:
        raise LogicBenchError(f"{case.name}: the stepped array moves E9 by {stepped[9] - terms[9]}, not 16")

    # An input whose code no term between the two sets can move
    volts = (STEP_CODE + 0.5) / 512 - 1
    codes = [int(convert(converter, held, [volts])[0][0]) for converter in (case.converter, case.step)
             for held in (terms, stepped)]
    if len(set(codes)) != 1:
        raise LogicBenchError(f"{case.name}: {volts} V converts to {codes} with the two arrays and term sets")

    # The sequencer's own arithmetic must reach the stepped terms
    words = [16 * result for result in results]
    for _ in range(64):
        words = [averaged(word, result) for word, result in zip(words, new_results)]
    if recomputed_terms(words)[9] != stepped[9]:
        raise LogicBenchError(f"{case.name}: the averaged words do not reach the stepped E9")

    lines = [f"replace {case.name}_step.parameters", "results " + " ".join(str(result) for result in new_results)]
    for rounds in (16, 32):
        target = terms[9] + 16 * (1 - (15 / 16) ** rounds)
        lines += [f"rounds 16 {volts:.12f} {codes[0]}", f"term 9 {round(target)} 1"]
    return lines


def check_lines(case, terms, results):
    """The bench's check list for one case."""
    calibration = "calibrate " + " ".join(str(terms[bit]) for bit in TERM_BITS)
    lines = ["split"] if case.split else []
    if case.request_in_calibration:
        lines.append("calibrate_requesting " + calibration.split(" ", 1)[1])
    else:
        lines.append(calibration)
    lines.append("results " + " ".join(str(result) for result in results))
    dc, _ = code_lines(case, terms, DC_INPUTS)
    lines += dc
    if case.known_step is not None:
        centres = [(code + 0.5) / 512 - 1 for code in KNOWN_CODES]
        known, codes = code_lines(case, terms, centres)
        if codes[1] - codes[0] != case.known_step:
            raise LogicBenchError(f"{case.name}: the reference converts the code centres {codes[1] - codes[0]} codes apart")
        lines += known
    if case.reset:
        during, _ = code_lines(case, terms, [RESET_INPUT])
        lines += ["reset_in_calibration", calibration] + dc
        lines += ["reset_in_conversion " + during[0].split(" ", 1)[1], calibration] + dc
    if case.background:
        lines += background_lines(case, terms, results)
    if case.step is not None:
        lines += step_lines(case, terms, results)
    if case.sweep:
        lines += sweep_lines(case, terms)
    return lines


def build(case, folder, known_terms=None):
    """Writes the case's parameter files and its check list, with the terms and codes that the
    array's charge equations give for the noise-free model; returns the terms."""
    terms, margin, results = calibrate(case.converter)
    if margin < MARGIN:
        raise LogicBenchError(f"{case.name}: a calibration decision sits on its threshold")
    if case.known_term9 is not None and terms[9] != case.known_term9:
        raise LogicBenchError(f"{case.name}: the reference stores E9 = {terms[9]}, not {case.known_term9}")
    if case.same_terms_as and known_terms is not None and terms != known_terms[case.same_terms_as]:
        raise LogicBenchError(f"{case.name}: the comparator offset moves the reference terms")
    (folder / f"{case.name}.parameters").write_text(parameter_text(case.converter, case.name))
    if case.step is not None:
        (folder / f"{case.name}_step.parameters").write_text(parameter_text(case.step, f"{case.name}, stepped"))
    (folder / f"{case.name}.checks").write_text("\n".join(check_lines(case, terms, results)) + "\n")
    return terms


# Runs
def sources():
    """The bench's sources, the model's package first; model_bench is a top of its own."""
    model = sorted((ROOT / "model").glob("*.sv"))
    package = [path for path in model if path.name == "model_parameters.sv"]
    rest = [path for path in model if path.name not in ("model_parameters.sv", "model_bench.sv")]
    return [str(path) for path in package + rest + [ROOT / SEQUENCER, ROOT / BENCH]]


def compile_bench(folder):
    command = ["iverilog", "-g2012", "-s", "logic_bench", "-o", "logic_bench.vvp"] + sources()
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(done.stdout)
    if done.returncode != 0:
        raise LogicBenchError(f"iverilog failed; see {folder / 'iverilog.log'}")


def parse_counts(text, name):
    """(failures, unknown_outputs, checks) from case name's log, which must print each exactly once.

    Any line that the bench does not write (a VVP error, for one) makes the log unreadable.
    """
    counts = {}
    known = [re.compile(pattern) for pattern in BENCH_LINES + (re.escape(name) + ": .*",)]
    for number, line in enumerate(text.splitlines(), 1):
        if match := COUNT_LINE.fullmatch(line):
            if match[1] in counts:
                raise LogicBenchError(f"line {number} prints {match[1]} a second time")
            counts[match[1]] = int(match[2])
        elif not any(pattern.fullmatch(line) for pattern in known):
            raise LogicBenchError(f"line {number} cannot be parsed: {line[:100]!r}")
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise LogicBenchError(f"the run printed no {' or '.join(missing)}")
    return tuple(counts[name] for name in COUNTS)


def run_case(folder, name):
    command = ["vvp", "-n", "logic_bench.vvp", f"+parameters={name}.parameters", f"+checks={name}.checks",
               f"+case={name}"]
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise LogicBenchError(f"{name}: vvp exited with {done.returncode}; see {log}")
    try:
        failures, unknown_outputs, checks = parse_counts(done.stdout, name)
    except LogicBenchError as error:
        raise LogicBenchError(f"{name}: {error}; see {log}") from None
    listed = len((folder / f"{name}.checks").read_text().splitlines())
    if checks != listed:
        raise LogicBenchError(f"{name}: the bench ran {checks} of {listed} checks; see {log}")
    return failures, unknown_outputs


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/logic_bench)")
    arguments.add_argument("--case", action="append", help="run only this case (repeatable)")
    options = arguments.parse_args(argv)
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")

    failures = unknown_outputs = 0
    try:
        every = cases(drawn_units(os.environ))
        chosen = [case for case in every if not options.case or case.name in options.case]
        if not chosen:
            raise LogicBenchError(f"no case named {', '.join(options.case)}")
        folder.mkdir(parents=True, exist_ok=True)

        # A case that shares another's terms needs that one's reference
        needed = {case.name for case in chosen} | {case.same_terms_as for case in chosen if case.same_terms_as}
        known_terms = {}
        for case in every:
            if case.name in needed:
                known_terms[case.name] = build(case, folder, known_terms)

        compile_bench(folder)
        for case in chosen:
            failed, unknown = run_case(folder, case.name)
            terms = " ".join(str(known_terms[case.name][bit]) for bit in TERM_BITS)
            print(f"{case.name}: {failed} failures, {unknown} unknown outputs (E9..E5 {terms})")
            failures += failed
            unknown_outputs += unknown
    except (LogicBenchError, netlist.NetlistError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
