"""Known-answer tests of the model bench's decks and of the eye and compression measurements."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import model_runs  # noqa: E402
from model_runs import RunError  # noqa: E402

UI = 100e-12
STEP = 1e-12


def nrz(bits, levels=None, rise_shift=0.0, fall_shift=0.0, edge=20e-12):
    """Differential NRZ samples with linear edges, each rising edge moved by rise_shift, each falling by fall_shift."""
    levels = np.where(np.asarray(bits) == 1, 1.0, -1.0) if levels is None else np.asarray(levels, dtype=float)
    t = np.arange(0, len(bits) * UI, STEP)
    v = np.full(t.shape, levels[0])
    for index in range(1, len(bits)):
        if levels[index] == levels[index - 1]:
            v[t >= index * UI] = levels[index]
            continue
        shift = rise_shift if levels[index] > levels[index - 1] else fall_shift
        start = index * UI + shift
        share = np.clip((t - start) / edge, 0, 1)
        later = t >= index * UI - edge
        v[later] = levels[index - 1] + (levels[index] - levels[index - 1]) * share[later]
    return t, v


# Pattern

def test_prbs7_period_and_balance():
    bits = model_runs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:14] == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs_points_follow_the_bits():
    bits = model_runs.prbs7(40)
    times, levels = zip(*model_runs.prbs_points(bits, 0.3))
    centres = (np.arange(len(bits)) + 0.5) * UI
    values = np.interp(centres, times, levels)
    assert np.allclose(values, np.where(np.array(bits) == 1, 0.3, -0.3))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_prbs_deck_carries_the_generated_pattern(tmp_path):
    deck = tmp_path / "prbs.sp"
    model_runs.write_prbs_deck(deck)
    assert deck.read_text() == (ROOT / "benches" / "prbs.sp").read_text(), "benches/prbs.sp is out of date"


def test_testbench_sends_the_same_pattern(tmp_path):
    data = model_bench.simulate_model(tmp_path, {"MODE": 1, "AMPLITUDE": 0.5, "STOP_NS": 13.0})
    centres = (np.arange(127) + 0.5) * UI / 1e-12
    sent = np.interp(centres, data[:, 0], data[:, 1])
    assert np.array_equal(sent > 0, np.array(model_runs.prbs7(127)) == 1)


# Eye

def test_clean_eye():
    bits = model_runs.prbs7(127)
    t, v = nrz(bits)
    found = model_runs.eye(t, v, UI, 0.0, len(bits) * UI)
    assert found["height"] == pytest.approx(2.0, abs=1e-9)
    assert found["jitter"] == pytest.approx(0.0, abs=1e-13)
    assert found["width"] == pytest.approx(UI, abs=1e-13)


def test_crossing_spread_is_the_jitter():
    bits = model_runs.prbs7(127)
    t, v = nrz(bits, rise_shift=5e-12, fall_shift=-5e-12)
    found = model_runs.eye(t, v, UI, 0.0, len(bits) * UI)
    assert found["jitter"] == pytest.approx(10e-12, abs=0.05e-12)
    assert found["width"] == pytest.approx(90e-12, abs=0.05e-12)
    assert found["height"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("weak", [1, 0])
def test_weakest_bit_sets_the_height(weak):
    # one bit of half level, once among the ones and once among the zeros
    bits = model_runs.prbs7(127)
    levels = np.where(np.array(bits) == 1, 1.0, -1.0)
    index = next(i for i in range(20, 127) if bits[i] == weak and bits[i - 1] == weak and bits[i + 1] == weak)
    levels[index] *= 0.5
    t, v = nrz(bits, levels=levels)
    found = model_runs.eye(t, v, UI, 0.0, len(bits) * UI)
    assert found["height"] == pytest.approx(1.5, abs=1e-9)


def test_eye_needs_a_record():
    t, v = nrz(model_runs.prbs7(127))
    with pytest.raises(RunError, match="eight bits"):
        model_runs.eye(t, v, UI, 0.0, 5 * UI)
    with pytest.raises(RunError, match="not finite"):
        model_runs.eye(t, np.where(t > 50 * UI, np.nan, v), UI, 0.0, 127 * UI)
    with pytest.raises(RunError, match="crossings"):
        model_runs.eye(t, np.sin(t * 0.0) + np.linspace(0, 1, t.size), UI, 0.0, 127 * UI)


# Compression

def test_compression_point_of_a_tanh():
    limit, gain = 0.5, 2.0
    amplitudes = np.geomspace(1e-4, 1.2, 800)
    gains_db = 20 * np.log10(limit * np.tanh(gain * amplitudes / limit) / amplitudes)
    amplitude, at_db = model_runs.compression_point(amplitudes, gains_db)

    # tanh(u) / u falls by 1 dB at u = 0.612
    u = 0.6
    for _ in range(50):
        u -= (math.tanh(u) / u - 10 ** (-1 / 20)) / ((1 / math.cosh(u) ** 2 - math.tanh(u) / u) / u)
    assert amplitude == pytest.approx(u * limit / gain, rel=2e-3)
    assert at_db == pytest.approx(20 * math.log10(gain) - 1, abs=2e-3)


def test_compression_point_needs_a_fall():
    amplitudes = np.geomspace(0.01, 0.1, 10)
    with pytest.raises(RunError, match="falls by only"):
        model_runs.compression_point(amplitudes, np.full(10, 6.0) - amplitudes)
    with pytest.raises(RunError, match="rise"):
        model_runs.compression_point(amplitudes[::-1], np.zeros(10))


def test_tone_gain_is_twice_the_ratio():
    t = np.arange(0, 10e-9, 1e-12)
    source = 0.2 * np.sin(2 * math.pi * 1e9 * t)
    output = -0.43 * np.sin(2 * math.pi * 1e9 * t) + 0.01 * np.sin(2 * math.pi * 3e9 * t)
    assert model_bench.tone_gain_db(t, source, output) == pytest.approx(20 * math.log10(4.3), abs=1e-6)


# Model bench

def test_deck_takes_signoff_models_and_cells(tmp_path):
    header, netlist, top = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "top.spice"
    deck = model_bench.write_deck(ROOT / "benches" / "sp.sp", tmp_path, [header, netlist, top])
    lines = deck.read_text().splitlines()
    assert lines[0] == (ROOT / "benches" / "sp.sp").read_text().splitlines()[0]
    assert lines[1:4] == [f".include {header}", f".include {netlist}", f".include {top}"]
    assert not [line for line in lines if line.startswith(".lib") or "../cells" in line]
    assert not [line for line in lines if line.startswith((".param vdd", ".param high_range"))]
    assert ".param vicm=1.4" in lines


def test_top_level_drops_only_the_leaf_includes(tmp_path):
    text = model_bench.write_top_level(tmp_path).read_text()
    assert ".include" not in text
    assert ".subckt gainstage " in text and "XCORE" in text


def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "not run by signoff" in done.stderr


def test_bench_fails_when_ngspice_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=2.5\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="2.5", SIGNOFF_HIGH_RANGE="1")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "ngspice failed" in done.stderr, done.stderr


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text(" v-sweep output\n0.0 1.0\n0.1 x\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(path, 2)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(tmp_path / "missing.txt", 2)
    path.write_text("0.0 1.0\n0.1 nan\n")
    with pytest.raises(model_bench.BenchError, match="not finite"):
        model_bench.read_columns(path, 2)
