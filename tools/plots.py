#!/usr/bin/env python3
"""Draws the datasheet's plots from the tt runs of make plots."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sparam  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/plots/spec"
OUT = ROOT / "doc"


def read_columns(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    return {name: data[:, index] for index, name in enumerate(names)}


def sparameters():
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for high, style in ((1, "-"), (0, "--")):
        frequency, single = sparam.read_wrdata(RUNS / f"sp/tt_high_range_{high}/sparam.txt")
        sdd = sparam.differential(single)
        label = "high range" if high else "low range"
        axes[0].semilogx(frequency / 1e9, sparam.db(abs(sdd[:, 1, 0])), style, color="C0", label=f"Sdd21, {label}")
        axes[1].semilogx(frequency / 1e9, sparam.db(abs(sdd[:, 0, 0])), style, color="C1", label=f"Sdd11, {label}")
        axes[1].semilogx(frequency / 1e9, sparam.db(abs(sdd[:, 1, 1])), style, color="C2", label=f"Sdd22, {label}")
    axes[0].set_ylabel("gain (dB)")
    axes[1].set_ylabel("reflection (dB)")
    axes[1].axhline(-10, color="grey", linewidth=0.8)
    axes[1].axvline(5, color="grey", linewidth=0.8)
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Differential S-parameters, extracted core, tt (make plots)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "sparameters_tt.png", dpi=110)


def modes():
    waves = read_columns(RUNS / "modes/tt/modes.txt")
    time = waves["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(9, 5.2), sharex=True)
    axes[0].plot(time, waves["vocm"], label="output common mode")
    axes[0].plot(time, waves["v(range)"] / 2.5 * 0.2 + 1.1, label="range (scaled)")
    axes[0].plot(time, waves["v(pd)"] / 2.5 * 0.2 + 1.1, label="pd (scaled)")
    axes[0].set_ylabel("V")
    axes[1].plot(time, waves["vce"], color="C3", label="greatest npn13G2 collector-emitter")
    axes[1].axhline(1.5, color="grey", linewidth=0.8)
    axes[1].set_ylabel("V")
    axes[2].plot(time, waves["idd"], color="C4", label="supply current")
    axes[2].set_ylabel("mA")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="lower right")
    figure.suptitle("Start-up in both ranges, range changes, power-down and release, extracted core, tt (make plots)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "modes_tt.png", dpi=110)


if __name__ == "__main__":
    sparameters()
    modes()
