"""Datasheet plots from the model runs of a signoff run: DNL and INL over seeds, stored terms, spectrum."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from slical import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "slical" / "spec"


def seed_folders(bench):
    folders = sorted((SPEC / bench).glob("*sample*"), key=lambda path: int(re.findall(r"\d+$", path.name)[0]))
    if not folders:
        raise measure.MeasureError(f"no mismatch runs of {bench} under {SPEC}")
    return folders


def linearity_plot(folders, path):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for folder in folders:
        table = np.loadtxt(folder / "linearity.csv", delimiter=",")
        for column, axis in zip((1, 2, 3, 4), axes.T.flat):
            axis.plot(table[:, 0], table[:, column], linewidth=0.4, alpha=0.5)
    for axis, title in zip(axes.T.flat, ("DNL calibrated", "INL calibrated", "DNL uncalibrated", "INL uncalibrated")):
        axis.set_title(f"{title}, {len(folders)} seeds", fontsize=9)
        axis.set_ylabel("LSB")
        axis.grid(alpha=0.3)
    for axis in axes[0]:
        axis.axhline(0.8, color="k", linewidth=0.6, linestyle="--")
        axis.axhline(-0.8, color="k", linewidth=0.6, linestyle="--")
    for axis in axes[1]:
        axis.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


SEED_SERIES = (("dnl_uncal_lsb", "uncalibrated", "o"), ("dnl_cal_lsb", "power-up calibration", "s"),
               ("dnl_background_lsb", "after 32 background rounds", "^"),
               ("dnl_quiet_lsb", "power-up calibration without noise", "x"))


def seed_figures(folder):
    """name -> value of the figures that a run's command printed."""
    text = (folder / "command.log").read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def seeds_plot(folders, path):
    """Worst DNL of each seed, uncalibrated, after power-up alone, after the background rounds and
    after a noiseless power-up, each where the run printed it."""
    figures = [seed_figures(folder) for folder in folders]
    seeds = np.arange(1, len(folders) + 1)
    figure, axis = plt.subplots(figsize=(7, 3.4))
    for name, label, marker in SEED_SERIES:
        values = [found.get(name) for found in figures]
        if all(value is None for value in values):
            continue
        if any(value is None for value in values):
            raise measure.MeasureError(f"only some seeds printed {name}")
        mean = np.mean(values)
        axis.plot(seeds, values, marker, markersize=4, label=f"{label} (mean {mean:.3f})")
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("worst |DNL| (LSB)")
    axis.set_title(f"DNL of each seed, 1.08 V, {len(folders)} seeds", fontsize=9)
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def terms_plot(folders, path):
    terms = []
    for folder in folders:
        text = (folder / "calibrated.log").read_text()
        found = dict((int(bit), int(value)) for bit, value in re.findall(r"(?m)^term bit=(\d) value=(-?\d+)$", text))
        terms.append([found[bit] for bit in measure.TERM_BITS])
    terms = np.array(terms)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for index, bit in enumerate(measure.TERM_BITS):
        spread = np.linspace(-0.2, 0.2, len(terms))
        axis.plot(index + spread, terms[:, index], "o", markersize=3)
    axis.set_xticks(range(len(measure.TERM_BITS)), [f"E_{bit}" for bit in measure.TERM_BITS])
    axis.set_ylabel("stored term (1/32 LSB)")
    axis.set_title(f"Stored terms over {len(terms)} seeds", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def spectrum_plot(folder, path):
    codes = np.loadtxt(folder / "codes.csv")
    window = len(codes)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (1024 / 2) ** 2 * (window / 2) ** 2
    frequency = np.arange(len(power)) * 4.0 / window
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title(f"Model spectrum, {window} samples at 4 MS/s", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("--out", default=ROOT / "doc" / "figures", type=Path)
    options = arguments.parse_args(argv)
    try:
        folders = seed_folders("model_yield")
        linearity_plot(folders, options.out / "dnl_inl.png")
        seeds_plot(folders, options.out / "dnl_seeds.png")
        terms_plot(folders, options.out / "terms.png")
        spectrum_plot(SPEC / "model_sndr" / "tt", options.out / "spectrum.png")
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
