"""Runs of the converter model (build/model/model_bench) on a list of differential inputs."""

import os
import re
import subprocess
from pathlib import Path

from slical import blocks, measure, netlist

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "model_bench"

# Noise seeds of each run are fixed offsets from the run's own seed
SEED_OFFSETS = {"p.seed": 101, "n.seed": 202, "comparator.seed": 303}


def parameter_text(values, temperature, seed):
    """The model's parameter file: the block values, the temperature and the noise seeds."""
    lines = [f"# converter model at {temperature:g} C, seed {seed}"]
    lines += [f"{name} {value:.12g}" for name, value in values.items()]
    lines.append(f"temperature {temperature:.12g}")
    lines += [f"{name} {seed * 1000 + offset}" for name, offset in SEED_OFFSETS.items()]
    return "\n".join(lines) + "\n"


def parse_log(text, expected):
    """Calibration length, terms, background rounds and codes from a model_bench log of `expected`
    inputs. background maps a round count to the terms printed after it."""
    result = {"cal_cycles": None, "terms": {}, "background": {}, "codes": []}
    finished = None
    rounds = re.compile(r"background rounds=(\d+)" + "".join(rf" e{bit}=(-?\d+)" for bit in measure.TERM_BITS))
    for number, line in enumerate(text.splitlines(), 1):
        if match := re.fullmatch(r"cal_done cycles=(\d+)", line):
            result["cal_cycles"] = int(match[1])
        elif match := re.fullmatch(r"term bit=(\d) value=(-?\d+)", line):
            result["terms"][int(match[1])] = int(match[2])
        elif match := rounds.fullmatch(line):
            result["background"][int(match[1])] = dict(zip(measure.TERM_BITS, map(int, match.groups()[1:])))
        elif match := re.fullmatch(r"code value=(\d+)", line):
            result["codes"].append(int(match[1]))
        elif match := re.fullmatch(r"done codes=(\d+)", line):
            finished = int(match[1])
        else:
            raise measure.MeasureError(f"model log line {number} is not understood: {line!r}")
    if result["cal_cycles"] is None or sorted(result["terms"]) != sorted(measure.TERM_BITS):
        raise measure.MeasureError("the model log has no calibration result")
    if finished is None or finished != len(result["codes"]) or finished != expected:
        raise measure.MeasureError(f"the model converted {len(result['codes'])} of {expected} inputs")
    if any(code > 1023 for code in result["codes"]):
        raise measure.MeasureError("the model log has a code out of range")
    return result


NOISE_MODES = ("all", "none", "calibration", "conversion")


def run(folder, parameters, inputs, uncalibrated=False, noise="all", name="model", requests=0, rounds=(0, 0),
        replacement=None):
    """Convert `inputs` (differential volts) after a calibration; parameters is the file's text.

    noise is "all", "none", or the one phase that has it: "calibration" (with the background
    rounds) or "conversion" (the inputs). requests raises bg_req for that many of the first
    conversions. rounds = (step, count) holds bg_req high for count times step rounds before the
    inputs and prints the terms after each step. replacement, a parameter text, takes the place of
    parameters once the power-up calibration ends.
    """
    if noise not in NOISE_MODES:
        raise measure.MeasureError(f"noise {noise!r} is not one of {', '.join(NOISE_MODES)}")
    step, count = rounds
    if requests < 0 or step < 0 or count < 0 or (count and not step):
        raise measure.MeasureError(f"requests {requests} and rounds {rounds} do not make a run")
    if not BINARY.exists():
        raise measure.MeasureError(f"{BINARY.relative_to(ROOT)} is missing: run make model first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.parameters").write_text(parameters)
    (folder / f"{name}.inputs").write_text("".join(f"{volts:.9f}\n" for volts in inputs))
    command = [str(BINARY), f"+parameters={name}.parameters", f"+inputs={name}.inputs", f"+log={name}.log"]
    command += ["+uncalibrated"] * uncalibrated + [f"+noise={noise}", f"+requests={requests}",
                                                   f"+round_step={step}", f"+round_count={count}"]
    if replacement is not None:
        (folder / f"{name}.replacement").write_text(replacement)
        command.append(f"+replacement={name}.replacement")
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.out").write_text(done.stdout)
    log = folder / f"{name}.log"
    if done.returncode != 0 or not log.exists():
        raise measure.MeasureError(f"the model run failed; see {folder / (name + '.out')}")
    result = parse_log(log.read_text(), len(inputs))
    if sorted(result["background"]) != [step * number for number in range(1, count + 1)]:
        raise measure.MeasureError(f"the model printed rounds {sorted(result['background'])}, not {count} of {step}")
    return result


def plate_units(values, side):
    """A side's plate weights in units from the block simulations' capacitances."""
    return {plate: values[f"{side}.{plate}"] / values["unit"] for plate in netlist.PLATES}


def predicted_terms(values):
    """The stored terms that the block simulations' capacitances predict, in 1/32 LSB."""
    return measure.predicted_terms(plate_units(values, "p"), plate_units(values, "n"))


def with_extra_units(values, count=2, plate="p9", sides="pn"):
    """The values with `count` units more on one plate of each of sides, a known-answer case.

    Each extra unit carries the mean wiring of a sampled unit, as in the transistor bench.
    """
    extra = dict(values)
    for side in sides:
        sampled = sum(values[f"{side}.p{bit}"] for bit in range(10)) + values[f"{side}.pt"]
        extra[f"{side}.{plate}"] += count * sampled / 1024
    return extra


def run_seed(environment):
    """The run's mismatch seed under signoff, else 0."""
    text = environment.get("SIGNOFF_SEED") or "0"
    try:
        return int(text)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_SEED {text!r} is not a number") from None


def block_parameters(environment, folder):
    """Block simulations at the run's corner and seed, as the model's parameter text and values."""
    values = blocks.measure(environment, Path(folder) / "blocks")
    temperature = float(environment.get("SIGNOFF_TEMP") or 27)
    return parameter_text(values, temperature, run_seed(environment)), values


def run_folder(argv, description, name):
    """The run folder of a model bench: --folder, else $SIGNOFF_DIR, else build/NAME."""
    import argparse

    arguments = argparse.ArgumentParser(description=description)
    arguments.add_argument("--folder", help=f"run folder (default: $SIGNOFF_DIR, else build/{name})")
    options = arguments.parse_args(argv)
    return Path(options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
