#!/usr/bin/env python3
"""Model bench: the blocks at signoff's corner, the model's fit, and the model's S21 at 1 GHz."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
import sparam  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SP_DECK = ROOT / "benches" / "sp.sp"
TRANSFER_DECK = ROOT / "benches" / "model_transfer.sp"
TOP_LEVEL = ROOT / "cells" / "gainstage.spice"
MODEL_SOURCES = [ROOT / "model" / "gainstage.sv", ROOT / "model" / "gainstage_tb.sv"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

CM_STEP = 0.03                  # the transfer deck's step of the input common mode
TONE_HZ = 1e9
TONE_AMPLITUDE = 0.01           # peak differential at the source, as in the tran bench
TONE_STOP_NS = 20.0
TONE_START_NS = 10.0            # ten periods of settling, ten measured


class BenchError(Exception):
    pass


# Run folder

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_HIGH_RANGE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise BenchError(f"the kit has no {kit / name}")
        lines.append(f"osdi {kit / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_top_level(folder):
    """cells/gainstage.spice without its leaf includes, which the netlist from signoff holds."""
    text = TOP_LEVEL.read_text()
    kept = [line for line in text.splitlines() if not re.match(r"\s*\.include\s+gs_\w+\.spice", line, re.I)]
    path = folder / "gainstage_top.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def write_deck(source, folder, includes):
    """A bench deck with its own models, cells and corner parameters replaced by signoff's."""
    lines = source.read_text().splitlines()
    dropped = re.compile(r"\s*(\.lib\s|\.include\s+\.\./cells/|\.param\s+(vdd|high_range)\s*=)", re.I)
    kept = [line for line in lines[1:] if not dropped.match(line)]
    body = [lines[0]] + [f".include {path}" for path in includes] + kept
    path = folder / source.name
    path.write_text("\n".join(body) + "\n")
    return path


def simulate(deck, folder):
    log = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    failed = re.search(r"^(.*\berror\b.*|.*no convergence.*|.*simulation\(s\) aborted.*)$", text, re.I | re.M)
    if done.returncode != 0 or failed:
        where = failed.group(1).strip() if failed else f"exit status {done.returncode}"
        raise BenchError(f"{deck.name}: ngspice failed ({where}), see {log}")
    return text


def printed(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise BenchError(f"the deck printed no {name}")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def read_columns(path, count):
    """Numbers of a wrdata or testbench file, below its one header line if it has one."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as err:
        raise BenchError(f"cannot read {path}: {err.strerror}") from None
    if lines and not re.match(r"[-+.\d]", lines[0][0]):
        lines = lines[1:]
    try:
        data = np.array([[float(word) for word in line] for line in lines])
    except ValueError as err:
        raise BenchError(f"{path}: {err}") from None
    if data.ndim != 2 or data.shape[1] != count or len(data) < 2:
        raise BenchError(f"{path}: expected {count} columns of numbers")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not finite")
    return data


# Model run

def simulate_model(folder, overrides, name="model"):
    """One run of the model's testbench with its parameters overridden; its samples as an array."""
    command = ["iverilog", "-g2012", "-Wall", "-o", f"{name}.vvp"]
    command += [f"-Pgainstage_tb.{key}={value if isinstance(value, int) else repr(float(value))}"
                for key, value in overrides.items()]
    command += [str(path) for path in MODEL_SOURCES]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise BenchError(f"iverilog: {(compiled.stdout + compiled.stderr).strip() or 'failed'}")
    run = subprocess.run(["vvp", "-n", f"{name}.vvp", f"+out={name}.txt"], cwd=folder,
                         capture_output=True, text=True)
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp: exit status {run.returncode}, see {folder / (name + '.log')}")
    return read_columns(folder / f"{name}.txt", 4)


def run_model(folder, parameters, high_range):
    """The model with a 1 GHz tone, and its S21 as the sp bench defines it, 2 vout / vsource."""
    data = simulate_model(folder, dict(parameters, HIGH_RANGE=high_range, MODE=0, TONE_GHZ=TONE_HZ / 1e9,
                                       AMPLITUDE=TONE_AMPLITUDE, STOP_NS=TONE_STOP_NS,
                                       START_NS=TONE_START_NS), "tone")
    return tone_gain_db(data[:, 0] * 1e-12, data[:, 1], data[:, 2])


def tone_gain_db(t, source, output, freq=TONE_HZ):
    """S21 of a tone as the sp bench defines it, 2 vout / vsource, from the fundamentals."""
    return 20 * math.log10(2 * abs(model_fit.tone_phasor(t, output, freq))
                           / abs(model_fit.tone_phasor(t, source, freq)))


# Bench

def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    high_range = int(float(env["SIGNOFF_HIGH_RANGE"]))
    write_spiceinit(folder)
    includes = [Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), write_top_level(folder)]

    # small signal, the sp bench itself
    simulate(write_deck(SP_DECK, folder, includes), folder)
    freq, sdd21 = model_fit.read_sdd21(folder / "sparam.txt")
    reference = np.flatnonzero(np.abs(freq - TONE_HZ) <= TONE_HZ * 1e-6)
    if not reference.size:
        raise BenchError("the sp run has no point at 1 GHz")
    transistor_db = 20 * math.log10(abs(sdd21[reference[0]]))
    response = model_fit.fit_response(freq, sdd21 / 2)

    # large signal, common mode and power-down
    text = simulate(write_deck(TRANSFER_DECK, folder, includes), folder)
    positive = read_columns(folder / "transfer_positive.txt", 2)
    negative = read_columns(folder / "transfer_negative.txt", 2)
    sweep = np.concatenate([negative[::-1], positive[1:]])
    limit = model_fit.fit_tanh(sweep[:, 0], sweep[:, 1])
    vocm = printed(text, "vocm_v")
    cm_slope = (printed(text, "vocm_up_v") - vocm) / CM_STEP
    vpd = printed(text, "vpd_v")

    parameters = {"GAIN": response.gain, "F0_GHZ": response.f0_ghz, "Q": response.q,
                  "VLIM": limit.vlim, "SHARPNESS": limit.sharpness, "VOS": 0.0, "VOCM": vocm,
                  "CM_SLOPE": cm_slope, "VPD": vpd}
    (folder / "model_parameters.json").write_text(json.dumps(
        {"high_range": high_range, "parameters": parameters,
         "poles_ghz": [str(pole) for pole in response.poles_ghz],
         "dc_gain": limit.g0}, indent=2) + "\n")
    model_db = run_model(folder, parameters, high_range)

    figures = {"gain": response.gain, "f0_ghz": response.f0_ghz, "q": response.q}
    first = response.poles_ghz[0]
    if isinstance(first, complex):
        figures.update(pole_real_ghz=first.real, pole_imag_ghz=abs(first.imag))
    else:
        figures.update(pole1_ghz=first, pole2_ghz=response.poles_ghz[1])
    figures.update({
        "fit_error_db": response.mag_error_db, "fit_error_deg": response.phase_error_deg,
        "dc_gain": limit.g0, "vlim_v": limit.vlim, "sharpness": limit.sharpness,
        "vocm_v": vocm, "cm_slope": cm_slope, "vpd_v": vpd,
        "transistor_s21_db": transistor_db, "model_s21_db": model_db,
        "error_db": abs(model_db - transistor_db),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_fit.FitError, sparam.SparamError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
