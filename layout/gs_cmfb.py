#!/usr/bin/env python3
"""Layout of gs_cmfb from the kit's PCells."""

from collections import defaultdict

from common import DENSITY, ROOT, Drawing, Mos, Resistor, line_width, snap, um

OUTPUT = ROOT / "build/gds/gs_cmfb.gds"

# Device sizes of cells/gs_cmfb.spice: w and l in um, fingers, instances
SIZES = {
    "XMSTEER": (15.0, 0.4, 2, 11),      # a side
    "XMHEAD": (1600.0, 0.4, 40, 1),
    "XMTRACK": (780.0, 0.4, 39, 1),
    "XMREPLICA": (60.0, 0.4, 3, 1),
    "XMTRACKEN": (40.0, 0.45, 8, 1),
    "XMTRACKOFF": (8.0, 0.4, 2, 1),
    "XMPULL": (8.0, 0.4, 2, 1),
    "XMINV1N": (4.0, 0.45, 1, 1),
    "XMINV1P": (8.0, 0.4, 2, 1),
    "XMINV2N": (2.0, 0.45, 1, 1),
    "XMINV2B": (2.0, 1.0, 1, 1),
    "XMINV2P": (16.0, 0.4, 4, 1),
    "XMSENSEN": (1.0, 2.0, 1, 1),
    "XMSENSEP": (8.0, 0.4, 2, 1),
    "XMTSENSEN": (1.0, 2.0, 1, 1),
    "XMTSENSEP": (8.0, 0.4, 2, 1),
    "XMNORN": (2.0, 0.45, 1, 3),
    "XMNORP": (6.0, 0.4, 1, 3),
    "XMBIAS": (8.0, 1.0, 1, 5),
    "XMCOPY": (8.0, 1.0, 1, 2),
    "XMDIODE": (2.0, 1.0, 1, 2),
    "XMBIASOFF": (1.0, 0.45, 1, 1),
    "XMOFFSET": (2.0, 1.0, 1, 2),
    "XMTAIL": (2.0, 1.0, 1, 10),
    "XMAMP": (10.0, 1.0, 2, 1),         # XMAMPOUT and XMAMPIN each
    "XMLOAD": (10.0, 1.0, 1, 1),        # XMLOADD and XMLOADO each
    "XRDEG": (20.0, 2.809),             # XRDEGP and XRDEGN each
    "XRSENSEI": (1.0, 38.42),           # XRSENSEIP and XRSENSEIN
    "XRSENSEO": (1.0, 19.08),           # XRSENSEOP and XRSENSEON
    "XCCOMP": (18.0, 18.0),
}

# Currents that the wiring is sized for, at the tech LEF's density
STEER_MA = 8.0          # a side; 7.34 mA with the gates at ground at ff_cold (block bench, schematic)
OUTPUT_MA = 6.0         # a side on the drains and the output buses; the circuit needs up to 4.86 mA a side
                        # (ss_hot at 2.375 V, modes bench, schematic)
HEADER_MA = 16.0        # both tails' 8.0 mA with the steering off, through XMHEAD
TRACKER_MA = 26.0       # the most that XMTRACK sources, thirteen replicas at 2 mA
TRACK_MA = 2.4          # the replica's current: twenty tail units of 0.1 mA, and a fifth more
BIAS_MA = 0.2           # ibias, its copy and the amplifier's tail from vcc

SIDES = {"A": ("sourcep", "outp"), "B": ("sourcen", "outn")}


def rated(current, layer, width):
    if width < line_width(current, layer) - 1e-9:
        raise RuntimeError(f"{width} um of {layer} carries less than {current:.3g} mA")
    return width


class Cmfb(Drawing):
    def __init__(self):
        super().__init__("gs_cmfb")
        self.spine_points = defaultdict(list)      # net: heights that its spine must reach
        self.vcc_top = None
        self.track_ends = {}


# Steering sources
# A cross-coupled quad of four blocks: side A bottom left (6 units) and top right (5), side B
# top left (6) and bottom right (5). Both sides share their centroid along x and miss it by an
# eleventh of the row pitch along y. Each block sits in one well, tied to the side's source by
# a tap along its outer edge, with a dummy at each end, and the two rows face each other across
# their gate lines.
# Every drain keeps its contacts only at the middle of its finger, under a via stack that goes
# straight up to a TopMetal1 bus over its block, so the outputs carry almost no wire near the
# sources, the gate or the substrate. The outp buses meet on a TopMetal1 column in the gap
# between the blocks and the outn buses on another one to its right, which the top left bus
# reaches over the outp column on TopMetal2. Both columns run on down to the bottom edge, which
# faces the core's output pins.

UNIT_W, UNIT_L, UNIT_FINGERS, UNIT_COUNT = SIZES["XMSTEER"]
UNIT_FINGER = UNIT_W / UNIT_FINGERS
UNIT_ACTIV = UNIT_FINGERS * (UNIT_L + 0.38) + 0.3
UNIT_GAP = 0.34
UNIT_PITCH = UNIT_ACTIV + UNIT_GAP
UNIT_MA = STEER_MA / UNIT_COUNT
DRAIN_MA = OUTPUT_MA / UNIT_COUNT
BLOCKS = {(0, 0): ("A", 6), (0, 1): ("B", 6), (1, 0): ("B", 5), (1, 1): ("A", 5)}     # (column, row): side, units
BLOCK_MA = max(units for _, units in BLOCKS.values()) * UNIT_MA

# Neighbouring units' source strips and the field between them make one bar, which carries a
# unit's current to the tap.
SOURCE_BAR = rated(UNIT_MA, "M1", UNIT_GAP + 0.46)
# Only the drain contacts at the middle of the finger are kept, which keeps the drain's Metal1
# short, and with it its coupling to the sources and the gate. The tech LEF gives no density
# for Cont, so four are kept, twice the cuts that Via1 needs.
DRAIN_WINDOW = (UNIT_FINGER / 2 - 0.67, UNIT_FINGER / 2 + 0.67)
STACK_HALF = 0.345              # two cuts of Via1 to Via4
DRAIN_METAL = rated(DRAIN_MA / 2, "M1", 0.29)   # half the unit's current on either side of the stack

TAP_GAP, TAP_W = 1.2, 1.0
RAIL_W = line_width(BLOCK_MA, "M3")
WELL_GAP = 0.62 + 1.8 + 0.62    # active to active across the wells of the two sides (NW.c1, NW.b1)
ROW_Y = [RAIL_W + TAP_GAP]
ROW_Y.append(ROW_Y[0] + UNIT_FINGER + WELL_GAP)
BUS_W = line_width(STEER_MA, "M3")
BUS_GAP = 0.5
RISER_W = line_width(BLOCK_MA, "M5")

# output wiring
STRAP = rated(OUTPUT_MA, "TM1", 1.64)
BRIDGE = rated(OUTPUT_MA, "TM2", 2.0)
COLUMN_SPACE = 8.0              # between the outp and outn columns, against their coupling
BRIDGE_SPACE = 2.0              # TopMetal2 beside the outp column


def pair(low, width=BUS_W, gap=BUS_GAP):
    return (low, low + width), (low + width + gap, low + 2 * width + gap)


def tap_y(row):
    return ROW_Y[0] - TAP_GAP - TAP_W if row == 0 else ROW_Y[1] + UNIT_FINGER + TAP_GAP


def rail(row):
    tap = tap_y(row)
    return (tap + TAP_W - RAIL_W, tap + TAP_W) if row == 0 else (tap, tap + RAIL_W)


def gate_line(row):
    y = ROW_Y[row]
    return (y + UNIT_FINGER + 0.26, y + UNIT_FINGER + 0.66) if row == 0 else (y - 0.66, y - 0.26)


def bus_y(row):
    return ROW_Y[row] + UNIT_FINGER / 2


def slots(column):
    return max(units for (col, _), (_, units) in BLOCKS.items() if col == column) + 2


def block_width(column):
    return slots(column) * UNIT_PITCH - UNIT_GAP


# x from left to right: the sourcep riser just right of the spines, the sense stacks, the left
# blocks, the gap and the right blocks
SOURCEP_RISER = (-1.55, -1.55 + RISER_W)
SENSE_X = SOURCEP_RISER[1] + 2.0 + STRAP / 2
COLUMN_X = [SENSE_X + STRAP / 2 + 1.5]
BRIDGE_X = COLUMN_X[0] + block_width(0) + 0.5 + BRIDGE / 2
OUTP_X = BRIDGE_X + BRIDGE / 2 + BRIDGE_SPACE + STRAP / 2
OUTN_X = OUTP_X + STRAP + COLUMN_SPACE
BRIDGE_Y = (bus_y(0) + bus_y(1)) / 2
COLUMN_X.append(OUTN_X + STRAP / 2 + 0.5)
TOP_BUSES = dict(zip(("sourcep", "sourcen"), pair(rail(1)[1] + 0.6)))
TOP_STRAP = (COLUMN_X[0] - 0.6 - RISER_W, COLUMN_X[0] - 0.6)   # top left rail up to its bus
SOURCEN_RISER = (COLUMN_X[1] + block_width(1) + 0.6, COLUMN_X[1] + block_width(1) + 0.6 + RISER_W)
GATE_MIDDLE = (gate_line(0)[1] + gate_line(1)[0]) / 2
GATE_BAND = (GATE_MIDDLE - 0.25, GATE_MIDDLE + 0.25)            # Metal2 between the rows' gate lines
GATE_CROSSING = (rail(1)[0] - 0.9, rail(1)[0] - 0.4)            # over the gap, clear of the output buses


def unit_x(column, slot):
    return COLUMN_X[column] + slot * UNIT_PITCH


def drain_x(column, slot):
    return unit_x(column, slot) + UNIT_ACTIV / 2


def draw_steering(cell):
    for (column, row), (side, _) in BLOCKS.items():
        draw_block(cell, column, row, side)
    draw_outputs(cell)
    draw_sources(cell)
    return draw_gate(cell)


def draw_block(cell, column, row, side):
    """One block; row 0 has its gate line above and its tap below, row 1 the other way round."""
    source, drain = SIDES[side]
    y = ROW_Y[row]
    top = y + UNIT_FINGER
    tap = tap_y(row)
    reach = tap + TAP_W / 2
    left, right = COLUMN_X[column], COLUMN_X[column] + block_width(column)
    count = slots(column)
    gates = []
    for slot in range(count):
        x = unit_x(column, slot)
        if slot in (0, count - 1):
            # dummy: every terminal on the source, so LVS drops the unit
            extend = (0.34, 0.0) if slot == 0 else (0.0, 0.34)
            mos = Mos(cell, "p", x, y, UNIT_W, UNIT_L, UNIT_FINGERS, "top" if row == 0 else "bottom", None,
                      extend, widen=False)
            outer = mos.strips[0] if slot == 0 else mos.strips[-1]
            gate = mos.gate
            cell.rect("M1", outer - 0.15, min(gate[1], reach), outer + 0.15, max(gate[3], reach), source)
            middle = mos.strips[1]
            cell.rect("M1", middle - 0.08, min(y, reach), middle + 0.08, max(top, reach), source)
        else:
            mos = Mos(cell, "p", x, y, UNIT_W, UNIT_L, UNIT_FINGERS, "top" if row == 0 else "bottom", "gate",
                      widen=False, drain_window=DRAIN_WINDOW)
            gates.append(mos.gate)
            centre, middle = mos.strips[1], bus_y(row)
            cell.rect("M1", centre - DRAIN_METAL / 2, y + DRAIN_WINDOW[0], centre + DRAIN_METAL / 2,
                      y + DRAIN_WINDOW[1], drain)
            cell.vias("M1", "M4", (centre - 0.145, middle - STACK_HALF, centre + 0.145, middle + STACK_HALF),
                      current=DRAIN_MA)
            cell.vias("M4", "TM1", (centre - 0.31, middle - STACK_HALF, centre + 0.31, middle + STACK_HALF),
                      (centre - STRAP / 2, middle - STRAP / 2, centre + STRAP / 2, middle + STRAP / 2),
                      current=DRAIN_MA)

        # source bar shared with the unit to the left, down (row 0) or up (row 1) to the tap
        if slot:
            bar = (unit_x(column, slot - 1) + UNIT_ACTIV - 0.23, x + 0.23)
            cell.rect("M1", bar[0], min(y, reach), bar[1], max(top, reach), source)
            cell.vias("M1", "M3", (bar[0], tap + 0.03, bar[1], tap + 0.97), current=UNIT_MA)
    cell.rect("M1", gates[0][0], gates[0][1], gates[-1][2], gates[-1][3], "gate")

    # well, tie and rail
    cell.place(cell.variant("ntap1", w=um(right - left), l=um(TAP_W)), left, tap)
    cell.rect("M1", left, tap + 0.03, right, tap + 0.97, source)
    if row == 0:
        cell.rect("NWell", left - 0.62, tap - 0.24, right + 0.62, top + 0.62)
        # one thick oxide over both rows' gate bars, which sit closer than TGO.e
        cell.rect("ThickGateOx", left - 0.62, top, right + 0.62, ROW_Y[1])
    else:
        cell.rect("NWell", left - 0.62, y - 0.62, right + 0.62, tap + TAP_W + 0.24)
    low, high = rail(row)
    cell.rect("M3", left, low, right, high, source)


def draw_outputs(cell):
    half = STRAP / 2
    last = {column: drain_x(column, slots(column) - 2) for column in (0, 1)}
    pad = 0.95                  # TopMetal1 around a TopVia2 cut

    # block buses, the left ones out to the sense stacks
    cell.rect("TM1", SENSE_X - half, bus_y(0) - half, OUTP_X + half, bus_y(0) + half, "outp")
    cell.rect("TM1", OUTP_X - half, bus_y(1) - half, last[1] + half, bus_y(1) + half, "outp")
    cell.rect("TM1", SENSE_X - half, bus_y(1) - half, BRIDGE_X, bus_y(1) + half, "outn")
    cell.rect("TM1", OUTN_X - half, bus_y(0) - half, last[1] + half, bus_y(0) + half, "outn")

    # columns down to the bottom edge
    cell.rect("TM1", OUTP_X - half, 0.0, OUTP_X + half, bus_y(1) + half, "outp")
    cell.rect("TM1", OUTN_X - half, 0.0, OUTN_X + half, BRIDGE_Y, "outn")
    for net, x in (("outp", OUTP_X), ("outn", OUTN_X)):
        cell.label("TM1", net, x, 1.0)

    # the top left bus over the outp column to the outn column on TopMetal2
    ends = [(BRIDGE_X, bus_y(1)), (OUTN_X, BRIDGE_Y)]
    for x, y in ends:
        cell.vias("TM1", "TM2", (x - pad, y - pad, x + pad, y + pad), (x - BRIDGE / 2, y - BRIDGE / 2,
                                                                       x + BRIDGE / 2, y + BRIDGE / 2),
                  current=OUTPUT_MA)
    half = BRIDGE / 2
    cell.rect("TM2", BRIDGE_X - half, BRIDGE_Y - half, BRIDGE_X + half, bus_y(1) + half, "outn")
    cell.rect("TM2", BRIDGE_X - half, BRIDGE_Y - half, OUTN_X + half, BRIDGE_Y + half, "outn")


def join_sense(cell, net, track):
    """The end of a sense resistor's track (low, high) at SENSE_X, up into its output bus."""
    half = STRAP / 2
    if net == "outp":
        y = bus_y(0)
        cell.vias("M3", "TM1", (SENSE_X - 0.31, y - STACK_HALF, SENSE_X + 0.31, y + STACK_HALF),
                  (SENSE_X - half, y - half, SENSE_X + half, y + half))
        return
    y = bus_y(1)
    cell.rect("M2", SENSE_X - 0.25, track[0], SENSE_X + 0.25, y, net)
    cell.vias("M2", "M3", (SENSE_X - 0.25, track[0], SENSE_X + 0.25, track[1]))
    cell.vias("M2", "TM1", (SENSE_X - 0.31, y - STACK_HALF, SENSE_X + 0.31, y + STACK_HALF),
              (SENSE_X - half, y - half, SENSE_X + half, y + half))


def draw_sources(cell):
    # the lower rails out to their risers, the top left one to its strap
    rails = {(column, row): rail(row) for column, row in BLOCKS}
    left_end, right_end = COLUMN_X[0] + block_width(0), COLUMN_X[1] + block_width(1)
    cell.rect("M3", SOURCEP_RISER[0], rails[0, 0][0], left_end, rails[0, 0][1], "sourcep")
    cell.rect("M3", COLUMN_X[1], rails[1, 0][0], SOURCEN_RISER[1], rails[1, 0][1], "sourcen")
    cell.rect("M3", TOP_STRAP[0], rails[0, 1][0], left_end, rails[0, 1][1], "sourcen")

    # the top right rail straight into the sourcep bus above it
    cell.rect("M3", COLUMN_X[1], rails[1, 1][1], right_end, TOP_BUSES["sourcep"][0], "sourcep")
    for net, (low, high) in TOP_BUSES.items():
        cell.rect("M3", SOURCEP_RISER[0], low, SOURCEN_RISER[1], high, net)

    # risers and strap on Metal5, clear of the degeneration's Metal4
    links = [("sourcep", SOURCEP_RISER, rails[0, 0]), ("sourcen", SOURCEN_RISER, rails[1, 0]),
             ("sourcen", TOP_STRAP, rails[0, 1])]
    for net, (x1, x2), (low, high) in links:
        bus = TOP_BUSES[net]
        cell.rect("M5", x1, low, x2, bus[1], net)
        for box in ((x1, low, x2, high), (x1, bus[0], x2, bus[1])):
            cell.vias("M3", "M5", box, current=BLOCK_MA)


def draw_gate(cell):
    """Both rows' gate lines joined in each column, and the columns joined over the gap; returns the riser's foot."""
    joins = [drain_x(0, slots(0) - 2), drain_x(1, 1)]
    jogs = [drain_x(0, slots(0) - 1), drain_x(1, 0)]
    for x in joins:
        cell.rect("M1", x - 0.2, gate_line(0)[0], x + 0.2, gate_line(1)[1], "gate")
        cell.vias("M1", "M2", (x - 0.2, GATE_BAND[0], x + 0.2, GATE_BAND[1]))
    gate_x = riser_x()
    cell.rect("M2", joins[0] - 0.25, GATE_BAND[0], jogs[0] + 0.25, GATE_BAND[1], "gate")
    cell.rect("M2", jogs[1] - 0.25, GATE_BAND[0], gate_x + 0.25, GATE_BAND[1], "gate")
    for x in jogs:
        cell.rect("M2", x - 0.25, GATE_BAND[0], x + 0.25, GATE_CROSSING[1], "gate")
    cell.rect("M2", jogs[0] - 0.25, GATE_CROSSING[0], jogs[1] + 0.25, GATE_CROSSING[1], "gate")
    return gate_x, GATE_BAND[0]


# Degeneration
# Four units a side in D A B B A A B B A D, each side's ends on its source bus above the
# steering array and on the headers' first vcc bus above.

DEG_W, DEG_L = SIZES["XRDEG"]
DEG_UNITS = 4
DEG_UNIT_W = DEG_W / DEG_UNITS
DEG_LENGTH = snap(DEG_L)        # 2.809 um is off the 5 nm grid; 2.81 um is within LVS's 1 %
DEG_PITCH = DEG_UNIT_W + 1.0
DEG_PATTERN = "DABBAABBAD"
HEAD_REACH = 0.45               # each head's Metal1 widened outwards for a second row of Via1
DEG_Y = max(high for _, high in TOP_BUSES.values()) + 0.6 + 0.43 + HEAD_REACH
DEG_MA = STEER_MA / DEG_UNITS


def draw_degeneration(cell, vcc_bus):
    # centred between the top left strap and the sourcen riser, whose Metal4 the drops must miss
    first = (TOP_STRAP[1] + SOURCEN_RISER[0]) / 2 - (len(DEG_PATTERN) * DEG_PITCH - 1.0) / 2
    buses = TOP_BUSES
    for slot, side in enumerate(DEG_PATTERN):
        x = first + slot * DEG_PITCH
        unit = Resistor(cell, x, DEG_Y, DEG_UNIT_W, DEG_LENGTH)
        top = (unit.top[0], unit.top[1], unit.top[2], unit.top[3] + HEAD_REACH)
        cell.rect("M1", *top, net="vcc")
        cell.vias("M1", "M2", top, current=DEG_MA)
        region = half(vcc_bus, False)
        cell.rect("M2", top[0], top[1], top[2], region[1], "vcc")
        cell.vias("M2", "M3", (top[0], region[0], top[2], region[1]), current=DEG_MA)
        if side == "D":
            # both heads on vcc, so LVS drops the unit
            cell.rect("M1", unit.x, unit.bottom[1], unit.x + unit.w, unit.top[3], "vcc")
            continue
        net = SIDES[side][0]
        bottom = (unit.bottom[0], unit.bottom[1] - HEAD_REACH, unit.bottom[2], unit.bottom[3])
        cell.rect("M1", *bottom, net=net)
        cell.vias("M1", "M4", bottom, current=DEG_MA)
        bus = buses[net]
        cell.rect("M4", bottom[0], bus[0], bottom[2], bottom[3], net)
        rated(DEG_MA, "M4", bottom[2] - bottom[0])
        cell.vias("M3", "M4", (bottom[0], bus[0], bottom[2], bus[1]), current=DEG_MA)


# Headers
# XMHEAD and XMTRACK stand side by side in one well, between a vcc bus below and another above,
# with a vrc bus across the middle of both. XMHEAD's 40 um fingers have their gate bar at the
# bottom. XMTRACK is two rows of 20 um fingers on either side of one gate bar, which lies under
# the vrc bus, and XMREPLICA is the first three fingers of its lower row. The replica's drains
# go up past the bar to a trackg strap on the left, so the upper row starts four fingers further
# right. Every source and drain strip runs on Metal2 and Metal3 into its buses, and the buses
# carry TopMetal1 on to the vcc trunk on the left or the vrc pin on the right.
# A finger is too long for ties along the buses alone to meet LU.a, so tie columns stand
# between the two devices, right of XMHEAD and above the replica.

HEAD_W, HEAD_L, HEAD_FINGERS, _ = SIZES["XMHEAD"]
TRACKER_W, TRACKER_L, TRACKER_FINGERS, _ = SIZES["XMTRACK"]
REPLICA_W, REPLICA_L, REPLICA_FINGERS, _ = SIZES["XMREPLICA"]
HEAD_FINGER = HEAD_W / HEAD_FINGERS
TRACK_FINGER = TRACKER_W / TRACKER_FINGERS
if (REPLICA_W / REPLICA_FINGERS, REPLICA_L) != (TRACK_FINGER, TRACKER_L):
    raise RuntimeError("XMREPLICA's fingers must be XMTRACK's")
# The replica's drains come first in the row, so an odd count ends it on a source strip that
# XMTRACK's first finger shares.
if REPLICA_FINGERS % 2 == 0 or (TRACKER_FINGERS + REPLICA_FINGERS) % 2:
    raise RuntimeError("XMREPLICA needs an odd number of fingers, and XMTRACK's two rows the same count")
ROW_FINGERS = (TRACKER_FINGERS + REPLICA_FINGERS) // 2
UPPER_SHIFT = REPLICA_FINGERS + 1       # even, so that the rows' sources and drains line up
UPPER_X = UPPER_SHIFT * Mos.pitch_of(TRACKER_L)
STACK_RIGHT = UPPER_X + Mos.span(TRACKER_L, ROW_FINGERS)
TIE_W = 1.0
TIE_SPACE = 1.2                         # P+ diffusion to a tie, 0.58 um clear of the thick oxide
HEAD_X = STACK_RIGHT + 2 * TIE_SPACE + TIE_W
STRIP_W = 0.5

# Each bus is rated for the sum of the devices it serves.
LOWER_MA = TRACKER_MA * (ROW_FINGERS - REPLICA_FINGERS) / TRACKER_FINGERS
BUS_MA = {"first": HEADER_MA + LOWER_MA + TRACK_MA + 2 * STEER_MA, "vrc": HEADER_MA + TRACKER_MA,
          "top": HEADER_MA + TRACKER_MA - LOWER_MA}
FIRST_BUS = line_width(BUS_MA["first"], "TM1", 2.0)
VRC_BUS = line_width(BUS_MA["vrc"], "TM1", 2.0)
TOP_BUS = line_width(BUS_MA["top"], "TM1", 2.0)
HALF_GAP = 0.15                 # from the middle of a bus to the strips of either side
TRUNK_W = line_width(BUS_MA["vrc"], "TM1", 3.0)
TRUNK_GAP = 2.0                 # TopMetal1 of a vcc bus to the vrc pin, over TM1.b
VCC_MA = BUS_MA["vrc"] + TRACK_MA + 2 * STEER_MA + BIAS_MA
RISER_SPACE = 0.85              # a logic row's last strip to the steering gate's riser

# Spines: Metal2 columns left of the rows, one a net. Each joins its net's tracks in the logic
# rows' channels, and the headers' gate lines, the sense resistors and the MIM reach theirs
# from below. trackg is as wide as its tracks, for the replica's current. The vcc trunk runs
# over them on TopMetal1.
SPINE_ORDER = ["trackg", "hdoff", "ctl", "cmin", "cmout", "gnd", "nbias", "pdlate", "hdslow", "enable", "pd",
               "hdon", "trkon", "mirror"]
TRACK_WIDTHS = {"trackg": line_width(TRACK_MA, "M3", 1.0), "track": line_width(TRACK_MA, "M3", 1.0),
                "vcc": line_width(BIAS_MA, "M3", 1.0), "gnd": line_width(BIAS_MA, "M3", 0.8)}
SIGNAL_W = 0.5


def spine_width(net):
    return TRACK_WIDTHS["trackg"] if net == "trackg" else SIGNAL_W


def spine_centres(edge=-2.1, gap=0.3):
    centres = {}
    for net in SPINE_ORDER:
        centres[net] = edge - spine_width(net) / 2
        edge -= spine_width(net) + gap
    return centres


SPINES = spine_centres()
VCC_TRUNK = (-6.0 - line_width(VCC_MA, "TM1", 3.0), -6.0)


def header_x():
    return 0.0, HEAD_X + Mos.span(HEAD_L, HEAD_FINGERS)


def riser_x():
    """The steering gate's riser, right of the vrc pin and of every logic row's last strip."""
    ends = [header_x()[0] + sum(Mos.span(l, fingers) + DEVICE_GAP for _, l, fingers, *_ in devices) - DEVICE_GAP
            for _, devices in ROWS]
    last_strip = max(ends) - 0.15
    return max(header_x()[1] + TRUNK_GAP + TRUNK_W, last_strip + RISER_SPACE)


def bus_stack(cell, net, low, high, x1, x2, current):
    rated(current, "TM1", high - low)
    cell.stack(["M3", "M4", "M5"], x1, low, x2, high, net)
    cell.vias("M3", "TM1", (x1, low, x2, high), current=current)


def half(bus, upper):
    """The half of a bus that the row above (upper) or below reaches, its strips and their Via2."""
    middle = (bus[0] + bus[1]) / 2
    return (middle + HALF_GAP, bus[1]) if upper else (bus[0], middle - HALF_GAP)


def strip_ma(fingers, index):
    """Current of a strip, from the currents of the fingers of its row."""
    return sum(fingers[f] for f in (index - 1, index) if 0 <= f < len(fingers))


def draw_strip(cell, mos, index, net, metal2, metal3, via2, current):
    """A source or drain strip: Metal2 over metal2 (low, high), Metal3 over each span of metal3, Via2 over via2."""
    if current > STRIP_W * (DENSITY["Metal2"] + DENSITY["Metal3"]) + 1e-9:
        raise RuntimeError(f"a {net} strip of Metal2 and Metal3 carries less than {current:.3g} mA")
    centre = mos.strips[index]
    cell.vias("M1", "M2", (centre - 0.15, mos.y, centre + 0.15, mos.y + mos.finger), current=current)
    cell.rect("M2", centre - STRIP_W / 2, metal2[0], centre + STRIP_W / 2, metal2[1], net)
    for low, high in metal3:
        cell.rect("M3", centre - STRIP_W / 2, low, centre + STRIP_W / 2, high, net)
    for low, high in via2:
        cell.vias("M2", "M3", (centre - 0.15, low, centre + 0.15, high), current=current)


def tie_column(cell, x, low, high, taps):
    """A column of ntap1 from low to high, its Metal1 joined to the taps (lower edges) it stops short of."""
    cell.place(cell.variant("ntap1", w=um(TIE_W), l=um(high - low)), x, low)
    for tap in taps:
        reach = (tap + 0.03, low + 0.5) if tap < low else (high - 0.5, tap + 0.97)
        cell.rect("M1", x + 0.08, reach[0], x + TIE_W - 0.08, reach[1])


def draw_headers(cell, first_bus):
    x1, x2 = header_x()
    tie_end = x2 + TIE_SPACE + TIE_W

    # heights from the first vcc bus up
    middle = (first_bus[0] + first_bus[1]) / 2
    bottom_tap = middle - 0.5
    y = middle + 0.5 + 0.58 + 0.62 + 0.74
    bar = (y + TRACK_FINGER + 0.18, y + TRACK_FINGER + 0.18 + Mos.BAR)
    centre = (bar[0] + bar[1]) / 2
    upper_y = bar[1] + 0.18
    stack_top = upper_y + TRACK_FINGER
    top_tap = stack_top + TIE_SPACE
    top_bus = (top_tap + 0.5 - TOP_BUS / 2, top_tap + 0.5 + TOP_BUS / 2)
    vrc_bus = (centre - VRC_BUS / 2, centre + VRC_BUS / 2)
    pad = (centre - TRACK_WIDTHS["trackg"] / 2, centre + TRACK_WIDTHS["trackg"] / 2)
    first_reach, top_reach = half(first_bus, True)[0], (top_bus[0] + top_bus[1]) / 2
    below, above = vrc_bus[0] - 0.24, vrc_bus[1] + 0.24         # Metal3 of the sources, clear of vrc

    # devices
    lower = Mos(cell, "p", x1, y, ROW_FINGERS * TRACK_FINGER, TRACKER_L, ROW_FINGERS, None)
    upper = Mos(cell, "p", x1 + UPPER_X, upper_y, ROW_FINGERS * TRACK_FINGER, TRACKER_L, ROW_FINGERS, None)
    head = Mos(cell, "p", HEAD_X, y, HEAD_W, HEAD_L, HEAD_FINGERS, "bottom", "hdoff",
               (HEAD_X + 0.34 - SPINES["hdoff"] + 0.25, 0.0))

    # XMTRACK's gate bar, with the gap between the rows closed on pSD and thick oxide
    poly = (lower.poly[0], bar[0], upper.poly[1], bar[1])
    cell.rect("GatPoly", *poly)
    cell.vias("GatPoly", "M1", poly)
    track_gate = cell.rect("M1", SPINES["trackg"] - 0.25, centre - 0.2, poly[2], centre + 0.2, "trackg")
    cell.rect("pSD", lower.x - 0.18, y + TRACK_FINGER, upper.x + upper.width + 0.18, upper_y)
    cell.rect("ThickGateOx", lower.oxide[0], bar[0] - 0.62, upper.oxide[2], bar[1] + 0.62)

    # XMTRACK's strips, the replica's drains on the first even ones
    track_ma = TRACKER_MA / TRACKER_FINGERS
    fingers = [TRACK_MA / REPLICA_FINGERS] * REPLICA_FINGERS + [track_ma] * (ROW_FINGERS - REPLICA_FINGERS)
    for index in range(ROW_FINGERS + 1):
        current = strip_ma(fingers, index)
        if index % 2:
            span = (first_reach, below)
            draw_strip(cell, lower, index, "vcc", (first_reach, y + TRACK_FINGER), [span], [span], current)
        elif index < REPLICA_FINGERS:
            span = (y, pad[1])
            draw_strip(cell, lower, index, "trackg", span, [span], [span], current)
        else:
            span = (y, vrc_bus[1])
            draw_strip(cell, lower, index, "vrc", span, [span], [(y, y + TRACK_FINGER)], current)
    for index in range(ROW_FINGERS + 1):
        current = strip_ma([track_ma] * ROW_FINGERS, index)
        if index % 2:
            span = (above, top_reach)
            draw_strip(cell, upper, index, "vcc", (upper_y, top_reach), [span], [span], current)
        else:
            span = (vrc_bus[0], stack_top)
            draw_strip(cell, upper, index, "vrc", span, [span], [(upper_y, stack_top)], current)

    # XMHEAD's strips; the sources run on Metal2 under the vrc bus to both vcc buses
    for index in range(HEAD_FINGERS + 1):
        current = strip_ma([HEADER_MA / HEAD_FINGERS] * HEAD_FINGERS, index)
        if index % 2:
            span = (y, y + HEAD_FINGER)
            draw_strip(cell, head, index, "vrc", span, [span], [span], current)
        else:
            spans = [(first_reach, below), (above, top_reach)]
            draw_strip(cell, head, index, "vcc", (first_reach, top_reach), spans, spans, current)

    # the replica's drains to the trackg spine
    spine = SPINES["trackg"]
    strap = (spine - spine_width("trackg") / 2, pad[0], lower.strips[REPLICA_FINGERS - 1] + STRIP_W / 2, pad[1])
    rated(TRACK_MA, "M3", pad[1] - pad[0])
    cell.rect("M3", *strap, net="trackg")
    cell.vias("M2", "M3", (strap[0], pad[0], spine + spine_width("trackg") / 2, pad[1]), current=TRACK_MA)
    cell.vias("M1", "M2", (spine - 0.25, track_gate.bottom, spine + 0.25, track_gate.top))
    cell.spine_points["trackg"] += [track_gate.bottom, pad[0], pad[1]]
    spine = SPINES["hdoff"]
    cell.vias("M1", "M2", (spine - 0.25, head.gate[1], spine + 0.25, head.gate[3]))
    cell.spine_points["hdoff"].append(head.gate[1])

    # ties: one under each vcc bus, columns beside XMHEAD and one over the replica, and the well
    for tap in (bottom_tap, top_tap):
        cell.place(cell.variant("ntap1", w=um(tie_end - x1), l=um(1.0)), x1, tap)
        # upper half only, clear of the last degeneration unit's Via2 in the first bus
        cell.vias("M1", "M3", (x2 + 0.4, tap + 0.55, tie_end - 0.07, tap + 0.97))
    tie_column(cell, x2 + TIE_SPACE, bottom_tap + 1.3, top_tap - 0.3, [bottom_tap, top_tap])
    tie_column(cell, STACK_RIGHT + TIE_SPACE, y, top_tap - 0.3, [top_tap])
    tie_column(cell, upper.x - TIE_SPACE - TIE_W, bar[1] + 0.62 + 0.58, top_tap - 0.3, [top_tap])
    cell.rect("NWell", x1 - 0.62, first_bus[0], tie_end + 0.24, top_bus[1])

    # buses, with TopMetal1 on to the vcc trunk and out to the vrc pin
    for name, (low, high) in (("first", first_bus), ("top", top_bus)):
        bus_stack(cell, "vcc", low, high, x1, x2, BUS_MA[name])
        cell.rect("M3", x2, low, tie_end, high, "vcc")
        cell.rect("TM1", VCC_TRUNK[0], low, x2, high, "vcc")
    vrc_left = lower.strips[REPLICA_FINGERS + 1] - STRIP_W / 2
    pin = x2 + TRUNK_GAP + TRUNK_W
    bus_stack(cell, "vrc", *vrc_bus, vrc_left, x2, BUS_MA["vrc"])
    cell.rect("TM1", vrc_left, vrc_bus[0], pin, vrc_bus[1], "vrc")
    cell.label("TM1", "vrc", pin - TRUNK_W / 2, centre)
    return top_bus[1]


# Logic and bias rows
# Three rows, each with a channel of Metal3 tracks over it: the error amplifier with the NMOS
# bias, the NMOS of the power-down logic, and every small PMOS. Each strip and gate reaches its
# track on Metal2, and each track runs left to its net's spine.

DEVICE_GAP = 1.4        # between devices, for the next one's gate riser
TRACK_PITCH = 0.8
ENABLE_DRAINS = SIZES["XMTRACKEN"][2] // 2       # strips that share the replica's current


def device(key, drain, gate, source, parts=1):
    w, l, fingers, _ = SIZES[key]
    return (w / parts, l, max(fingers // parts, 1), drain, gate, source)


def repeat(key, count, drain, gate, source):
    return [device(key, drain, gate, source)] * count


AMP_OUT = device("XMAMP", "mirror", "cmout", "tail", 2)
AMP_IN = device("XMAMP", "ctl", "cmin", "tail", 2)
LOAD_D = device("XMLOAD", "mirror", "mirror", "vcc", 2)
LOAD_O = device("XMLOAD", "ctl", "mirror", "vcc", 2)
# The ibias diode's five units and the copy's two as fingers B B C B C B B about one centre
BIAS = device("XMBIAS", "ibias", "ibias", "vcc")
BIAS_PAIR = (2 * BIAS[0], BIAS[1], 2, *BIAS[3:])
COPY = device("XMCOPY", "nbias", "ibias", "vcc")

ROWS = [
    ("n", [device("XMBIASOFF", "nbias", "pdlate", "gnd"), device("XMDIODE", "nbias", "nbias", "gnd")]
     + repeat("XMTAIL", 5, "tail", "nbias", "gnd") + [device("XMOFFSET", "cmout", "nbias", "gnd")]
     + [AMP_OUT, AMP_IN, AMP_IN, AMP_OUT] + [device("XMOFFSET", "cmout", "nbias", "gnd")]
     + repeat("XMTAIL", 5, "tail", "nbias", "gnd")
     + [device("XMDIODE", "nbias", "nbias", "gnd"), device("XMINV2B", "hdslow", "nbias", "gnd")]),
    ("n", [device("XMINV1N", "enable", "pd", "gnd"), device("XMINV2N", "hdoff", "enable", "hdslow"),
           device("XMSENSEN", "hdon", "hdoff", "gnd"), device("XMTSENSEN", "trkon", "trackg", "gnd"),
           device("XMNORN", "pdlate", "enable", "gnd"), device("XMNORN", "pdlate", "hdon", "gnd"),
           device("XMNORN", "pdlate", "trkon", "gnd"), device("XMTRACKEN", "trackg", "enable", "track")]),
    ("p", [BIAS_PAIR, COPY, BIAS, COPY, BIAS_PAIR, LOAD_D, LOAD_O, LOAD_O, LOAD_D,
           device("XMINV1P", "enable", "pd", "vcc"), device("XMINV2P", "hdoff", "enable", "vcc"),
           device("XMSENSEP", "hdon", "hdoff", "vcc"), device("XMTSENSEP", "trkon", "trackg", "vcc"),
           device("XMNORP", "pdlate", "enable", "norm1"), device("XMNORP", "norm1", "hdon", "norm2"),
           device("XMNORP", "norm2", "trkon", "vcc"), device("XMTRACKOFF", "trackg", "enable", "vcc"),
           device("XMPULL", "gate", "enable", "vcc")]),
]


def draw_row(cell, kind, y, devices, x0):
    """The devices left to right from x0 with their well or substrate tie above; returns their pins."""
    pins = []
    x = x0
    placed = []
    for w, l, fingers, drain, gate, source in devices:
        mos = Mos(cell, kind, x, y, w, l, fingers, "bottom", gate, (0.34 + 1.0, 0.0))
        cell.vias("M1", "M2", (x - 1.0, mos.gate[1], x - 0.5, mos.gate[3]))
        pins.append((x - 0.75, (mos.gate[1], mos.gate[3]), gate, mos, None))
        for m, centre in enumerate(mos.strips):
            pins.append((centre, (y, y + mos.finger), source if m % 2 == 0 else drain, mos, m))
        placed.append(mos)
        x += mos.width + DEVICE_GAP
    right = x - DEVICE_GAP + 0.5
    top = max(mos.y + mos.finger for mos in placed)
    bar = min(mos.bar[1] for mos in placed)
    left = x0 - 2.0
    power = "gnd" if kind == "n" else "vcc"
    if kind == "n":
        tap_y = top + 1.0
        cell.place(cell.variant("ptap1", w=um(right - left), l=um(1.0)), left, tap_y)
        cell.rect("ThickGateOx", x0 - 0.27, bar - 0.27, right - 0.23, top + 0.27)
    else:
        tap_y = top + 1.2
        cell.place(cell.variant("ntap1", w=um(right - left), l=um(1.0)), left, tap_y)
        cell.rect("ThickGateOx", x0 - 0.62, bar - 0.62, right + 0.12, top + 0.62)
        cell.rect("NWell", left - 0.62, y - 1.4, right + 0.62, tap_y + 1.24)
    cell.vias("M1", "M2", (left + 0.25, tap_y + 0.03, left + 0.75, tap_y + 0.97))
    pins.append((left + 0.5, (tap_y + 0.03, tap_y + 0.97), power, None, None))
    return pins, tap_y + 1.0


def draw_channel(cell, pins, bottom, rights):
    """Tracks over a row from bottom, one a net in the order of first use, each pin on Metal2 to its track."""
    order = []
    for _, _, net, _, _ in pins:
        if net not in order:
            order.append(net)
    tracks, y = {}, bottom
    for net in order:
        width = TRACK_WIDTHS.get(net, SIGNAL_W)
        tracks[net] = (y, y + width)
        y += width + TRACK_PITCH - SIGNAL_W
    for x, (low, high), net, mos, index in pins:
        track = tracks[net]
        current = TRACK_MA / ENABLE_DRAINS if net in ("trackg", "track") and index is not None else None
        if index is not None:
            mos.strip(index, net, track[1] if track[1] > high else track[0])
        else:
            cell.rect("M2", x - 0.25, min(low, track[0]), x + 0.25, max(high, track[1]), net)
        cell.vias("M2", "M3", (x - 0.25, track[0], x + 0.25, track[1]), current=current)
    for net, (low, high) in tracks.items():
        xs = [x for x, _, pin_net, _, _ in pins if pin_net == net]
        left = SPINES.get(net, min(xs)) - 0.25
        right = max(max(xs) + 0.25, rights.get(net, -1e9))
        if net == "vcc":
            left = VCC_TRUNK[0]
        cell.rect("M3", left, low, right, high, net)
        cell.track_ends[net] = left + 0.25
        if net in SPINES:
            cell.spine_points[net] += [low, high]
            half_width = spine_width(net) / 2
            cell.vias("M2", "M3", (SPINES[net] - half_width, low, SPINES[net] + half_width, high),
                      current=TRACK_MA if net == "trackg" else None)
        if net == "vcc":
            cell.vias("M3", "TM1", (VCC_TRUNK[0], low, VCC_TRUNK[1], high),
                      (VCC_TRUNK[0], low - 0.6, VCC_TRUNK[1], high + 0.6), current=BIAS_MA)
            cell.vcc_top = high + 0.6
    return tracks, y


def draw_logic(cell, bottom, gate_x):
    """The rows from bottom up. Each channel runs over its own row, from the bottom of its diffusion."""
    y = bottom + 0.66 + 0.5
    channels = []
    for kind, devices in ROWS:
        pins, top = draw_row(cell, kind, y, devices, header_x()[0])
        if max(x for x, _, _, _, _ in pins) > gate_x - RISER_SPACE:
            raise RuntimeError("a logic row reaches the steering gate's riser")
        tracks, channel_top = draw_channel(cell, pins, y, {"gate": gate_x + 0.25})
        channels.append(tracks)
        y = max(channel_top + 0.3 + 0.66, top + 2.0)
    return channels


# Sense resistors
# Each resistor is two units in series, and the eight units sit in D IP IN IN IP ON OP OP ON D,
# each pair of resistors about its own centre, left of the steering array. The bottom heads drop
# to tracks below, and the top heads join each resistor's two units. The outp and outn ends sit
# near the array with a cmout end between them. Their tracks are the lowest and the highest, with
# more room beside them: outp's runs level with its bus, outn's rises to its bus. inp and inn
# need only a short track by their own units, so they share those two levels further left.

SENSE_IN = snap(SIZES["XRSENSEI"][1] / 2)
SENSE_OUT = snap(SIZES["XRSENSEO"][1] / 2)
SENSE_PATTERN = ["D", "IP", "IN", "IN", "IP", "ON", "OP", "OP", "ON", "D"]
# bottom end of each unit; a dummy is shorted and tied to cmout, so that it floats no node
SENSE_ENDS = {0: "cmout", 1: "inp", 2: "inn", 3: "cmin", 4: "cmin", 5: "cmout", 6: "outp", 7: "cmout", 8: "outn",
              9: "cmout"}
SENSE_LEVELS = {"outp": 0, "inp": 0, "cmin": 1, "cmout": 2, "outn": 3, "inn": 3}
OUTPUT_TRACK_GAP = 1.0          # added on the inner side of the outp and outn tracks
SENSE_PITCH = 2.0
SENSE_RIGHT = SPINES["cmout"] - 0.25 - 1.0
SENSE_LEFT = SENSE_RIGHT - (len(SENSE_PATTERN) - 1) * SENSE_PITCH - SIZES["XRSENSEI"][0]
SENSE_TRACK_Y = bus_y(0) - SIGNAL_W / 2


def sense_track(net):
    level = SENSE_LEVELS[net]
    low = SENSE_TRACK_Y + level * TRACK_PITCH + OUTPUT_TRACK_GAP * ((level > 0) + (level == 3))
    return low, low + SIGNAL_W


SENSE_Y = sense_track("outn")[1] + 0.3 + 0.3 + 0.43 + HEAD_REACH


def draw_sense(cell):
    width = SIZES["XRSENSEI"][0]
    tracks = {net: sense_track(net) for net in SENSE_LEVELS}
    units = []
    starts = {}
    for slot, name in enumerate(SENSE_PATTERN):
        x = SENSE_LEFT + slot * SENSE_PITCH
        length = SENSE_OUT if name in ("OP", "ON") else SENSE_IN
        unit = Resistor(cell, x, SENSE_Y, width, length)
        units.append(unit)
        if name == "D":
            cell.rect("M1", unit.x, unit.bottom[1], unit.x + unit.w, unit.top[3], "cmout")
        net = SENSE_ENDS[slot]
        if slot == len(SENSE_PATTERN) - 1:
            # the last dummy joins the cmout spine at its top, clear of the outn track
            head, spine = unit.top, SPINES[net]
            cell.rect("M1", head[0], head[1], spine + 0.25, head[3], net)
            cell.vias("M1", "M2", (spine - 0.25, head[1], spine + 0.25, head[3]))
            cell.spine_points[net] += [head[1], head[3]]
            continue
        starts[net] = min(starts.get(net, x), x)
        pad = (unit.bottom[0], unit.bottom[1] - HEAD_REACH, unit.bottom[2], unit.bottom[3])
        cell.rect("M1", *pad, net=net)
        cell.vias("M1", "M2", pad)
        track, middle = tracks[net], x + width / 2
        cell.rect("M2", middle - 0.25, track[0], middle + 0.25, pad[3], net)
        cell.vias("M2", "M3", (middle - 0.25, track[0], middle + 0.25, track[1]))

    # top heads: OP and IN on Metal1, ON and IP on Metal2 over them
    for name, layer in (("OP", "M1"), ("IN", "M1"), ("ON", "M2"), ("IP", "M2")):
        first, second = (units[k] for k, one in enumerate(SENSE_PATTERN) if one == name)
        head = first.top
        if layer == "M2":
            for unit in (first, second):
                cell.vias("M1", "M2", unit.top)
        cell.rect(layer, head[0], head[1], second.top[2], head[3])

    for net in SENSE_LEVELS:
        low, high = tracks[net]
        left = starts[net]
        if net in SPINES:
            right = SPINES[net] + 0.25
        elif net in ("outp", "outn"):
            right = SENSE_X + 0.31
        else:
            right = left + width + 0.25
        cell.rect("M3", left, low, right, high, net)
        if net in ("outp", "outn"):
            join_sense(cell, net, (low, high))
        elif net in SPINES:
            cell.vias("M2", "M3", (SPINES[net] - 0.25, low, SPINES[net] + 0.25, high))
            cell.spine_points[net] += [low, high]
        else:
            cell.label("M3", net, left + width / 2, (low + high) / 2)
    return units[-1].top[3]


# Compensation
# The MIM above the sense resistors, its top plate (ctl) out to the right onto the ctl spine,
# and its bottom plate (vcc) up on Metal5 into the first vcc bus of the headers.

MIM_SIDE = SIZES["XCCOMP"][0]
MIM_TAB = 0.2                   # the ctl tab's TopMetal1 above the MIM


def tab_span(y):
    """Heights of the ctl tab, above the steering array's source buses and at least 2 um tall."""
    low = max(high for _, high in TOP_BUSES.values()) + 0.3
    return low, max(y + MIM_SIDE + MIM_TAB, low + 2.0)


def draw_mim(cell, y, first_bus):
    x = SENSE_RIGHT + 0.6 - MIM_SIDE - 0.6
    cell.place(cell.variant("cmim", w=um(MIM_SIDE), l=um(MIM_SIDE)), x, y)

    # top plate to the ctl spine, above the steering array's source buses
    spine = SPINES["ctl"]
    tab = (x + MIM_SIDE - 2.0, *tab_span(y))
    tab = (tab[0], tab[1], spine + 1.8, tab[2])
    cell.rect("TM1", *tab, net="ctl")
    landing = (spine - 0.25, tab[1], spine + 1.8, tab[3])
    cell.vias("M2", "TM1", landing, tab)
    cell.spine_points["ctl"] += [landing[1], landing[3]]

    # bottom plate up into the first bus
    link = (x + MIM_SIDE - 1.5, y + MIM_SIDE + 0.6, x + MIM_SIDE + 0.6, first_bus[1])
    cell.rect("M5", *link, net="vcc")
    cell.rect("TM1", link[0] - 0.4, first_bus[0], VCC_TRUNK[0], first_bus[1], "vcc")
    cell.vias("M5", "TM1", (link[0], first_bus[0], link[2], first_bus[1]))


def main():
    cell = Cmfb()
    gate_x, gate_low = draw_steering(cell)
    sense_top = draw_sense(cell)
    mim_y = sense_top + 1.2
    deg_top = DEG_Y + DEG_LENGTH + 0.43 + HEAD_REACH
    low = max(deg_top + 0.6, tab_span(mim_y)[1] + 1.64)
    first_bus = (low, low + FIRST_BUS)
    draw_degeneration(cell, first_bus)
    header_top = draw_headers(cell, first_bus)
    draw_mim(cell, mim_y, first_bus)
    channels = draw_logic(cell, header_top + 0.8, gate_x)

    # gate riser, spines and the vcc trunk
    gate_track = channels[2]["gate"]
    cell.rect("M2", gate_x - 0.25, gate_low, gate_x + 0.25, gate_track[1], "gate")
    cell.vias("M2", "M3", (gate_x - 0.25, gate_track[0], gate_x + 0.25, gate_track[1]))
    cell.label("M2", "gate", gate_x, (gate_low + gate_track[0]) / 2)
    for net, points in cell.spine_points.items():
        x = SPINES[net]
        width = spine_width(net)
        cell.rect("M2", x - width / 2, min(points), x + width / 2, max(points), net)
    cell.rect("TM1", VCC_TRUNK[0], first_bus[0], VCC_TRUNK[1], cell.vcc_top, "vcc")
    cell.label("TM1", "vcc", (VCC_TRUNK[0] + VCC_TRUNK[1]) / 2, (first_bus[0] + cell.vcc_top) / 2)

    # port labels
    for net in ("ctl", "gnd", "pdlate", "pd"):
        points = cell.spine_points[net]
        cell.label("M2", net, SPINES[net], (min(points) + max(points)) / 2)
    for net in ("ibias", "track"):
        for tracks in channels:
            if net in tracks:
                low, high = tracks[net]
                cell.label("M3", net, cell.track_ends[net], (low + high) / 2)

    cell.write(OUTPUT, "layout/gs_cmfb.py")
    box = cell.top.dbbox()
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
