"""Tests of the design calculator."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import design  # noqa: E402


# Reference analysis point

def test_reference_point():
    assert design.reference_rf(100, 250, 50, 5) == pytest.approx(666.7, abs=0.1)
    assert design.reference_gain_db(100, 250, 50, 5) == pytest.approx(22.5, abs=0.05)


def test_reference_moves_the_right_way():
    # more series feedback, less gain and a smaller Rf for the match
    assert design.reference_gain_db(100, 250, 50, 6) < design.reference_gain_db(100, 250, 50, 5)
    assert design.reference_rf(100, 250, 50, 6) < design.reference_rf(100, 250, 50, 5)


# Exact half circuit against closed forms of an ideal device

def ideal(gm):
    return design.Device(ic=8e-3, gm=gm, rpi=1e12, re=1e-9, rb=1e-9)


def bare(device, re_half, rf, rc=design.RC):
    """The half circuit without the common-mode loop's shunts, as the closed forms assume."""
    return design.HalfCircuit(device, re_half, rf, rc, shunt_in=1e15, shunt_out=1e15)


def test_half_circuit_known_answer():
    gm, rf, rc, port = 1 / 8.65, 300.0, 180.0, 50.0
    half = bare(ideal(gm), 0.0, rf, rc)
    load = 1 / (1 / rc + 1 / port)
    gain = (1 / rf - gm) / (1 / load + 1 / rf)
    zin = rf / (1 - gain)
    share = port / (port + rf)
    zout = 1 / (1 / rc + (1 - share) / rf + gm * share)
    assert half.zin == pytest.approx(zin, rel=1e-5)
    assert half.zout == pytest.approx(zout, rel=1e-5)
    assert half.s21 == pytest.approx(2 * gain * zin / (zin + port), rel=1e-5)
    assert half.s21 < 0
    assert half.s21_db == pytest.approx(12.64, abs=0.01)


def test_half_circuit_degeneration():
    # Re per side lowers the transconductance to gm / (1 + gm Re)
    gm, re_half = 0.2, 4.0
    degenerated = bare(ideal(gm), re_half, 300.0)
    plain = bare(ideal(gm / (1 + gm * re_half)), 0.0, 300.0)
    assert degenerated.s21 == pytest.approx(plain.s21, rel=1e-5)
    assert abs(degenerated.s21) < abs(bare(ideal(gm), 0.0, 300.0).s21)


def test_shunts_load_the_ports():
    device = ideal(0.1)
    assert abs(design.HalfCircuit(device, 1.0, 300.0).s21) < abs(bare(device, 1.0, 300.0).s21)


def test_sizing_meets_target_and_balances_ports():
    device = design.Device(ic=8e-3, gm=0.275, rpi=2700.0, re=0.9, rb=2.8)
    for target in (12.5, 6.5):
        half = design.size_range(device, target)
        assert half.s21_db == pytest.approx(target, abs=1e-6)
        assert abs(half.s11) == pytest.approx(abs(half.s22), abs=2e-3)
        assert abs(half.s11) < 0.2
    assert design.size_range(device, 12.5).re_half < design.size_range(device, 6.5).re_half


# Kit resistors

@pytest.mark.parametrize("kind, width, length, corner, temp", [
    ("rppd", 2e-6, 2.04e-6, "typ", 27.0),
    ("rppd", 6e-6, 3.89e-6, "wcs", 85.0),
    ("rsil", 4e-6, 10.955e-6, "typ", 27.0),
    ("rsil", 4e-6, 10.955e-6, "bcs", -20.0),
])
def test_resistor_formula_matches_kit(kind, width, length, corner, temp):
    deck = (f"* resistor\n.lib {design.MODELS}/models/cornerRES.lib res_{corner}\n.temp {temp}\n"
            f"xr a 0 0 {kind} w={width} l={length}\nva a 0 1\n"
            f".control\nop\nlet ohms = -1 / i(va)\necho ohms = $&ohms\n.endc\n.end\n")
    ohms = design._values(design._ngspice(deck), "ohms")[0]
    assert design.resistance(kind, width, length, corner, temp) == pytest.approx(ohms, rel=0.01)


def test_length_for_inverts_resistance():
    length = design.length_for("rppd", 300.0, 2e-6)
    assert design.resistance("rppd", 2e-6, length) == pytest.approx(300.0, rel=2e-3)
    with pytest.raises(ValueError):
        design.length_for("rsil", 1.0, 4e-6)


# Operating point of the pair as built

@pytest.fixture(scope="module")
def pair():
    return design.pair_operating_point("tt")


def test_transconductance_from_operating_point(pair):
    units = design.pair_units()
    y21, ic = design.unit_transconductance_ac("tt")
    assert ic * units == pytest.approx(pair.ic, rel=1e-3)
    assert pair.transconductance / units == pytest.approx(y21, rel=0.02)

    # gm taken as Ic/VT misses the same figure by more than the 2 % that the sizing allows
    thermal = design.BOLTZMANN * 300.15 / design.CHARGE
    naive = design.Device(ic=pair.ic, gm=pair.ic / thermal, rpi=pair.rpi, re=pair.re, rb=pair.rb)
    assert abs(naive.transconductance / units / y21 - 1) > 0.02


def test_pair_parasitics(pair):
    # Nx=1 units: RE of 28.5 ohm each, and about 1.9 fF of collector-base charge each
    units = design.pair_units()
    assert pair.re == pytest.approx(7.13 * 4 / units, rel=0.01)
    assert 1.5e-15 * units < pair.ccb < 2.5e-15 * units


def test_calculator_runs():
    done = subprocess.run([sys.executable, str(design.ROOT / "tools/design.py")], capture_output=True, text=True,
                          timeout=300, env=os.environ)
    assert done.returncode == 0, done.stderr
    assert "| high |" in done.stdout and "| low |" in done.stdout
    assert "XCN1" in done.stdout and math.isfinite(float(done.stdout.split("Re switch branches ")[1].split()[0]))
