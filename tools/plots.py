#!/usr/bin/env python3
"""Draws the datasheet's plots from the runs of make plots, make compression and make eye."""

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_runs  # noqa: E402
import sparam  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_RUNS = ROOT / "build/model_runs"
OUT = ROOT / "doc"
CORNERS = {"tt": "-", "ss_hot": ":"}


class PlotError(Exception):
    pass


def read_columns(path):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as err:
        raise PlotError(f"cannot read {path}: {err.strerror}") from None
    names = lines[0].split()
    data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    return {name: data[:, index] for index, name in enumerate(names)}


def run_folder(bench, corner, high_range=None):
    settings = [] if high_range is None else [("high_range", high_range)]
    out = ROOT / "build/plots" / ("modes" if bench == "modes" else "small_signal")
    try:
        if high_range is None:
            folder = out / "spec" / bench / corner
            if not folder.is_dir():
                raise model_runs.RunError(f"no run folder {folder}")
            return folder
        return model_runs.run_folder(out, bench, corner, settings)
    except model_runs.RunError as err:
        raise PlotError(str(err)) from None


def finish(figure, title, name):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=100)
    plt.close(figure)


def sparameters():
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))
    for corner, style in CORNERS.items():
        for high_range, color in ((1, "C0"), (0, "C1")):
            frequency, single = sparam.read_wrdata(run_folder("sp", corner, high_range) / "sparam.txt")
            sdd = sparam.differential(single)
            label = f"{'high' if high_range else 'low'} range, {corner}"
            for axis, (row, column) in zip(axes, ((1, 0), (0, 0), (1, 1))):
                axis.semilogx(frequency / 1e9, sparam.db(abs(sdd[:, row, column])), style, color=color, label=label)
    for axis, name in zip(axes, ("Sdd21", "Sdd11", "Sdd22")):
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("dB")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    for axis in axes[1:]:
        axis.axhline(-10, color="grey", linewidth=0.8)
        axis.axvline(5, color="grey", linewidth=0.8)
    finish(figure, "Differential S-parameters, extracted, at tt and at ss_hot, the worst corner (make plots)",
           "sparameters.png")


def noise():
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner, style in CORNERS.items():
        waves = read_columns(run_folder("noise", corner, 1) / "noise.txt")
        axis.semilogx(waves["frequency"] / 1e9, waves["nf_sweep_db"], style, color="C0", label=f"high range, {corner}")
    axis.axhline(7, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_ylim(0, 8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    finish(figure, "Noise figure from 100 ohm, extracted (make plots)", "noise_figure.png")


def modes():
    waves = read_columns(run_folder("modes", "tt") / "modes.txt")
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
    finish(figure, "Start-up in both ranges, range changes, power-down and release, extracted, tt (make plots)",
           "modes_tt.png")


def compression():
    path = MODEL_RUNS / "compression.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as err:
        raise PlotError(f"cannot read {path} ({err}); run make compression first") from None
    amplitudes = np.array(record["amplitudes"]) * 1e3
    figure, axis = plt.subplots(figsize=(7, 4))
    for index, (name, gains) in enumerate(record["sweeps"].items()):
        axis.semilogx(amplitudes, gains, color=f"C{index}", label=f"model, {name}, fundamental")
    for index, (range_name, amplitude, transistors, model) in enumerate(record["checks"]):
        axis.semilogx(amplitude * 1e3, transistors, "ko", markersize=4,
                      label="transistors, tt, tran bench's peak-to-peak measure" if index == 0 else None)
        axis.semilogx(amplitude * 1e3, model, "kx", markersize=5,
                      label="model, tt, the same measure" if index == 0 else None)
    axis.set_xlabel("input peak, differential at the source (mV)")
    axis.set_ylabel("gain, 2 vout / vsource (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6)
    finish(figure, "Compression at 1 GHz, model fitted on the extracted core (make compression)",
           "compression.png")


def fold(time, values, start):
    """Traces two bits long from start on, for an eye."""
    span = 2 * model_runs.BIT_S
    window = np.floor((time - start) / span)
    for index in np.unique(window[window >= 0]):
        kept = window == index
        yield time[kept] - start - index * span, values[kept]


def eye():
    check = model_runs.run_folder(MODEL_RUNS / "eye_tran", "prbs", "tt",
                                  [("amplitude", model_runs.CHECK_AMPLITUDE), ("high_range", model_runs.CHECK_RANGE)])
    transistors = model_runs.model_bench.read_columns(check / "prbs.txt", 3)
    model = model_runs.model_bench.read_columns(MODEL_RUNS / "eye" / "check" / "model.txt", 4)
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    bit = model_runs.BIT_S
    start = model_runs.CHECK_SKIP_BITS * bit
    stop = model_runs.PATTERN_BITS * bit
    for axis, (time, output, name) in zip(axes, ((model[:, 0] * 1e-12, model[:, 2], "model"),
                                                  (transistors[:, 0], transistors[:, 2], "transistors"))):
        phase = model_runs.eye(time, output, bit, start, stop)["phase"]
        for trace_time, trace in fold(time[time <= stop], output[time <= stop], start + phase + bit / 2):
            axis.plot(trace_time * 1e12, trace * 1e3, color="C0", linewidth=0.4)
        axis.set_title(f"{name}, tt", fontsize=9)
        axis.set_xlabel("time (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("differential output (mV)")
    finish(figure, f"PRBS7 at 10 Gb/s, high range, +-{model_runs.CHECK_AMPLITUDE * 1e3:.0f} mV at the source, "
           "extracted core (make eye)", "eye.png")


if __name__ == "__main__":
    try:
        for plot in (sparameters, noise, modes, compression, eye):
            plot()
    except (PlotError, model_runs.RunError, model_runs.model_bench.BenchError, sparam.SparamError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
