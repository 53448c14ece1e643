"""Current density and emitter symmetry of the drawn core, from what layout/gs_core.py prints."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "gs_core.py"
LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

TITLE = "current density at the DC limits of "
HEADER = "  wire | layer | width | worst current | limit | use"
ROW = re.compile(r"  (?P<wire>[^|]+?) \| (?P<layer>\w+) \| (?P<width>\d+\.\d+) um \| (?P<current>\d+\.\d+) mA \| "
                 r"(?P<density>\d+(?:\.\d+)?) mA/um \| (?P<use>\d+) %")
SUMMARY = re.compile(r"current density: (?P<count>\d+) wires, .*")
EMITTER = re.compile(r"(?P<net>e[12]): unit emitters to Re (?P<to_re>\d+) mohm \(.*\), "
                     r"to the port (?P<to_port>\d+) mohm")

# Every group of wires that carries tail, Rc or steering current must have a row.
GROUPS = [f"{net} {part}" for net in ("outp", "outn") for part in
          ("left taps", "collector lines, column 1", "collector lines, column 10", "right feeds", "left spine",
           "right spine", "Rc feeds", "Rc heads", "Rc links")]
GROUPS += ["outn left feeds", "vrc straps", "vrc column"]
GROUPS += [f"{net} {part}" for net in ("e1", "e2") for part in
           ("row bands", "row shields", "strips to the port", "strips to Re and the switch", "port bus")]
GROUPS += ["e1 plate", "e2 switch plate", "Re heads", "Re switch fingers", "Re switch swa bars", "Re switch swb bars"]


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    gds = tmp_path_factory.mktemp("layout") / "gs_core.gds"
    result = subprocess.run([python, str(SCRIPT), str(gds)], capture_output=True, text=True, timeout=300, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert gds.is_file(), "the script wrote no GDS"
    return result.stdout.splitlines()


def lef_densities():
    if not LEF.is_file():
        pytest.fail(f"no tech LEF at {LEF}")
    densities = {}
    for name, body in re.findall(r"^LAYER\s+(\w+)\s*$(.*?)^END\s+\1\s*$", LEF.read_text(), re.M | re.S):
        match = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([\d.]+)", body)
        if match and re.search(r"TYPE\s+ROUTING", body):
            densities[name] = float(match.group(1))
    return densities


def table(lines):
    """The rows of the printed table; any line between its header and its summary that does not read fails."""
    starts = [index for index, line in enumerate(lines) if line.startswith(TITLE)]
    assert len(starts) == 1, "the current density table is missing or printed twice"
    start = starts[0]
    assert lines[start + 1] == HEADER, f"unexpected table header: {lines[start + 1]!r}"
    rows = []
    for line in lines[start + 2:]:
        if line.startswith("current density:"):
            summary = SUMMARY.fullmatch(line)
            assert summary, f"unreadable summary: {line!r}"
            assert int(summary["count"]) == len(rows), line
            assert rows, "the table has no rows"
            return rows
        match = ROW.fullmatch(line)
        assert match, f"unreadable table line: {line!r}"
        rows.append(match)
    pytest.fail("the current density table has no summary line")


def test_every_group_of_wires_is_listed(printed):
    wires = {row["wire"] for row in table(printed)}
    missing = [group for group in GROUPS if group not in wires]
    assert not missing, f"no row for {', '.join(missing)}"


def test_limits_are_the_tech_lef_densities(printed):
    densities = lef_densities()
    for row in table(printed):
        assert row["layer"] in densities, f"the tech LEF gives no DC density for {row['layer']}"
        assert float(row["density"]) == pytest.approx(densities[row["layer"]]), row.group(0)


def test_no_wire_exceeds_its_density(printed):
    densities = lef_densities()
    over = [row.group(0).strip() for row in table(printed)
            if float(row["current"]) > float(row["width"]) * densities[row["layer"]] + 1e-9]
    assert not over, "over the tech LEF's DC current density:\n" + "\n".join(over)


def test_emitter_paths_to_the_ports_agree(printed):
    found = {}
    for line in printed:
        match = EMITTER.fullmatch(line)
        if match:
            found[match["net"]] = int(match["to_port"])
    assert set(found) == {"e1", "e2"}, f"emitter estimates found for {sorted(found)} only"
    assert abs(found["e1"] - found["e2"]) <= 5, f"e1 {found['e1']} mohm and e2 {found['e2']} mohm to the port"
