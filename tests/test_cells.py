"""The drawn core's cells hold kit devices only."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE_FILES = ("gs_core.spice", "gs_pair.spice", "gs_range.spice", "gs_pair_array.spice")
KIT_DEVICES = {"npn13G2", "rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"}


def instances(text):
    """(name, model) of every instance line, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith(("*", ".")):
            continue
        model = [word for word in words[1:] if "=" not in word][-1]
        found.append((words[0], model))
    return found


def core_subcircuits():
    names = set()
    for name in CORE_FILES:
        names |= set(re.findall(r"(?im)^\.subckt\s+(\S+)", (ROOT / "cells" / name).read_text()))
    return names


def foreign(text):
    """Each instance of a cell text that is a SPICE primitive or not a kit device, with the reason."""
    allowed = KIT_DEVICES | core_subcircuits()
    found = []
    for instance, model in instances(text):
        if instance[0] not in "Xx":
            found.append(f"{instance} is a SPICE primitive, which LVS refuses")
        elif model not in allowed:
            found.append(f"{instance} is a {model}, not a kit device")
    return found


def test_core_cells_hold_kit_devices_only():
    for name in CORE_FILES:
        assert foreign((ROOT / "cells" / name).read_text()) == [], f"cells/{name}"


def test_check_finds_a_wire_load():
    text = (ROOT / "cells" / "gs_pair.spice").read_text()
    planted = text.replace(".ends gs_pair", "XCW inp gnd cparasitic c=15f\n.ends gs_pair")
    assert foreign(planted) == ["XCW is a cparasitic, not a kit device"]


def test_check_finds_a_primitive():
    text = (ROOT / "cells" / "gs_pair.spice").read_text()
    planted = text.replace(".ends gs_pair", "CW inp gnd 15f\n.ends gs_pair")
    assert foreign(planted) == ["CW is a SPICE primitive, which LVS refuses"]
