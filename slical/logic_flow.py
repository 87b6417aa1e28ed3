"""Sequencer through the kit's stock OpenROAD flow: route violations and worst slacks."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sequencer.sdc"
DESIGN = "sequencer"
STAGES = Path("ihp-sg13g2") / DESIGN / "base"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
SLACKS = ("setup_slack_ns", "hold_slack_ns")

# The slacks come from one OpenSTA run per corner on the routed netlist and its extracted
# parasitics, with only that corner's Liberty loaded, rather than from the flow's reports, which time
# both corners in one session. The 5% derate comes with the SDC. OpenSTA gives a slack of 1e30 or
# more where no path is constrained, and that is refused below.
STA_SCRIPT = """\
read_liberty {{{liberty}}}
read_verilog {{{netlist}}}
link_design {design}
read_sdc {{{sdc}}}
set_propagated_clock [get_clocks clk]
read_spef {{{spef}}}
report_parasitic_annotation
puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
"""
UNCONSTRAINED = 1e29


class FlowError(Exception):
    pass


def figures(text, names):
    """The values of the "name = number" lines for names, each of which must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise FlowError(f"{match[1]} is printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise FlowError(f"cannot read {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the report")
    return found


def route_violations(text):
    """Violations left by the last detailed-route iteration, from the route step's log."""
    if "Complete detail routing" not in text:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?$", text, re.MULTILINE)
    if not counts:
        raise FlowError("the route log gives no violation count")
    if not counts[-1].isdigit():
        raise FlowError(f"cannot read the violation count {counts[-1]!r}")
    return int(counts[-1])


def corner_slacks(text):
    slacks = figures(text, SLACKS)
    for name, value in slacks.items():
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise FlowError(f"{name} is {value:g}: no constrained path")
    return slacks


def worst_slacks(corners):
    """The smallest setup and hold slack over the corners, from {corner: {name: slack}}."""
    if not corners:
        raise FlowError("no corner was timed")
    return {name: min(slacks[name] for slacks in corners.values()) for name in SLACKS}


def flow_variables(text, names):
    """Values of the flow's print-NAME targets, "NAME: value" on a line each."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow leaves {', '.join(missing)} empty")
    return values


def run(command, log, folder):
    with open(log, "w") as output:
        finished = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
    if finished.returncode:
        raise FlowError(f"{command[0]} exited with {finished.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_flow").resolve()
    flow_home = os.environ.get("FLOW_HOME")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if not flow_home:
            raise FlowError("FLOW_HOME is not set")

        # Fresh run folder
        for name in FLOW_FOLDERS:
            shutil.rmtree(folder / name, ignore_errors=True)
        folder.mkdir(parents=True, exist_ok=True)

        # make runs in the run folder rather than with -C FLOW_HOME, so that no tool leaves a file there
        make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={folder}"]

        # Corner libraries as the flow sees them
        names = ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
        variables = flow_variables(run(make + [f"print-{name}" for name in names], folder / "variables.log",
                                       folder), names)
        libraries = {}
        for corner in variables["CORNERS"]:
            files = variables.get(f"{corner.upper()}_LIB_FILES", [])
            if len(files) != 1:
                raise FlowError(f"corner {corner} needs exactly one Liberty file, the flow gives {files}")
            libraries[corner] = files[0]

        # Flow
        run(make, folder / "flow.log", folder)
        violations = route_violations(read(folder / "logs" / STAGES / "5_2_route.log"))

        # Timing, one corner at a time
        results = folder / "results" / STAGES
        for name in ("6_final.v", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {results / name}")
        corners = {}
        for corner, liberty in libraries.items():
            script = folder / f"sta_{corner}.tcl"
            script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=results / "6_final.v", design=DESIGN,
                                                sdc=SDC, spef=results / "6_final.spef"))
            output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder / f"sta_{corner}.log",
                         folder)
            try:
                corners[corner] = corner_slacks(output)
            except FlowError as error:
                raise FlowError(f"corner {corner}: {error}") from None
        worst = worst_slacks(corners)
    except (FlowError, OSError) as error:
        print(f"logic flow: {error}", file=sys.stderr)
        return 1

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    print(f"route_violations = {violations}")
    for name in SLACKS:
        print(f"{name} = {worst[name]:.4f}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
