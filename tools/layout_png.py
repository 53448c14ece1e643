#!/usr/bin/env python3
"""A small picture of a GDS, drawn by KLayout without a display."""

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Layers shown, as in the kit's layer properties; the rest would hide the wiring
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (128, 0)}


def stamp(path, text):
    """Add a tEXt chunk after the PNG header."""
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise RuntimeError(f"{path} is not a PNG file")
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"Software\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    path.write_bytes(data[:end] + chunk + data[end:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a GDS as a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800, help="pixels")
    args = parser.parse_args(argv)

    gds = Path(args.gds)
    if not gds.is_file():
        print(f"layout_png: no such file: {gds}", file=sys.stderr)
        return 2
    if not LAYER_PROPERTIES.is_file():
        print(f"layout_png: no layer properties at {LAYER_PROPERTIES}", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    target = db.DBox(box.left, box.bottom, box.right, box.top)
    out = Path(args.png)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), args.width, height, 0, 1, 0, target, False)
    stamp(out, f"tools/layout_png.py from {gds.name}")
    print(f"wrote {out}: {args.width} x {height} px, {out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
