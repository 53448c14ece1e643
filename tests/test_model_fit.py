"""Tests of tools/model_fit.py."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT / "tools"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

# dec 40 100meg 32g as in the S-parameter bench, exactly 1 GHz at point 40
FREQ = 100e6 * 10 ** (np.arange(101) / 40)

# Single-ended port pairs to modes, typed here apart from tools/sparam.py
TO_MODES = np.array([[1, -1, 0, 0],
                     [0, 0, 1, -1],
                     [1, 1, 0, 0],
                     [0, 0, 1, 1]]) / math.sqrt(2)


# Helpers

def real_poles(gain, low_ghz, high_ghz, freq=FREQ):
    return gain / ((1 + 1j * freq / (low_ghz * 1e9)) * (1 + 1j * freq / (high_ghz * 1e9)))


def complex_poles(gain, f0_ghz, q, freq=FREQ):
    x = freq / (f0_ghz * 1e9)
    return gain / (1 - x ** 2 + 1j * x / q)


def matches(fit, gain, poles_ghz):
    return (fit.gain == pytest.approx(gain, rel=1e-3)
            and all(abs(found - expected) <= 5e-3 * abs(expected)
                    for found, expected in zip(fit.poles_ghz, poles_ghz)))


def write_sdd21(path, freq, sdd21):
    modes = np.zeros((len(freq), 4, 4), dtype=complex)
    modes[:, 1, 0] = sdd21
    s = TO_MODES.T @ modes @ TO_MODES
    order = [(i, j) for i in range(4) for j in range(4)]
    names = ["frequency"] + [f"S_{i + 1}_{j + 1}" for i, j in order for _ in range(2)]
    lines = [" ".join(names)]
    for f, matrix in zip(freq, s):
        values = [f] + [part for i, j in order for part in (matrix[i, j].real, matrix[i, j].imag)]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


# Pole pair

def test_real_poles():
    fit = model_fit.fit_response(FREQ, real_poles(-2.0, 5, 20))
    assert matches(fit, -2.0, (5, 20))
    assert not matches(fit, -2.0, (20, 5))
    assert fit.f0_ghz == pytest.approx(10, rel=1e-6)
    assert fit.q == pytest.approx(0.4, rel=1e-6)
    assert fit.mag_error_db < 1e-6 and fit.phase_error_deg < 1e-6

    # The same check must see a factor of 2 in both poles
    doubled = model_fit.fit_response(FREQ, real_poles(-2.0, 10, 40))
    assert matches(doubled, -2.0, (10, 40))
    assert not matches(doubled, -2.0, (5, 20))


def test_complex_poles():
    fit = model_fit.fit_response(FREQ, complex_poles(-1.2, 15, 0.7))
    assert fit.f0_ghz == pytest.approx(15, rel=5e-3)
    assert fit.q == pytest.approx(0.7, rel=5e-3)
    assert fit.gain == pytest.approx(-1.2, rel=1e-3)
    assert all(isinstance(pole, complex) and pole.real > 0 for pole in fit.poles_ghz)
    assert [abs(pole) for pole in fit.poles_ghz] == pytest.approx([15, 15], rel=5e-3)

    h = model_fit.response(fit, FREQ)
    np.testing.assert_allclose(h, complex_poles(-1.2, 15, 0.7), rtol=1e-4)


@pytest.mark.parametrize("gain", [1.5, -1.5])
def test_gain_sign(gain):
    fit = model_fit.fit_response(FREQ, real_poles(gain, 5, 20))
    assert fit.gain == pytest.approx(gain, rel=1e-3)


def test_excluded_band():
    h = real_poles(-2.0, 5, 20)
    band = (FREQ >= 0.7e9) & (FREQ <= 1.4e9)
    assert np.count_nonzero(band) == 12 and band[40]

    # 0.26 dB and 3 degrees, inside the check limits
    corrupted = np.where(band, h * 1.03 * np.exp(0.05j), h)
    clean = model_fit.fit_response(FREQ, h)
    fit = model_fit.fit_response(FREQ, corrupted)
    assert (fit.gain, fit.f0_ghz, fit.q) == (clean.gain, clean.f0_ghz, clean.q)
    assert fit.mag_error_db == pytest.approx(20 * math.log10(1.03), rel=1e-6)
    assert fit.phase_error_deg == pytest.approx(math.degrees(0.05), rel=1e-6)

    # Without the exclusion the same points pull the fit
    pulled = model_fit.fit_response(FREQ, corrupted, exclude=None)
    assert pulled.f0_ghz != pytest.approx(clean.f0_ghz, rel=1e-6)


def test_notch_is_not_a_pole_pair():
    x = FREQ / 5e9
    notch = (1 - x ** 2 + 1j * x / 20) / (1 - x ** 2 + 1j * x)
    with pytest.raises(FitError) as raised:
        model_fit.fit_response(FREQ, real_poles(-2.0, 5, 20) * notch)
    figures = re.search(r"([\d.]+) dB and ([\d.]+) degrees", str(raised.value))
    assert figures, str(raised.value)
    assert float(figures.group(1)) > 0.5 or float(figures.group(2)) > 5


BAD_SWEEPS = {
    "stops short": (lambda: (FREQ[:80], real_poles(-2.0, 5, 20)[:80]), "below 15 GHz"),
    "starts late": (lambda: (FREQ[1:], real_poles(-2.0, 5, 20)[1:]), "above 100 MHz"),
    "no 100 MHz": (lambda: (np.r_[99e6, FREQ[1:]], real_poles(-2.0, 5, 20)), "no point at 100 MHz"),
    "nan": (lambda: (FREQ, np.where(FREQ == 1e9, np.nan, real_poles(-2.0, 5, 20))), "not finite"),
    "quadrature": (lambda: (FREQ, 1j * real_poles(-2.0, 5, 20)), "from 0 or 180"),
}


@pytest.mark.parametrize("case", list(BAD_SWEEPS))
def test_bad_sweep(case):
    sweep, message = BAD_SWEEPS[case]
    with pytest.raises(FitError, match=message):
        model_fit.fit_response(*sweep())


# Files

def test_file_round_trip(tmp_path):
    path = tmp_path / "sparam.txt"
    write_sdd21(path, FREQ, 2 * real_poles(-2.0, 5, 20))
    freq, sdd21 = model_fit.read_sdd21(path)
    fit = model_fit.fit_response(freq, sdd21 / 2)
    assert matches(fit, -2.0, (5, 20))


def test_missing_file(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        model_fit.read_sdd21(tmp_path / "absent.txt")


def test_garbled_file(tmp_path):
    path = tmp_path / "sparam.txt"
    path.write_text("frequency S_1_1\nten volts\n")
    with pytest.raises(FitError):
        model_fit.read_sdd21(path)


def test_file_without_1ghz(tmp_path):
    path = tmp_path / "sparam.txt"
    freq = np.where(FREQ == 1e9, 1.02e9, FREQ)
    write_sdd21(path, freq, 2 * real_poles(-2.0, 5, 20, freq))
    freq, sdd21 = model_fit.read_sdd21(path)
    with pytest.raises(FitError, match="no point at 1 GHz"):
        model_fit.fit_response(freq, sdd21 / 2, gain_at=1e9)


# Limiting

def test_tanh():
    vin = np.linspace(0, 1.2, 61)
    fit = model_fit.fit_tanh(vin, 0.8 * np.tanh(-2.15 * vin / 0.8))
    assert fit.vlim == pytest.approx(0.8, rel=5e-3)
    assert fit.g0 == pytest.approx(-2.15, rel=5e-3)
    assert fit.sharpness == pytest.approx(1.0, rel=5e-3)
    assert fit.rms_rel < 1e-6


def test_sharp_knee_with_droop():
    # both signs, a knee of exponent 2.2, and a droop past the peak that the fit must leave out
    vin = np.linspace(-1.2, 1.2, 241)
    clean = model_fit.limiter(-2.15 * vin, 0.55, 2.2)
    droop = np.where(np.abs(vin) > 0.4, 0.08 * (vin - np.sign(vin) * 0.4), 0.0)
    fit = model_fit.fit_tanh(vin, clean + droop)
    assert fit.vlim == pytest.approx(0.55, rel=5e-3)
    assert fit.g0 == pytest.approx(-2.15, rel=5e-3)
    assert fit.sharpness == pytest.approx(2.2, rel=1e-2)


def test_limiter_is_tanh_at_unit_sharpness():
    y = np.linspace(-3, 3, 13)
    assert np.allclose(model_fit.limiter(y, 0.7, 1.0), 0.7 * np.tanh(y / 0.7))
    assert np.all(np.abs(model_fit.limiter(y, 0.7, 3.0)) <= 0.7)


def test_tanh_without_limit():
    vin = np.linspace(0, 0.05, 21)
    with pytest.raises(FitError, match="50%"):
        model_fit.fit_tanh(vin, 0.8 * np.tanh(-2.15 * vin / 0.8))


def test_tanh_bad_input():
    with pytest.raises(FitError, match="at least 10"):
        model_fit.fit_tanh(np.linspace(0, 1, 9), np.linspace(0, 1, 9))
    vin = np.linspace(0, 1.2, 61)
    with pytest.raises(FitError, match="not finite"):
        model_fit.fit_tanh(vin, np.where(vin == 0.6, np.inf, np.tanh(vin)))


# Tone

def test_tone_phasor():
    freq = 2.5e9
    t = np.linspace(0, 4 / freq, 401)
    angle = 2 * math.pi * freq * t

    # sin(a + 0.4) = Re(exp(j(0.4 - pi/2)) exp(ja))
    sine = model_fit.tone_phasor(t, 0.3 * np.sin(angle + 0.4) + 0.05, freq)
    expected = 0.3 * np.exp(1j * (0.4 - math.pi / 2))
    assert abs(sine - expected) <= 1e-6 * abs(expected)

    cosine = model_fit.tone_phasor(t, 0.2 * np.cos(angle - 1.1) - 0.1, freq)
    expected = 0.2 * np.exp(-1.1j)
    assert abs(cosine - expected) <= 1e-6 * abs(expected)


def test_tone_too_short():
    freq = 2.5e9
    t = np.linspace(0, 2.5 / freq, 101)
    with pytest.raises(FitError, match="periods"):
        model_fit.tone_phasor(t, np.cos(2 * math.pi * freq * t), freq)
