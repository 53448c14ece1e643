#!/usr/bin/env python3
"""Output capacitance of one side, split by the device groups on the outp pin."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cin_groups  # noqa: E402
import design  # noqa: E402
from crossings import CLOSING, OTHER_LINES, figures_of  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/gainstage.toml"
LIMITS = "signoff/gainstage.limits.toml"
BUILD = "build/cout_groups"
SCRATCH_CONFIG = f"{BUILD}/gainstage.toml"
BENCH = "cout"
ENTRY = (f'[[bench]]\nname = "{BENCH}"\ncell = ["gs_core", "gs_tail", "gs_cmfb"]\n'
         f'command = "python3 tools/cout_groups.py --bench"\n')
RUN_LINE = re.compile(rf"^{BENCH} (\w+) high_range=(\S+): (.*)$")
CORES = 2

TOP = "gainstage"
PIN = "outp"
FREQUENCIES = (1e9, 5e9)

# group, row of the table
ROWS = [
    ("pair", "pair collectors (40 units, Miller charge included)"),
    ("neutralization", "neutralization XCN1, outp to inn"),
    ("rc", "Rc (XRC2, with XRC1 behind it)"),
    ("rf_fixed", "Rf, fixed part XRF1"),
    ("rf_branch", "Rf branch with its switch (XRS1, XMF1, XRS1B)"),
    ("extracted", "extracted wiring in the core"),
    ("core", "core at its outp port (the rows above)"),
    ("steering", "steering drains (11 PMOS in gs_cmfb)"),
    ("sense", "output sense resistor XRSENSEOP"),
    ("wiring", "wiring estimate XCO1"),
    ("extracted_blocks", "extracted wiring outside the core"),
    ("total", "total at the pin"),
]
CORE_GROUPS = ["pair", "neutralization", "rc", "rf_fixed", "rf_branch", "extracted"]
PIN_GROUPS = ["core", "steering", "sense", "wiring", "extracted_blocks"]
OPTIONAL = {"extracted": "none in the schematic", "extracted_blocks": "no other block is drawn"}

# cells probed as a whole and then entered
SUBTOTALS = {"gs_core": "core"}


class CoutError(Exception):
    pass


# Netlist

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def element(line):
    """(name, nodes, model) of an element line, in lower case."""
    words = line.split(";")[0].lower().split()
    name = words[0]
    if name[0] == "x":
        last = max(index for index, word in enumerate(words) if "=" not in word)
        return name, words[1:last], words[last]
    if name[0] in "crlvi":
        return name, words[1:3], name[0]
    return name, words[1:], "?"


def subcircuits(lines):
    """{cell: (index of its .subckt line, ports, indices of its element lines)}"""
    cells, current = {}, None
    for index, line in enumerate(lines):
        words = line.split(";")[0].lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if current is not None:
                raise CoutError(f"subcircuit {words[1]} is defined inside another")
            # ngspice keeps the first definition of a cell, and so do we
            current = words[1] if words[1] not in cells else ""
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            if current:
                cells[current] = (index, ports, [])
        elif words[0] == ".ends":
            current = None
        elif current and not words[0].startswith("."):
            cells[current][2].append(index)
    return cells


def group_of(nodes, model, net, cell=TOP):
    """The group of an element on the net, or None where the element is a cell to enter."""
    if model in ("gs_pair_side", "npn13g2") and nodes[:1] == [net]:
        return "pair"
    if model == "cap_cmim" and sorted(nodes) == sorted([net, "inn"]):
        return "neutralization"
    # the extraction may list a MOS's drain and source either way round
    if model == "sg13_hv_pmos" and net in (nodes[0], nodes[2]):
        return "steering"
    if model == "rppd" and net in nodes[:2] and nodes[0] != nodes[1]:
        other = nodes[1] if nodes[0] == net else nodes[0]
        named = {"inp": "rf_fixed", "rfp": "rf_branch", "cmout": "sense", "rca": "rc", "vrc": "rc"}
        if other in named:
            return named[other]
        # the extraction names a net without a label by its place: inside the core that is
        # the node between the two Rc segments, inside the loop the one between the two units
        # of the output sense resistor
        if other.startswith("net_"):
            return "sense" if cell == "gs_cmfb" else "rc"
    if model == "cparasitic":
        return "wiring"
    if model == "c":
        return "extracted"
    return None


def trace(lines, cells, top=TOP, pin=PIN):
    """Every terminal on the pin's net by group: {(cell, group): {"net", "terminals", "paths"}}."""
    if top not in cells:
        raise CoutError(f"the netlist has no subcircuit {top}")
    if pin not in cells[top][1]:
        raise CoutError(f"{top} has no port {pin}")
    probes = {}

    def add(cell, group, net, terminal, path):
        entry = probes.setdefault((cell, group), {"net": net, "terminals": set(), "paths": set()})
        if entry["net"] != net:
            raise CoutError(f"{cell} has {group} terminals on both {entry['net']} and {net}")
        entry["terminals"].add(terminal)
        entry["paths"].add(path)

    def visit(cell, net, path, inside=False):
        for index in cells[cell][2]:
            name, nodes, model = element(lines[index])
            positions = [position for position, node in enumerate(nodes) if node == net]
            if not positions:
                continue
            if len(positions) > 1:
                raise CoutError(f"{name} in {cell} has more than one terminal on {net}")
            group = group_of(nodes, model, net, cell)
            if group == "extracted" and not inside:
                group = "extracted_blocks"
            if group:
                add(cell, group, net, (index, positions[0]), path)
                continue
            if model not in cells:
                raise CoutError(f"{name} in {cell} is on {net} and belongs to no group")
            if model in SUBTOTALS:
                add(cell, SUBTOTALS[model], net, (index, positions[0]), path)
            ports = cells[model][1]
            if len(ports) != len(nodes):
                raise CoutError(f"{name} in {cell} has {len(nodes)} nodes for the {len(ports)} ports of {model}")
            visit(model, ports[positions[0]], path + (name,), inside or model in SUBTOTALS)

    visit(top, pin, ())
    return probes


def probed(lines, cells, probes):
    """The netlist with a 0 V probe between the net and each group's terminals in every cell."""
    lines = list(lines)
    added = {}
    for (cell, group), entry in probes.items():
        node = f"{entry['net']}_probe_{group}"
        for index, position in entry["terminals"]:
            words = lines[index].split(";")[0].split()
            words[1 + position] = node
            lines[index] = " ".join(words)
        added.setdefault(cells[cell][0], []).append(f"vprobe_{group} {entry['net']} {node} 0")
    for index in sorted(added, reverse=True):
        lines[index + 1:index + 1] = added[index]
    return lines


def currents(probes):
    """{group: [ngspice current vector of each of its probes]}"""
    found = {}
    for (_, group), entry in sorted(probes.items()):
        for path in sorted(entry["paths"]):
            found.setdefault(group, []).append(f"i(v.{'.'.join(('xdut',) + path)}.vprobe_{group})")
    return found


def nodesets(bench=ROOT / "benches/offset.sp"):
    """The offset bench's .nodeset lines, the starting guess near the typical operating point."""
    lines = [line for line in Path(bench).read_text().splitlines() if line.lower().startswith(".nodeset")]
    if not lines:
        raise CoutError(f"{bench} has no .nodeset line")
    return "\n".join(lines) + "\n"


def deck(header, netlist, vectors, frequencies=FREQUENCIES):
    lets = []
    for group, terms in list(vectors.items()) + [("total", ["i(vpin)"])]:
        lets.append(f"let c_{group} = imag(({' + '.join(terms)}) / v({PIN})) / (2 * pi * real(frequency))")
        lets.append(f"print c_{group}")
    analyses = "".join(f"ac lin 1 {f:g} {f:g}\n" + "\n".join(lets) + "\n" for f in frequencies)
    return (f"* output capacitance by group\n.include {header}\n.include {netlist}\n\n"
            f"* supply, bias and pins\nvcc vcc 0 {{vdd}}\niref vcc iref 100u\nvrange range 0 {{high_range*vdd}}\n"
            f"vpd pd 0 0\nxdut inp inn outp outn iref range pd vcc 0 {TOP}\n\n"
            f"* source at 1.4 V through 50 ohm per side\nvcm cm 0 1.4\nrsrcp cm inp 50\nrsrcn cm inn 50\n\n"
            f"* outputs driven apart through 50 ohm per side\n"
            f"* The 1 F blocking capacitors keep the drive off the operating point.\n"
            f"vdrivep drivep 0 dc 0 ac 0.5\nvdriven driven 0 dc 0 ac -0.5\n"
            f"rdrivep drivep blockp 50\nrdriven driven blockn 50\ncblockp blockp pinp 1\ncblockn blockn outn 1\n"
            f"vpin pinp {PIN} 0\n\n"
            f"* starting guess of the offset bench\n"
            f"* From its own start, ngspice found no operating point in five minutes for the schematic's low\n"
            f"* range at ss_hot.\n"
            f"{nodesets()}\n"
            f".control\nop\nlet outp_v = v({PIN})\nprint outp_v\n{analyses}.endc\n.end\n")


def farads(word):
    """A capacitor's value with SPICE's scale suffix, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?f?", word.lower())
    if not match:
        return None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match[1]) * scale.get(match[2], 1.0)


def static_wiring(lines, probes):
    """Extracted capacitance on the pin's net as drawn, to ground and in all, in F."""
    to_ground = in_all = 0.0
    for (_, group), entry in probes.items():
        if group != "extracted":
            continue
        for index, _ in entry["terminals"]:
            words = lines[index].split(";")[0].lower().split()
            value = farads(words[3] if len(words) > 3 else "")
            if value is None:
                raise CoutError(f"no value in farads on: {lines[index]}")
            in_all += value
            if {"gnd", "0"} & set(words[1:3]):
                to_ground += value
    return to_ground, in_all


# Bench, run by signoff sim

def top_level():
    """cells/gainstage.spice without its leaf includes, which signoff's netlist holds."""
    text = (ROOT / "cells" / f"{TOP}.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not re.match(r"\s*\.include\s+gs_\w+\.spice", line, re.I))


def bench():
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise CoutError(f"not run by signoff: {', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        lines = logical_lines(Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n" + top_level())
        cells = subcircuits(lines)
        probes = trace(lines, cells)
        netlist = folder / "probed.spice"
        netlist.write_text("\n".join(probed(lines, cells, probes)) + "\n")
        vectors = currents(probes)
        text = deck(os.environ["SIGNOFF_HEADER"], netlist, vectors)
        (folder / "cout.sp").write_text(text)
        output = design._ngspice(text)
        (folder / "cout.log").write_text(output)
        figures = {}
        for group in list(vectors) + ["total"]:
            found = cin_groups.values(output, f"c_{group}")
            if len(found) != len(FREQUENCIES) or not all(map(math.isfinite, found)):
                raise CoutError(f"c_{group} printed {found}, not one finite value for each frequency")
            for frequency, value in zip(FREQUENCIES, found):
                figures[f"{group}_{frequency / 1e9:g}ghz_ff"] = value * 1e15
        figures["outp_v"] = cin_groups.values(output, "outp_v")[0]
        if not math.isfinite(figures["outp_v"]):
            raise CoutError("no finite operating point of outp")
        if "extracted" in vectors:
            to_ground, in_all = static_wiring(lines, probes)
            figures["extracted_to_ground_ff"], figures["extracted_all_ff"] = to_ground * 1e15, in_all * 1e15
    except (CoutError, RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"cout_groups: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# Runs and tables

def configuration():
    """signoff/gainstage.toml without its faults, with the bench added."""
    text = (ROOT / CONFIG).read_text()
    text = re.sub(r"(?ms)^\[\[fault\]\].*?(?=^\[\[|\Z)", "", text)
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    (ROOT / SCRATCH_CONFIG).write_text(f"# Generated by tools/cout_groups.py from {CONFIG}, without its faults and "
                                       f"with the {BENCH} bench. Do not edit.\n{text.rstrip()}\n\n{ENTRY}")
    checked = subprocess.run(["signoff", "validate", SCRATCH_CONFIG], cwd=ROOT, capture_output=True, text=True)
    if checked.returncode != 0:
        raise CoutError(f"signoff validate {SCRATCH_CONFIG}: {checked.stdout.strip()} {checked.stderr.strip()}")
    return SCRATCH_CONFIG


def read_runs(text, corner):
    """({high_range: {figure: value}}, schematic cells named by the closing line, failures)"""
    runs, schematic, failures = {}, None, []
    for line in text.splitlines():
        if CLOSING.match(line):
            words = re.match(r"Schematic of (.*)", CLOSING.match(line)[1])
            schematic = set(re.split(r",\s*", words[1])) if words else set()
        if not line.strip() or any(pattern.match(line) for pattern in OTHER_LINES):
            continue
        match = RUN_LINE.match(line)
        if not match or match[1] != corner or match[2] not in ("0", "0.0", "1", "1.0"):
            failures.append(f"unread line of signoff sim: {line}")
            continue
        figures = figures_of(match[3])
        if not figures:
            failures.append(f"{corner}, high_range={match[2]}: {match[3]}")
            continue
        runs[int(float(match[2]))] = {name: float(value) for name, value in figures.items()}
    if schematic is None:
        failures.append("signoff sim printed no closing line naming the schematic cells")
    return runs, schematic, failures


def table(runs, extracted, frequencies=FREQUENCIES):
    """Rows of the markdown table and the failures: missing figures, or groups that do not add up."""
    columns = [(high_range, frequency) for high_range in (1, 0) for frequency in frequencies]
    head = " | ".join(f"{'high' if r else 'low'} range, {f / 1e9:g} GHz" for r, f in columns)
    lines = [f"| Group | {head} |", "|---" * (1 + len(columns)) + "|"]
    failures = []

    def figure(group, high_range, frequency):
        return runs.get(high_range, {}).get(f"{group}_{frequency / 1e9:g}ghz_ff")

    for group, label in ROWS:
        cells = []
        for high_range, frequency in columns:
            value = figure(group, high_range, frequency)
            if value is not None:
                cells.append(f"{value:.1f} fF")
            elif group == "extracted" and not extracted or group == "extracted_blocks":
                cells.append(OPTIONAL[group])
            else:
                where = "missing"
                if high_range not in runs:
                    where = "run failed"
                elif extracted and group in CORE_GROUPS:
                    where = "not reached in the extracted core"
                cells.append(f"**{where}**")
                failures.append(f"{label}, {'high' if high_range else 'low'} range, {frequency / 1e9:g} GHz: {where}")
        lines.append(f"| {label} | {' | '.join(cells)} |")

    for high_range, frequency in columns:
        for parts, whole in ((CORE_GROUPS, "core"), (PIN_GROUPS, "total")):
            values = [figure(group, high_range, frequency) for group in parts]
            values = [value for value, group in zip(values, parts) if value is not None or group not in OPTIONAL]
            total = figure(whole, high_range, frequency)
            if total is None or None in values:
                continue
            if not math.isclose(sum(values), total, rel_tol=1e-3, abs_tol=0.1):
                failures.append(f"{'high' if high_range else 'low'} range, {frequency / 1e9:g} GHz: "
                                f"{' + '.join(parts)} is {sum(values):.1f} fF, not the {whole} of {total:.1f} fF")
    return lines, failures


def notes(runs, extracted, window):
    """Sentences under the table, on the operating point and the extracted wiring, and the failures."""
    lines, failures = [], []
    points = {high_range: runs.get(high_range, {}).get("outp_v") for high_range in (1, 0)}
    if None in points.values():
        failures.append("no operating point of outp from the bench")
    else:
        lines.append(f"The operating point puts outp at {points[1]:.3f} V in the high range and "
                     f"{points[0]:.3f} V in the low range.")
        failures += [f"outp sits at {volts:.3f} V in the {'high' if high_range else 'low'} range, outside "
                     f"{window[0]:g} V to {window[1]:g} V" for high_range, volts in points.items()
                     if not window[0] <= volts <= window[1]]
    if extracted:
        static = runs.get(1, {})
        if {"extracted_all_ff", "extracted_to_ground_ff"} <= static.keys():
            lines.append(f"As drawn, the core's extracted wiring on outp is {static['extracted_all_ff']:.1f} fF, "
                         f"of which {static['extracted_to_ground_ff']:.1f} fF go to ground.")
        else:
            failures.append("no figures of the extracted wiring as drawn from the bench")
    return lines, failures


def output_cm_window():
    rows = tomllib.loads((ROOT / LIMITS).read_text()).get("spec", [])
    row = next((row for row in rows if row.get("name") == "output_cm"), None)
    if not row or "min" not in row or "max" not in row:
        raise CoutError(f"{LIMITS} has no output_cm row with a min and a max")
    return row["min"], row["max"]


def run(corner, extracted):
    folder = f"{BUILD}/{'extracted' if extracted else 'schematic'}"
    command = ["signoff", "sim", SCRATCH_CONFIG, BENCH, "--corner", corner, "--at", "high_range=0,1",
               "-j", str(CORES), "--out", folder] + ([] if extracted else ["--schematic"])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    runs, schematic, failures = read_runs(done.stdout, corner)
    if done.returncode != 0:
        failures.append(f"signoff sim exited with {done.returncode}: {done.stderr.strip()[-500:]}")
    if schematic is not None and ("gs_core" in schematic) == extracted:
        failures.append(f"signoff sim took gs_core {'as schematic' if extracted else 'from its layout'}")
    return command, runs, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="store_true", help="the bench itself, as signoff sim runs it")
    parser.add_argument("--corner", default="ss_hot")
    args = parser.parse_args(argv)
    if args.bench:
        return bench()

    try:
        configuration()
        window = output_cm_window()
    except (CoutError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"cout_groups: {error}", file=sys.stderr)
        return 2

    failures = []
    for extracted in (False, True):
        command, runs, problems = run(args.corner, extracted)
        lines, missing = table(runs, extracted)
        sentences, wrong = notes(runs, extracted, window)
        failures += [f"{'extraction' if extracted else 'schematic'}: {problem}" for problem in problems + missing + wrong]
        what = "the extraction of the drawn core" if extracted else "the schematic"
        print(f"Output capacitance of outp at {args.corner} on {what}, generated by tools/cout_groups.py from "
              f"{' '.join(command)}\n")
        print("\n".join(lines))
        print("\n" + " ".join(sentences) + "\n")
    if failures:
        print("failed:\n  " + "\n  ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
