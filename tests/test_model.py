"""Known-answer tests of the gain block's real-number model in Icarus and Verilator."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "gainstage.sv"
BENCH = ROOT / "model" / "gainstage_tb.sv"
HEADER = "# time_ps vs_d vout_d vout_cm"

# model defaults, high range
GAIN = -2.152
F0_GHZ = 16.66
Q = 0.496
VLIM = 0.548
SHARPNESS = 2.18
VOCM = 1.454
CM_SLOPE = 0.985
VPD = 1.395

RANGE_TOP = """`timescale 1ps / 1fs
module range_top;
  real inp, inn, outp, outn;
  logic range, pd;

  gainstage_model #(.HIGH_GAIN(-2.0), .LOW_GAIN(-0.5), .HIGH_VOCM(1.50), .LOW_VOCM(1.30),
                    .HIGH_VLIM(0.8), .LOW_VLIM(0.8), .HIGH_SHARPNESS(1.0), .LOW_SHARPNESS(1.0), .VPD(2.4)) dut (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .range(range), .pd(pd)
  );

  task automatic show(input string label);
    $display("%s %.9e %.9e", label, outp - outn, (outp + outn) / 2.0);
  endtask

  initial begin
    inp = 1.405;
    inn = 1.395;
    range = 1;
    pd = 0;
    #1999.5 show("high");
    #0.25 range = 0;
    #0.5 show("switched");
    #1999.5 show("low");
    #0.5 pd = 1;
    #0.5 show("down");
    #999.5 pd = 0;
    #0.5 show("released");
    #1999.0 show("settled");
    $finish;
  end
endmodule
"""


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(command, folder):
    return subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)


def verilator_clean(result):
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert not [line for line in text.splitlines() if line.startswith("%")], text


def read_wave(path):
    lines = path.read_text().splitlines()
    assert lines and lines[0] == HEADER, f"{path}: bad header"
    wave = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    assert wave.ndim == 2 and wave.shape[1] == 4 and len(wave) > 0, f"{path}: bad rows"
    assert np.all(np.isfinite(wave)), f"{path}: non-finite values"
    return {name: wave[:, column] for column, name in enumerate(("time_ps", "vs_d", "vout_d", "vout_cm"))}


def icarus(folder, **parameters):
    options = [f"-Pgainstage_tb.{name}={value!r}" for name, value in parameters.items()]
    compiled = run([tool("iverilog"), "-g2012", "-Wall", "-o", "bench.vvp", *options, MODEL, BENCH], folder)
    assert compiled.returncode == 0 and not compiled.stdout + compiled.stderr, compiled.stdout + compiled.stderr
    simulated = run([tool("vvp"), "-n", "bench.vvp", "+out=wave.txt"], folder)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    return read_wave(folder / "wave.txt")


def response(wave, frequency_ghz):
    """Output over source phasor, from least-squares sines at the known frequency."""
    phase = 2.0 * np.pi * frequency_ghz * 1e-3 * wave["time_ps"]
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])

    def phasor(signal):
        (_, cosine, sine), *_ = np.linalg.lstsq(basis, signal, rcond=None)
        return complex(cosine, -sine)

    return phasor(wave["vout_d"]) / phasor(wave["vs_d"])


def prbs7(count):
    register = [1] * 7
    bits = []
    for _ in range(count):
        feedback = register[0] ^ register[1]
        register = register[1:] + [feedback]
        bits.append(feedback)
    return np.array(bits)


# acceptance

def test_icarus_accepts_both_files_without_warnings(tmp_path):
    for files in ([MODEL], [MODEL, BENCH]):
        result = run([tool("iverilog"), "-g2012", "-Wall", "-o", "check.vvp", *files], tmp_path)
        assert result.returncode == 0 and not result.stdout + result.stderr, result.stdout + result.stderr


def test_verilator_lint_is_clean(tmp_path):
    verilator = tool("verilator")
    verilator_clean(run([verilator, "--lint-only", "-Wall", "--timing", MODEL], tmp_path))
    verilator_clean(run([verilator, "--lint-only", "-Wall", "--timing", "--top-module", "gainstage_tb",
                         MODEL, BENCH], tmp_path))


def test_bench_needs_an_output_file(tmp_path):
    compiled = run([tool("iverilog"), "-g2012", "-Wall", "-o", "bench.vvp", MODEL, BENCH], tmp_path)
    assert compiled.returncode == 0, compiled.stderr
    simulated = run([tool("vvp"), "-n", "bench.vvp"], tmp_path)
    assert simulated.returncode != 0
    assert "+out=PATH" in simulated.stdout + simulated.stderr


def test_verilator_agrees_with_icarus(tmp_path_factory):
    parameters = {"MODE": 1, "AMPLITUDE": 0.3, "GAIN": -1.5, "F0_GHZ": 20.0, "Q": 0.6, "HIGH_RANGE": 0,
                  "STOP_NS": 15.0, "START_NS": 1.0}
    reference = icarus(tmp_path_factory.mktemp("icarus"), **parameters)

    folder = tmp_path_factory.mktemp("verilator")
    options = [f"-G{name}={value!r}" for name, value in parameters.items()]
    verilator_clean(run([tool("verilator"), "--binary", "--timing", "-Wall", "--build-jobs", "1",
                         "--top-module", "gainstage_tb", "--Mdir", "build", *options, MODEL, BENCH], folder))
    simulated = run([folder / "build" / "Vgainstage_tb", "+out=wave.txt"], folder)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    wave = read_wave(folder / "wave.txt")

    assert len(wave["time_ps"]) == len(reference["time_ps"]) == 14000
    for name in reference:
        assert np.allclose(wave[name], reference[name], rtol=1e-5, atol=1e-9), name


# gain and phase

def test_low_frequency_gain_is_inverted(tmp_path):
    wave = icarus(tmp_path, TONE_GHZ=0.1, AMPLITUDE=0.01, STOP_NS=50.0, START_NS=10.0)
    gain = response(wave, 0.1)
    assert abs(gain) == pytest.approx(abs(GAIN), rel=5e-3)
    assert abs(math.degrees(np.angle(-gain))) < 2.0
    assert np.allclose(wave["vout_cm"], VOCM, atol=1e-9)


@pytest.mark.parametrize("corner", [
    {"HIGH_RANGE": 1},
    {"HIGH_RANGE": 0, "GAIN": -1.048, "F0_GHZ": 23.5, "Q": 0.61},
], ids=["high", "low"])
def test_pole_pair_at_its_natural_frequency(tmp_path, corner):
    gain, f0_ghz, q = corner.get("GAIN", GAIN), corner.get("F0_GHZ", F0_GHZ), corner.get("Q", Q)
    wave = icarus(tmp_path, TONE_GHZ=f0_ghz, AMPLITUDE=0.01, STOP_NS=4.0, START_NS=1.0, **corner)
    measured = response(wave, f0_ghz)
    assert abs(measured) == pytest.approx(abs(gain) * q, rel=1e-2)
    assert math.degrees(np.angle(-measured)) == pytest.approx(-90.0, abs=2.0)


# limit and PRBS7

@pytest.fixture(scope="module")
def large_prbs(tmp_path_factory):
    return icarus(tmp_path_factory.mktemp("prbs"), MODE=1, AMPLITUDE=1.0, STOP_NS=13.0)


def test_large_input_approaches_the_limit(large_prbs):
    peak = np.max(np.abs(large_prbs["vout_d"]))
    assert peak <= VLIM
    assert peak > 0.98 * VLIM
    ratio = abs(GAIN) * 1.0 / VLIM
    assert peak == pytest.approx(VLIM * math.tanh(ratio ** SHARPNESS) ** (1 / SHARPNESS), rel=1e-3)


def test_sharpened_knee_matches_the_fitter(tmp_path):
    # the limiter of the fitter (tools/model_fit.py) and of the model must be one function
    import sys
    sys.path.insert(0, str(ROOT / "tools"))
    import model_fit

    wave = icarus(tmp_path, MODE=1, AMPLITUDE=0.2, SHARPNESS=2.2, VLIM=0.55, F0_GHZ=500.0, STOP_NS=3.0)
    # samples on a level, 10 ps after its edge has ended
    flat = np.abs(wave["vs_d"]) == 0.2
    settled = flat & np.concatenate([np.zeros(10, dtype=bool), np.all(
        [flat[shift:len(flat) - 10 + shift] for shift in range(10)], axis=0)])
    assert np.count_nonzero(settled) > 1000
    expected = model_fit.limiter(GAIN * wave["vs_d"][settled], 0.55, 2.2)
    assert np.max(np.abs(wave["vout_d"][settled] - expected)) < 2e-3
    assert np.max(np.abs(expected)) > 0.5 * 0.55
    plain = model_fit.limiter(GAIN * wave["vs_d"][settled], 0.55, 1.0)
    assert np.max(np.abs(wave["vout_d"][settled] - plain)) > 2e-2


def test_prbs7_pattern_and_edges(large_prbs):
    bits = prbs7(130)
    levels = np.where(bits == 1, 1.0, -1.0)
    time_ps = large_prbs["time_ps"]

    def at(time):
        index = np.searchsorted(time_ps, time)
        assert np.all(time_ps[index] == time)
        return index

    centres = at(np.arange(130) * 100.0 + 50.0)
    assert np.array_equal(large_prbs["vs_d"][centres], levels)
    assert np.array_equal(np.sign(large_prbs["vout_d"][centres]), -levels)
    assert np.array_equal(bits[127:], bits[:3])

    changes = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    assert np.allclose(large_prbs["vs_d"][at(changes * 100.0 + 10.0)], 0.0, atol=1e-12)
    assert np.allclose(large_prbs["vs_d"][at(changes * 100.0 + 5.0)], -0.5 * levels[changes], atol=1e-12)


# power-down, range pin and offset

def test_power_down_holds_both_outputs(tmp_path):
    wave = icarus(tmp_path, MODE=2, PD_NS=10.0, STOP_NS=20.0)
    down = wave["time_ps"] >= 10000.0
    assert np.count_nonzero(down) == 10000
    assert np.all(wave["vout_cm"][down] == pytest.approx(VPD, abs=1e-9))
    assert np.all(wave["vout_d"][down] == 0.0)
    assert np.allclose(wave["vout_cm"][~down], VOCM, atol=1e-9)
    assert np.max(np.abs(wave["vout_d"][~down])) > 0.01


def test_range_pin_selects_the_set(tmp_path):
    (tmp_path / "range_top.sv").write_text(RANGE_TOP)
    compiled = run([tool("iverilog"), "-g2012", "-Wall", "-o", "top.vvp", MODEL, "range_top.sv"], tmp_path)
    assert compiled.returncode == 0 and not compiled.stdout + compiled.stderr, compiled.stdout + compiled.stderr
    simulated = run([tool("vvp"), "-n", "top.vvp"], tmp_path)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    shown = {fields[0]: (float(fields[1]), float(fields[2]))
             for fields in (line.split() for line in simulated.stdout.splitlines()) if len(fields) == 3}
    assert set(shown) == {"high", "switched", "low", "down", "released", "settled"}, simulated.stdout

    high = 0.8 * math.tanh(-2.0 * 0.01 / 0.8)
    low = 0.8 * math.tanh(-0.5 * 0.01 / 0.8)
    assert shown["high"] == pytest.approx((high, 1.50), rel=1e-6)
    assert shown["switched"] == pytest.approx((low, 1.30), rel=1e-6)
    assert shown["low"] == pytest.approx((low, 1.30), rel=1e-6)
    assert shown["down"] == pytest.approx((0.0, 2.4), abs=1e-12)
    assert abs(shown["released"][0]) < 1e-6
    assert shown["settled"] == pytest.approx((low, 1.30), rel=1e-6)


def test_offset_shifts_the_output(tmp_path):
    wave = icarus(tmp_path, AMPLITUDE=0.0, VOS=0.005, STOP_NS=2.0, START_NS=1.0)
    assert np.allclose(wave["vout_d"], GAIN * 0.005, rtol=1e-3, atol=0.0)


def test_output_common_mode_follows_the_source(tmp_path):
    wave = icarus(tmp_path, VICM=1.43, CM_SLOPE=0.9, STOP_NS=2.0)
    assert np.allclose(wave["vout_cm"], VOCM + 0.9 * 0.03, atol=1e-9)
