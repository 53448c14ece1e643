#!/usr/bin/env python3
"""Layout of gs_core from the kit's PCells."""

import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
sys.path += [str(TECH / "klayout/python"), str(TECH / "klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

OUTPUT = ROOT / "build/gds/gs_core.gds"

# Device sizes
PAIR_UNITS = 40                             # npn13G2 Nx=1 per side
RC_W, RC_L, RC_UNITS = 12.0, 4.81, 2        # each of the four Rc segments, as parallel units
RE_W, RE_L, RE_UNITS = 20.0, 1.365, 4
# The netlist's 0.738 um draws off the 5 nm grid; 0.74 is within LVS's 1 %.
RSW_W, RSW_L, RSW_UNITS = 20.0, 0.74, 2     # units per switch half, two halves per branch
RF_W, RF_L, RF_UNITS = 2.0, 2.345, 2
RS_W, RS_L, RS_UNITS = 2.0, 0.87, 2
RT_W, RT_L, RT_UNITS = 2.0, 2.045, 2
CN_SIDE = 7.35
SWITCH_W, SWITCH_L, SWITCH_FINGERS = 192.0, 0.45, 40
RF_SWITCH_W, RF_SWITCH_L, RF_SWITCH_FINGERS = 60.0, 0.4, 12
BUFFER = {"MN1": (2.0, 0.45, 1), "MP1": (4.0, 0.4, 1), "MN2": (8.0, 0.45, 2), "MP2": (1.0, 5.0, 1)}

# Pair
PAIR_ROWS = "ABBABAAB"          # side of each row from the bottom; A is side 1 (inp, outp, e1)
PITCH_X, PITCH_Y = 5.8, 6.21    # neighbouring npn13G2 share their substrate rings
COLUMNS = PAIR_UNITS // (len(PAIR_ROWS) // 2) + 2
ROWS = len(PAIR_ROWS) + 2
CENTRE_X = (COLUMNS - 1) * PITCH_X / 2
BAND = (-0.925, -0.785, 0.925, 0.77)        # the PCell's emitter Metal2, about the unit's centre
# Each row's base and collector lines widen the PCell's bars on Metal1, from the row's centre line.
# A collector row takes Rc's share of its current from the right and the steering current from the
# left, where the output port is, so the line is narrowest where the two meet. Its width follows the
# worst of both over the corners at the tech LEF's 1 mA/um for Metal1.
BASE_LINE = (-1.42, -1.03)      # 0.24 um below the emitters' Metal2 for M2.e
COLLECTOR_BOTTOM = 1.01
COLLECTOR_DENSITY = 1.0         # mA/um
UNIT_CURRENT = 0.2              # mA
STEERING_SHARE = (0.6, 1.12)    # mA a row from the left: a quarter of 2.4 mA (ff_cold) to 4.5 mA (ss_cold)
LINE_END = 1.6                  # left end of the lines on Metal1, clear of the dummy column's bars
EMITTER_BAND = 0.4              # half height of the Metal5 that joins a row's emitters
EMITTER_SHIELD = 0.1            # half height of the Metal1 that joins them as well
# Emitter strips: TopMetal1 under TopMetal2 over the array, TopMetal2 alone below it.
# Each side's columns are the other's mirror image about the array's centre.
STRIP_COLUMNS = {"A": (2, 5, 8), "B": (3, 6, 9)}
STRIP_W = 3.6
STRIP_PAD = (-0.785, 0.77)      # Metal5 under a strip's TopVia1, as tall as the PCell's emitter

# Ring of substrate ties around the pair
RING = (-3.15, -3.13, (COLUMNS - 1) * PITCH_X + 3.15, (ROWS - 1) * PITCH_Y + 3.58)
TIE_GAP, TIE_W = 0.56, 1.0
TIES = (RING[0] - TIE_GAP - TIE_W, RING[1] - TIE_GAP - TIE_W, RING[2] + TIE_GAP + TIE_W, RING[3] + TIE_GAP + TIE_W)
GROUND = (TIES[0] + 0.08, TIES[1] + 0.08, TIES[2] - 0.08, TIES[3] - 0.08)
DUMMY_STRAP = 0.3               # half width of the Metal1 that grounds each dummy column

# Spines on Metal4 over the left dummy column, which the row lines reach on Metal2. Each collector spine
# runs beside the other side's base spine, not its own. The collectors take their current from Rc on
# the right and give their signal to the load and the feedback on the left, so every row has a left tap.
SPINES = {"outp": (LINE_END + 1.0, LINE_END + 2.0), "inn": (LINE_END - 2.0, LINE_END - 1.0),
          "inp": (LINE_END - 5.0, LINE_END - 4.0), "outn": (LINE_END - 8.0, LINE_END - 7.0)}
RIGHT_END = (COLUMNS - 1) * PITCH_X - LINE_END
# The collector spines keep their Metal2 clear of the right dummy column's emitters.
RIGHT_SPINES = {"outn": (RIGHT_END + 2.9, RIGHT_END + 4.9), "outp": (RIGHT_END + 7.4, RIGHT_END + 9.4)}
# The via stacks at the spines reach 1 um past each side of the spine, a third of the way to the next one,
# except towards the feedback column. Within the spine's own width they held two cuts a level, 14 ohm on
# each row's feed, which is more than a whole base line adds.
SPINE_REACH = 1.0
FEED_LENGTH = 3.0               # Metal1 to Metal2 cuts at the left end of a line that runs on to its spine
LEFT_TAP = 1.2                  # height of a collector line's left end, for the steering share

# Bottom block: Re, the Re switch and the emitter buses
CORE_BOTTOM = -37.0
SWITCH_LEFT, SWITCH_PITCH, SWITCH_Y = -5.0, 18.0, -25.4
SWITCH_ACTIV = (SWITCH_L + 0.38) * SWITCH_FINGERS / 2 + 0.3
SWITCH_RIGHT = SWITCH_LEFT + 3 * SWITCH_PITCH + SWITCH_ACTIV
RSW_Y = {"A": -30.4, "B": -18.4}
SW_NODES = {"swa": (-29.2, -28.2), "swb": (-20.0, -19.0)}
E2_PLATE_TOP = -31.5
E_LEFT = SWITCH_LEFT - 0.3
E2_TOP = (-10.0, -5.4)          # e2's TopMetal1 bus under the pair's bottom ties
E2_PAD_TOP = -5.4               # e2's Metal1 stays clear of the ring's ground
E1_BUS = (-18.3, -12.0)         # down to M2.f's 0.6 um from swb
E1_PAD = (-17.53, -12.6)        # e1's Metal1, from the RSWB tops to under the Re dummies
E2_BOTTOM = (CORE_BOTTOM, -32.5)
STRIP_BOTTOM = {"A": E1_BUS[0], "B": CORE_BOTTOM}
TM1_STRIP_BOTTOM = -3.4         # the A strips' TopMetal1 stops short of e2's bus, the B strips' runs into it
LANDING_W = 2 * PITCH_X - STRIP_W - 2.0     # up to TM2.b from the other side's strip
RE_Y = -11.7
UNIT_GAP = 1.0                  # between rppd bodies: EXTBlock, SalBlock and pSD spacing
FILL_GAP = 0.2                  # between via fills of one level, so that no two cuts come too close

# Feedback column left of the spines, from the bottom: the B and A Rf branches, Rf upside down, Rt on Rf's
# base tracks, and the two MIMs.
# Each track to the spines sits where no row line of a net nearer the array runs below it.
BLOCK_RIGHT = SPINES["outn"][0] - 0.6
COLUMN_X = BLOCK_RIGHT - 7.5
LEFT_TIES = [(COLUMN_X - 7.5, COLUMN_X - 6.5), (COLUMN_X + 6.5, COLUMN_X + 7.5)]
TIE_ROWS = (1.5, 61.0)
BLOCK_GROUND = (TIE_ROWS[0] + 0.1, TIE_ROWS[0] + 0.9)   # Metal1 from the column's ties to the ring
RS_Y = {"B": 11.2, "A": 31.65}  # bottom of each branch's lower Rs
RS_TRACKS = {"inn": (9.85, 10.65), "outn": (27.3, 28.1), "inp": (30.3, 31.1), "outp": (47.1, 48.0)}
RF_Y = 51.1                     # Rf upside down: the collectors below, sharing outp's track with the A branch
RF_TRACKS = {"outp": RS_TRACKS["outp"], "outn": (49.7, 50.5), "inp": (54.1, 54.9), "inn": (56.2, 57.0)}
RT_Y = RF_TRACKS["inn"][1] + 0.8
# CN1 (inn over outp) beside the spines and CN2 (inp over outn) beyond it, their top plates down to Rf's tracks
CN_Y = RT_Y + RT_L + 2.8
CN_X = {"A": BLOCK_RIGHT - 0.6 - CN_SIDE, "B": BLOCK_RIGHT - 0.6 - CN_SIDE - (CN_SIDE + 1.2 + 1.5)}
CN_TAB = 1.64                   # TopMetal1 from each top plate down to its track
CN_LANDING = 2.4                # Metal3 under each tab, up from its track, for three TopVia1 cuts
# Offsets within each branch, from the bottom of its lower Rs
RS_UPPER = 14.4
RF_SWITCH_DY = 4.4
SWITCH_PLATES = {"low": (1.4, 2.6), "high": (10.3, 13.1)}
SEL_TRACK = (3.7, 4.3)
RF_STUB = 0.8                   # Metal1 widened for the lower node's Via1 at the foot of each strip
# A resistor head's Metal1 is extended towards its track for a second row of Via1. With one Via1 and two
# Via2 cuts, each head of the 1 um Rf, Rt and Rs units carried 13.5 ohm, which the RC extraction showed
# costing S11 and the Rollett k at ss_hot.
HEAD_REACH = 0.45
STRAP_INSET = 0.05              # of the Metal2 strap, from each side of the head
SEL_RISER = (LEFT_TIES[0][0] - 1.4, LEFT_TIES[0][0] - 0.8)

# Collector loads turned on their side, right of the collector spines, from the bottom of the lowest unit
RC_Y = 7.0
RC_GAP = 1.5                    # from the outer spine to the nearer units' heads
RC_STRAP = 2.0                  # height of each unit's Metal2 to its spine: 4 mA

# Gate buffer, below the feedback column
BUFFER_Y = {"n": -33.0, "p": -25.0}
BUFFER_LEFT = SEL_RISER[1] + 1.3
SEL_Y = (-28.0, -27.4)
SEL_DROP = SWITCH_LEFT - 3.0
GROUND_SPINE = (-10.0, -9.2)

SIDE_NETS = {"A": ("inp", "outp", "e1"), "B": ("inn", "outn", "e2")}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
SHORT = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5", "TM1": "TopMetal1",
         "TM2": "TopMetal2"}

# Pitch of each cut, by its bottom layer; Via1 to Via4 use the array spacing of V1.b1
VIA_PITCH = {"GatPoly": 0.36, "Activ": 0.36, "Metal1": 0.48, "Metal2": 0.48, "Metal3": 0.48, "Metal4": 0.48,
             "Metal5": 0.84, "TopMetal1": 1.96}


def um(value):
    return f"{value:.6g}u"


def snap(value):
    return round(value * 200) / 200


# Drawing

class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("gs_core")
        self.variants = {}
        self.drawn = defaultdict(list)      # (net, layer): boxes
        self.fills = defaultdict(list)      # (tag, bottom layer): via arrays
        self.taps = defaultdict(list)       # net: y spans where its spine is reached
        self.right_taps = defaultdict(list)
        self.collector_rows = defaultdict(list)
        self.ports = {}                     # net: height of its label on the left spine
        self.feeds = defaultdict(list)      # (end, net): (cut tag, Metal2 run, height) of each row's feed

    def variant(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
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

    def array(self, cell, x, y, columns, rows, pitch_x, pitch_y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y)), db.DVector(pitch_x, 0),
                                          db.DVector(0, pitch_y), columns, rows))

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

    def vias(self, bottom, top, box, top_box=None, tag=None):
        """Fill box with cuts from bottom up to top; top_box, where given, bounds the top metal instead."""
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


class Resistor:
    """An rppd unit with its origin at the lower left corner of the body."""

    def __init__(self, core, x, y, w, l):
        core.place(core.variant("rppd", w=um(w), l=um(l)), x, y)
        self.x, self.y, self.w, self.l = x, y, w, l
        self.bottom = (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)
        self.top = (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)


class Turned:
    """An rppd unit turned by 90 degrees, its body running along x from x to x + l."""

    def __init__(self, core, x, y, w, l):
        cell = core.variant("rppd", w=um(w), l=um(l))
        core.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, 90.0, False, db.DVector(x + l, y))))
        self.x, self.y, self.w, self.l = x, y, w, l
        self.left = (x - 0.43, y + 0.02, x - 0.13, y + w - 0.02)
        self.right = (x + l + 0.13, y + 0.02, x + l + 0.43, y + w - 0.02)


class Mos:
    """An nmosHV or pmosHV with its fingers joined by a poly bar under a Metal1 gate line."""

    BAR = 0.56

    def __init__(self, core, kind, x, y, w, l, fingers, gate_side, gate_net=None, gate_extend=(0.0, 0.0), widen=True):
        name = {"n": "nmosHV", "p": "pmosHV"}[kind]
        core.place(core.variant(name, w=um(w), ws=um(w / fingers), l=um(l), ng=fingers), x, y)
        self.core, self.x, self.y = core, x, y
        self.finger = w / fingers
        self.pitch = round(l + 0.38, 3)
        self.strips = [x + 0.15 + self.pitch * m for m in range(fingers + 1)]
        self.width = self.pitch * fingers + 0.3
        poly_left, poly_right = x + 0.34, x + 0.34 + self.pitch * (fingers - 1) + l

        # The PCell draws no gate contact.
        if gate_side == "bottom":
            bar = (poly_left, y - 0.18 - self.BAR, poly_right, y - 0.18)
        else:
            bar = (poly_left, y + self.finger + 0.18, poly_right, y + self.finger + 0.18 + self.BAR)
        core.rect("GatPoly", *bar)
        middle = (bar[1] + bar[3]) / 2
        self.gate = (poly_left - gate_extend[0], middle - 0.2, poly_right + gate_extend[1], middle + 0.2)
        core.rect("M1", *self.gate, net=gate_net)
        core.vias("GatPoly", "M1", bar)
        oxide = 0.27 if kind == "n" else 0.62
        core.rect("ThickGateOx", x - oxide, min(bar[1], y) - oxide, x + self.width + oxide,
                  max(bar[3], y + self.finger) + oxide)

        # source and drain strips widened for Via1
        if widen:
            for centre in self.strips:
                core.rect("M1", centre - 0.15, y, centre + 0.15, y + self.finger)

    def strip(self, index, net, reach=None):
        """Via1 up a source or drain strip, and a Metal2 finger over it that reaches to the height reach."""
        centre = self.strips[index]
        self.core.vias("M1", "M2", (centre - 0.15, self.y, centre + 0.15, self.y + self.finger))
        low, high = self.y, self.y + self.finger
        if reach is not None:
            low, high = min(low, reach), max(high, reach)
        self.core.rect("M2", centre - 0.25, low, centre + 0.25, high, net=net)


def column_x(column):
    return column * PITCH_X


def row_y(row):
    return row * PITCH_Y


def side_rows(side):
    return [index + 1 for index, which in enumerate(PAIR_ROWS) if which == side]


# The pair

def draw_pair(core):
    core.array(core.variant("npn13G2", Nx=1), 0.0, 0.0, COLUMNS, ROWS, PITCH_X, PITCH_Y)
    first, last = column_x(1), column_x(COLUMNS - 2)
    for index, side in enumerate(PAIR_ROWS):
        y = row_y(index + 1)
        base, collector, emitter = SIDE_NETS[side]

        # base and collector lines, out to the spines
        low, high = y + BASE_LINE[0], y + BASE_LINE[1]
        core.rect("M1", LINE_END, low, last + 0.975, high, base)
        to_spine(core, base, low, high)
        for x1, x2, width in collector_segments():
            core.rect("M1", x1, y + COLLECTOR_BOTTOM, x2, y + COLLECTOR_BOTTOM + width, collector)
        low, high = y + COLLECTOR_BOTTOM, y + COLLECTOR_BOTTOM + width
        spine = RIGHT_SPINES[collector]
        tag = ("right", collector, y)
        core.vias("M1", "M2", (RIGHT_END - 1.5, low, RIGHT_END, high), tag=tag)
        core.rect("M2", RIGHT_END - 1.5, low, spine[1], high, collector)
        core.vias("M2", "M4", (spine[0], low, spine[1], high), tag=tag)
        core.feeds["right", collector].append((tag, (spine[0] + spine[1]) / 2 - (RIGHT_END - 0.75), high - low))
        core.right_taps[collector].append((low, high))
        core.collector_rows[collector].append(y)

        # Metal1 between the units' emitters shields each base line from its collector line
        core.rect("M1", first, y - EMITTER_SHIELD, last, y + EMITTER_SHIELD, emitter)

        # emitters up to Metal5, joined along the row
        for column in range(1, COLUMNS - 1):
            x = column_x(column)
            core.vias("M2", "M5", (x + BAND[0], y + BAND[1], x + BAND[2], y + BAND[3]), tag=("stack", side))
        core.rect("M5", first + BAND[0], y - EMITTER_BAND, last + BAND[2], y + EMITTER_BAND, emitter)

        # TopVia1 into the side's strips
        for column in STRIP_COLUMNS[side]:
            x = column_x(column)
            pad = (x - STRIP_W / 2, y + STRIP_PAD[0], x + STRIP_W / 2, y + STRIP_PAD[1])
            core.rect("M5", *pad, net=emitter)
            core.vias("M5", "TM1", pad, (pad[0], y - STRIP_W, pad[2], y + STRIP_W), tag=("strip", side))
    draw_pair_ring(core)


def collector_segments():
    """Each stretch of a collector line, wide enough for the current that passes it from either end."""
    for column in range(1, COLUMNS - 1):
        x1 = column_x(column) - 0.925 if column == 1 else column_x(column)
        x2 = column_x(column + 1) if column < COLUMNS - 2 else RIGHT_END
        current = max(abs(share - UNIT_CURRENT * column) for share in STEERING_SHARE)
        yield x1, x2, max(math.ceil(round(current / COLLECTOR_DENSITY, 6) * 100) / 100, 0.24)


def spine_pad(net):
    """The span of a spine's via stacks; outn's stays clear of the feedback column."""
    x1, x2 = SPINES[net]
    return x1 - (SPINE_REACH if net != "outn" else 0.0), x2 + SPINE_REACH


def to_spine(core, net, low, high):
    """From a row line's left end to its spine: straight up where the line runs under it, else on Metal2."""
    spine, pad = SPINES[net], spine_pad(net)
    tag = ("left", net, low)
    if spine[0] >= LINE_END + 1.0:
        core.vias("M1", "M4", (pad[0], low, pad[1], high), tag=tag)
        run = 0.0
    else:
        core.vias("M1", "M2", (LINE_END, low, LINE_END + FEED_LENGTH, high), tag=tag)
        core.rect("M2", pad[0], low, LINE_END + FEED_LENGTH, high, net)
        core.vias("M2", "M4", (pad[0], low, pad[1], high), tag=tag)
        run = LINE_END + FEED_LENGTH / 2 - (spine[0] + spine[1]) / 2
    core.feeds["left", net].append((tag, run, high - low))
    core.taps[net].append((low, high))


def draw_pair_ring(core):
    """Substrate ties around the array, with every terminal of the dummies on their Metal1."""
    # Extra pSD over an npn13G2 hides it from Magic, so the ties keep pSD.b from the PCell's own pSD.
    height = TIES[3] - TIES[1]
    for x in (TIES[0], RING[2] + TIE_GAP):
        core.place(core.variant("ptap1", w=um(TIE_W), l=um(height)), x, TIES[1])
    for y in (TIES[1], RING[3] + TIE_GAP):
        core.place(core.variant("ptap1", w=um(RING[2] - RING[0]), l=um(TIE_W)), RING[0], y)
    core.rect("M1", GROUND[0], GROUND[1], GROUND[2], 1.25, "gnd")
    core.rect("M1", GROUND[0], row_y(ROWS - 1) - 1.26, GROUND[2], GROUND[3], "gnd")

    # The dummy columns take a narrow strap, since the row lines cross them.
    core.rect("M1", -DUMMY_STRAP, 1.25, DUMMY_STRAP, row_y(ROWS - 1) - 1.26, "gnd")
    core.rect("M1", column_x(COLUMNS - 1) - DUMMY_STRAP, 1.25, column_x(COLUMNS - 1) + DUMMY_STRAP,
              row_y(ROWS - 1) - 1.26, "gnd")
    core.label("M1", "gnd", GROUND[0] + 0.4, (GROUND[1] + GROUND[3]) / 2)


# Emitter strips and spines

def draw_strips(core):
    """Each side's strips from its top row down to its buses under the array."""
    for side in "AB":
        emitter = SIDE_NETS[side][2]
        top = row_y(max(side_rows(side))) + STRIP_W / 2
        tm1_bottom = TM1_STRIP_BOTTOM if side == "A" else E2_TOP[0]
        for column in STRIP_COLUMNS[side]:
            x1, x2 = column_x(column) - STRIP_W / 2, column_x(column) + STRIP_W / 2
            core.rect("TM1", x1, tm1_bottom, x2, top, emitter)
            core.rect("TM2", x1, STRIP_BOTTOM[side], x2, top, emitter)
            core.vias("TM1", "TM2", (x1, tm1_bottom, x2, top), tag=("strip", side))

            # landings widened away from the neighbouring strip of the other side
            if side == "A":
                land = (max(x2 - LANDING_W, E_LEFT), E1_BUS[0], x2, E1_BUS[1])
                core.rect("TM2", *land, net=emitter)
                core.vias("TM1", "TM2", land, tag=("land", side))
            else:
                land = (x1, E2_BOTTOM[0], x1 + LANDING_W, E2_BOTTOM[1])
                core.rect("TM2", *land, net=emitter)
                core.vias("TM1", "TM2", land, tag=("land", side))
    x = column_x(STRIP_COLUMNS["A"][0])
    core.label("TM2", "e1", x, (E1_BUS[0] + E1_BUS[1]) / 2)
    x = column_x(STRIP_COLUMNS["B"][0])
    core.label("TM2", "e2", x, (E2_TOP[0] + E2_TOP[1]) / 2)


def draw_left_taps(core):
    """Every collector row joined to its left spine, on which the feedback column's taps already sit.

    The load, Rf and the neutralization take the collectors' signal on the left. Through a single tapped row
    the other rows would reach them over that row's whole line and the right spine, some 30 ohm.
    """
    for net in ("outp", "outn"):
        # the port stays between the neutralization lead and its nearest row
        low, high = core.taps[net][-1]
        row = min(core.collector_rows[net], key=lambda y: abs(y + COLLECTOR_BOTTOM - (low + high) / 2))
        core.ports[net] = (min(low, row + COLLECTOR_BOTTOM) + max(high, row + COLLECTOR_BOTTOM + LEFT_TAP)) / 2

        for row in core.collector_rows[net]:
            line = (row + COLLECTOR_BOTTOM, row + COLLECTOR_BOTTOM + LEFT_TAP)
            core.rect("M1", LINE_END, line[0], column_x(1), line[1], net)
            to_spine(core, net, *line)

            # a stack that ends closer to its own net's feedback track than M3.e allows is joined to it
            pad = spine_pad(net)
            for track in (RS_TRACKS[net], RF_TRACKS[net]):
                if 0 < line[0] - track[1] < 0.24:
                    core.rect("M3", pad[0], track[1], pad[1], line[1], net)
                if 0 < track[0] - line[1] < 0.24:
                    core.rect("M3", pad[0], line[0], pad[1], track[0], net)


def draw_spines(core):
    for net, (x1, x2) in SPINES.items():
        low = min(y1 for y1, _ in core.taps[net])
        high = max(y2 for _, y2 in core.taps[net])
        core.rect("M4", x1, low, x2, high, net)
        # The collector ports sit beside the feedback column's taps, not at Rc: from there the collector lines'
        # resistance would lie between the load and the feedback, which an RC extraction showed taking Rollett k
        # below 1 from 17 GHz.
        core.label("M4", net, (x1 + x2) / 2, core.ports.get(net, (low + high) / 2))
    for net, (x1, x2) in RIGHT_SPINES.items():
        low = min(y1 for y1, _ in core.right_taps[net])
        high = max(y2 for _, y2 in core.right_taps[net])
        core.rect("M4", x1, low, x2, high, net)


# Re

def draw_emitter_resistor(core):
    """Re under e2's bus, with its bottom end on the e1 plate of the switch row."""
    width = RE_W / RE_UNITS
    pitch = width + UNIT_GAP
    first = CENTRE_X - (RE_UNITS + 2) * pitch / 2 + UNIT_GAP / 2
    units = [Resistor(core, first + pitch * k, RE_Y, width, RE_L) for k in range(RE_UNITS + 2)]
    active = units[1:-1]
    x1, x2 = active[0].bottom[0], active[-1].bottom[2]

    # e2's bus, under the B strips
    strips = [column_x(column) for column in STRIP_COLUMNS["B"]]
    core.rect("TM1", min(strips[0] - STRIP_W / 2, x1), E2_TOP[0], max(strips[-1] + STRIP_W / 2, x2), E2_TOP[1], "e2")

    # Re's top end stacked into the bus; its bottom end meets the e1 plate under the switches
    top = (x1, active[0].top[1], x2, E2_TOP[1])
    core.stack(["M2", "M3", "M4", "M5"], *top, net="e2")
    core.rect("M1", x1, top[1], x2, E2_PAD_TOP, "e2")
    core.vias("M1", "M2", (x1, top[1], x2, E2_PAD_TOP), tag="re_top")
    core.vias("M2", "M5", top, tag="re_top")
    core.vias("M5", "TM1", (x1, E2_TOP[0], x2, E2_TOP[1]), tag="re_top")
    core.rect("M1", x1, E1_PAD[1], x2, active[0].bottom[3], "e1")

    # dummies tied to a tie beside each
    ties = []
    for unit, outward in ((units[0], -1), (units[-1], 1)):
        core.rect("M1", unit.x, unit.bottom[1], unit.x + unit.w, unit.top[3], "gnd")
        tie_x = unit.x - 2.0 if outward < 0 else unit.x + unit.w + 1.0
        core.place(core.variant("ptap1", w=um(1.0), l=um(2.4)), tie_x, unit.bottom[1] - 0.1)
        core.rect("M1", min(tie_x + 0.5, unit.x), unit.y, max(tie_x + 0.5, unit.x + unit.w), unit.y + RE_L, "gnd")
        ties.append(tie_x)
    return (x1, x2), ties


# Re switch

def draw_switches(core, re_span):
    """Four halves in A B B A, each branch an NMOS and its rppd in opposite order between e1 and e2."""
    fingers = SWITCH_FINGERS // 2
    res_w = RSW_W / 2 / RSW_UNITS
    halves = []
    for index, side in enumerate("ABBA"):
        x = SWITCH_LEFT + SWITCH_PITCH * index
        # Gate lines run on between the halves as one Metal1 line.
        reach = (SWITCH_PITCH - SWITCH_ACTIV) / 2 + 0.35
        extend = (reach if index else 0.34 + SWITCH_LEFT - SEL_DROP, reach if index < 3 else 0.0)
        halves.append((side, Mos(core, "n", x, SWITCH_Y, SWITCH_W / 2, SWITCH_L, fingers, "bottom", "sel", extend)))
    top = SWITCH_Y + halves[0][1].finger

    # substrate tie under the row for LU.b, and one thick-oxide area over all four halves for TGO.e
    tie_y = SWITCH_Y - 2.5
    core.place(core.variant("ptap1", w=um(SWITCH_RIGHT - SWITCH_LEFT), l=um(1.0)), SWITCH_LEFT, tie_y)
    core.rect("ThickGateOx", SWITCH_LEFT - 0.27, SWITCH_Y - 0.18 - Mos.BAR - 0.27, SWITCH_RIGHT + 0.27, top + 0.52)

    # e1 plate above the row, e2 plate below it, each stacked to TopMetal1 under the strips
    swa, swb = SW_NODES["swa"], SW_NODES["swb"]
    e2_plate = (CORE_BOTTOM, E2_PLATE_TOP)
    e1_plate = (E_LEFT, E1_BUS[0], SWITCH_RIGHT, E1_BUS[1])
    core.stack(["M2", "M3", "M4", "M5", "TM1"], *e1_plate, net="e1")
    core.vias("M2", "TM1", e1_plate, tag="e1_plate")
    core.stack(["M2", "M3", "M4", "M5"], SWITCH_LEFT, e2_plate[0], SWITCH_RIGHT, e2_plate[1], "e2")
    core.vias("M2", "M5", (SWITCH_LEFT, e2_plate[0], SWITCH_RIGHT, e2_plate[1]))
    right = max(SWITCH_RIGHT, column_x(STRIP_COLUMNS["B"][-1]) + STRIP_W / 2)
    core.rect("TM1", SWITCH_LEFT, E2_BOTTOM[0], right, E2_BOTTOM[1], "e2")
    core.vias("M5", "TM1", (SWITCH_LEFT, E2_BOTTOM[0], SWITCH_RIGHT, E2_BOTTOM[1]))

    swa_ends, rswb = [], []
    for side, mos in halves:
        centre = mos.x + mos.width / 2
        unit_x = [centre - UNIT_GAP / 2 - res_w, centre + UNIT_GAP / 2]
        if side == "A":
            # drains up into the e1 plate; sources down to swa and the resistor
            for m in range(len(mos.strips)):
                if m % 2 == 0:
                    mos.strip(m, "e1", E1_BUS[0] + 0.5)
                else:
                    mos.strip(m, "swa", swa[0])
            core.rect("M2", mos.x, swa[0], mos.x + mos.width, swa[1], "swa")
            swa_ends.append((mos.x, mos.x + mos.width))
            for x in unit_x:
                unit = Resistor(core, x, RSW_Y["A"], res_w, RSW_L)
                core.rect("M1", unit.top[0], unit.top[1], unit.top[2], swa[1], "swa")
                core.vias("M1", "M2", (unit.top[0], swa[0], unit.top[2], swa[1]))
                pad = (unit.bottom[0], e2_plate[0] + 0.5, unit.bottom[2], unit.bottom[3])
                core.rect("M1", *pad, net="e2")
                core.vias("M1", "M2", (pad[0], pad[1], pad[2], e2_plate[1]))
        else:
            # drains up to swb and the resistor; sources down into the e2 plate
            for m in range(len(mos.strips)):
                if m % 2 == 0:
                    mos.strip(m, "swb", swb[1])
                else:
                    mos.strip(m, "e2", e2_plate[1] - 0.5)
            for x in unit_x:
                unit = Resistor(core, x, RSW_Y["B"], res_w, RSW_L)
                core.rect("M1", unit.bottom[0], swb[0], unit.bottom[2], unit.bottom[3], "swb")
                core.vias("M1", "M2", (unit.bottom[0], swb[0], unit.bottom[2], swb[1]))
                core.rect("M1", unit.top[0], unit.top[1], unit.top[2], E1_PAD[0] + 0.2, "e1")
                rswb.append(unit)
    b_halves = [mos for side, mos in halves if side == "B"]
    core.rect("M2", b_halves[0].x, swb[0], b_halves[-1].x + b_halves[-1].width, swb[1], "swb")

    # one Metal1 plate of e1 over the RSWB tops, rising to Re's bottom end between the Re dummies
    plate = (rswb[0].top[0], E1_PAD[0], rswb[-1].top[2], E1_PAD[1])
    core.rect("M1", *plate, net="e1")
    x1, x2, head = re_span[0], re_span[1], RE_Y - 0.13
    core.vias("M1", "M2", (x1, plate[1], x2, head), tag="e1_plate")
    core.vias("M1", "M2", (plate[0], plate[1], x1 - FILL_GAP, plate[3]), tag="e1_plate")
    core.vias("M1", "M2", (x2 + FILL_GAP, plate[1], plate[2], plate[3]), tag="e1_plate")

    # swa joined across the B halves on Metal3
    core.rect("M3", swa_ends[0][0], swa[0], swa_ends[1][1], swa[1], "swa")
    for x1, x2 in swa_ends:
        core.vias("M2", "M3", (x1, swa[0], x2, swa[1]))
    return halves[0][1].gate


# Collector loads

def draw_loads(core):
    """RC2 and RC4 nearer the spines, RC1 and RC3 beyond, interleaved A B B A upwards with a dummy at each end."""
    width = RC_W / RC_UNITS
    pitch = width + UNIT_GAP
    near_x = RIGHT_SPINES["outp"][1] + RC_GAP + 0.43
    far_x = near_x + RC_L + 1.72
    vrc = (far_x + RC_L + 1.0, far_x + RC_L + 4.0)
    ys = [RC_Y + pitch * k for k in range(2 * RC_UNITS + 2)]
    core.stack(["M3", "M4"], vrc[0], ys[1], vrc[1], ys[-2] + width, "vrc")
    core.label("M4", "vrc", (vrc[0] + vrc[1]) / 2, (ys[0] + ys[-1] + width) / 2)
    for y, side in zip(ys, "DABBAD"):
        near = Turned(core, near_x, y, width, RC_L)
        far = Turned(core, far_x, y, width, RC_L)
        if side == "D":
            core.rect("M1", near.left[0], y, far.right[2], y + width, "gnd")
            continue
        core.rect("M1", near.right[0], near.right[1], far.left[2], near.right[3], {"A": "rca", "B": "rcb"}[side])
        strap = (far.right[0], far.right[1], vrc[1], far.right[3])
        core.stack(["M1", "M2"], *strap, net="vrc")
        core.vias("M1", "M2", strap)
        core.vias("M2", "M4", (vrc[0], strap[1], vrc[1], strap[3]))

        # Metal2 from the nearer head to the side's spine, clear of the collector lines' own
        net = SIDE_NETS[side][1]
        spine = RIGHT_SPINES[net]
        band = strap_band(core, y, width)
        core.vias("M1", "M2", near.left)
        core.rect("M2", spine[0], band[0], near.left[2], band[1], net)
        core.vias("M2", "M4", (spine[0], band[0], spine[1], band[1]))
        core.right_taps[net].append(band)

    # ties below and above, joined to the ring on Metal1
    left, right = near_x - 0.43, far_x + RC_L + 0.43
    for y in (ys[0] - 2.0, ys[-1] + width + 1.0):
        core.place(core.variant("ptap1", w=um(right - left), l=um(1.0)), left, y)
    for y, unit_y in ((ys[0] - 2.0, ys[0]), (ys[-1] + width + 1.0, ys[-1] + width)):
        core.rect("M1", near_x, min(y + 0.5, unit_y), near_x + 1.0, max(y + 0.5, unit_y), "gnd")
    for y in (ys[0] - 2.0, ys[-1] + width + 1.0):
        core.rect("M1", GROUND[2] - 0.5, y + 0.1, left + 1.0, y + 0.9, "gnd")


def strap_band(core, y, width):
    """The first Metal2 band beside a unit that keeps clear of every collector line's crossing."""
    crossings = [tap for net in ("outp", "outn") for tap in core.right_taps[net]]
    for offset in (2.0, 1.5, 2.5, 1.0, 3.0, 0.5, 3.5):
        band = (y + offset, y + offset + RC_STRAP)
        if band[1] > y + width:
            continue
        if all(band[1] + 0.3 <= low or band[0] - 0.3 >= high for low, high in crossings):
            return band
    raise RuntimeError(f"no room for the strap of the Rc unit at {y}")


# Feedback column: Rf, Rt, the switched Rf branches and the neutralization

def tie_dummy(core, unit, tie):
    core.rect("M1", unit.x, unit.bottom[1], unit.x + unit.w, unit.top[3], "gnd")
    x1, x2 = sorted((unit.x + unit.w / 2, (tie[0] + tie[1]) / 2))
    core.rect("M1", x1, unit.y, x2, unit.y + min(unit.l, 0.6), "gnd")


def strap_to_track(core, head, track, net, upward):
    """Metal2 from a resistor head to a Metal3 track."""
    x1, x2 = head[0] + STRAP_INSET, head[2] - STRAP_INSET
    pad = (head[0], head[1] - (0.0 if upward else HEAD_REACH), head[2], head[3] + (HEAD_REACH if upward else 0.0))
    core.rect("M1", *pad, net=net)
    core.vias("M1", "M2", pad, (x1, pad[1], x2, pad[3]))
    core.rect("M2", x1, pad[1] if upward else track[0], x2, track[1] if upward else pad[3], net)
    core.vias("M2", "M3", (x1, track[0], x2, track[1]))


def track(core, net, y, x1):
    """A Metal3 track from x1 to its spine."""
    pad = spine_pad(net)
    core.rect("M3", x1, y[0], pad[1], y[1], net)
    core.vias("M3", "M4", (pad[0], y[0], pad[1], y[1]))
    core.taps[net].append(y)


def draw_feedback(core):
    for x1, x2 in LEFT_TIES:
        core.place(core.variant("ptap1", w=um(x2 - x1), l=um(TIE_ROWS[1] - TIE_ROWS[0])), x1, TIE_ROWS[0])
    draw_termination(core)
    gates = {side: draw_rf_branch(core, side) for side in "BA"}
    draw_rf(core)
    draw_neutralization(core)

    # each gate on a Metal3 track to the riser from the buffer
    for side, gate in gates.items():
        track_y = (RS_Y[side] + SEL_TRACK[0], RS_Y[side] + SEL_TRACK[1])
        core.vias("M1", "M3", (gate[0], gate[1], gate[0] + 0.9, gate[3]))
        core.rect("M3", SEL_RISER[0], track_y[0], gate[0] + 0.9, track_y[1], "sel")


def interleaved(core, y, w, l):
    """Six units in D A B B A D about the column's centre."""
    return [(side, Resistor(core, COLUMN_X - 5.5 + 2.0 * k, y, w, l)) for k, side in enumerate("DABBAD")]


def draw_termination(core):
    """Rt above Rf, on Rf's base tracks."""
    units = interleaved(core, RT_Y, RT_W / RT_UNITS, RT_L)
    active = [unit for side, unit in units if side != "D"]
    core.rect("M1", active[0].top[0], active[0].top[1], active[-1].top[2], active[0].top[3], "rtm")
    for k, (side, unit) in enumerate(units):
        if side == "D":
            tie_dummy(core, unit, LEFT_TIES[0] if k == 0 else LEFT_TIES[1])
            continue
        base = SIDE_NETS[side][0]
        strap_to_track(core, unit.bottom, RF_TRACKS[base], base, False)


def draw_rf(core):
    """Rf upside down, its collector ends below."""
    units = interleaved(core, RF_Y, RF_W / RF_UNITS, RF_L)
    track(core, "outn", RF_TRACKS["outn"], units[2][1].x)
    track(core, "inp", RF_TRACKS["inp"], min(units[1][1].x, CN_X["B"] + CN_SIDE - 1.0 - CN_TAB))
    track(core, "inn", RF_TRACKS["inn"], units[2][1].x)
    for k, (side, unit) in enumerate(units):
        if side == "D":
            tie_dummy(core, unit, LEFT_TIES[0] if k == 0 else LEFT_TIES[1])
            continue
        base, collector, _ = SIDE_NETS[side]
        strap_to_track(core, unit.bottom, RF_TRACKS[collector], collector, False)
        strap_to_track(core, unit.top, RF_TRACKS[base], base, True)


def draw_rf_branch(core, side):
    """Rs, the PMOS switch in its own well on the upper node, and the other Rs, one above the other."""
    unit_w = RS_W / RS_UNITS
    bottom = RS_Y[side]
    centre = COLUMN_X
    base, collector, _ = SIDE_NETS[side]
    high, low = {"A": ("rfp", "rfq"), "B": ("rfn", "rfr")}[side]
    plates = {name: (bottom + y1, bottom + y2) for name, (y1, y2) in SWITCH_PLATES.items()}
    activ = (RF_SWITCH_L + 0.38) * RF_SWITCH_FINGERS + 0.3
    x = round(centre - activ / 2, 3)
    switch_y = bottom + RF_SWITCH_DY
    mos = Mos(core, "p", x, switch_y, RF_SWITCH_W, RF_SWITCH_L, RF_SWITCH_FINGERS, "bottom", "sel", (1.2, 0.0),
              widen=False)

    # The two nodes meet only on the PCell's narrow Metal1: every Metal2 finger beside another would couple the
    # output to the input across the open switch. Upper node strips join above the channel, lower ones below it.
    bar = (switch_y + mos.finger + 0.35, switch_y + mos.finger + 0.75)
    core.rect("M1", mos.strips[0] - 0.08, bar[0], mos.strips[-1] + 0.08, bar[1], high)
    for m, strip in enumerate(mos.strips):
        if m % 2 == 0:
            core.rect("M1", strip - 0.08, switch_y + mos.finger, strip + 0.08, bar[1], high)
        else:
            stub = (strip - 0.15, switch_y, strip + 0.15, switch_y + RF_STUB)
            core.rect("M1", *stub)
            core.vias("M1", "M2", stub)
            core.rect("M2", strip - 0.15, plates["low"][0], strip + 0.15, stub[3], low)
    core.vias("M1", "M2", (x, bar[0], x + activ, bar[1]))
    core.rect("M2", x, bar[0], x + activ, plates["high"][1], high)
    core.rect("M2", x, plates["low"][0], x + activ, plates["low"][1], low)

    # body tie inside the switch's own well
    tie_y = switch_y + mos.finger + 1.2
    core.place(core.variant("ntap1", w=um(activ), l=um(1.0)), x, tie_y)
    core.rect("NWell", x - 0.62, switch_y - 0.62, x + activ + 0.62, tie_y + 1.24)
    core.vias("M1", "M2", (x + 0.08, tie_y + 0.03, x + activ - 0.08, tie_y + 0.97))

    for k, role in enumerate("DUUD"):
        ux = centre - 3.5 + 2.0 * k
        lower = Resistor(core, ux, bottom, unit_w, RS_L)
        upper = Resistor(core, ux, bottom + RS_UPPER, unit_w, RS_L)
        if role == "D":
            tie = LEFT_TIES[0] if k == 0 else LEFT_TIES[1]
            tie_dummy(core, upper, tie)
            tie_dummy(core, lower, tie)
            continue
        strap_to_track(core, upper.top, RS_TRACKS[collector], collector, True)
        plate = plates["high"]
        core.rect("M1", upper.bottom[0], plate[1] - 1.0, upper.bottom[2], upper.bottom[3], high)
        core.vias("M1", "M2", (upper.bottom[0], plate[1] - 1.0, upper.bottom[2], plate[1]))
        plate = plates["low"]
        core.rect("M1", lower.top[0], lower.top[1], lower.top[2], plate[1], low)
        core.vias("M1", "M2", (lower.top[0], plate[0], lower.top[2], plate[1]))
        strap_to_track(core, lower.bottom, RS_TRACKS[base], base, False)
    # The A branch's collector track also takes Rf's outp ends.
    track(core, collector, RS_TRACKS[collector], centre - 3.5)
    track(core, base, RS_TRACKS[base], centre - 3.5)
    return mos.gate


def draw_neutralization(core):
    """Top plates on the bases, bottom plates on the opposite collectors."""
    mim = core.variant("cmim", w=um(CN_SIDE), l=um(CN_SIDE))
    y = CN_Y
    for side, top_net, bottom_net in (("A", "inn", "outp"), ("B", "inp", "outn")):
        x = CN_X[side]
        core.place(mim, x, y)

        # top plate down to its base's track above Rf
        track_y = RF_TRACKS[top_net]
        tab_x = x + 1.0 if side == "A" else x + CN_SIDE - 1.0 - CN_TAB
        middle = (track_y[0] + track_y[1]) / 2
        tab = (tab_x, middle - 0.82, tab_x + CN_TAB, y + 1.0)
        core.rect("TM1", *tab, net=top_net)
        landing = (tab_x, track_y[0], tab_x + CN_TAB, track_y[0] + CN_LANDING)
        core.rect("M3", *landing, net=top_net)
        core.vias("M3", "TM1", landing, tab)

        # bottom plate to the collector's left spine: CN1 straight on Metal5, CN2 below CN1 on Metal4
        spine = SPINES[bottom_net]
        if side == "A":
            lead = (y + 1.0, y + 2.0)
            core.rect("M5", x + CN_SIDE, lead[0], spine[1], lead[1], bottom_net)
            core.vias("M4", "M5", (spine[0], lead[0], spine[1], lead[1]))
        else:
            lead = (y - 2.0, y - 1.0)
            drop = (x + CN_SIDE - 0.4, lead[0], x + CN_SIDE + 0.6, y - 0.6)
            core.rect("M5", *drop, net=bottom_net)
            core.vias("M4", "M5", (drop[0], lead[0], drop[2], lead[1]))
            core.rect("M4", drop[0], lead[0], spine[1], lead[1], bottom_net)
        core.taps[bottom_net].append(lead)


# Gate buffer

def draw_buffer(core, switch_gate):
    """Two inverters, NMOS below and PMOS above, each output strip straight above its NMOS partner."""
    n_y, p_y = BUFFER_Y["n"], BUFFER_Y["p"]
    inverters = {}
    right = BUFFER_LEFT
    for name in ("1", "2"):
        n_w, n_l, n_fingers = BUFFER["MN" + name]
        p_w, p_l, p_fingers = BUFFER["MP" + name]
        offset = round(n_l - p_l, 3)
        x = right - min(0.0, offset) + (2.5 if name == "2" else 0.0)
        nmos = Mos(core, "n", x, n_y, n_w, n_l, n_fingers, "top")
        pmos = Mos(core, "p", round(x + offset, 3), p_y, p_w, p_l, p_fingers, "bottom")
        inverters[name] = (nmos, pmos)
        right = max(nmos.x + nmos.width, pmos.x + pmos.width)
    first_n, first_p = inverters["1"]
    second_n, second_p = inverters["2"]
    left = min(first_n.x, first_p.x) - 0.5
    right += 0.5

    # substrate tie below, well tie above
    ntap_y = p_y + max(first_p.finger, second_p.finger) + 1.2
    core.place(core.variant("ptap1", w=um(right - left), l=um(1.0)), left, n_y - 2.0)
    core.place(core.variant("ntap1", w=um(right - left), l=um(1.0)), left, ntap_y)
    core.rect("NWell", left - 0.62, p_y - 0.62, right + 0.62, ntap_y + 1.24)
    core.label("M1", "vcc", (left + right) / 2, ntap_y + 0.5)

    for name, (nmos, pmos) in inverters.items():
        gate_net, output = ("range", "rangeb") if name == "1" else ("rangeb", "sel")
        x1 = max(nmos.gate[0], pmos.gate[0])
        core.rect("M1", x1, nmos.gate[1], x1 + 0.4, pmos.gate[3], gate_net)
        for m, centre in enumerate(nmos.strips):
            if m % 2 == 0:
                core.rect("M1", centre - 0.15, n_y - 1.5, centre + 0.15, n_y, "gnd")
            else:
                nmos.strip(m, output, p_y + pmos.finger)
        for m, centre in enumerate(pmos.strips):
            if m % 2 == 0:
                core.rect("M1", centre - 0.15, p_y + pmos.finger, centre + 0.15, ntap_y + 0.5, "vcc")
            else:
                pmos.strip(m, output)
    core.label("M1", "range", max(first_n.gate[0], first_p.gate[0]) + 0.2, (n_y + p_y) / 2)

    # rangeb to the second PMOS's gate line, clear of that inverter's output strip
    rangeb = first_n.strips[1]
    bridge = (first_p.gate[1], first_p.gate[3])
    landing = second_p.gate[0] + 0.3
    core.vias("M2", "M3", (rangeb - 0.25, bridge[0], rangeb + 0.25, bridge[1]))
    core.rect("M3", rangeb - 0.25, bridge[0], landing + 1.0, bridge[1], "rangeb")
    core.vias("M1", "M3", (landing, bridge[0], landing + 1.0, bridge[1]))

    # sel to the Re switch gates, and up the left edge to the Rf switch gates
    sel = second_n.strips[1]
    core.vias("M2", "M3", (sel - 0.25, SEL_Y[0], sel + 0.25, SEL_Y[1]))
    core.rect("M3", min(SEL_RISER[0], sel - 0.25), SEL_Y[0], SEL_DROP + 1.0, SEL_Y[1], "sel")
    core.rect("M1", SEL_DROP, SEL_Y[0], SEL_DROP + 1.0, switch_gate[3], "sel")
    core.vias("M1", "M3", (SEL_DROP, SEL_Y[0], SEL_DROP + 1.0, SEL_Y[1]))
    core.rect("M3", SEL_RISER[0], SEL_Y[0], SEL_RISER[1], RS_Y["A"] + SEL_TRACK[1], "sel")
    return right


# Ground

def draw_ground(core, buffer_right, re_ties):
    """Every group of ties joined to the ring's Metal1: LVS wants ground in metal, not through the substrate."""
    left, bottom, right, top = GROUND
    spine = GROUND_SPINE

    # buffer, up the left of the Re switch row
    core.rect("M1", spine[0], BUFFER_Y["n"] - 2.0, spine[1], bottom + 0.8, "gnd")
    core.rect("M1", buffer_right - 0.5, BUFFER_Y["n"] - 2.0, spine[1], BUFFER_Y["n"] - 1.2, "gnd")
    core.rect("M1", spine[0], bottom, left + 0.5, bottom + 0.8, "gnd")

    # the Re switch row's tie, up past its right end
    tie_y = SWITCH_Y - 2.5
    core.rect("M1", SWITCH_RIGHT - 0.5, tie_y + 0.1, SWITCH_RIGHT + 1.1, tie_y + 0.9, "gnd")
    core.rect("M1", SWITCH_RIGHT + 0.3, tie_y + 0.1, SWITCH_RIGHT + 1.1, bottom + 0.8, "gnd")

    for x in re_ties:
        core.rect("M1", x + 0.1, RE_Y + RE_L, x + 0.9, bottom + 0.8, "gnd")

    # the feedback column's ties, along their bottom and over to the ring
    core.rect("M1", LEFT_TIES[0][0] + 0.1, BLOCK_GROUND[0], left + 0.5, BLOCK_GROUND[1], "gnd")


# Estimates

def layer_stack():
    """Sheet resistance of each metal and resistance of one cut above it, from the kit's typical layer stack."""
    path = TECH / "parasitics/itf/sg13g2_typ.itf"
    text = path.read_text()
    sheet = {name: float(value) for name, value in re.findall(r"CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ=([\d.]+)", text)}
    cut = {name: float(value) for name, value in re.findall(r"VIA\s+\w+\s*\{\s*FROM=(\w+)[^}]*RPV=([\d.]+)", text)}
    missing = [name for name in METALS if name not in sheet] + [name for name in METALS[:-1] if name not in cut]
    if missing:
        raise RuntimeError(f"{path} gives no resistance for {', '.join(missing)}")
    return sheet, cut, path


def area_capacitances():
    """Area (aF/um2) and fringe (aF/um) capacitance to substrate, from the nominal style of Magic's rules."""
    path = TECH / "magic/ihp-sg13g2-extract.tech"
    text = path.read_text()
    names = dict(zip(["m1", "m2", "m3", "m4", "m5", "m6", "m7"], METALS))
    area, fringe = {}, {}
    for key, value in re.findall(r"defaultareacap\s+all(m\d)\s+metal\d\s+([\d.]+)", text):
        area.setdefault(names[key], float(value))
    for key, value in re.findall(r"defaultperimeter\s+all(m\d)\s+metal\d\s+([\d.]+)", text):
        fringe.setdefault(names[key], float(value))
    missing = [name for name in METALS if name not in area or name not in fringe]
    if missing:
        raise RuntimeError(f"{path} gives no capacitance for {', '.join(missing)}")
    return area, fringe, path


def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


def band_power(side):
    """Current squared times segments of a row's Metal5 band, in units of one emitter's current and one segment."""
    strips = STRIP_COLUMNS[side]
    columns = range(1, COLUMNS - 1)
    nearest = {column: min(strips, key=lambda strip: abs(strip - column)) for column in columns}
    power = 0.0
    for left in range(1, COLUMNS - 2):
        # units whose path to their strip crosses the segment from left to left + 1
        crossing = sum(1 for column in columns if min(column, nearest[column]) <= left < max(column, nearest[column]))
        power += crossing ** 2
    shares = [sum(1 for column in columns if nearest[column] == strip) for strip in strips]
    return power, shares


def emitter_estimate(core, sheet, cut, re_span):
    """Ohms from the unit emitters of each side to Re, and to the bus under the array that the port label is on.

    Each part is lumped by the power it takes at the side's current: a part that carries the share k of that
    current counts k squared times its own resistance.
    """
    units = COLUMNS - 2
    results = {}
    for side in "AB":
        rows = side_rows(side)
        strips = STRIP_COLUMNS[side]

        # cuts from each emitter up to Metal5, all in parallel
        stack = sum(cut[level] / core.cuts(("stack", side), level) for level in METALS[1:4])

        # along each row's band, and through TopVia1 into the strips
        power, shares = band_power(side)
        segment = sheet["Metal5"] * PITCH_X / (2 * EMITTER_BAND)
        band = segment * power / units ** 2 / len(rows)
        per_pad = core.cuts(("strip", side), "Metal5") / (len(rows) * len(strips))
        pads = cut["Metal5"] / per_pad * sum(share ** 2 for share in shares) / units ** 2 / len(rows)

        # down the strips: TopMetal1 and TopMetal2 together over the array, TopMetal2 alone below it
        both = parallel(sheet["TopMetal1"] / STRIP_W, sheet["TopMetal2"] / STRIP_W)
        alone = sheet["TopMetal2"] / STRIP_W
        landing = (E1_BUS[0] + E1_BUS[1]) / 2 if side == "A" else (E2_TOP[0] + E2_TOP[1]) / 2
        tm1_bottom = TM1_STRIP_BOTTOM if side == "A" else landing
        strip_power = 0.0
        for share in shares:
            edges = sorted([row_y(row) for row in rows] + [tm1_bottom, landing], reverse=True)
            for upper, lower in zip(edges, edges[1:]):
                carried = share * sum(1 for row in rows if row_y(row) >= upper) / (units * len(rows))
                per_um = both if lower >= tm1_bottom else alone
                strip_power += carried ** 2 * per_um * (upper - lower)
        share_power = sum(share ** 2 for share in shares) / units ** 2
        # TopVia2 along the strip counts as one lump; the B strips reach e2's bus on TopMetal1 itself.
        cuts = 1 / (core.cuts(("strip", side), "TopMetal1") / len(strips))
        if side == "A":
            cuts += 1 / (core.cuts(("land", side), "TopMetal1") / len(strips))
        strip = strip_power + cut["TopMetal1"] * cuts * share_power

        # along the TopMetal1 bus to Re's span, then the cuts at Re
        height = E1_BUS[1] - E1_BUS[0] if side == "A" else E2_TOP[1] - E2_TOP[0]
        bus = 0.0
        for share, column in zip(shares, strips):
            x = column_x(column)
            distance = max(re_span[0] - x, x - re_span[1], 0.0)
            bus += (share / units) ** 2 * sheet["TopMetal1"] * distance / height
        tag = "e1_plate" if side == "A" else "re_top"
        # Only the cuts over Re's own width count, which overstates this part.
        at_re = sum(cut[level] / core.cuts(tag, level, *re_span) for level in METALS[:5])
        rows_part = stack + band + pads
        results[side] = {"rows": rows_part, "strips": strip, "bus": bus, "at_re": at_re,
                         "to_re": rows_part + strip + bus + at_re, "to_port": rows_part + strip}
    return results


def line_estimate(sheet):
    """End-to-end ohms of one row's base and collector lines on Metal1."""
    base = sheet["Metal1"] * (column_x(COLUMNS - 2) - LINE_END) / (BASE_LINE[1] - BASE_LINE[0])
    collector = sum(sheet["Metal1"] * (x2 - x1) / width for x1, x2, width in collector_segments())
    return {"base": base, "collector": collector}


def feed_estimate(core, sheet, cut, end, net):
    """Ohms of each row's feed at one end: its cuts, level by level, and its Metal2 run."""
    values = []
    for tag, run, height in core.feeds[end, net]:
        levels = [level for level in METALS[:-1] if core.cuts(tag, level)]
        values.append(sum(cut[level] / core.cuts(tag, level) for level in levels) + sheet["Metal2"] * run / height)
    return values


def seen_from_left(sheet, net):
    """Ohms of one row's Metal1 as its units see it together from the left feed.

    Each piece counts with the square of the share of the row's current that it carries.
    """
    units = COLUMNS - 2
    feed = LINE_END + FEED_LENGTH
    if net in ("inp", "inn"):
        height = BASE_LINE[1] - BASE_LINE[0]
        pieces = [(column_x(1) - feed, height, 1.0)]
        pieces += [(PITCH_X, height, (units - k) / units) for k in range(1, units)]
    else:
        pieces = [(column_x(1) - feed, LEFT_TAP, 1.0)]
        pieces += [(x2 - x1, width, (units - k) / units) for k, (x1, x2, width) in enumerate(collector_segments(), 1)]
    return sum(sheet["Metal1"] * length / height * share ** 2 for length, height, share in pieces)


def row_estimates(core, sheet, cut):
    """Feeds of each side's rows, and the ohms that the side's units see together from its left spine."""
    results = {}
    for net in ("inp", "inn", "outp", "outn"):
        left = feed_estimate(core, sheet, cut, "left", net)
        rows = [value + seen_from_left(sheet, net) for value in left]
        results[net] = {"left": left, "right": feed_estimate(core, sheet, cut, "right", net),
                        "together": 1.0 / sum(1.0 / value for value in rows)}
    return results


def span(values):
    low, high = min(values), max(values)
    return f"{low:.1f}" if high - low < 0.05 else f"{low:.1f} to {high:.1f}"


def net_capacitance(core, area, fringe, net):
    total, parts = 0.0, {}
    for (name, layer), boxes in core.drawn.items():
        if name != net:
            continue
        region = db.Region([box.to_itype(core.layout.dbu) for box in boxes]).merged()
        parts[layer] = (region.area() * 1e-6 * area[layer] + region.perimeter() * 1e-3 * fringe[layer]) / 1000
        total += parts[layer]
    return total, parts


def print_estimates(core, re_span):
    sheet, cut, stack_path = layer_stack()
    area, fringe, cap_path = area_capacitances()
    stack_name, cap_name = stack_path.relative_to(TECH.parent), cap_path.relative_to(TECH.parent)
    print(f"sheet resistance in ohm/sq and one cut above each metal in ohm, from {stack_name}:")
    print("  " + ", ".join(f"{name} {sheet[name]:g}" + (f" and {cut[name]:g}" if name in cut else "")
                           for name in METALS))
    print(f"capacitance to substrate in aF/um2 (area) and aF/um (fringe), from {cap_name}:")
    print("  " + ", ".join(f"{name} {area[name]:g} and {fringe[name]:g}" for name in METALS))
    for side, values in emitter_estimate(core, sheet, cut, re_span).items():
        mohm = {key: f"{value * 1000:.0f}" for key, value in values.items()}
        print(f"{SIDE_NETS[side][2]}: unit emitters to Re {mohm['to_re']} mohm (rows {mohm['rows']}, "
              f"strips {mohm['strips']}, bus {mohm['bus']}, cuts at Re {mohm['at_re']}), "
              f"to the port {mohm['to_port']} mohm")
    lines = line_estimate(sheet)
    print(f"row lines end to end on Metal1: base {lines['base']:.1f} ohm, collector {lines['collector']:.1f} ohm")
    for net, values in row_estimates(core, sheet, cut).items():
        right = f" and {span(values['right'])} ohm from its right end to Rc's spine" if values["right"] else ""
        units = "bases" if net in ("inp", "inn") else "collectors"
        print(f"{net}: {span(values['left'])} ohm from each row's left end to the spine{right}, "
              f"{values['together']:.2f} ohm from the spine to its {units} together")
    for net in ("inp", "inn", "outp", "outn"):
        total, parts = net_capacitance(core, area, fringe, net)
        shown = ", ".join(f"{layer} {value:.1f}" for layer, value in sorted(parts.items()))
        print(f"{net}: wiring to substrate {total:.1f} fF ({shown})")


def main():
    core = Core()
    draw_pair(core)
    draw_strips(core)
    re_span, re_ties = draw_emitter_resistor(core)
    switch_gate = draw_switches(core, re_span)
    draw_loads(core)
    draw_feedback(core)
    draw_left_taps(core)
    draw_spines(core)
    buffer_right = draw_buffer(core, switch_gate)
    draw_ground(core, buffer_right, re_ties)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_libname = "generated by layout/gs_core.py"
    core.layout.write(str(OUTPUT), options)
    box = core.top.dbbox()
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    print_estimates(core, re_span)


if __name__ == "__main__":
    main()
