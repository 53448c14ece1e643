#!/usr/bin/env python3
"""Capacitance of the extracted core per port and between the pair's ports."""

import argparse
import re
import sys
from pathlib import Path

PORTS = ("inp", "inn", "outp", "outn", "e1", "e2")
PAIRS = [("outp", "inn"), ("outn", "inp"), ("outp", "inp"), ("outn", "inn"), ("outp", "outn"), ("inp", "inn"),
         ("outp", "e1"), ("outn", "e2"), ("inp", "e1"), ("inn", "e2")]


def capacitors(text):
    """(a, b, farad) of every capacitor line of a flat netlist."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"unreadable capacitor line: {line}")
        value = words[3].split("=")[-1]
        scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}.get(value[-1].lower(), 1.0)
        found.append((words[1], words[2], float(value.rstrip("fFaApP")) * scale))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/gs_core.spice")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    if not path.is_file():
        print(f"error: no extracted netlist {path}", file=sys.stderr)
        return 2
    found = capacitors(path.read_text())
    if not found:
        print(f"error: {path} holds no capacitor", file=sys.stderr)
        return 2
    total = {port: sum(c for a, b, c in found if port in (a, b)) for port in PORTS}
    between = {}
    for a, b, c in found:
        between[frozenset((a, b))] = between.get(frozenset((a, b)), 0.0) + c
    print(f"wiring capacitance of {path}")
    for port in PORTS:
        print(f"  {port}: {total[port] * 1e15:.1f} fF in all")
    for a, b in PAIRS:
        print(f"  {a}-{b}: {between.get(frozenset((a, b)), 0.0) * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
