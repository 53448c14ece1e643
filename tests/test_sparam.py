"""Tests of tools/sparam.py."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "sparam.py"

sys.path.insert(0, str(ROOT / "tools"))
import sparam  # noqa: E402

NAMES = ["s21_db", "s11_max_db", "s22_max_db", "bw_ghz", "k_min", "delta_max"]

# Single-ended port pairs to modes, typed here apart from the script's own
TO_MODES = np.array([[1, -1, 0, 0],
                     [0, 0, 1, -1],
                     [1, 1, 0, 0],
                     [0, 0, 1, 1]]) / math.sqrt(2)

GRID_GHZ = [0.09, 0.1, 0.5, 1, 2, 5, 5.2, 10, 20, 30, 32]


# Helpers

def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    notes = []
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
            assert math.isfinite(values[name.strip()])
        else:
            assert not line.lower().startswith("error")
            notes.append(line)
    assert list(values) == NAMES
    return values, notes


def write_wrdata(path, freq, s):
    ports = s.shape[-1]
    order = [(i, j) for i in range(1, ports + 1) for j in range(1, ports + 1)]
    names = ["frequency"] + [f"S_{i}_{j}" for i, j in order for _ in range(2)]
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for f, matrix in zip(freq, s):
        row = [f]
        for i, j in order:
            row += [matrix[i - 1, j - 1].real, matrix[i - 1, j - 1].imag]
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def four_port(sdd11, sdd12, sdd21, sdd22):
    """Single-ended four-ports of a purely differential two-port, one matrix per point."""
    mm = np.zeros((len(sdd11), 4, 4), dtype=complex)
    mm[:, 0, 0] = sdd11
    mm[:, 0, 1] = sdd12
    mm[:, 1, 0] = sdd21
    mm[:, 1, 1] = sdd22
    return TO_MODES.T @ mm @ TO_MODES


def sweep(tmp_path, freq_ghz, sdd11, sdd12, sdd21, sdd22):
    path = tmp_path / "sparam.txt"
    count = len(freq_ghz)
    parameters = [np.broadcast_to(np.asarray(x, dtype=complex), count) for x in (sdd11, sdd12, sdd21, sdd22)]
    write_wrdata(path, np.array(freq_ghz) * 1e9, four_port(*parameters))
    return figures(path)


# Handbook two-port

def test_handbook_two_port():
    freq, s = sparam.read_wrdata(CASES / "handbook_1g88.txt", ports=2)
    assert freq == pytest.approx([1.88e9])

    # k = 1.05 and MAG = 5.57 (7.5 dB) in High-Frequency Amplifiers, section
    # 27.2.3. abs(Delta) = abs((-0.3223 + j0.2527)(0.09015 - j0.249)
    # - (0.1428 + j0.1833)(1.178 + j1.3254)) = 0.3211 by hand.
    assert sparam.rollett_k(s)[0] == pytest.approx(1.05, abs=0.005)
    assert sparam.max_available_gain(s)[0] == pytest.approx(5.57, abs=0.01)
    assert 10 * math.log10(sparam.max_available_gain(s)[0]) == pytest.approx(7.5, abs=0.05)
    assert sparam.delta_magnitude(s)[0] == pytest.approx(0.3211, abs=0.0005)


def test_two_port_edges():
    unilateral = np.array([[0.5, 0], [3, 0.5]], dtype=complex)
    assert sparam.rollett_k(unilateral) == math.inf

    # k = (1 - 0.81 - 0.81 + 0.61^2) / (2 * 0.1 * 2) = -0.62 below 1
    potentially_unstable = np.array([[0.9, 0.1], [2, 0.9]], dtype=complex)
    assert sparam.rollett_k(potentially_unstable) == pytest.approx((1 - 1.62 + 0.61 ** 2) / 0.4)
    assert math.isnan(sparam.max_available_gain(potentially_unstable))


# Matched attenuator

def test_attenuator():
    values, notes = figures(CASES / "attenuator_6db.txt")

    # Sdd21 = Sdd12 = (0.5 + 0.5) / 2 = 0.5 and Sdd11 = Sdd22 = 0, so
    # Delta = -0.25 and k = (1 + 0.0625) / (2 * 0.25) = 2.125.
    assert values["s21_db"] == pytest.approx(-6.0206, abs=0.001)
    assert values["k_min"] == pytest.approx(2.125, abs=1e-6)
    assert values["delta_max"] == pytest.approx(0.25, abs=1e-6)

    # Matched ports print the dB floor, a flat Sdd21 the top of the file
    assert values["s11_max_db"] == sparam.DB_FLOOR
    assert values["s22_max_db"] == sparam.DB_FLOOR
    assert values["bw_ghz"] == 30
    assert len(notes) == 1 and "lower bound" in notes[0]


def test_unilateral(tmp_path):
    # Sdd12 = 0 makes k infinite, printed clipped
    values, _ = sweep(tmp_path, [0.1, 1, 10, 30], 0.1, 0, 2.0, 0.1)
    assert values["k_min"] == sparam.K_CLIP
    assert values["delta_max"] == pytest.approx(0.01, abs=1e-9)


# Mixed-mode conversion

def test_mixed_mode_known_answer():
    # The file holds the single-ended S of this mixed-mode matrix (rows and
    # columns d1, d2, c1, c2), one S_i_j column by column in its header.
    # Sdd21 is -2 + j0.4 but Scc21 is 0.6 - j0.2, so the sides are inverted.
    expected = np.array([[0.10, 0.02, 0.04, 0.01],
                         [-2.00 + 0.40j, 0.20, 0.30, 0.06],
                         [0.08, 0.03, 0.50, 0.05],
                         [0.12, 0.14, 0.60 - 0.20j, -0.40]])
    freq, s = sparam.read_wrdata(CASES / "mixed_mode.txt")
    assert len(freq) == 5
    for matrix in sparam.mixed_mode(s):
        np.testing.assert_allclose(matrix, expected, atol=1e-9)

    # Sdd21 = (S31 - S32 - S41 + S42) / 2 from the typed S
    # = ((-0.49 + j0.1) - (1.39 - j0.3) - (1.21 - j0.3) + (-0.91 + j0.1)) / 2
    assert s[0, 2, 0] == -0.49 + 0.1j and s[0, 3, 1] == -0.91 + 0.1j
    assert sparam.differential(s)[0, 1, 0] == pytest.approx(-2 + 0.4j)

    # Delta = 0.1 * 0.2 - 0.02 (-2 + j0.4) = 0.06 - j0.008 and
    # k = (1 - 0.01 - 0.04 + 0.003664) / (2 * 0.02 * abs(-2 + j0.4)) = 11.689
    values, _ = figures(CASES / "mixed_mode.txt")
    assert values["s21_db"] == pytest.approx(20 * math.log10(abs(-2 + 0.4j)), abs=1e-4)
    assert values["s11_max_db"] == pytest.approx(-20, abs=1e-4)
    assert values["s22_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert values["delta_max"] == pytest.approx(abs(0.06 - 0.008j), abs=1e-5)
    assert values["k_min"] == pytest.approx(11.689, abs=0.001)


# Worst and first

@pytest.mark.parametrize("worst_s11_at", [0.1, 5])
def test_reflection_worst_at_either_end(tmp_path, worst_s11_at):
    worst_s22_at = 5 if worst_s11_at == 0.1 else 0.1

    # 0.9 at 90 MHz and from 5.2 GHz up lies outside the window
    def reflection(worst_at, worst):
        return [worst if f == worst_at else 0.05 if 0.1 <= f <= 5 else 0.9 for f in GRID_GHZ]

    values, _ = sweep(tmp_path, GRID_GHZ, reflection(worst_s11_at, 0.2), 0.01, 2.0,
                      reflection(worst_s22_at, 0.25))
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert values["s22_max_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-4)


def test_reflection_window_end_between_points(tmp_path):
    freq_ghz = [0.1, 0.5, 1, 4, 6, 10, 30]
    sdd11 = [0.1 if f <= 4 else 0.9 for f in freq_ghz]
    values, _ = sweep(tmp_path, freq_ghz, sdd11, 0.01, 2.0, 0.05)

    # 5 GHz lies between 4 and 6 GHz, interpolated in dB over log frequency
    at_5 = -20 + math.log(5 / 4) / math.log(6 / 4) * (20 * math.log10(0.9) + 20)
    assert values["s11_max_db"] == pytest.approx(at_5, abs=1e-3)


@pytest.mark.parametrize("worst_k_at", [0.1, 30])
def test_stability_worst_at_either_end(tmp_path, worst_k_at):
    worst_delta_at = 30 if worst_k_at == 0.1 else 0.1

    # With Sdd12 = 0.1 and Sdd21 = -1, Delta = S11 S22 + 0.1
    # elsewhere S11 = S22 = 0.1, Delta = 0.11, k = 0.9921 / 0.2 = 4.9605
    # worst k, S11 = 0.3 and S22 = 0, Delta = 0.1, k = 0.92 / 0.2 = 4.6
    # worst Delta, S11 = S22 = 0.2, Delta = 0.14, k = 0.9396 / 0.2 = 4.698
    # outside, S11 = S22 = 0.5, Delta = 0.35, k = 0.6225 / 0.2 = 3.1125
    def point(f):
        if f < 0.1 or f > 30:
            return 0.5, 0.5
        if f == worst_k_at:
            return 0.3, 0
        if f == worst_delta_at:
            return 0.2, 0.2
        return 0.1, 0.1

    sdd11, sdd22 = zip(*(point(f) for f in GRID_GHZ))
    values, _ = sweep(tmp_path, GRID_GHZ, sdd11, 0.1, -1.0, sdd22)
    assert values["k_min"] == pytest.approx(4.6, abs=1e-6)
    assert values["delta_max"] == pytest.approx(0.14, abs=1e-6)


def test_bandwidth_first_crossing(tmp_path):
    # dB against the 100 MHz value. The 90 MHz point is below the window,
    # 1 GHz peaks, 5 GHz just misses -3 dB, and after the first crossing
    # (-1 dB at 8 GHz, -3.4 dB at 10 GHz) the gain recovers and falls again.
    relative_db = {0.09: -10, 0.1: 0, 0.5: 1, 1: 2, 2: 1, 5: -2.9, 8: -1, 10: -3.4,
                   15: -2, 20: -1, 25: -6, 30: -8}
    freq_ghz = list(relative_db)
    sdd21 = [2.0 * 10 ** (relative_db[f] / 20) for f in freq_ghz]
    values, notes = sweep(tmp_path, freq_ghz, 0.05, 0.01, sdd21, 0.05)

    # -3 dB lies 2/2.4 of the way from 8 to 10 GHz in dB and in log frequency
    assert values["bw_ghz"] == pytest.approx(8 * (10 / 8) ** (2 / 2.4), abs=0.005)
    assert values["s21_db"] == pytest.approx(20 * math.log10(2.0) + 2, abs=1e-4)
    assert notes == []


# Bad input

def attenuator_text():
    return (CASES / "attenuator_6db.txt").read_text()


def drop_last_row(text):
    return "".join(text.splitlines(keepends=True)[:-1])


def swap_word(text, line, old, new):
    lines = text.splitlines(keepends=True)
    assert old in lines[line]
    lines[line] = lines[line].replace(old, new, 1)
    return "".join(lines)


BAD_INPUTS = {
    "empty": (lambda text: "", "empty"),
    "blank": (lambda text: "\n  \n", "empty"),
    "header only": (lambda text: text.splitlines(keepends=True)[0], "no data rows"),
    "truncated row": (lambda text: text[:len(text) - 200], "columns"),
    "truncated number": (lambda text: text.rstrip()[:-4], "truncated"),
    "garbled": (lambda text: swap_word(text, 2, "5.00000000e-01", "5.0O000000e-01"), "not a number"),
    "underscore": (lambda text: swap_word(text, 2, "5.00000000e-01", "5_0"), "not a number"),
    "short row": (lambda text: swap_word(text, 3, " 0.00000000e+00 ", " "), "columns"),
    "nan": (lambda text: swap_word(text, 2, "5.00000000e-01", "nan"), "NaN or inf"),
    "inf": (lambda text: swap_word(text, 4, "5.00000000e-01", "-inf"), "NaN or inf"),
    "no S_4_4": (lambda text: text.replace("S_4_4", "S_4_5"), "lacks S_4_4"),
    "real S_2_3": (lambda text: text.replace("S_2_3 ", "S_2_x ", 1), "S_2_3 has a single column"),
    "no header": (lambda text: "".join(text.splitlines(keepends=True)[1:]), "frequency column"),
    "not increasing": (lambda text: swap_word(text, 3, "5.00000000e+09", "1.00000000e+08"),
                       "do not increase"),
    "stops short": (lambda text: drop_last_row(text), "below 30 GHz"),
    "starts late": (lambda text: swap_word(text, 1, "1.00000000e+08", "2.00000000e+08"), "above 100 MHz"),
    "no 1 GHz": (lambda text: swap_word(text, 2, "1.00000000e+09", "1.10000000e+09"), "no point at 1 GHz"),
    "binary": (lambda text: "\x00\xff\xfe", "not a text file"),
}


@pytest.mark.parametrize("case", list(BAD_INPUTS))
def test_bad_input(tmp_path, case):
    change, message = BAD_INPUTS[case]
    path = tmp_path / "sparam.txt"
    path.write_bytes(change(attenuator_text()).encode("latin-1"))
    assert_fails(path, message)


def test_missing_file(tmp_path):
    assert_fails(tmp_path / "absent.txt", "cannot read")


def assert_fails(path, message):
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith(f"error: {path}: ")
    assert message in result.stderr
