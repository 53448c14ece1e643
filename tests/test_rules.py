"""Tests of tools/rules.py on small layouts drawn with klayout.db."""

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "rules.py"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL_N = {"M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
TOPMETAL2 = (134, 0)


# Drawing and running

def draw(tmp_path, boxes, name="case.gds"):
    """A GDS with one top cell holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    path = tmp_path / name
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)


def rule_lines(result):
    lines = result.stdout.splitlines()
    return {line.split()[0]: line for line in lines[:-1]}, lines[-1]


def worst(line):
    return float(re.search(r"worst (\d+\.\d+) um", line).group(1))


def lines_of(separation, width, run_length, layer, x=0.0, y=0.0):
    """Two lines of the width side by side over the run."""
    return [(layer, x, y, x + run_length, y + width),
            (layer, x, y + width + separation, x + run_length, y + 2 * width + separation)]


def tie_at(distance):
    """An N+ square and a substrate tie whose near edge is the distance from the square's far edge."""
    return [(ACTIV, 0, 0, 1, 1),
            (ACTIV, distance, 0, distance + 1, 1), (PSD, distance - 0.2, -0.2, distance + 1.2, 1.2)]


# LU.b

def test_tie_inside_the_limit_passes(tmp_path):
    result = run(draw(tmp_path, tie_at(19.5)))
    lines, final = rule_lines(result)
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines["LU.b"].endswith("limit 20 um: pass")
    assert worst(lines["LU.b"]) == pytest.approx(19.5, abs=0.005)
    assert final == "rules: pass"


DIAGONAL_TIE = [(ACTIV, 0, 0, 1, 1), (ACTIV, 16, 16, 17, 17), (PSD, 15.8, 15.8, 17.2, 17.2)]


@pytest.mark.parametrize("boxes, distance", [(tie_at(20.5), 20.5), (DIAGONAL_TIE, 16 * 2 ** 0.5)],
                         ids=["beside", "diagonal"])
def test_tie_beyond_the_limit_fails(tmp_path, boxes, distance):
    result = run(draw(tmp_path, boxes))
    lines, final = rule_lines(result)
    assert result.returncode == 1
    assert lines["LU.b"].endswith(": fail, 1 violation")
    assert worst(lines["LU.b"]) == pytest.approx(distance, abs=0.005)
    assert final == "rules: 1 violation"


def test_strip_partly_in_reach_fails(tmp_path):
    # The kit's deck passes this strip, since one end lies within reach of the tie.
    boxes = [(ACTIV, 0, 0, 30, 1), (ACTIV, -2, 0, -1, 1), (PSD, -2.2, -0.2, -0.8, 1.2)]
    result = run(draw(tmp_path, boxes))
    lines, _ = rule_lines(result)
    assert result.returncode == 1
    assert lines["LU.b"].endswith(": fail, 1 violation")
    assert worst(lines["LU.b"]) == pytest.approx(31.0, abs=0.005)


def test_active_in_a_well_under_a_block_is_not_n_plus(tmp_path):
    boxes = [(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2),
             (ACTIV, 10, 0, 11, 1), (NSD_BLOCK, 9.5, -0.5, 11.5, 1.5),
             (ACTIV, 20, 0, 21, 1), (PWELL_BLOCK, 19.5, -0.5, 21.5, 1.5)]
    result = run(draw(tmp_path, boxes))
    lines, _ = rule_lines(result)
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines["LU.b"] == "LU.b no N+ active outside an n-well: pass"


def test_p_plus_in_a_well_is_no_tie(tmp_path):
    boxes = [(ACTIV, 0, 0, 1, 1), (ACTIV, 3, 0, 4, 1), (PSD, 2.8, -0.2, 4.2, 1.2), (NWELL, 2, -1, 5, 2)]
    result = run(draw(tmp_path, boxes))
    lines, _ = rule_lines(result)
    assert result.returncode == 1
    assert lines["LU.b"].startswith("LU.b no substrate tie")
    assert lines["LU.b"].endswith(": fail, 1 violation")


# Wide-metal spacing

def clean_metal():
    """Each spacing rule just inside its limit, and the cases that its width and run leave out.

    The last Metal1 case is a pair of wide blocks joined by a neck, with the
    slots beside the neck shorter than the run. The last case on the other
    layers is a line that turns wide 0.7 um before its narrow neighbour ends.
    """
    boxes = []
    boxes += lines_of(0.23, 0.4, 2, METAL1)
    boxes += lines_of(0.61, 12, 12, METAL1, y=30)
    boxes += lines_of(0.19, 0.3, 5, METAL1, y=60)
    boxes += lines_of(0.21, 0.4, 1, METAL1, y=80)
    boxes += [(METAL1, 0, 100, 2, 102), (METAL1, 2, 100.9, 2.2, 101.1), (METAL1, 2.2, 100, 4, 102)]
    for layer in METAL_N.values():
        boxes += lines_of(0.25, 0.4, 2, layer)
        boxes += lines_of(0.61, 12, 12, layer, y=30)
        boxes += lines_of(0.22, 0.39, 5, layer, y=60)
        boxes += [(layer, 0, 90, 5, 90.2), (layer, 0, 90.42, 8, 90.62), (layer, 4.3, 90.42, 8, 91.2)]
    boxes += lines_of(5.1, 6, 60, TOPMETAL2)
    boxes += lines_of(4.5, 6, 60, TOPMETAL2, y=40)
    boxes.append((IND, -5, 35, 65, 62))
    return boxes


def test_spacing_inside_the_limits_passes(tmp_path):
    result = run(draw(tmp_path, clean_metal()))
    lines, final = rule_lines(result)
    assert result.returncode == 0, result.stdout + result.stderr
    expected = {"M1.e": 0.23, "M1.f": 0.61, "TM2.bR": 5.1}
    expected.update({f"{name}.e": 0.25 for name in METAL_N})
    expected.update({f"{name}.f": 0.61 for name in METAL_N})
    for rule, space in expected.items():
        assert lines[rule].endswith(": pass"), lines[rule]
        assert worst(lines[rule]) == pytest.approx(space, abs=1e-6), lines[rule]
    assert final == "rules: pass"


def on_metal_n(separation, width, run_length):
    return [box for layer in METAL_N.values() for box in lines_of(separation, width, run_length, layer)]


VIOLATIONS = {
    "M1.e": (["M1.e"], lines_of(0.21, 0.31, 1.1, METAL1)),
    "M1.f": (["M1.f"], lines_of(0.59, 10.01, 10.1, METAL1)),
    "Mn.e": ([f"{name}.e" for name in METAL_N], on_metal_n(0.23, 0.4, 1.1)),
    "Mn.f": ([f"{name}.f" for name in METAL_N], on_metal_n(0.59, 10.01, 10.1)),
    "TM2.bR": (["TM2.bR"], lines_of(4.9, 5.1, 50.1, TOPMETAL2)),
}


@pytest.mark.parametrize("case", VIOLATIONS)
def test_spacing_violation_fails(tmp_path, case):
    rules, boxes = VIOLATIONS[case]
    result = run(draw(tmp_path, boxes))
    lines, final = rule_lines(result)
    assert result.returncode == 1
    for rule in rules:
        assert lines[rule].endswith(": fail, 1 violation"), lines[rule]
    passing = [rule for rule, line in lines.items() if line.endswith(": pass")]
    assert len(passing) == len(lines) - len(rules)
    assert re.fullmatch(rf"rules: {len(rules)} violations?", final)


def test_wide_line_beside_each_kind_of_neighbour_fails(tmp_path):
    # The kit's deck flags only the narrow neighbour, since the wide part's
    # edges shield each other.
    metal2 = METAL_N["M2"]
    boxes = lines_of(0.22, 0.5, 2, metal2)
    boxes += [(metal2, 10, 0, 12, 0.5), (metal2, 10, 0.72, 12, 0.92)]
    boxes += [(metal2, 20, 0, 20.5, 3), (metal2, 20.72, 0, 21.22, 3), (metal2, 20, 0, 21.22, 0.5)]
    result = run(draw(tmp_path, boxes))
    lines, _ = rule_lines(result)
    assert result.returncode == 1
    assert lines["M2.e"].endswith(": fail, 3 violations")
    assert worst(lines["M2.e"]) == pytest.approx(0.22, abs=1e-6)


# Files that cannot be checked

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "missing.gds")
    assert result.returncode not in (0, 1)
    assert "no such file" in result.stderr
    assert "pass" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    result = run(path)
    assert result.returncode not in (0, 1)
    assert "cannot read" in result.stderr
    assert "pass" not in result.stdout


def test_empty_layout_fails(tmp_path):
    result = run(draw(tmp_path, []))
    assert result.returncode not in (0, 1)
    assert "is empty" in result.stderr
    assert "pass" not in result.stdout
