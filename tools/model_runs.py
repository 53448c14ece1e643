#!/usr/bin/env python3
"""Long runs on the real-number model: compression sweeps and PRBS7 eyes, each checked on the transistors."""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
from crossings import figures_of  # noqa: E402
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "model_runs"
CONFIG = "signoff/gainstage.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RANGES = {1: "high", 0: "low"}
CORES = 4

# compression
TONE_HZ = 1e9
SWEEP = np.geomspace(0.01, 1.2, 25)          # peak differential at the source
CHECKED = [0.05, 0.25, 0.8]                  # also run on the transistors at tt
TRAN_WINDOW_NS = (7.0, 12.0)                 # the tran bench's own five periods
MODEL_WINDOW_NS = (10.0, 20.0)

# eye
BIT_S = 100e-12
EDGE_PS = 20.0
PATTERN_BITS = 127
EYE_AMPLITUDES = {1: [0.02, 0.2], 0: [0.2, 0.5]}     # +- levels at the source, V
EYE_REPEATS = 4
CHECK_RANGE, CHECK_AMPLITUDE = 1, 0.2
CHECK_SKIP_BITS = 8
EYE_TOLERANCE = 0.10                          # of the transistors' eye height


class RunError(Exception):
    pass


# Pattern

def prbs7(count):
    """Bits of x^7 + x^6 + 1 from the all-ones register, as the model's testbench sends them."""
    register = 0x7F
    bits = []
    for _ in range(count):
        feedback = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | feedback) & 0x7F
        bits.append(feedback)
    return bits


def prbs_points(bits, amplitude, bit_s=BIT_S, edge_s=EDGE_PS * 1e-12):
    """PWL corners of the NRZ source, starting from zero at time zero, a linear edge at each bit."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        target = amplitude if bit else -amplitude
        if target != level:
            start = index * bit_s
            if start > points[-1][0]:
                points.append((start, level))
            points.append((start + edge_s, target))
            level = target
    return points


# Measurements

def compression_point(amplitudes, gains_db, drop_db=1.0):
    """Input amplitude and gain where the gain has fallen drop_db below that of the smallest amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if amplitudes.size < 2 or not np.all(np.diff(amplitudes) > 0):
        raise RunError("the amplitudes must rise")
    fall = gains_db - gains_db[0]
    below = np.flatnonzero(fall <= -drop_db)
    if not below.size:
        raise RunError(f"the gain falls by only {-fall.min():.2f} dB over the sweep")
    index = below[0]
    if index == 0:
        raise RunError("the gain is already compressed at the smallest amplitude")
    low, high = math.log(amplitudes[index - 1]), math.log(amplitudes[index])
    share = (-drop_db - fall[index - 1]) / (fall[index] - fall[index - 1])
    amplitude = math.exp(low + share * (high - low))
    gain = gains_db[index - 1] + share * (gains_db[index] - gains_db[index - 1])
    return amplitude, gain


def eye(t, v, bit_s, start, stop):
    """Eye height at the centre, eye width and peak-to-peak jitter of the zero crossings.

    The threshold is halfway between the extremes of the window. The centre is half a bit
    from the mean crossing phase, and the width is the bit less the crossings' spread.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 20 or stop - start < 8 * bit_s:
        raise RunError("the record is shorter than eight bits")
    t, v = t[inside], v[inside]
    if not np.all(np.isfinite(v)):
        raise RunError("the record holds values that are not finite")
    threshold = (v.max() + v.min()) / 2
    level = v - threshold

    # crossings and their phase in the bit
    edge = np.flatnonzero(np.sign(level[:-1]) * np.sign(level[1:]) < 0)
    if edge.size < 4:
        raise RunError("the record has fewer than four crossings")
    crossings = t[edge] - level[edge] * (t[edge + 1] - t[edge]) / (level[edge + 1] - level[edge])
    angle = 2 * math.pi * (crossings - start) / bit_s
    mean_phase = math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) * bit_s / (2 * math.pi)
    spread = (crossings - start - mean_phase + bit_s / 2) % bit_s - bit_s / 2
    jitter = spread.max() - spread.min()

    # levels at the centre of each bit
    first = start + mean_phase + bit_s / 2
    centres = np.arange(first, stop, bit_s)
    samples = np.interp(centres, t, level)
    ones, zeros = samples[samples > 0], samples[samples < 0]
    if not ones.size or not zeros.size:
        raise RunError("the centre samples hold only one level")
    return {"height": ones.min() - zeros.max(), "width": bit_s - jitter, "jitter": jitter,
            "phase": mean_phase % bit_s}


# Runs

def signoff_sim(bench, corners, settings, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(CORES),
               "--out", str(out.relative_to(ROOT))]
    for name, values in settings.items():
        command += ["--at", f"{name}=" + ",".join(str(value) for value in values)]
    print("$ " + " ".join(command), flush=True)
    # signoff sim exits non-zero where a run misses a row of the specification, so the
    # caller decides from the files that each run wrote
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "signoff.log").parent.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(done.stdout + done.stderr)
    return done.stdout


def printed_figure(output, bench, corner, settings, name):
    """A figure from signoff sim's line for one run, 'bench corner a=1 b=2: name=value, ...'."""
    wanted = {key: float(value) for key, value in settings}
    for line in output.splitlines():
        head, _, body = line.partition(": ")
        words = head.split()
        if len(words) < 2 or words[:2] != [bench, corner]:
            continue
        found = {key: float(value) for key, value in (word.split("=", 1) for word in words[2:])}
        if found != wanted:
            continue
        figures = figures_of(body) or {}
        if name in figures:
            return float(figures[name])
    raise RunError(f"signoff sim printed no {name} for {bench} at {corner} with {settings}")


def run_folder(out, bench, corner, settings):
    """The run folder of one corner and parameter setting, whose name signoff writes as corner_name_value."""
    wanted = {name: float(value) for name, value in settings}
    for folder in sorted((out / "spec" / bench).glob(f"{corner}_*")):
        words = folder.name[len(corner) + 1:]
        found = {}
        for name in wanted:
            marker = f"{name}_"
            if marker not in words:
                break
            value = words.split(marker, 1)[1].split("_", 1)[0]
            found[name] = float(value)
        if found == wanted:
            return folder
    raise RunError(f"no run folder of {bench} at {corner} with {settings}, see {out / 'signoff.log'}")


def fitted_parameters():
    """The model's parameters fitted by its bench at every corner, both ranges."""
    out = BUILD / "fits"
    signoff_sim("model", CORNERS, {"high_range": [0, 1]}, out)
    fits = {}
    for corner in CORNERS:
        for high_range in RANGES:
            path = run_folder(out, "model", corner, [("high_range", high_range)]) / "model_parameters.json"
            if not path.is_file():
                raise RunError(f"the model bench wrote no {path}, see {out / 'signoff.log'}")
            fits[corner, high_range] = json.loads(path.read_text())["parameters"]
    return fits


def gain_extremes(fits, high_range):
    by_gain = sorted(CORNERS, key=lambda corner: abs(fits[corner, high_range]["GAIN"]))
    return by_gain[0], by_gain[-1]


def model_wave(folder, parameters, high_range, **stimulus):
    folder.mkdir(parents=True, exist_ok=True)
    data = model_bench.simulate_model(folder, dict(parameters, HIGH_RANGE=high_range, **stimulus))
    return data[:, 0] * 1e-12, data[:, 1], data[:, 2]


def model_tone_gain(folder, parameters, high_range, amplitude, window_ns=MODEL_WINDOW_NS):
    t, source, output = model_wave(folder, parameters, high_range, MODE=0, TONE_GHZ=TONE_HZ / 1e9,
                                   AMPLITUDE=amplitude, START_NS=window_ns[0], STOP_NS=window_ns[1])
    return model_bench.tone_gain_db(t, source, output)


def compression(fits):
    rows, checks, sweeps = [], [], {}
    for high_range in RANGES:
        low, high = gain_extremes(fits, high_range)
        for corner in dict.fromkeys(["tt", low, high]):
            gains = [model_tone_gain(BUILD / "compression" / f"{corner}_{high_range}", fits[corner, high_range],
                                     high_range, amplitude) for amplitude in SWEEP]
            sweeps[f"{RANGES[high_range]} {corner}"] = gains
            amplitude, gain = compression_point(SWEEP, gains)
            output = amplitude * 10 ** (gain / 20) / 2
            role = "typical" if corner == "tt" else ("lowest gain" if corner == low else "highest gain")
            rows.append((RANGES[high_range], corner, role, gains[0], amplitude, output))

    # check on the transistors at tt, with the tran bench's own measure: 2 vout / vsource from the
    # peak-to-peak values over its last five periods
    out = BUILD / "compression_tran"
    output = signoff_sim("tran", ["tt"], {"amplitude": CHECKED, "high_range": [0, 1]}, out)
    for high_range in RANGES:
        for amplitude in CHECKED:
            settings = [("amplitude", amplitude), ("high_range", high_range)]
            transistors = printed_figure(output, "tran", "tt", settings, "gain_db")
            t, source, model = model_wave(BUILD / "compression" / f"check_{high_range}_{amplitude}",
                                          fits["tt", high_range], high_range, MODE=0, TONE_GHZ=TONE_HZ / 1e9,
                                          AMPLITUDE=amplitude, START_NS=TRAN_WINDOW_NS[0],
                                          STOP_NS=TRAN_WINDOW_NS[1])
            model_db = 20 * math.log10(2 * np.ptp(model) / np.ptp(source))
            checks.append((RANGES[high_range], amplitude, transistors, model_db))

    # for the datasheet's plot
    (BUILD / "compression.json").write_text(json.dumps(
        {"amplitudes": list(SWEEP), "sweeps": sweeps, "checks": checks}, indent=1) + "\n")
    return rows, checks


def eyes(fits):
    rows = []
    total = PATTERN_BITS * EYE_REPEATS * BIT_S
    for high_range in RANGES:
        slowest = min(CORNERS, key=lambda corner: fits[corner, high_range]["F0_GHZ"])
        for corner in dict.fromkeys(["tt", slowest]):
            for amplitude in EYE_AMPLITUDES[high_range]:
                t, source, output = model_wave(BUILD / "eye" / f"{corner}_{high_range}_{amplitude}",
                                               fits[corner, high_range], high_range, MODE=1,
                                               AMPLITUDE=amplitude, BIT_GBPS=1e-9 / BIT_S, EDGE_PS=EDGE_PS,
                                               START_NS=0.0, STOP_NS=total * 1e9)
                found = eye(t, output, BIT_S, PATTERN_BITS * BIT_S, total)
                rows.append((RANGES[high_range], corner, amplitude, found))

    # check on the transistors at tt, one pattern
    out = BUILD / "eye_tran"
    signoff_sim("prbs", ["tt"], {"amplitude": [CHECK_AMPLITUDE], "high_range": [CHECK_RANGE]}, out)
    folder = run_folder(out, "prbs", "tt", [("amplitude", CHECK_AMPLITUDE), ("high_range", CHECK_RANGE)])
    data = model_bench.read_columns(folder / "prbs.txt", 3)
    stop = PATTERN_BITS * BIT_S
    transistors = eye(data[:, 0], data[:, 2], BIT_S, CHECK_SKIP_BITS * BIT_S, stop)
    t, source, output = model_wave(BUILD / "eye" / "check", fits["tt", CHECK_RANGE], CHECK_RANGE, MODE=1,
                                   AMPLITUDE=CHECK_AMPLITUDE, BIT_GBPS=1e-9 / BIT_S, EDGE_PS=EDGE_PS,
                                   START_NS=0.0, STOP_NS=stop * 1e9)
    model = eye(t, output, BIT_S, CHECK_SKIP_BITS * BIT_S, stop)
    return rows, (transistors, model)


# Records

def parameter_table(fits):
    lines = ["| Corner | Range | GAIN | F0 | Q | VLIM | Sharpness | VOCM | CM slope | VPD |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for high_range in RANGES:
            p = fits[corner, high_range]
            lines.append(f"| {corner} | {RANGES[high_range]} | {p['GAIN']:.3f} | {p['F0_GHZ']:.2f} GHz | {p['Q']:.3f} "
                         f"| {p['VLIM']:.3f} V | {p['SHARPNESS']:.2f} | {p['VOCM']:.3f} V | {p['CM_SLOPE']:.3f} | {p['VPD']:.3f} V |")
    return lines


def write_compression(fits, rows, checks, path):
    lines = ["# Compression of the gain block", "",
             "Generated by `make compression` (tools/model_runs.py). The model's parameters come from the model "
             "bench (`signoff sim signoff/gainstage.toml model`) on the extracted core at each corner. The sweep "
             f"is a 1 GHz tone of {SWEEP[0] * 1e3:.0f} mV to {SWEEP[-1]:.1f} V peak differential at the source, "
             "and the gain is the fundamental's, 2 vout / vsource as for S21. The last column is the fundamental's "
             "amplitude at the output, which can exceed the limiter's VLIM, because a clipped sine's fundamental "
             "is up to 4/pi times its flat top.", "",
             "## Model", "",
             "| Range | Corner | Role | Small-signal gain | 1 dB compression, input peak | Fundamental at the output there, peak |",
             "|---|---|---|---|---|---|"]
    for name, corner, role, gain, amplitude, output in rows:
        lines.append(f"| {name} | {corner} | {role} | {gain:.2f} dB | {amplitude * 1e3:.0f} mV | {output * 1e3:.0f} mV |")
    lines += ["", "## Model against the transistors at tt", "",
              "The transistors run the tran bench (extracted core) with the amplitude as a parameter. Both "
              "columns use the bench's own measure, 2 vout / vsource from the peak-to-peak values over its "
              "last five periods (7 ns to 12 ns), so harmonics count in both.", "",
              "| Range | Input peak | Transistors | Model | Difference |", "|---|---|---|---|---|"]
    for name, amplitude, transistors, model in checks:
        lines.append(f"| {name} | {amplitude * 1e3:.0f} mV | {transistors:.2f} dB | {model:.2f} dB "
                     f"| {model - transistors:+.2f} dB |")
    lines += ["", "## Fitted parameters", ""] + parameter_table(fits)
    path.write_text("\n".join(lines) + "\n")


def write_eye(rows, check, path):
    transistors, model = check
    error = (model["height"] - transistors["height"]) / transistors["height"]
    verdict = "within" if abs(error) <= EYE_TOLERANCE else "outside"
    lines = ["# PRBS7 eye of the gain block", "",
             "Generated by `make eye` (tools/model_runs.py). A PRBS7 pattern (x^7 + x^6 + 1) at 10 Gb/s with "
             f"{EDGE_PS:.0f} ps linear edges drives the model from 50 ohm per side. The levels are the "
             "TIA's output range that each range serves: 20 mV and 200 mV peak differential in the high "
             "range, 200 mV and 500 mV in the low range. The eye is read over the last "
             f"{EYE_REPEATS - 1} of {EYE_REPEATS} repeats of the pattern at tt and at the corner with the "
             "lowest fitted F0. The model holds no noise, so its jitter is deterministic (intersymbol).", "",
             "## Model", "",
             "| Range | Corner | Input levels | Eye height | Eye width | Deterministic jitter |",
             "|---|---|---|---|---|---|"]
    for name, corner, amplitude, found in rows:
        lines.append(f"| {name} | {corner} | +-{amplitude * 1e3:.0f} mV | {found['height'] * 1e3:.1f} mV "
                     f"| {found['width'] * 1e12:.1f} ps | {found['jitter'] * 1e12:.2f} ps |")
    lines += ["", "## Model against the transistors at tt", "",
              f"One pattern of {PATTERN_BITS} bits in the {RANGES[CHECK_RANGE]} range at +-{CHECK_AMPLITUDE * 1e3:.0f} mV "
              "runs on the transistors (the prbs bench, extracted core) and on the model, both read from bit "
              f"{CHECK_SKIP_BITS} to the end. The tolerance on the model's eye height is "
              f"{EYE_TOLERANCE:.0%} of the transistors'.", "",
              "| Figure | Transistors | Model |", "|---|---|---|",
              f"| eye height | {transistors['height'] * 1e3:.1f} mV | {model['height'] * 1e3:.1f} mV |",
              f"| eye width | {transistors['width'] * 1e12:.1f} ps | {model['width'] * 1e12:.1f} ps |",
              f"| deterministic jitter | {transistors['jitter'] * 1e12:.2f} ps | {model['jitter'] * 1e12:.2f} ps |",
              "", f"The model's eye height is {error:+.1%} from the transistors', {verdict} the tolerance."]
    path.write_text("\n".join(lines) + "\n")
    return abs(error) <= EYE_TOLERANCE


# PRBS bench

def write_prbs_deck(path, bits=PATTERN_BITS):
    points = prbs_points(prbs7(bits), 1.0)
    pwl = " ".join(f"{time * 1e12:.0f}p {level:g}" for time, level in points)
    words = pwl.split(" ")
    chunks = [" ".join(words[i:i + 12]) for i in range(0, len(words), 12)]
    stop_ns = bits * BIT_S * 1e9
    text = f"""* PRBS7 at 10 Gb/s through the gain block
* Generated by tools/model_runs.py (python3 tools/model_runs.py prbs-deck); edit the generator.
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5
.param high_range=1
.param vicm=1.4
.param amplitude=200m
.include ../cells/gainstage.spice

* supply, bias and pins
vcc vcc 0 {{vdd}}
iref vcc iref 100u
vrange range 0 {{high_range*vdd}}
vpd pd 0 0
xdut inp inn outp outn iref range pd vcc 0 gainstage

* pattern of {bits} bits, +-1 V with {EDGE_PS:.0f} ps edges, scaled to the amplitude, from 50 ohm per side
vcm cm 0 {{vicm}}
vbits bits 0 pwl(
""" + "".join(f"+ {chunk}\n" for chunk in chunks) + f"""+ )
esrcp srcp cm bits 0 {{amplitude/2}}
esrcn srcn cm bits 0 {{-amplitude/2}}
rsrcp srcp inp 50
rsrcn srcn inn 50

* load
rload outp outn 100
cpad1 outp 0 50f
cpad2 outn 0 50f

* A 1 Gohm shunt on every node keeps the soft-start and tracking nodes defined while the
* operating point is found, at about a nanoampere per node.
.option method=gear reltol=1e-4 rshunt=1e9
.tran 1p {stop_ns:.1f}n 0 1p

* swing over the pattern, so the run prints a figure
.meas tran out_pp pp par('v(outp)-v(outn)') from=1n to={stop_ns:.1f}n

.control
set wr_singlescale
run
let source = v(srcp) - v(srcn)
let output = v(outp) - v(outn)
wrdata prbs.txt source output
.endc
.end
"""
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["compression", "eye", "prbs-deck"])
    args = parser.parse_args(argv)
    try:
        if args.what == "prbs-deck":
            write_prbs_deck(ROOT / "benches" / "prbs.sp")
            return 0
        BUILD.mkdir(parents=True, exist_ok=True)
        fits = fitted_parameters()
        if args.what == "compression":
            rows, checks = compression(fits)
            write_compression(fits, rows, checks, ROOT / "doc" / "compression.md")
            print((ROOT / "doc" / "compression.md").read_text())
            return 0
        rows, check = eyes(fits)
        held = write_eye(rows, check, ROOT / "doc" / "eye.md")
        print((ROOT / "doc" / "eye.md").read_text())
        return 0 if held else 1
    except (RunError, model_bench.BenchError, model_fit.FitError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
