"""Tests of tools/cout_groups.py on a toy circuit with known capacitances and on signoff's printed runs."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cout_groups  # noqa: E402
from cout_groups import CoutError  # noqa: E402

# Leaf cells stand in for the kit's devices, so each group's share is known.
# Every rppd puts 2 fF from its first node to its bulk, and its 1 kohm sees no capacitance.
TOY = """\
.subckt rppd a b bulk w=1u l=1u
r1 a b 1k
c1 a bulk 2f
.ends rppd
.subckt cap_cmim a b w=1u l=1u
c1 a b 100f
.ends cap_cmim
.subckt sg13_hv_pmos d g s b w=1u l=1u
c1 d s 5f
.ends sg13_hv_pmos
.subckt cparasitic a b c=1f
c1 a b {c}
.ends cparasitic
.subckt gs_pair_side c b e gnd
c1 c gnd 30f
.ends gs_pair_side

.subckt gs_pair inp inn outp outn e1 e2 rfp vrc gnd
XQ1 outp inp e1 gnd gs_pair_side
XCN1 inn outp cap_cmim w=7.35u l=7.35u
XRC2 outp vrc gnd rppd
XRF1 outp inp gnd rppd ; 339 ohm
XRS1 outp rfp
+ gnd rppd
rrfp rfp gnd 1meg
.ends gs_pair
.subckt gs_core inp inn outp outn e1 e2 vrc gnd
XPAIR inp inn outp outn e1 e2 rfp vrc gnd gs_pair
Cw1 outp gnd 20f
Cw2 vcc_local outp 5e-15
vlocal vcc_local gnd 0
.ends gs_core
.subckt gs_cmfb outp vcc gnd
XMSTEERP1 outp gate vcc vcc sg13_hv_pmos
XMSTEERP2 outp gate vcc vcc sg13_hv_pmos
XRSENSEOP outp cmout gnd rppd
rcm cmout gnd 1meg
rgate gate gnd 1meg
Cb1 gnd outp 3f
.ends gs_cmfb
.subckt gainstage inp inn outp outn iref range pd vcc gnd
XCORE inp inn outp outn e1 e2 vrc gnd gs_core
XCMFB outp vcc gnd gs_cmfb
XCO1 outp gnd cparasitic c=15f
re1 e1 gnd 1k
re2 e2 gnd 1k
vvrc vrc gnd 0
routn outn gnd 1k
riref iref gnd 1k
.ends gainstage
"""

# fF at the pin, except the neutralization, which sees inn's 50 ohm source
KNOWN = {"pair": 30, "rc": 2, "rf_fixed": 2, "rf_branch": 2, "extracted": 25, "steering": 10, "sense": 2,
         "wiring": 15, "extracted_blocks": 3}


def neutralization_ff(frequency):
    admittance = 1 / (50 + 1 / (2j * math.pi * frequency * 100e-15))
    return admittance.imag / (2 * math.pi * frequency) * 1e15


def toy(text=TOY):
    lines = cout_groups.logical_lines(text)
    return lines, cout_groups.subcircuits(lines)


# Netlist

def test_unnamed_node_is_rc_in_the_core_and_the_sense_resistor_in_the_loop():
    nodes = ["outp", "net_12_3_4", "gnd"]
    assert cout_groups.group_of(nodes, "rppd", "outp", "gs_core") == "rc"
    assert cout_groups.group_of(nodes, "rppd", "outp", "gs_cmfb") == "sense"


@pytest.mark.parametrize("line, group", [
    ("XQ1 outp inp e1 gnd gs_pair_side", "pair"),
    ("X205 outp inp e1 gnd npn13g2 nx=1", "pair"),
    ("X128 inn outp cap_cmim l=7.35u w=7.35u", "neutralization"),
    ("XRC2 rca outp gnd rppd w=12u l=4.81u", "rc"),
    ("X20 outp net_78_34_35 gnd rppd l=4.81u w=6u b=0", "rc"),
    ("XRF1 outp inp gnd rppd w=2u l=2.345u        ; 339 ohm", "rf_fixed"),
    ("X46 outp rfp gnd rppd l=0.87u w=1u b=0", "rf_branch"),
    ("XMSTEERP7 outp gate sourcep sourcep sg13_hv_pmos w=15u l=0.4u ng=2", "steering"),
    ("X21 sourcep gate outp sourcep sg13_hv_pmos ad=0.38p pd=2.38u w=7.5u l=0.4u", "steering"),
    ("XRSENSEOP outp cmout gnd rppd w=1u l=19.08u ; 5 kohm", "sense"),
    ("XCO1 outp gnd cparasitic c=15f", "wiring"),
    ("Cw272 outn outp 4.8337e-15", "extracted"),
    ("XCORE inp inn outp outn e1 e2 vrc range vcc gnd gs_core", None),
    ("XCN2 inp outp cap_cmim w=7.35u l=7.35u", None),
    ("XMX gate outp sourcep sourcep sg13_hv_pmos w=15u l=0.4u", None),
])
def test_groups_of_schematic_and_extracted_lines(line, group):
    _, nodes, model = cout_groups.element(line)
    assert cout_groups.group_of(nodes, model, "outp") == group


def test_toy_probes_every_terminal_on_the_pin():
    lines, cells = toy()
    probes = cout_groups.trace(lines, cells)
    groups = {group: (cell, len(entry["terminals"]), entry["paths"]) for (cell, group), entry in probes.items()}
    assert groups == {
        "core": ("gainstage", 1, {()}), "wiring": ("gainstage", 1, {()}),
        "steering": ("gs_cmfb", 2, {("xcmfb",)}), "sense": ("gs_cmfb", 1, {("xcmfb",)}),
        "extracted_blocks": ("gs_cmfb", 1, {("xcmfb",)}),
        "extracted": ("gs_core", 2, {("xcore",)}),
        **{group: ("gs_pair", 1, {("xcore", "xpair")})
           for group in ("pair", "neutralization", "rc", "rf_fixed", "rf_branch")}}
    text = "\n".join(cout_groups.probed(lines, cells, probes))
    assert "XRS1 outp_probe_rf_branch rfp gnd rppd" in text
    assert "Cw2 vcc_local outp_probe_extracted 5e-15" in text
    assert "vprobe_pair outp outp_probe_pair 0" in text
    assert cout_groups.currents(probes)["pair"] == ["i(v.xdut.xcore.xpair.vprobe_pair)"]


def test_toy_shares_add_up_to_the_known_answer(tmp_path):
    lines, cells = toy()
    probes = cout_groups.trace(lines, cells)
    netlist = tmp_path / "probed.spice"
    netlist.write_text("\n".join(cout_groups.probed(lines, cells, probes)) + "\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.5\n.param high_range=1\n.temp 27\n")
    vectors = cout_groups.currents(probes)
    output = cout_groups.design._ngspice(cout_groups.deck(header, netlist, vectors))
    for index, frequency in enumerate(cout_groups.FREQUENCIES):
        known = dict(KNOWN, neutralization=neutralization_ff(frequency))
        known["core"] = sum(known[group] for group in cout_groups.CORE_GROUPS)
        known["total"] = sum(known[group] for group in cout_groups.PIN_GROUPS)
        for group, value in known.items():
            found = cout_groups.cin_groups.values(output, f"c_{group}")[index] * 1e15
            assert found == pytest.approx(value, rel=1e-3, abs=1e-3), group
    assert cout_groups.static_wiring(lines, probes) == pytest.approx((20e-15, 25e-15))


def test_element_on_the_pin_outside_every_group_fails():
    lines, cells = toy(TOY.replace("rgate gate gnd 1meg", "rgate gate gnd 1meg\nrleak outp gnd 10k"))
    with pytest.raises(CoutError, match="rleak in gs_cmfb"):
        cout_groups.trace(lines, cells)


def test_missing_top_level_or_pin_fails():
    lines, cells = toy(TOY.replace(".subckt gainstage", ".subckt gainstage_old"))
    with pytest.raises(CoutError, match="no subcircuit gainstage"):
        cout_groups.trace(lines, cells)
    lines, cells = toy()
    with pytest.raises(CoutError, match="no port out"):
        cout_groups.trace(lines, cells, pin="out")


def test_garbled_wiring_value_fails():
    lines, cells = toy(TOY.replace("Cw1 outp gnd 20f", "Cw1 outp gnd"))
    probes = cout_groups.trace(lines, cells)
    with pytest.raises(CoutError, match="no value in farads"):
        cout_groups.static_wiring(lines, probes)


# Runs and tables

def printed(values_by_range, closing="Not a sign-off. Schematic of gs_tail, gs_cmfb; runs in build/x/spec"):
    lines = []
    for high_range, figures in values_by_range.items():
        body = ", ".join(f"{name}={value}" for name, value in figures.items())
        lines.append(f"cout ss_hot high_range={high_range}.0: {body}")
    return "\n".join(lines + [closing]) + "\n"


def figures(scale=1.0):
    found = {"outp_v": 1.45, "extracted_to_ground_ff": 38.6, "extracted_all_ff": 70.1}
    for frequency in cout_groups.FREQUENCIES:
        shares = dict(KNOWN, neutralization=100.0)
        shares["core"] = sum(shares[group] for group in cout_groups.CORE_GROUPS)
        shares["total"] = sum(shares[group] for group in cout_groups.PIN_GROUPS) * scale
        found.update({f"{group}_{frequency / 1e9:g}ghz_ff": value for group, value in shares.items()})
    return found


def test_runs_make_the_table():
    runs, schematic, failures = cout_groups.read_runs(printed({1: figures(), 0: figures()}), "ss_hot")
    assert failures == [] and schematic == {"gs_tail", "gs_cmfb"}
    lines, failures = cout_groups.table(runs, extracted=True)
    assert failures == []
    assert lines[2] == "| pair collectors (40 units, Miller charge included) | 30.0 fF | 30.0 fF | 30.0 fF | 30.0 fF |"
    assert lines[-1] == "| total at the pin | 191.0 fF | 191.0 fF | 191.0 fF | 191.0 fF |"
    assert lines[-2] == "| extracted wiring outside the core | 3.0 fF | 3.0 fF | 3.0 fF | 3.0 fF |"
    sentences, failures = cout_groups.notes(runs, True, (1.40, 1.50))
    assert failures == [] and "70.1 fF, of which 38.6 fF go to ground" in sentences[-1]


def test_schematic_run_has_no_extracted_rows():
    shares = {name: value for name, value in figures().items() if not name.startswith("extracted")}
    for frequency in cout_groups.FREQUENCIES:
        for whole, part in (("core", KNOWN["extracted"]), ("total", KNOWN["extracted"] + KNOWN["extracted_blocks"])):
            shares[f"{whole}_{frequency / 1e9:g}ghz_ff"] -= part
    runs, _, _ = cout_groups.read_runs(printed({1: shares, 0: shares}), "ss_hot")
    lines, failures = cout_groups.table(runs, extracted=False)
    assert failures == []
    assert lines[7] == "| extracted wiring in the core | " + " | ".join(["none in the schematic"] * 4) + " |"
    assert "no other block is drawn" in lines[-2]
    _, failures = cout_groups.table(runs, extracted=True)
    assert len(failures) == 4 and all(failure.endswith("not reached in the extracted core") for failure in failures)


def test_groups_that_do_not_add_up_fail():
    runs, _, _ = cout_groups.read_runs(printed({1: figures(scale=1.1), 0: figures()}), "ss_hot")
    _, failures = cout_groups.table(runs, extracted=True)
    assert len(failures) == 2 and all("not the total" in failure for failure in failures)


def test_missing_figure_fails_and_says_so():
    broken = figures()
    del broken["pair_5ghz_ff"]
    runs, _, _ = cout_groups.read_runs(printed({1: broken, 0: figures()}), "ss_hot")
    lines, failures = cout_groups.table(runs, extracted=True)
    assert "**not reached in the extracted core**" in lines[2]
    assert failures == ["pair collectors (40 units, Miller charge included), high range, 5 GHz: "
                        "not reached in the extracted core"]


def test_failed_run_garbled_line_and_missing_closing_line_fail():
    text = printed({1: figures()}) + "cout ss_hot high_range=0.0: the command of bench cout exited with 1\nstray\n"
    runs, _, failures = cout_groups.read_runs(text, "ss_hot")
    assert list(runs) == [1]
    assert failures == ["ss_hot, high_range=0.0: the command of bench cout exited with 1",
                        "unread line of signoff sim: stray"]
    _, _, failures = cout_groups.read_runs(printed({1: figures(), 0: figures()}, closing=""), "ss_hot")
    assert failures == ["signoff sim printed no closing line naming the schematic cells"]
    lines, failures = cout_groups.table(runs, extracted=True)
    assert "| **run failed** | **run failed** |" in lines[-1]
    assert len(failures) == 2 * (len(cout_groups.ROWS) - 1)
    _, failures = cout_groups.notes(runs, False, (1.40, 1.50))
    assert failures == ["no operating point of outp from the bench"]


def test_operating_point_outside_the_window_fails():
    runs, _, _ = cout_groups.read_runs(printed({1: dict(figures(), outp_v=1.62), 0: figures()}), "ss_hot")
    _, failures = cout_groups.notes(runs, False, (1.40, 1.50))
    assert failures == ["outp sits at 1.620 V in the high range, outside 1.4 V to 1.5 V"]


@pytest.mark.parametrize("word, value", [("20f", 20e-15), ("4.8337e-15", 4.8337e-15), ("1.5pF", 1.5e-12),
                                         ("2meg", 2e6), ("10x", None), ("", None)])
def test_farads_reads_spice_scale_suffixes(word, value):
    assert cout_groups.farads(word) == (None if value is None else pytest.approx(value))
