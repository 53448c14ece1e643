#!/usr/bin/env python3
"""Writes the npn13G2 probes of the modes bench from the netlists under cells/."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/modes.sp"
TOP = ROOT / "cells/gainstage.spice"
# marked blocks of the bench that this script rewrites
BLOCKS = ("saves", "probes")
BEGIN = "* npn13G2 {}, written by tools/vce_probes.py from cells/ (make probes), do not edit"
END = "* end of npn13G2 {}"

# the bench's own instance of the top level, as it is written in the deck
INSTANCE = "xdut"
PINS = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "iref": "iref", "range": "range", "pd": "pd",
        "vcc": "vcc", "gnd": "0"}
TAIL_CELL = "gs_tail_side"


def read_subcircuits(path, found=None, seen=None):
    """{name: (ports, [(instance, nodes, model)])} of a file and the files that it includes."""
    found = {} if found is None else found
    seen = set() if seen is None else seen
    if path in seen:
        return found
    seen.add(path)
    text = re.sub(r"\n\+", " ", path.read_text())
    inside = None
    for raw in text.split("\n"):
        line = re.sub(r"[;$].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword.startswith(".inc"):
            read_subcircuits((path.parent / words[1].strip("'\"")).resolve(), found, seen)
        elif keyword == ".subckt":
            inside = words[1].lower()
            found[inside] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            inside = None
        elif inside and keyword.startswith("x"):
            plain = [word.lower() for word in words[1:] if "=" not in word]
            found[inside][1].append((keyword, plain[:-1], plain[-1]))
    return found


def npn_devices(subcircuits, name="gainstage", path=INSTANCE, nodes=None, chain=()):
    """(path, collector, emitter, chain of cells) of every npn13G2 under name, with nodes as ngspice names them."""
    ports, instances = subcircuits[name]
    nodes = {port: PINS[port] for port in ports} if nodes is None else nodes

    def node(local):
        return nodes.get(local, f"{path}.{local}")

    for instance, connections, model in instances:
        if model == "npn13g2":
            yield f"{path}.{instance}", node(connections[0]), node(connections[2]), chain + (name,)
        elif model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(inner_ports) != len(connections):
                raise ValueError(f"{path}.{instance} has {len(connections)} nodes, {model} has {len(inner_ports)} ports")
            yield from npn_devices(subcircuits, model, f"{path}.{instance}",
                                   dict(zip(inner_ports, map(node, connections))), chain + (name,))


def probe_blocks(devices):
    """Lines that save the nodes, and lines that build vce, the largest collector-emitter voltage of
    any npn13G2, and vce_tail, the least of the tail units."""
    pairs = list(dict.fromkeys((collector, emitter) for _, collector, emitter, _ in devices))
    tails = list(dict.fromkeys((collector, emitter) for _, collector, emitter, chain in devices if TAIL_CELL in chain))
    if not tails:
        raise ValueError(f"no npn13G2 under {TAIL_CELL}")
    saved = sorted({node for pair in pairs for node in pair if node != "0"})
    saves = [f"* {len(devices)} devices, {len(pairs)} distinct collector-emitter pairs"]
    saves += ["save " + " ".join(saved[start:start + 6]) for start in range(0, len(saved), 6)]
    probes = []
    for name, group, keep, other in (("vce", pairs, "ge", "lt"), ("vce_tail", tails, "le", "gt")):
        for index, (collector, emitter) in enumerate(group):
            difference = f"v({collector}) - v({emitter})" if emitter != "0" else f"v({collector})"
            if index == 0:
                probes.append(f"let {name} = {difference}")
            else:
                probes.append(f"let probe = {difference}")
                probes.append(f"let {name} = {name} * ({name} {keep} probe) + probe * ({name} {other} probe)")
    return {"saves": saves, "probes": probes}


def devices():
    return list(npn_devices(read_subcircuits(TOP.resolve())))


def rewritten(text):
    """The bench's text with its marked blocks written anew."""
    for name, lines in probe_blocks(devices()).items():
        begin, end = BEGIN.format(name), END.format(name)
        start, stop = text.find(begin), text.find(end)
        if start < 0 or stop < start:
            raise ValueError(f"{BENCH} has no block '{begin}'")
        text = text[:start] + "\n".join([begin, *lines]) + "\n" + text[stop:]
    return text


def main():
    try:
        BENCH.write_text(rewritten(BENCH.read_text()))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
