"""Tests of the modes bench's npn13G2 probes."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import vce_probes  # noqa: E402


@pytest.fixture(scope="module")
def devices():
    return vce_probes.devices()


def test_every_npn_is_found(devices):
    text = "\n".join(path.read_text() for path in (vce_probes.ROOT / "cells").glob("*.spice"))
    per_cell = {line.split()[-1] for line in text.lower().splitlines() if "npn13g2" in line}
    assert per_cell == {"nx=1"}
    pair = [device for device in devices if "gs_pair_side" in device[3]]
    tails = [device for device in devices if vce_probes.TAIL_CELL in device[3]]
    assert len(pair) == 2 * 40
    assert len(tails) == 2 * len([line for line in (vce_probes.ROOT / "cells/gs_tail_array.spice").read_text().splitlines()
                                  if line.startswith("XU")])
    assert len({device[0] for device in devices}) == len(devices)


def test_nodes_are_resolved_through_the_hierarchy(devices):
    found = {path: (collector, emitter) for path, collector, emitter, _ in devices}
    assert found["xdut.xcore.xpair.xq1.xq1"] == ("outp", "xdut.e1")
    assert found["xdut.xcore.xpair.xq2.xq40"] == ("outn", "xdut.e2")
    assert found["xdut.xtail.xside2.xu3.xq"] == ("xdut.e2", "xdut.xtail.xside2.xu3.e")


def test_bench_holds_the_current_probes():
    text = vce_probes.BENCH.read_text()
    assert vce_probes.rewritten(text) == text, "benches/modes.sp is stale: run make probes"


def test_wrong_port_count_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt inner a b\nXQ a b 0 0 npn13G2 Nx=1\n.ends\n"
                   ".subckt gainstage inp inn outp outn iref range pd vcc gnd\nX1 inp inner\n.ends\n")
    with pytest.raises(ValueError):
        list(vce_probes.npn_devices(vce_probes.read_subcircuits(top)))
