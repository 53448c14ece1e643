#!/usr/bin/env python3
"""Differential S-parameter figures of the gain block from the wrdata file of its bench."""

import math
import re
import sys
from pathlib import Path

import numpy as np

F_START = 100e6
F_REFERENCE = 1e9
F_MATCH_STOP = 5e9
F_STOP = 30e9

# The file gives frequencies to nine significant digits, so a point counts as
# one of the fixed frequencies above when it lies within a part in a million.
REL_TOL = 1e-6

# An exactly zero magnitude, such as an ideal matched port, is printed as
# -300 dB so that every figure stays a finite number.
DB_FLOOR = -300.0

# Rollett k is infinite where S12 S21 is exactly zero (a unilateral point).
# We clip it to plus or minus a million so that k_min still prints as a number.
K_CLIP = 1e6

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NOT_FINITE = {"nan", "inf", "infinity"}

# Rows d1, d2, c1, c2 over the single-ended ports 1 to 4
MODES = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / np.sqrt(2)


class SparamError(Exception):
    pass


# Reading

def read_wrdata(path, ports=4):
    """Frequencies and an (n, ports, ports) complex S array from an ngspice wrdata file."""
    try:
        raw = Path(path).read_bytes()
    except OSError as err:
        raise SparamError(f"cannot read the file ({err.strerror})") from None
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise SparamError("not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.split("\n"), start=1)]
    lines = [(number, words) for number, words in lines if words]
    if not lines:
        raise SparamError("the file is empty")
    names = lines[0][1]
    frequency, columns = header_columns(names, ports)
    rows = lines[1:]
    if not rows:
        raise SparamError("the file has a header but no data rows")

    values = np.empty((len(rows), len(names)))
    for row, (number, words) in enumerate(rows):
        if len(words) != len(names):
            raise SparamError(f"line {number} has {len(words)} columns, the header has {len(names)}")
        for column, word in enumerate(words):
            values[row, column] = parse_number(word, f"line {number}, column {column + 1} ({names[column]})")

    # A cut inside the last number leaves the column count right, so the
    # missing end of line is our only sign of it.
    if not text.endswith("\n"):
        raise SparamError("the last line has no end of line, the file looks truncated")

    freq = values[:, frequency]
    if freq[0] <= 0:
        raise SparamError(f"frequency {freq[0]:g} Hz on line {rows[0][0]} is not positive")
    steps = np.flatnonzero(np.diff(freq) <= 0)
    if steps.size:
        i = steps[0]
        raise SparamError(f"frequencies do not increase on line {rows[i + 1][0]} "
                          f"({freq[i + 1]:g} Hz after {freq[i]:g} Hz)")

    s = np.empty((len(rows), ports, ports), dtype=complex)
    for (i, j), (real, imaginary) in columns.items():
        s[:, i - 1, j - 1] = values[:, real] + 1j * values[:, imaginary]
    return freq, s


def header_columns(names, ports):
    lower = [name.lower() for name in names]
    frequency = [k for k, name in enumerate(lower) if name == "frequency"]
    if len(frequency) != 1:
        raise SparamError(f"the header has {len(frequency)} frequency columns, one is expected "
                          "(the first line must name the vectors)")

    columns = {}
    missing = []
    for i in range(1, ports + 1):
        for j in range(1, ports + 1):
            name = f"S_{i}_{j}"
            found = [k for k, word in enumerate(lower) if word == name.lower()]
            if not found:
                missing.append(name)
            elif len(found) != 2:
                count = "a single column" if len(found) == 1 else f"{len(found)} columns"
                raise SparamError(f"{name} has {count}, a complex vector has two (real, imaginary)")
            else:
                columns[i, j] = tuple(found)
    if missing:
        raise SparamError(f"the header lacks {', '.join(missing)}")
    return frequency[0], columns


def parse_number(word, where):
    # Python's float() also takes words such as "1_0" or "infinity", so a word
    # must first look like a number as ngspice writes it.
    if NUMBER.fullmatch(word):
        value = float(word)
        if math.isfinite(value):
            return value
        raise SparamError(f"{where}: {word} overflows to inf")
    if word.lower().lstrip("+-") in NOT_FINITE:
        raise SparamError(f"{where}: {word} is not a finite number (NaN or inf)")
    raise SparamError(f"{where}: '{word}' is not a number")


# Mixed mode

def mixed_mode(s):
    """Mixed-mode matrices, rows and columns d1, d2, c1, c2, of four-ports with pairs (1, 2) and (3, 4).

    The differential reference is 100 ohm and the common-mode one 25 ohm for 50 ohm ports.
    """
    return MODES @ s @ MODES.T


def differential(s):
    """Sdd two-port of four-ports, Sdd11 = (S11 - S12 - S21 + S22) / 2 and so on."""
    return mixed_mode(s)[..., :2, :2]


# Two-port figures

def delta_magnitude(s):
    """abs(S11 S22 - S12 S21) of two-ports (..., 2, 2)."""
    return np.abs(s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0])


def rollett_k(s):
    """Rollett stability factor of two-ports (..., 2, 2), infinite where S12 S21 is zero.

    High-Frequency Amplifiers, section 27.2.3, equation 27.8.
    """
    numerator = 1 - np.abs(s[..., 0, 0]) ** 2 - np.abs(s[..., 1, 1]) ** 2 + delta_magnitude(s) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / (2 * np.abs(s[..., 0, 1] * s[..., 1, 0]))


def max_available_gain(s):
    """MAG of two-ports (..., 2, 2) as a power ratio, NaN where k < 1 and it is not defined.

    High-Frequency Amplifiers, section 27.2.3, equation 27.12.
    """
    k = rollett_k(s)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.abs(s[..., 1, 0] / s[..., 0, 1]) * (k - np.sqrt(k ** 2 - 1))
    return np.where(k >= 1, gain, np.nan)


def db(magnitude):
    return 20 * np.log10(np.maximum(magnitude, 10 ** (DB_FLOOR / 20)))


# Sweep figures

def window(freq, values, low, high):
    """Values from low to high, both ends included.

    An end that falls between two points gets a value interpolated in log
    frequency, so that a grid such as 3.98 and 5.01 GHz still sees 5 GHz.
    """
    inside = (freq >= low * (1 - REL_TOL)) & (freq <= high * (1 + REL_TOL))
    ends = np.interp(np.log([low, high]), np.log(freq), values)
    return np.concatenate([values[inside], ends])


def bandwidth(freq, gain_db):
    """First frequency above F_START where gain_db is 3 dB under its F_START value, or None.

    The crossing is interpolated in dB over log frequency between the two points around it.
    """
    log_f = np.log(freq)
    last_x = np.log(F_START)
    last_y = np.interp(last_x, log_f, gain_db)
    target = last_y - 3.0
    for x, y in zip(log_f, gain_db):
        if x <= last_x:
            continue
        if y <= target:
            return math.exp(last_x + (target - last_y) / (y - last_y) * (x - last_x))
        last_x, last_y = x, y
    return None


def frequency_text(freq):
    return f"{freq / 1e9:g} GHz" if freq >= 1e9 else f"{freq / 1e6:g} MHz"


def check_sweep(freq, start=F_START, stop=F_STOP, reference=F_REFERENCE):
    """Index of the reference point of a sweep that covers start to stop."""
    if freq[0] > start * (1 + REL_TOL):
        raise SparamError(f"the sweep starts at {frequency_text(freq[0])}, above {frequency_text(start)}")
    if freq[-1] < stop * (1 - REL_TOL):
        raise SparamError(f"the sweep stops at {frequency_text(freq[-1])}, below {frequency_text(stop)}")
    found = np.flatnonzero(np.abs(freq - reference) <= reference * REL_TOL)
    if not found.size:
        raise SparamError(f"the sweep has no point at {frequency_text(reference)}")
    return found[0]


def figures(freq, s):
    """Printed figures of a four-port sweep, in print order, and the notes that go with them."""
    reference = check_sweep(freq)
    sdd = differential(s)
    s11_db = db(np.abs(sdd[:, 0, 0]))
    s22_db = db(np.abs(sdd[:, 1, 1]))
    s21_db = db(np.abs(sdd[:, 1, 0]))

    k = np.clip(rollett_k(sdd), -K_CLIP, K_CLIP)
    undefined = np.flatnonzero(np.isnan(k))
    if undefined.size:
        raise SparamError(f"Rollett k is undefined at {freq[undefined[0]] / 1e9:g} GHz, "
                          "where S12 S21 is zero and a port reflects fully")

    # With no roll-off in the file we print the top frequency as bw_ghz, a
    # true lower bound, and add a plain line that says so.
    notes = []
    bw = bandwidth(freq, s21_db)
    if bw is None:
        bw = freq[-1]
        notes.append(f"bw_ghz is a lower bound, abs(Sdd21) stays within 3 dB of its 100 MHz value "
                     f"up to {bw / 1e9:g} GHz, the top of the file")

    values = {
        "s21_db": s21_db[reference],
        "s11_max_db": window(freq, s11_db, F_START, F_MATCH_STOP).max(),
        "s22_max_db": window(freq, s22_db, F_START, F_MATCH_STOP).max(),
        "bw_ghz": bw / 1e9,
        "k_min": window(freq, k, F_START, F_STOP).min(),
        "delta_max": window(freq, delta_magnitude(sdd), F_START, F_STOP).max(),
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise SparamError(f"{name} comes out as {value}")
    return values, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("error: expected one argument, the wrdata file of the S-parameter bench", file=sys.stderr)
        return 2

    path = argv[0]
    try:
        freq, s = read_wrdata(path)
        values, notes = figures(freq, s)
    except SparamError as err:
        print(f"error: {path}: {err}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
