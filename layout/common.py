"""Drawing helpers for the project's layout scripts: PCell variants, rectangles, via fills and MOS fingers."""

import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH = PDK / "libs.tech"
TECH_LEF = PDK / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
sys.path += [str(TECH / "klayout/python"), str(TECH / "klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "TopMetal2": (134, 0), "pSD": (14, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
SHORT = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5", "TM1": "TopMetal1",
         "TM2": "TopMetal2"}
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
        "TopMetal1": "TopVia2"}

# Pitch of each cut, by its bottom layer; Via1 to Via4 use the array spacing of V1.b1
VIA_PITCH = {"GatPoly": 0.36, "Activ": 0.36, "Metal1": 0.48, "Metal2": 0.48, "Metal3": 0.48, "Metal4": 0.48,
             "Metal5": 0.84, "TopMetal1": 1.96}


def um(value):
    return f"{value:.6g}u"


def snap(value):
    return round(value * 200) / 200


def current_density():
    """DC current density of each metal (mA/um) and each cut (mA), from the kit's tech LEF."""
    text = TECH_LEF.read_text()
    density = {}
    for name, body in re.findall(r"^LAYER\s+(\w+)\s*$(.*?)^END\s+\1", text, re.M | re.S):
        found = re.search(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+([\d.]+)", body, re.M)
        if found:
            density[name] = float(found.group(1))
    wanted = METALS + list(CUTS.values())
    missing = [name for name in wanted if name not in density]
    if missing:
        raise RuntimeError(f"{TECH_LEF} gives no DC current density for {', '.join(missing)}")
    return density


DENSITY = current_density()


def line_width(current, layer, minimum=0.0):
    """Width in um that carries current (mA) on a metal at the tech LEF's density, on the 10 nm grid."""
    need = current / DENSITY[SHORT.get(layer, layer)]
    return max(math.ceil(round(need, 6) * 100) / 100, minimum)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.drawn = defaultdict(list)      # (net, layer): boxes
        self.fills = defaultdict(list)      # (tag, bottom layer): via arrays

    def variant(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self.variants[key] = cell
        return self.variants[key]

    def trimmed(self, name, strips, low, high, **params):
        """A copy of a PCell variant that keeps the contacts of the strips (x centres) only between low and high."""
        key = (name, tuple(strips), low, high, tuple(sorted(params.items())))
        if key not in self.variants:
            source = self.variant(name, **params)
            cell = self.layout.create_cell(f"{name}_trimmed_{len(self.variants)}")
            cell.copy_shapes(source)
            cut = self.layer("Cont")
            kept = []
            for shape in list(cell.shapes(cut).each()):
                box = shape.dbbox()
                if any(abs(box.center().x - x) < 0.01 for x in strips):
                    if box.bottom < low - 1e-9 or box.top > high + 1e-9:
                        shape.delete()
                    else:
                        kept.append(box)
            if not kept:
                raise RuntimeError(f"no contact of {name} lies between {low} and {high}")
            # Metal1 ends 0.07 um past the outer contacts, as the PCell draws it
            bottom, top = min(box.bottom for box in kept) - 0.07, max(box.top for box in kept) + 0.07
            for metal in (self.layer("Metal1"), self.layout.layer(LAYERS["Metal1"][0], 2)):     # drawing and pin
                for shape in list(cell.shapes(metal).each()):
                    box = shape.dbbox()
                    if any(abs(box.center().x - x) < 0.01 for x in strips):
                        shape.box = db.DBox(box.left, bottom, box.right, top)
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, x, y, columns=1, rows=1, pitch=0.0):
        # A transformation from two integers would be a rotation code and a mirror flag.
        shift = db.DTrans(db.DVector(float(x), float(y)))
        if columns == 1 and rows == 1:
            self.top.insert(db.DCellInstArray(cell.cell_index(), shift))
        else:
            self.top.insert(db.DCellInstArray(cell.cell_index(), shift, db.DVector(pitch, 0), db.DVector(0, pitch),
                                              columns, rows))

    def layer(self, name):
        return self.layout.layer(*LAYERS[SHORT.get(name, name)])

    def rect(self, layer, x1, y1, x2, y2, net=None):
        layer = SHORT.get(layer, layer)
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(box)
        if net:
            self.drawn[net, layer].append(box)
        return box

    def stack(self, layers, x1, y1, x2, y2, net=None):
        for layer in layers:
            self.rect(layer, x1, y1, x2, y2, net)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[SHORT.get(layer, layer)]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def enclosures(self, bottom, top):
        """A single cut's via_stack, and the half sizes of its bottom and top metal."""
        cell = self.variant("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)
        sizes = []
        for name in (bottom, top):
            box = db.Region(cell.begin_shapes_rec(self.layer(name))).bbox().to_dtype(self.layout.dbu)
            sizes.append((box.width() / 2, box.height() / 2))
        return cell, sizes

    def vias(self, bottom, top, box, top_box=None, tag=None, current=None):
        """Fill box with cuts from bottom up to top; top_box, where given, bounds the top metal instead.

        With current (mA), every level must hold enough cuts for it at the tech LEF's density.
        """
        lower, upper = SHORT.get(bottom, bottom), SHORT.get(top, top)
        chain = [lower] + METALS[METALS.index("Metal1") if lower in ("GatPoly", "Activ") else METALS.index(lower) + 1:]
        chain = chain[:chain.index(upper) + 1]
        for low, high in zip(chain, chain[1:]):
            high_box = top_box if top_box is not None and high == upper else box
            cell, ((bx, by), (tx, ty)) = self.enclosures(low, high)
            pitch = VIA_PITCH[low]
            x_min, x_max = max(box[0] + bx, high_box[0] + tx), min(box[2] - bx, high_box[2] - tx)
            y_min, y_max = max(box[1] + by, high_box[1] + ty), min(box[3] - by, high_box[3] - ty)
            if x_max < x_min - 1e-9 or y_max < y_min - 1e-9:
                raise RuntimeError(f"no room for a {low} to {high} cut in {box}")
            columns = int(math.floor((x_max - x_min) / pitch + 1e-9)) + 1
            rows = int(math.floor((y_max - y_min) / pitch + 1e-9)) + 1
            if current is not None and low in CUTS and columns * rows * DENSITY[CUTS[low]] < current:
                raise RuntimeError(f"{columns * rows} {CUTS[low]} cuts in {box} carry less than {current} mA")
            x0 = snap((x_min + x_max) / 2 - (columns - 1) * pitch / 2)
            y0 = snap((y_min + y_max) / 2 - (rows - 1) * pitch / 2)
            self.place(cell, x0, y0, columns, rows, pitch)
            # Cover the array on both metals, so that the pads of neighbouring cuts leave no slivers.
            x1, y1 = x0 + (columns - 1) * pitch, y0 + (rows - 1) * pitch
            self.rect(low, x0 - bx, y0 - by, x1 + bx, y1 + by)
            self.rect(high, x0 - tx, y0 - ty, x1 + tx, y1 + ty)
            if tag:
                self.fills[tag, low].append((x0, columns, rows, pitch))

    def cuts(self, tag, level, x1=-1e9, x2=1e9):
        """Cuts of a tagged fill whose centres lie between x1 and x2."""
        return sum(rows * sum(1 for column in range(columns) if x1 <= x0 + pitch * column <= x2)
                   for x0, columns, rows, pitch in self.fills[tag, level])

    def write(self, path, source):
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_libname = f"generated by {source}"
        self.layout.write(str(path), options)


class Resistor:
    """An rppd unit with its origin at the lower left corner of the body."""

    def __init__(self, drawing, x, y, w, l):
        drawing.place(drawing.variant("rppd", w=um(w), l=um(l)), x, y)
        self.x, self.y, self.w, self.l = x, y, w, l
        self.bottom = (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)
        self.top = (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)


class Mos:
    """An nmosHV or pmosHV with its fingers joined by a poly bar under a Metal1 gate line.

    With gate_side None the PCell is placed bare, and the caller joins the fingers' poly.
    """

    BAR = 0.56

    @staticmethod
    def pitch_of(l):
        return round(l + 0.38, 3)

    @staticmethod
    def span(l, fingers):
        """Width of the diffusion of fingers of length l."""
        return Mos.pitch_of(l) * fingers + 0.3

    def __init__(self, drawing, kind, x, y, w, l, fingers, gate_side, gate_net=None, gate_extend=(0.0, 0.0),
                 widen=True, drain_window=None):
        name = {"n": "nmosHV", "p": "pmosHV"}[kind]
        params = dict(w=um(w), ws=um(w / fingers), l=um(l), ng=fingers)
        self.finger = w / fingers
        self.pitch = self.pitch_of(l)
        local = [0.15 + self.pitch * m for m in range(fingers + 1)]
        if drain_window:
            # drain_window (low, high) above y keeps the drains' contacts there alone
            device = drawing.trimmed(name, local[1::2], *drain_window, **params)
        else:
            device = drawing.variant(name, **params)
        drawing.place(device, x, y)
        self.drawing, self.kind, self.x, self.y = drawing, kind, x, y
        self.strips = [x + centre for centre in local]
        self.width = self.span(l, fingers)
        self.poly = (x + 0.34, x + 0.34 + self.pitch * (fingers - 1) + l)
        oxide = 0.27 if kind == "n" else 0.62

        # The PCell draws no gate contact.
        if gate_side is None:
            self.bar = self.gate = None
            self.oxide = (x - oxide, y - oxide, x + self.width + oxide, y + self.finger + oxide)
        else:
            poly_left, poly_right = self.poly
            if gate_side == "bottom":
                bar = (poly_left, y - 0.18 - self.BAR, poly_right, y - 0.18)
            else:
                bar = (poly_left, y + self.finger + 0.18, poly_right, y + self.finger + 0.18 + self.BAR)
            drawing.rect("GatPoly", *bar)
            middle = (bar[1] + bar[3]) / 2
            self.bar = bar
            self.gate = (poly_left - gate_extend[0], middle - 0.2, poly_right + gate_extend[1], middle + 0.2)
            drawing.rect("M1", *self.gate, net=gate_net)
            drawing.vias("GatPoly", "M1", bar)
            self.oxide = (x - oxide, min(bar[1], y) - oxide, x + self.width + oxide,
                          max(bar[3], y + self.finger) + oxide)
        drawing.rect("ThickGateOx", *self.oxide)

        # source and drain strips widened for Via1
        if widen:
            for centre in self.strips:
                drawing.rect("M1", centre - 0.15, y, centre + 0.15, y + self.finger)

    def strip(self, index, net, reach=None):
        """Via1 up a source or drain strip, and a Metal2 finger over it that reaches to the height reach."""
        centre = self.strips[index]
        self.drawing.vias("M1", "M2", (centre - 0.15, self.y, centre + 0.15, self.y + self.finger))
        low, high = self.y, self.y + self.finger
        if reach is not None:
            low, high = min(low, reach), max(high, reach)
        self.drawing.rect("M2", centre - 0.25, low, centre + 0.25, high, net=net)
