#!/usr/bin/env python3
"""Layout of gs_core from the kit's PCells."""

import re
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

import numpy
from common import DENSITY, METALS, ROOT, SHORT, TECH, TECH_LEF, Drawing, Mos, Resistor, db, line_width, um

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
# left, where the output port is, so the line is narrowest where the two meet. Each stretch is as wide
# as the worst current through it over the corners needs (see the currents below).
BASE_LINE = (-1.42, -1.03)      # 0.24 um below the emitters' Metal2 for M2.e
COLLECTOR_BOTTOM = 1.01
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
# A grounded Metal1 line over the shared tie ring between two rows of the same side keeps the lower row's
# collector line off the upper row's base line, which would add to the pair's own collector-base capacitance.
# Between rows of opposite sides that coupling adds to the neutralization instead, so those stay open.
ROW_SHIELD = (3.1, 3.5)

# Spines on Metal5 over the left dummy column, which the row lines reach on Metal2. Each collector spine
# runs beside the other side's base spine, not its own. The collectors take their current from Rc on
# the right and give their signal to the load and the feedback on the left, so every row has a left tap.
# On Metal4 the spines sat a level closer to the Metal2 runs and Metal3 tracks that cross under them.
SPINE_LAYER = "M5"
SPINES = {"outp": (LINE_END + 1.0, LINE_END + 2.0), "inn": (LINE_END - 2.0, LINE_END - 1.0),
          "inp": (LINE_END - 5.0, LINE_END - 4.0), "outn": (LINE_END - 8.0, LINE_END - 7.0)}
RIGHT_END = (COLUMNS - 1) * PITCH_X - LINE_END
# Rc's spines: outn's on Metal4 over the lines' right ends, which reach it straight up, and outp's on Metal5
# over the right dummy column, which its rows reach on a short Metal2 run. Each is clear of the last unit's
# emitter stack and of the other spine's cuts. outp's is on Metal5 to keep it a level further from outn's spine
# and from outn's Metal3 bands that pass under it to Rc.
RIGHT_SPINE_W = 1.6
RIGHT_SPINE_LAYER = {"outn": "M4", "outp": "M5"}
RIGHT_SPINES = {"outn": (RIGHT_END - 2.8, RIGHT_END - 2.8 + RIGHT_SPINE_W),
                "outp": ((COLUMNS - 1) * PITCH_X - 0.4, (COLUMNS - 1) * PITCH_X - 0.4 + RIGHT_SPINE_W)}
RIGHT_RUN = 0.8                 # height of a collector row's Metal2 run to outp's spine
# The via stacks at the spines reach 1 um past each side of the spine, a third of the way to the next one,
# except towards the feedback column. Within the spine's own width they held two cuts a level, 14 ohm on
# each row's feed, which is more than a whole base line adds.
SPINE_REACH = 1.0
# A base row's stack from Metal2 up to its spine reaches below the line for a second row of cuts, which makes up
# for the level that the Metal5 spines add.
BASE_STACK_DROP = 0.48
# A collector row's stack reaches less far and its Metal2 run is narrower, because the outputs pay more for
# capacitance than for resistance.
COLLECTOR_REACH = 0.3
FEED_RUN = 0.6                  # height of a collector row's Metal2 run between its cuts
FEED_LENGTH = 3.0               # Metal1 to Metal2 cuts at the left end of a line that runs on to its spine
LEFT_TAP = 1.25                 # height of a collector line's left end, for the steering share
MIN_LINE = 0.24
# The left collector spines are wider about the same centre line next to their ports, where they carry
# the steering current of more than one row.
COLLECTOR_SPINE = 1.4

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
# The array turned by 180 degrees about its centre is itself with the sides swapped, so e1's port is placed as
# e2's turned: a TopMetal1 bus above the array. The A strips still run on down to Re and the switches.
ARRAY_MIDDLE = (ROWS - 1) * PITCH_Y / 2
E1_TOP = (2 * ARRAY_MIDDLE - E2_TOP[1], 2 * ARRAY_MIDDLE - E2_TOP[0])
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
# CN2's bottom plate reaches outn's spine on Metal4 under CN1, 2 um below CN1's plate. At 1 um below it coupled
# the outputs by 0.4 fF, and further down it would run over inn's landing.
CN2_LEAD = (-3.0, -2.0)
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

# Collector loads turned on their side, right of the pair's ring, from the bottom of the lowest unit
RC_Y = 7.0
RC_GAP = 1.5                    # from the ring's ties to the nearer units' heads
# The nearer units' heads reach their spines on Metal3. Metal2 and Metal3 over each head's whole length take its
# current to the band, which is narrower to keep the outn bands' overlap with outp's spine small.
HEAD_COVER = 0.6
RC_BAND = 1.8

# Gate buffer, below the feedback column
BUFFER_Y = {"n": -33.0, "p": -25.0}
BUFFER_LEFT = SEL_RISER[1] + 1.3
SEL_Y = (-28.0, -27.4)
SEL_DROP = SWITCH_LEFT - 3.0
GROUND_SPINE = (-10.0, -9.2)

# Currents at the operating point, in mA. The steering figures are the modes bench's isteer1_ma and isteer2_ma
# on the extracted core (signoff sim signoff/gainstage.toml modes, every corner).
TAIL = 8.0                      # each side's tail of 80 units, shared by its 40 pair units
UNIT_CURRENT = TAIL / PAIR_UNITS
STEERING = (2.1, 4.9)           # into each output port, ff_cold to ss_hot
# The outputs sit about 50 mV above the inputs, so each output also feeds Rf (339 ohm) and, in the low range,
# the Rf branch (472 ohm). Rc supplies the tail and this less the steering current.
RF_CURRENT, RF_BRANCH_CURRENT = 0.15, 0.11
# Re and its switch carry nothing at balance. We hold them to the whole tail, which a held input steers
# through them, and each switch branch to half of it.
RE_CURRENT = TAIL

SIDE_NETS = {"A": ("inp", "outp", "e1"), "B": ("inn", "outn", "e2")}

Feed = namedtuple("Feed", "tag run height span row")


# Drawing

class Core(Drawing):
    def __init__(self, line_widths):
        super().__init__("gs_core")
        self.line_widths = line_widths      # of each collector line's stretches, from column 1 to Rc
        self.taps = defaultdict(list)       # net: y spans where its spine is reached
        self.right_taps = defaultdict(list)
        self.collector_rows = defaultdict(list)
        self.ports = {}                     # net: height of its label on the left spine
        self.feeds = defaultdict(list)      # (end, net): Feed of each row
        self.loads = defaultdict(list)      # net: (Metal3 band, nearer unit, farther unit) of each Rc string

    def array(self, cell, x, y, columns, rows, pitch_x, pitch_y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y)), db.DVector(pitch_x, 0),
                                          db.DVector(0, pitch_y), columns, rows))


class Turned:
    """An rppd unit turned by 90 degrees, its body running along x from x to x + l."""

    def __init__(self, core, x, y, w, l):
        cell = core.variant("rppd", w=um(w), l=um(l))
        core.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, 90.0, False, db.DVector(x + l, y))))
        self.x, self.y, self.w, self.l = x, y, w, l
        self.left = (x - 0.43, y + 0.02, x - 0.13, y + w - 0.02)
        self.right = (x + l + 0.13, y + 0.02, x + l + 0.43, y + w - 0.02)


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
        for x1, x2, width in collector_segments(core, collector):
            core.rect("M1", x1, y + COLLECTOR_BOTTOM, x2, y + COLLECTOR_BOTTOM + width, collector)
        low, high = y + COLLECTOR_BOTTOM, y + COLLECTOR_BOTTOM + width
        spine = RIGHT_SPINES[collector]
        tag = ("right", collector, y)
        if spine[1] <= RIGHT_END:
            core.vias("M1", "M4", (spine[0], low, spine[1], high), tag=tag)
            run, run_height = 0.0, high - low
        else:
            run_height = min(high - low, RIGHT_RUN)
            core.vias("M1", "M2", (RIGHT_END - 1.5, low, RIGHT_END, high), tag=tag)
            core.rect("M2", RIGHT_END - 1.5, low, spine[1], low + run_height, collector)
            core.vias("M2", RIGHT_SPINE_LAYER[collector], (spine[0], low, spine[1], high), tag=tag)
            run = (spine[0] + spine[1]) / 2 - (RIGHT_END - 0.75)
        core.feeds["right", collector].append(Feed(tag, run, run_height, (low, high), y))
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


def collector_segments(core, net="outp"):
    """Each stretch of a collector line, from the column's unit to the next one or to the line's right end.

    outn's lines end under their spine, outp's run on to the Metal2 cuts at RIGHT_END.
    """
    end = min(RIGHT_END, RIGHT_SPINES[net][1])
    for column, width in enumerate(core.line_widths, 1):
        x1 = column_x(column) - 0.925 if column == 1 else column_x(column)
        x2 = column_x(column + 1) if column < COLUMNS - 2 else end
        yield x1, x2, width


def even_line_widths():
    """Line widths for the steering current shared evenly among the rows, the first guess of the sizing loop."""
    rows = len(PAIR_ROWS) // 2
    widths = []
    for column in range(1, COLUMNS - 1):
        current = max(abs(steering / rows - UNIT_CURRENT * column) for steering in STEERING)
        widths.append(line_width(current, "Metal1", MIN_LINE))
    return widths


def spine_pad(net):
    """The span of a spine's via stacks; outn's stays clear of the feedback column."""
    x1, x2 = SPINES[net]
    return x1 - (SPINE_REACH if net != "outn" else 0.0), x2 + SPINE_REACH


def to_spine(core, net, low, high, row=None):
    """From a row line's left end to its spine: straight up where the line runs under it, else on Metal2."""
    spine, pad = SPINES[net], spine_pad(net)
    run_height, bottom = high - low, low
    if row is not None:
        pad = (spine[0] - (COLLECTOR_REACH if net != "outn" else 0.0), spine[1] + COLLECTOR_REACH)
        run_height = min(run_height, FEED_RUN)
    else:
        bottom = base_stack_bottom(net, low)
    tag = ("left", net, low)
    if spine[0] >= LINE_END + 1.0:
        core.vias("M1", SPINE_LAYER, (pad[0], low, pad[1], high), tag=tag)
        run = 0.0
    else:
        core.vias("M1", "M2", (LINE_END, low, LINE_END + FEED_LENGTH, high), tag=tag)
        core.rect("M2", pad[0], low, LINE_END + FEED_LENGTH, low + run_height, net)
        core.vias("M2", SPINE_LAYER, (pad[0], bottom, pad[1], high), tag=tag)
        run = LINE_END + FEED_LENGTH / 2 - (spine[0] + spine[1]) / 2
    core.feeds["left", net].append(Feed(tag, run, run_height, (low, high), row))
    core.taps[net].append((bottom, high))


def base_stack_bottom(net, low):
    """The lower edge of a base row's stack, short of any feedback track that ends at or passes under the spine."""
    pad, bottom = spine_pad(net), low - BASE_STACK_DROP
    for other in ("inp", "inn", "outp", "outn"):
        if spine_pad(other)[1] + 0.3 <= pad[0]:
            continue
        if any(track[0] < low and track[1] + 0.3 > bottom for track in (RS_TRACKS[other], RF_TRACKS[other])):
            return low
    return bottom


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

    # ground between rows of one side
    for index, (lower, upper) in enumerate(zip(PAIR_ROWS, PAIR_ROWS[1:]), 1):
        if lower == upper:
            y = row_y(index)
            core.rect("M1", 0.0, y + ROW_SHIELD[0], column_x(COLUMNS - 1), y + ROW_SHIELD[1], "gnd")


# Emitter strips and spines

def port_path(side):
    """Span of a side's strips from its outermost row to its port bus, TopMetal1 and TopMetal2 together."""
    if side == "A":
        return row_y(min(side_rows("A"))) - STRIP_W / 2, E1_TOP[1]
    return E2_TOP[0], row_y(max(side_rows("B"))) + STRIP_W / 2


def draw_strips(core):
    """Each side's strips from its rows to its port bus, and on down to the buses of Re and the switches."""
    for side in "AB":
        emitter = SIDE_NETS[side][2]
        low, high = port_path(side)
        tm1_bottom = TM1_STRIP_BOTTOM if side == "A" else low
        for column in STRIP_COLUMNS[side]:
            x1, x2 = column_x(column) - STRIP_W / 2, column_x(column) + STRIP_W / 2
            core.rect("TM1", x1, tm1_bottom, x2, high, emitter)
            core.rect("TM2", x1, STRIP_BOTTOM[side], x2, high, emitter)
            core.vias("TM1", "TM2", (x1, low, x2, high), tag=("strip", side))
            if side == "A":
                core.vias("TM1", "TM2", (x1, tm1_bottom, x2, low - FILL_GAP), tag=("reach", side))

            # landings widened away from the neighbouring strip of the other side
            if side == "A":
                land = (max(x2 - LANDING_W, E_LEFT), E1_BUS[0], x2, E1_BUS[1])
                core.rect("TM2", *land, net=emitter)
                core.vias("TM1", "TM2", land, tag=("land", side))
            else:
                land = (x1, E2_BOTTOM[0], x1 + LANDING_W, E2_BOTTOM[1])
                core.rect("TM2", *land, net=emitter)
                core.vias("TM1", "TM2", land, tag=("land", side))
    # e1's port bus, turned from e2's, whose bus is drawn with Re
    strips = [column_x(column) for column in STRIP_COLUMNS["A"]]
    core.rect("TM1", strips[0] - STRIP_W / 2, E1_TOP[0], strips[-1] + STRIP_W / 2, E1_TOP[1], "e1")
    core.label("TM2", "e1", column_x(STRIP_COLUMNS["A"][-1]), (E1_TOP[0] + E1_TOP[1]) / 2)
    core.label("TM2", "e2", column_x(STRIP_COLUMNS["B"][0]), (E2_TOP[0] + E2_TOP[1]) / 2)


def draw_left_taps(core):
    """Every collector row joined to its left spine, on which the feedback column's taps already sit.

    The load, Rf and the neutralization take the collectors' signal on the left. Through a single tapped row
    the other rows would reach them over that row's whole line and the right spine, some 30 ohm.
    """
    for net in ("outp", "outn"):
        # The port sits where the steering current divides, with as many rows above it as below, so that no
        # stretch of the spine carries more than half of it.
        taps = sorted((row + COLLECTOR_BOTTOM, row + COLLECTOR_BOTTOM + LEFT_TAP) for row in core.collector_rows[net])
        middle = len(taps) // 2
        if len(taps) % 2:
            core.ports[net] = sum(taps[middle]) / 2
        else:
            core.ports[net] = (taps[middle - 1][1] + taps[middle][0]) / 2

        for row in core.collector_rows[net]:
            line = (row + COLLECTOR_BOTTOM, row + COLLECTOR_BOTTOM + LEFT_TAP)
            core.rect("M1", LINE_END, line[0], column_x(1), line[1], net)
            to_spine(core, net, *line, row)

            # a stack that ends closer to its own net's feedback track than M3.e allows is joined to it
            pad = spine_pad(net)
            for track in (RS_TRACKS[net], RF_TRACKS[net]):
                if 0 < line[0] - track[1] < 0.24:
                    core.rect("M3", pad[0], track[1], pad[1], line[1], net)
                if 0 < track[0] - line[1] < 0.24:
                    core.rect("M3", pad[0], line[0], pad[1], track[0], net)


def wide_span(core, net):
    """The stretch of a left collector spine between the row taps nearest its port on either side."""
    port = core.ports[net]
    taps = [feed.span for feed in core.feeds["left", net]]
    below = max((tap for tap in taps if tap[1] <= port), default=None)
    above = min((tap for tap in taps if tap[0] >= port), default=None)
    return (below or (port, port))[0], (above or (port, port))[1]


def draw_spines(core):
    for net, (x1, x2) in SPINES.items():
        low = min(y1 for y1, _ in core.taps[net])
        high = max(y2 for _, y2 in core.taps[net])
        core.rect(SPINE_LAYER, x1, low, x2, high, net)
        if net in core.ports:
            middle, (bottom, top) = (x1 + x2) / 2, wide_span(core, net)
            core.rect(SPINE_LAYER, middle - COLLECTOR_SPINE / 2, bottom, middle + COLLECTOR_SPINE / 2, top, net)
        # The collector ports sit on the left spines with the feedback column's taps, not at Rc: from there the
        # collector lines' resistance would lie between the load and the feedback, which an RC extraction showed
        # taking Rollett k below 1 from 17 GHz.
        core.label(SPINE_LAYER, net, (x1 + x2) / 2, core.ports.get(net, (low + high) / 2))
    for net, (x1, x2) in RIGHT_SPINES.items():
        low = min(y1 for y1, _ in core.right_taps[net])
        high = max(y2 for _, y2 in core.right_taps[net])
        core.rect(RIGHT_SPINE_LAYER[net], x1, low, x2, high, net)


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
    near_x = TIES[2] + RC_GAP + 0.43
    far_x = near_x + RC_L + 1.72
    vrc = (far_x + RC_L + 1.0, far_x + RC_L + 4.0)
    ys = [RC_Y + pitch * k for k in range(2 * RC_UNITS + 2)]
    core.stack(["M3", "M4"], vrc[0], ys[1], vrc[1], ys[-2] + width, "vrc")
    core.label("M4", "vrc", (vrc[0] + vrc[1]) / 2, (ys[0] + ys[-1] + width) / 2)
    core.vrc = {"span": vrc, "port": (ys[0] + ys[-1] + width) / 2, "straps": []}
    for y, side in zip(ys, "DABBAD"):
        near = Turned(core, near_x, y, width, RC_L)
        far = Turned(core, far_x, y, width, RC_L)
        if side == "D":
            core.rect("M1", near.left[0], y, far.right[2], y + width, "gnd")
            continue
        core.rect("M1", near.right[0], near.right[1], far.left[2], near.right[3], {"A": "rca", "B": "rcb"}[side])
        strap = (far.right[0], far.right[1], vrc[1], far.right[3])
        core.stack(["M1", "M2"], *strap, net="vrc")
        core.vrc["straps"].append(strap)
        core.vias("M1", "M2", strap)
        core.vias("M2", "M4", (vrc[0], strap[1], vrc[1], strap[3]))

        # Metal3 from the nearer head to the side's spine
        net = SIDE_NETS[side][1]
        spine = RIGHT_SPINES[net]
        band = strap_band(core, net, near)
        cover = (near.left[2] - HEAD_COVER, near.left[1], near.left[2], near.left[3])
        core.vias("M1", "M2", near.left)
        core.stack(["M2", "M3"], *cover, net=net)
        core.vias("M2", "M3", cover)
        core.rect("M3", spine[0], band[0], near.left[2], band[1], net)
        core.vias("M3", RIGHT_SPINE_LAYER[net], (spine[0], band[0], spine[1], band[1]))
        core.right_taps[net].append(band)
        core.loads[net].append((band, near, far))

    # Metal3 joined to Metal4 between the straps as well, the port's gap included, so both carry Rc's current
    straps = sorted(core.vrc["straps"], key=lambda strap: strap[1])
    for lower, upper in zip(straps, straps[1:]):
        core.vias("M3", "M4", (vrc[0], lower[3] + FILL_GAP, vrc[1], upper[1] - FILL_GAP))

    # ties below and above, joined to the ring on Metal1
    left, right = near_x - 0.43, far_x + RC_L + 0.43
    for y in (ys[0] - 2.0, ys[-1] + width + 1.0):
        core.place(core.variant("ptap1", w=um(right - left), l=um(1.0)), left, y)
    for y, unit_y in ((ys[0] - 2.0, ys[0]), (ys[-1] + width + 1.0, ys[-1] + width)):
        core.rect("M1", near_x, min(y + 0.5, unit_y), near_x + 1.0, max(y + 0.5, unit_y), "gnd")
    for y in (ys[0] - 2.0, ys[-1] + width + 1.0):
        core.rect("M1", GROUND[2] - 0.5, y + 0.1, left + 1.0, y + 0.9, "gnd")


def strap_band(core, net, unit):
    """A Metal3 band along a unit's head, clear of the row feeds' cuts at its own spine and at any spine it crosses."""
    other = "outn" if net == "outp" else "outp"
    taps = list(core.right_taps[net])
    if RIGHT_SPINES[other][1] > RIGHT_SPINES[net][0]:
        taps += core.right_taps[other]
    blocked = sorted((low - 0.3, high + 0.3) for low, high in taps)
    free, start = [], unit.left[1]
    for low, high in blocked + [(unit.left[3], unit.left[3])]:
        if low > start:
            free.append((start, min(low, unit.left[3])))
        start = max(start, high)
    widest = max(free, key=lambda span: span[1] - span[0], default=None)
    if widest is None or widest[1] - widest[0] < RC_BAND:
        raise RuntimeError(f"no room for the band of the Rc unit at {unit.y}")
    middle = min(max((unit.left[1] + unit.left[3]) / 2, widest[0] + RC_BAND / 2), widest[1] - RC_BAND / 2)
    return middle - RC_BAND / 2, middle + RC_BAND / 2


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
    core.vias("M3", SPINE_LAYER, (pad[0], y[0], pad[1], y[1]))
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
        else:
            lead = (y + CN2_LEAD[0], y + CN2_LEAD[1])
            drop = (x + CN_SIDE - 0.4, lead[0], x + CN_SIDE + 0.6, y - 0.6)
            core.rect("M5", *drop, net=bottom_net)
            core.vias("M4", "M5", (drop[0], lead[0], drop[2], lead[1]))
            core.rect("M4", drop[0], lead[0], spine[1], lead[1], bottom_net)
            core.vias("M4", SPINE_LAYER, (spine[0], lead[0], spine[1], lead[1]))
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


def band_crossings(side):
    """Units whose path along a row's Metal5 band to their strip crosses each segment, and each strip's units."""
    strips = STRIP_COLUMNS[side]
    columns = range(1, COLUMNS - 1)
    nearest = {column: min(strips, key=lambda strip: abs(strip - column)) for column in columns}
    crossings = [sum(1 for column in columns if min(column, nearest[column]) <= left < max(column, nearest[column]))
                 for left in range(1, COLUMNS - 2)]
    shares = [sum(1 for column in columns if nearest[column] == strip) for strip in strips]
    return crossings, shares


def band_power(side):
    """Current squared times segments of a row's Metal5 band, in units of one emitter's current and one segment."""
    crossings, shares = band_crossings(side)
    return sum(crossing ** 2 for crossing in crossings), shares


def strip_power(side, end, tm1_span, sheet):
    """Current squared times ohms along a side's strips from its rows to the height end, per the side's current squared.

    TopMetal1 and TopMetal2 carry the current together within tm1_span and TopMetal2 alone elsewhere.
    """
    units = COLUMNS - 2
    rows = [row_y(row) for row in side_rows(side)]
    _, shares = band_power(side)
    both = parallel(sheet["TopMetal1"] / STRIP_W, sheet["TopMetal2"] / STRIP_W)
    alone = sheet["TopMetal2"] / STRIP_W
    edges = sorted(set(rows + [end, *tm1_span]))
    power = 0.0
    for lower, upper in zip(edges, edges[1:]):
        # rows beyond this piece, seen from the end
        beyond = sum(1 for y in rows if y <= lower) if end >= upper else sum(1 for y in rows if y >= upper)
        per_um = both if tm1_span[0] <= lower and upper <= tm1_span[1] else alone
        for share in shares:
            power += (share * beyond / (units * len(rows))) ** 2 * per_um * (upper - lower)
    return power


def emitter_estimate(core, sheet, cut, re_span):
    """Ohms from the unit emitters of each side to Re, and to the bus that its port label is on.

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
        rows_part = stack + band + pads

        # Along the strips, with the TopVia2 cuts of each strip as one lump. The B strips reach both of e2's
        # buses on TopMetal1 itself, and the A strips reach e1's plate through a TopMetal2 landing.
        share_power = sum(share ** 2 for share in shares) / units ** 2
        along = cut["TopMetal1"] * share_power * len(strips)
        low, high = port_path(side)
        if side == "A":
            to_port = strip_power(side, sum(E1_TOP) / 2, (TM1_STRIP_BOTTOM, high), sheet)
            to_port += along / core.cuts(("strip", side), "TopMetal1")
            down = strip_power(side, sum(E1_BUS) / 2, (TM1_STRIP_BOTTOM, high), sheet)
            down += along / (core.cuts(("strip", side), "TopMetal1") + core.cuts(("reach", side), "TopMetal1"))
            down += along / core.cuts(("land", side), "TopMetal1")
        else:
            to_port = strip_power(side, sum(E2_TOP) / 2, (low, high), sheet)
            to_port += along / core.cuts(("strip", side), "TopMetal1")
            down = to_port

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
        results[side] = {"rows": rows_part, "strips": down, "bus": bus, "at_re": at_re,
                         "to_re": rows_part + down + bus + at_re, "to_port": rows_part + to_port}
    return results


def line_estimate(core, sheet):
    """End-to-end ohms of one row's base and collector lines on Metal1."""
    base = sheet["Metal1"] * (column_x(COLUMNS - 2) - LINE_END) / (BASE_LINE[1] - BASE_LINE[0])
    collector = sum(sheet["Metal1"] * (x2 - x1) / width for x1, x2, width in collector_segments(core))
    return {"base": base, "collector": collector}


def feed_ohms(core, sheet, cut, feed):
    """A row's feed at one end: its cuts, level by level, and its Metal2 run."""
    levels = [level for level in METALS[:-1] if core.cuts(feed.tag, level)]
    return sum(cut[level] / core.cuts(feed.tag, level) for level in levels) + sheet["Metal2"] * feed.run / feed.height


def feed_estimate(core, sheet, cut, end, net):
    return [feed_ohms(core, sheet, cut, feed) for feed in core.feeds[end, net]]


def seen_from_left(core, sheet, net):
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
        pieces += [(x2 - x1, width, (units - k) / units)
                   for k, (x1, x2, width) in enumerate(collector_segments(core, net), 1)]
    return sum(sheet["Metal1"] * length / height * share ** 2 for length, height, share in pieces)


def row_estimates(core, sheet, cut):
    """Feeds of each side's rows, and the ohms that the side's units see together from its left spine."""
    results = {}
    for net in ("inp", "inn", "outp", "outn"):
        left = feed_estimate(core, sheet, cut, "left", net)
        rows = [value + seen_from_left(core, sheet, net) for value in left]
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
    lines = line_estimate(core, sheet)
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


# Current density

Wire = namedtuple("Wire", "name layer width current")


class Network:
    """Resistors between named nodes with currents forced into some of them, solved for each resistor's current."""

    def __init__(self):
        self.nodes, self.resistors, self.forced = {}, [], defaultdict(float)

    def index(self, node):
        return self.nodes.setdefault(node, len(self.nodes))

    def add(self, a, b, ohms, wire=None):
        self.resistors.append((self.index(a), self.index(b), ohms, wire))

    def force(self, node, current):
        self.forced[self.index(node)] += current

    def currents(self):
        size = len(self.nodes)
        conductance, forced = numpy.zeros((size, size)), numpy.zeros(size)
        for a, b, ohms, _ in self.resistors:
            conductance[[a, b], [a, b]] += 1.0 / ohms
            conductance[[a, b], [b, a]] -= 1.0 / ohms
        for index, current in self.forced.items():
            forced[index] = current
        if abs(forced.sum()) > 1e-9:
            raise RuntimeError(f"{forced.sum():.3g} mA more goes into the network than leaves it")
        # the first node is the reference
        voltage = numpy.zeros(size)
        voltage[1:] = numpy.linalg.solve(conductance[1:, 1:], forced[1:])
        return [(wire, (voltage[a] - voltage[b]) / ohms) for a, b, ohms, wire in self.resistors]


def rc_current(steering):
    """Rc's current on one side."""
    return TAIL + RF_CURRENT + RF_BRANCH_CURRENT - steering


def spine_chain(network, side, heights, net, width, sheet, layer, wide=None):
    """A spine between the heights where it is tapped; COLLECTOR_SPINE wide within the span wide."""
    heights = sorted(set(heights))
    for low, high in zip(heights, heights[1:]):
        here = COLLECTOR_SPINE if wide and wide[0] <= low and high <= wide[1] else width
        network.add((side, low), (side, high), sheet[layer] * (high - low) / here,
                    Wire(f"{net} {side} spine", layer, here, None))


def collector_currents(core, net, steering, sheet, cut):
    """Current in each piece of one output's wiring between its port, Rc and its collectors.

    The units are current sinks, the steering current comes in at the port on the left spine, Rc's at its
    Metal3 bands on the right spine, and Rf and the Rf branch take theirs at their tracks.
    """
    network = Network()
    segments = list(collector_segments(core, net))
    last = len(segments) + 1
    # the side's tail shared by the units drawn on its rows
    unit = TAIL / (len(core.feeds["right", net]) * len(segments))
    left, right = [], []
    for feed in core.feeds["left", net]:
        node = ("left", sum(feed.span) / 2)
        wire = Wire(f"{net} left feeds", "Metal2", feed.height, None) if feed.run else None
        network.add(node, (feed.row, 0), feed_ohms(core, sheet, cut, feed), wire)
        length = column_x(1) - (LINE_END + FEED_LENGTH)
        network.add((feed.row, 0), (feed.row, 1), sheet["Metal1"] * length / LEFT_TAP,
                    Wire(f"{net} left taps", "Metal1", LEFT_TAP, None))
        left.append(node[1])
    for feed in core.feeds["right", net]:
        for column, (_, x2, width) in enumerate(segments, 1):
            network.add((feed.row, column), (feed.row, column + 1), sheet["Metal1"] * (x2 - column_x(column)) / width,
                        Wire(f"{net} collector lines, column {column}", "Metal1", width, None))
            network.force((feed.row, column), -unit)
        node = ("right", sum(feed.span) / 2)
        network.add((feed.row, last), node, feed_ohms(core, sheet, cut, feed),
                    Wire(f"{net} right feeds", "Metal2", feed.height, None))
        right.append(node[1])

    port, rs_track, rf_track = core.ports[net], sum(RS_TRACKS[net]) / 2, sum(RF_TRACKS[net]) / 2
    network.force(("left", port), steering)
    network.force(("left", rs_track), -RF_BRANCH_CURRENT)
    network.force(("left", rf_track), -RF_CURRENT)
    bands = [sum(band) / 2 for band, _, _ in core.loads[net]]
    for band in bands:
        network.force(("right", band), rc_current(steering) / len(bands))
    wide = wide_span(core, net)
    spine_chain(network, "left", left + [port, rs_track, rf_track, *wide], net, SPINES[net][1] - SPINES[net][0],
                sheet, SHORT[SPINE_LAYER], wide)
    spine_chain(network, "right", right + bands, net, RIGHT_SPINES[net][1] - RIGHT_SPINES[net][0], sheet,
                SHORT[RIGHT_SPINE_LAYER[net]])
    return network.currents()


def line_currents(core, sheet, cut):
    """The worst current through each stretch of the collector lines, over both outputs, rows and corners."""
    worst = [0.0] * (COLUMNS - 2)
    for net in ("outp", "outn"):
        for steering in STEERING:
            for wire, current in collector_currents(core, net, steering, sheet, cut):
                if wire and wire.name.startswith(f"{net} collector lines"):
                    column = int(wire.name.rsplit(" ", 1)[1])
                    worst[column - 1] = max(worst[column - 1], abs(current))
    return worst


def shared(layers, width, current, sheet, name):
    """Wires of one width on several layers joined along their length, sharing the current by conductance."""
    total = sum(1.0 / sheet[layer] for layer in layers)
    return [Wire(name, layer, width, current / sheet[layer] / total) for layer in layers]


def load_wires(core, steering, sheet):
    """Rc's units, their feeds to the right spines and the vrc column."""
    wires = []
    strings = {net: len(core.loads[net]) for net in ("outp", "outn")}
    for net, loads in core.loads.items():
        string = rc_current(steering) / strings[net]
        for band, near, far in loads:
            wires.append(Wire(f"{net} Rc feeds", "Metal3", band[1] - band[0], string))
            # Past its band the current runs along the unit's head, on the head's own Metal1 and the cover above.
            head = near.left[3] - near.left[1]
            along = string * max(band[0] - near.left[1], near.left[3] - band[1], 0.0) / head
            metal1 = near.left[2] - near.left[0]
            conductance = metal1 / sheet["Metal1"] + HEAD_COVER / sheet["Metal2"] + HEAD_COVER / sheet["Metal3"]
            for layer, width in (("Metal1", metal1), ("Metal2", HEAD_COVER), ("Metal3", HEAD_COVER)):
                wires.append(Wire(f"{net} Rc heads", layer, width, along * width / sheet[layer] / conductance))
            wires.append(Wire(f"{net} Rc links", "Metal1", near.right[3] - near.right[1], string))
            wires += shared(["Metal1", "Metal2"], far.right[3] - far.right[1], string, sheet, "vrc straps")

    # the vrc column, fed at its port, with both sides' strings at each corner
    straps = sorted((strap[1] + strap[3]) / 2 for strap in core.vrc["straps"])
    string = rc_current(steering) / strings["outp"]
    port = core.vrc["port"]
    worst = max(sum(1 for y in straps if y > port), sum(1 for y in straps if y < port)) * string
    vrc = core.vrc["span"]
    wires += shared(["Metal3", "Metal4"], vrc[1] - vrc[0], worst, sheet, "vrc column")
    return wires


def emitter_wires(core, sheet):
    """The rows' bands, the strips, the port buses and the Re path."""
    wires = []
    units = COLUMNS - 2
    for side in "AB":
        emitter = SIDE_NETS[side][2]
        rows = len(side_rows(side))
        crossings, shares = band_crossings(side)

        # along a row to its strips: the band on Metal5 and the shield on Metal1
        band = max(crossings) * UNIT_CURRENT
        conductance = 2 * EMITTER_BAND / sheet["Metal5"] + 2 * EMITTER_SHIELD / sheet["Metal1"]
        wires.append(Wire(f"{emitter} row bands", "Metal5", 2 * EMITTER_BAND,
                          band * 2 * EMITTER_BAND / sheet["Metal5"] / conductance))
        wires.append(Wire(f"{emitter} row shields", "Metal1", 2 * EMITTER_SHIELD,
                          band * 2 * EMITTER_SHIELD / sheet["Metal1"] / conductance))

        # strips to the port, and on to Re and the switches
        strip = max(shares) * rows * UNIT_CURRENT
        wires += shared(["TopMetal1", "TopMetal2"], STRIP_W, strip, sheet, f"{emitter} strips to the port")
        wires.append(Wire(f"{emitter} strips to Re and the switch", "TopMetal2", STRIP_W,
                          RE_CURRENT * max(shares) / units))
        port_bus = E1_TOP if side == "A" else E2_TOP
        wires.append(Wire(f"{emitter} port bus", "TopMetal1", port_bus[1] - port_bus[0], TAIL))

    # Re's ends and the buses at them
    re_span = core.re_span
    wires.append(Wire("e1 plate", "TopMetal1", E1_BUS[1] - E1_BUS[0], RE_CURRENT))
    wires.append(Wire("e2 switch plate", "TopMetal1", E2_BOTTOM[1] - E2_BOTTOM[0], RE_CURRENT))
    wires.append(Wire("Re heads", "Metal1", re_span[1] - re_span[0], RE_CURRENT))

    # One Re switch branch carries at most half of Re's bound, and each of its two halves half of that.
    half = RE_CURRENT / 4
    strips = SWITCH_FINGERS // 4
    wires.append(Wire("Re switch fingers", "Metal2", 0.5, half / strips))
    # The swa and swb bars take a half's current to its resistor units in the middle.
    for name, (low, high) in SW_NODES.items():
        wires.append(Wire(f"Re switch {name} bars", "Metal2", high - low, half / 2))
    return wires


def density_table(core):
    """Every wire that carries tail, Rc or steering current, with the worst current through it over the corners."""
    sheet, cut, _ = layer_stack()
    worst = {}
    for steering in STEERING:
        wires = []
        for net in ("outp", "outn"):
            wires += [wire._replace(current=abs(current))
                      for wire, current in collector_currents(core, net, steering, sheet, cut) if wire]
        wires += load_wires(core, steering, sheet)
        wires += emitter_wires(core, sheet)
        for wire in wires:
            key = (wire.name, wire.layer, round(wire.width, 6))
            if key not in worst or wire.current > worst[key].current:
                worst[key] = wire
    return list(worst.values())


def print_density(core):
    wires = density_table(core)
    print(f"current density at the DC limits of {TECH_LEF.relative_to(TECH_LEF.parents[3])}, "
          f"steering {STEERING[0]:g} mA to {STEERING[1]:g} mA a side:")
    print("  wire | layer | width | worst current | limit | use")
    uses = []
    for wire in wires:
        use = wire.current / (DENSITY[wire.layer] * wire.width)
        uses.append((use, wire.name))
        print(f"  {wire.name} | {wire.layer} | {wire.width:.3f} um | {wire.current:.3f} mA | "
              f"{DENSITY[wire.layer]:g} mA/um | {100 * use:.0f} %")
    over = [name for use, name in uses if use > 1.0]
    worst, name = max(uses)
    verdict = f"{len(over)} over their limit" if over else "none over its limit"
    print(f"current density: {len(wires)} wires, {verdict}, worst {100 * worst:.0f} % ({name})")


# Drawing the whole core, and sizing its collector lines

def draw(line_widths):
    core = Core(line_widths)
    draw_pair(core)
    draw_strips(core)
    core.re_span, re_ties = draw_emitter_resistor(core)
    switch_gate = draw_switches(core, core.re_span)
    draw_loads(core)
    draw_feedback(core)
    draw_left_taps(core)
    draw_spines(core)
    buffer_right = draw_buffer(core, switch_gate)
    draw_ground(core, buffer_right, re_ties)
    return core


def build():
    """The core with each stretch of its collector lines as wide as the solved currents need.

    The widths move the split of the currents among the rows a little, so they are solved again until they settle.
    """
    sheet, cut, _ = layer_stack()
    widths = even_line_widths()
    history = [widths]
    for _ in range(8):
        core = draw(widths)
        needed = [line_width(current, "Metal1", MIN_LINE) for current in line_currents(core, sheet, cut)]
        if needed == widths:
            return core
        if needed in history:
            break
        history.append(needed)
        widths = needed
    return draw([max(pair) for pair in zip(*history[-2:])])


def main(argv):
    output = Path(argv[0]).resolve() if argv else OUTPUT
    core = build()
    core.write(output, "layout/gs_core.py")
    box = core.top.dbbox()
    shown = output.relative_to(ROOT) if output.is_relative_to(ROOT) else output
    print(f"wrote {shown}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    print_estimates(core, core.re_span)
    print_density(core)


if __name__ == "__main__":
    main(sys.argv[1:])
