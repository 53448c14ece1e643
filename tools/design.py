#!/usr/bin/env python3
"""Design calculator of the shunt-series feedback pair."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Corners of the sign-off: process, supply, temperature, passives and HBT
CORNERS = {
    "tt": ("tt", 2.5, 27, "typ"),
    "ss_cold": ("ss", 2.375, -20, "wcs"),
    "ss_hot": ("ss", 2.375, 85, "wcs"),
    "ff_cold": ("ff", 2.625, -20, "bcs"),
    "ff_hot": ("ff", 2.625, 85, "bcs"),
}

# Pair bias per side
TAIL_CURRENT = 8e-3
BASE_VOLTS = 1.41
COLLECTOR_VOLTS = 1.45

# Collector load, set by the steering range of the common-mode loop
RC = 220.0
PORT = 50.0

# Differential-mode shunts per side: at the input the termination XRT1, XRT2 and the
# sense resistors of gs_cmfb, at the collector the output sense resistors and the
# steering sources' output resistance
TERMINATION = 300.0
INPUT_SHUNT = 1 / (1 / TERMINATION + 1 / 10e3)
OUTPUT_SHUNT = 1 / (1 / 5e3 + 1 / 5.4e3)

# The high range aims 0.25 dB above its nominal 12.5 dB, which centres the
# spread over the corners and the resistor-transistor crossings in 11 dB to 14 dB.
TARGETS_DB = {"high": 12.75, "low": 6.5}

# Poly resistors of the kit: sheet resistance per corner, end resistance, width bias, TCs
RESISTORS = {
    "rppd": {"sheet": {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}, "end": 35e-6, "dw": 0.006e-6,
             "tc1": 170e-6, "tc2": 0.4e-6, "tc1_end": -950e-6},
    "rsil": {"sheet": {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}, "end": 4.5e-6, "dw": 0.01e-6,
             "tc1": 3100e-6, "tc2": 0.3e-6, "tc1_end": 3100e-6},
}
GRID = 5e-9
MIM_AREA = 1.5e-3

# Neutralization capacitor over the pair's collector-base capacitance, rebalanced on the
# extracted core, where more of it lowered the output capacitance until k neared 1
NEUTRALIZATION = 1.09


# Shunt-series feedback amplifier analysis, section 3.2.2, equations 3.12 and 3.15

def reference_rf(beta, rpi, r, re):
    return 2 * beta * r**2 / (rpi + beta * re)


def reference_gain_db(beta, rpi, r, re):
    return 20 * math.log10(2 * beta * r / (rpi + beta * re))


# Exact half circuit

@dataclass
class Device:
    """Small-signal HBT of one side, all units in parallel."""
    ic: float
    gm: float
    rpi: float
    re: float
    rb: float
    ccb: float = 0.0

    @property
    def transconductance(self):
        """Collector current over the base-emitter terminal voltage, at low frequency."""
        return self.gm * self.rpi / (self.rb + self.rpi + (1 + self.gm * self.rpi) * self.re)


@dataclass
class HalfCircuit:
    """One side of the pair. re_half is half of Re between the emitters, switch included."""
    device: Device
    re_half: float
    rf: float
    rc: float = RC
    rs: float = PORT
    rl: float = PORT
    shunt_in: float = INPUT_SHUNT
    shunt_out: float = OUTPUT_SHUNT

    def solve(self, source, injected, loaded=True):
        # nodes: input pin, inner base, inner emitter, collector
        g = np.zeros((4, 4))
        i = np.zeros(4)

        def branch(a, b, ohms):
            g[a, a] += 1 / ohms
            if b is not None:
                g[b, b] += 1 / ohms
                g[a, b] -= 1 / ohms
                g[b, a] -= 1 / ohms

        branch(0, None, self.rs)
        branch(0, None, self.shunt_in)
        i[0] += source / self.rs
        branch(0, 3, self.rf)
        branch(0, 1, self.device.rb)
        branch(1, 2, self.device.rpi)
        branch(2, None, self.device.re + self.re_half)
        branch(3, None, self.rc)
        branch(3, None, self.shunt_out)
        if loaded:
            branch(3, None, self.rl)
        gm = self.device.gm
        g[3, 1] += gm
        g[3, 2] -= gm
        g[2, 1] -= gm
        g[2, 2] += gm
        i[3] += injected
        return np.linalg.solve(g, i)

    @property
    def s21(self):
        return 2 * self.solve(1.0, 0.0)[3]

    @property
    def s21_db(self):
        return 20 * math.log10(abs(self.s21))

    @property
    def zin(self):
        pin = self.solve(1.0, 0.0)[0]
        return pin * self.rs / (1.0 - pin)

    @property
    def zout(self):
        return self.solve(0.0, 1.0, loaded=False)[3]

    @property
    def s11(self):
        return (self.zin - self.rs) / (self.zin + self.rs)

    @property
    def s22(self):
        return (self.zout - self.rl) / (self.zout + self.rl)


def _bisect(function, low, high, count=200):
    """Root of a function that changes sign between low and high."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ValueError(f"no root between {low:g} and {high:g}")
    for _ in range(count):
        middle = 0.5 * (low + high)
        if function(middle) * f_low > 0:
            low, f_low = middle, function(middle)
        else:
            high = middle
    return 0.5 * (low + high)


def _golden(function, low, high, count=80):
    """Minimum of a unimodal function between low and high."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    for _ in range(count):
        if function(c) < function(d):
            b = d
        else:
            a = c
        c, d = b - ratio * (b - a), a + ratio * (b - a)
    return 0.5 * (a + b)


def size_range(device, target_db, rc=RC):
    """Re between the emitters and Rf that give the target gain with the best worse port match."""

    def re_for(rf):
        return _bisect(lambda re_half: HalfCircuit(device, re_half, rf, rc).s21_db - target_db, 0.0, 500.0)

    def mismatch(rf):
        half = HalfCircuit(device, re_for(rf), rf, rc)
        return max(abs(half.s11), abs(half.s22))

    rf = _golden(mismatch, 60.0, 3000.0)
    return HalfCircuit(device, re_for(rf), rf, rc)


# Kit resistors

def resistance(kind, width, length, corner="typ", temp=27.0):
    model = RESISTORS[kind]
    delta = temp - 27.0
    body = model["sheet"][corner] * length / (width + model["dw"]) * (1 + model["tc1"] * delta + model["tc2"] * delta**2)
    ends = 2 * model["end"] / width * (1 + model["tc1_end"] * delta)
    return body + ends


def length_for(kind, ohms, width):
    model = RESISTORS[kind]
    body = ohms - 2 * model["end"] / width
    if body <= 0:
        raise ValueError(f"{ohms:g} ohm is below the end resistance of a {width * 1e6:g} um {kind}")
    return round(body * (width + model["dw"]) / model["sheet"]["typ"] / GRID) * GRID


# ngspice operating points

def _ngspice(deck):
    """Run a deck in a folder of its own and return its output."""
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ngbehavior=hsa\n"
            + "".join(f"osdi {path}\n" for path in sorted((MODELS / "osdi").glob("*.osdi"))))
        (folder / "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = done.stdout + done.stderr
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|Timestep too small", text):
        raise RuntimeError(f"ngspice failed:\n{text[-2000:]}")
    return text


def _models(corner, *sections):
    process, _, _, passive = CORNERS[corner]
    parts = {"hbt": f"cornerHBT.lib hbt_{passive}", "mos": f"cornerMOShv.lib mos_{process}",
             "res": f"cornerRES.lib res_{passive}", "cap": f"cornerCAP.lib cap_{passive}"}
    return "".join(f".lib {MODELS}/models/{parts[section]}\n" for section in sections)


def _values(text, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise RuntimeError(f"ngspice printed no {name}")
    return [float(value) for value in found]


def pair_units():
    text = (ROOT / "cells/gs_pair_array.spice").read_text()
    return len(re.findall(r"(?im)^XQ\d+\s", text))


def pair_operating_point(corner="tt", tail=TAIL_CURRENT):
    """gm, rpi, RE and rb of one side of the pair as built, from the kit's model at its bias."""
    _, _, temp, _ = CORNERS[corner]
    units = pair_units()
    probes = "".join(
        f"echo unit{n}_ic = $&@q.xside.xq{n}.qnpn13g2[ic]\n"
        f"echo unit{n}_gm = $&@q.xside.xq{n}.qnpn13g2[gm]\n"
        f"echo unit{n}_gpi = $&@q.xside.xq{n}.qnpn13g2[gpi]\n"
        f"echo unit{n}_gx = $&@q.xside.xq{n}.qnpn13g2[gx]\n"
        f"echo unit{n}_cbc = $&@q.xside.xq{n}.qnpn13g2[cbc]\n"
        f"echo unit{n}_cbep = $&@q.xside.xq{n}.qnpn13g2[cbep]\n" for n in range(1, units + 1))
    deck = (f"* pair operating point\n{_models(corner, 'hbt')}"
            f".include {ROOT}/cells/gs_pair_array.spice\n.temp {temp}\n"
            f"vb b 0 {BASE_VOLTS}\nvc c 0 {COLLECTOR_VOLTS}\nit e 0 {tail}\n"
            f"xside c b e 0 gs_pair_side\n"
            f".control\nop\n{probes}showmod q.xside.xq1.qnpn13g2 : re rbx xre xrb tnom cbco\n.endc\n.end\n")
    text = _ngspice(deck)
    model = {name: float(value) for name, value in re.findall(r"(?m)^\s+(re|rbx|xre|xrb|tnom|cbco)\s+(\S+)", text)}
    if len(model) < 6:
        raise RuntimeError("showmod gave no RE or RBX")
    scale = (temp + 273.15) / (model["tnom"] + 273.15)
    re_unit = model["re"] * scale ** model["xre"]
    rbx_unit = model["rbx"] * scale ** model["xrb"]
    keys = ("ic", "gm", "gpi", "gx", "cbc", "cbep")
    units_seen = [[_values(text, f"unit{n}_{key}")[0] for key in keys] for n in range(1, units + 1)]
    ic, gm, gpi, gx, cbc, cbep = np.array(units_seen).T
    # collector-base charge: inner junction, the extrinsic junction (VBIC's CBEP) and the fixed overlap
    return Device(ic=ic.sum(), gm=gm.sum(), rpi=1 / gpi.sum(), re=re_unit / units,
                  rb=1 / np.sum(1 / (rbx_unit + 1 / gx)), ccb=np.sum(cbc + cbep) + units * model["cbco"])


def unit_transconductance_ac(corner="tt", frequency=1e9):
    """abs(Y21) and Ic of one pair unit at its bias, from an .ac run with the emitter held at AC ground."""
    _, _, temp, _ = CORNERS[corner]
    deck = (f"* unit transconductance\n{_models(corner, 'hbt')}.temp {temp}\n"
            f"vc c 0 {COLLECTOR_VOLTS}\nvb b 0 dc {BASE_VOLTS} ac 1\n"
            f"it e 0 {TAIL_CURRENT / pair_units()}\nce e 0 1\nxq c b e 0 npn13G2 Nx=1\n"
            f".control\nop\necho unit_ic = $&@q.xq.qnpn13g2[ic]\n"
            f"ac lin 1 {frequency} {frequency}\nlet y21 = mag(i(vc))\necho y21 = $&y21\n.endc\n.end\n")
    text = _ngspice(deck)
    return _values(text, "y21")[0], _values(text, "unit_ic")[0]


def switch_resistances(corner="tt"):
    """Resistance of the Re switch branches as built (high range) and of one Rf switch (low range)."""
    _, vdd, temp, _ = CORNERS[corner]
    emitter = BASE_VOLTS - 0.8
    found = {}
    for name, level, source, volts, across in (("re_branch", vdd, "ve2", emitter, "v(e1) - v(e2)"),
                                               ("rf_switch", 0.0, "vinp", BASE_VOLTS, "v(rfp) - v(inp)")):
        deck = (f"* range switch resistance\n{_models(corner, 'mos', 'res')}"
                f".include {ROOT}/cells/gs_range.spice\n.temp {temp}\n"
                f"vcc vcc 0 {vdd}\nvrange range 0 {level}\n"
                f"ve1 e1 0 {emitter}\nve2 e2 0 {emitter}\n"
                f"vinp inp 0 {BASE_VOLTS}\nvinn inn 0 {BASE_VOLTS}\n"
                f"vrfp rfp 0 {BASE_VOLTS}\nvrfn rfn 0 {BASE_VOLTS}\n"
                f"xrange e1 e2 inp inn rfp rfn range vcc 0 gs_range\n"
                f".control\ndc {source} {volts - 1e-3} {volts + 1e-3} 1e-3\n"
                f"let drop = {across}\nlet ohms = abs(drop[2] - drop[0]) / abs(i({source})[2] - i({source})[0])\n"
                f"echo {name} = $&ohms\n.endc\n.end\n")
        found[name] = _values(_ngspice(deck), name)[0]
    return found["re_branch"], found["rf_switch"]


# Sizing

@dataclass
class Sizing:
    device: Device
    high: HalfCircuit
    low: HalfCircuit
    re_branch_on: float
    rf_switch_on: float

    @property
    def re_fixed(self):
        return 2 * self.low.re_half

    @property
    def re_branch(self):
        """On-resistance that the Re switch needs for the high range."""
        return 1 / (1 / (2 * self.high.re_half) - 1 / self.re_fixed)

    @property
    def rf_fixed(self):
        return self.high.rf

    @property
    def rf_segment(self):
        return 1 / (1 / self.low.rf - 1 / self.high.rf) - self.rf_switch_on


def size(corner="tt", rc=RC):
    device = pair_operating_point(corner)
    re_branch_on, rf_switch_on = switch_resistances(corner)
    return Sizing(device, size_range(device, TARGETS_DB["high"], rc), size_range(device, TARGETS_DB["low"], rc),
                  re_branch_on, rf_switch_on)


def geometry(sizing, rc=RC):
    """Resistor lengths at the widths that the netlist uses."""
    return [
        ("XRC1 to XRC4, two in series per side", "rppd", 12e-6, rc / 2),
        ("XRE", "rppd", 20e-6, sizing.re_fixed),
        ("XRF1, XRF2", "rppd", 2e-6, sizing.rf_fixed),
        ("XRS1, XRS1B, XRS2, XRS2B, two in series per side", "rppd", 2e-6, sizing.rf_segment / 2),
        ("XRT1, XRT2", "rppd", 2e-6, TERMINATION),
    ]


def report(sizing, rc=RC):
    device = sizing.device
    lines = [
        f"pair side at tt: Ic {device.ic * 1e3:.3f} mA, 1/gm {1 / device.gm:.3f} ohm (VT/Ic {BOLTZMANN * 300.15 / CHARGE / device.ic:.3f}), "
        f"rpi {device.rpi:.1f} ohm, RE {device.re:.3f} ohm, rb {device.rb:.3f} ohm",
        f"as built: Re switch branches {sizing.re_branch_on:.2f} ohm, Rf switch {sizing.rf_switch_on:.1f} ohm",
        "",
        "| Range | Re between emitters (ohm) | Rf (ohm) | S21 (dB) | S11 (dB) | S22 (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for name, half in (("high", sizing.high), ("low", sizing.low)):
        lines.append(f"| {name} | {2 * half.re_half:.2f} | {half.rf:.1f} | {half.s21_db:.2f} | "
                     f"{20 * math.log10(abs(half.s11)):.1f} | {20 * math.log10(abs(half.s22)):.1f} |")
    lines += ["", "| Device | Kind | w (um) | R (ohm) | l (um) |", "|---|---|---|---|---|"]
    for name, kind, width, ohms in geometry(sizing, rc):
        lines.append(f"| {name} | {kind} | {width * 1e6:g} | {ohms:.2f} | {length_for(kind, ohms, width) * 1e6:.3f} |")
    neutralization = NEUTRALIZATION * device.ccb
    side = math.sqrt(neutralization / MIM_AREA)
    lines.append(f"| XCN1, XCN2 | cap_cmim | {side * 1e6:.2f} | {neutralization * 1e15:.1f} fF | {side * 1e6:.2f} |")
    lines.append(f"| Re switch branches in parallel | sg13_hv_nmos and rppd | | {sizing.re_branch:.2f} | |")
    return "\n".join(lines)


def corner_sweep(sizing, rc=RC):
    """The tt sizing at every corner, with the kit's resistor corners and temperature coefficients."""
    widths = {name: (kind, width, length_for(kind, ohms, width)) for name, kind, width, ohms in geometry(sizing, rc)}
    lines = ["| Corner | S21 high | S11 high | S22 high | S21 low | S11 low | S22 low |", "|---|---|---|---|---|---|---|"]
    for corner, (_, _, temp, passive) in CORNERS.items():
        device = pair_operating_point(corner)
        re_branch_on, rf_switch_on = switch_resistances(corner)

        def value(name):
            kind, width, length = widths[name]
            return resistance(kind, width, length, passive, temp)

        re_fixed = value("XRE")
        rf_fixed = value("XRF1, XRF2")
        rf_branch = 2 * value("XRS1, XRS1B, XRS2, XRS2B, two in series per side") + rf_switch_on
        rc_corner = 2 * value("XRC1 to XRC4, two in series per side")
        high = HalfCircuit(device, 0.5 / (1 / re_fixed + 1 / re_branch_on), rf_fixed, rc_corner)
        low = HalfCircuit(device, 0.5 * re_fixed, 1 / (1 / rf_fixed + 1 / rf_branch), rc_corner)
        cells = [f"{half.s21_db:.2f} | {20 * math.log10(abs(half.s11)):.1f} | {20 * math.log10(abs(half.s22)):.1f}"
                 for half in (high, low)]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rc", type=float, default=RC, help="collector load in ohm")
    parser.add_argument("--corners", action="store_true", help="also evaluate the tt sizing at every corner")
    args = parser.parse_args(argv)
    sizing = size("tt", args.rc)
    print(report(sizing, args.rc))
    if args.corners:
        print()
        print(corner_sweep(sizing, args.rc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
