"""Each block's shortest bench and the converter at the crossings of the locked corners.

Every run goes through `signoff sim` on signoff/crossings/crossings.toml, one folder a run, and
its figures are held to the limits of the rows that judge them at the locked corners. The table
goes to build/crossings/table.md; a run that fails or a figure that misses its limit is a miss.
"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "crossings" / "crossings.toml"
CORNERS = ("ff_cold_high", "ff_hot_low", "ss_cold_fast_passives", "ff_hot_slow_passives")
BENCHES = ("comparator_delay", "comparator_noise", "caldac_settle", "sampling_track", "cdac_settle",
           "reset_residue", "device_stress", "converter")
FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.*)$")


class CrossingError(RuntimeError):
    pass


def row_limits(paths):
    """{bench.figure: [(row, min, max)]} of the rows that hold at every corner."""
    limits = {}
    for path in paths:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        for row in rows:
            # rows held at named corners only, or over mismatch, do not apply at a crossing
            if row.get("stretch") or "figure" not in row or "corners" in row or "samples" in row:
                continue
            limits.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return limits


def figures(output, bench, corner):
    """{name: value} from the line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    for line in output.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] == bench and match[2] == corner:
            found = {}
            for pair in match[3].split(","):
                name, _, value = pair.strip().partition("=")
                try:
                    found[name] = float(value)
                except ValueError:
                    raise CrossingError(f"{bench} at {corner}: figure {pair.strip()!r} is not a number") from None
            return found
    raise CrossingError(f"{bench} at {corner}: no figures printed")


def judge(bench, values, limits):
    """[(figure, value, row, verdict)] for every printed figure that a row judges."""
    verdicts = []
    for name, value in sorted(values.items()):
        for row, low, high in limits.get(f"{bench}.{name}", []):
            met = (low is None or value >= low) and (high is None or value <= high)
            verdicts.append((name, value, row, "met" if met else "miss"))
    return verdicts


def simulate(bench, corner, folder):
    out = folder / f"{bench}_{corner}"
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{bench}_{corner}.log").write_text(done.stdout)
    # signoff sim also exits non-zero when a row that is still pending prints no figure, so a
    # run counts as failed when its figures are missing
    try:
        return figures(done.stdout, bench, corner)
    except CrossingError as error:
        raise CrossingError(f"{error} (signoff sim exited with {done.returncode})") from None


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("--folder", default=ROOT / "build" / "crossings")
    arguments.add_argument("--jobs", type=int, default=4)
    arguments.add_argument("--bench", action="append", choices=BENCHES, help="run only these benches")
    options = arguments.parse_args(argv)
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    limits = row_limits([ROOT / "signoff" / "slical.toml", ROOT / "signoff" / "slical.limits.toml"])

    runs = [(bench, corner) for bench in options.bench or BENCHES for corner in CORNERS]

    def attempt(run):
        try:
            return run, simulate(*run, folder), None
        except CrossingError as error:
            return run, None, str(error)

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(attempt, runs))

    lines = ["| bench | corner | figure | value | row | verdict |", "|---|---|---|---|---|---|"]
    misses = 0
    for (bench, corner), values, error in results:
        if error:
            lines.append(f"| {bench} | {corner} | | | | failed: {error} |")
            misses += 1
            continue
        verdicts = judge(bench, values, limits)
        if not verdicts:
            lines.append(f"| {bench} | {corner} | | | | failed: no figure that a row judges |")
            misses += 1
        for name, value, row, verdict in verdicts:
            lines.append(f"| {bench} | {corner} | {name} | {value:.4g} | {row} | {verdict} |")
            misses += verdict == "miss"
    table = "\n".join(lines) + "\n"
    (folder / "table.md").write_text(table)
    print(table, end="")
    print(f"crossings: {len(results)} runs, {misses} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
