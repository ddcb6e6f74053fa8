# VCO core layout: cross-quad pair, varactors, damping, fixed MIMs and trim bank.
# Run by the klayout binary, because the kit's PCells need it:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py
# x = 0 is the pair's axis, with tp on the left, tn on the right and the coil on top.

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "vco_core.gds")
PICTURE = os.path.join(ROOT, "doc", "vco_core_layout.png")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
CUTS = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4",
             "TopMetal1": "TopVia1", "TopMetal2": "TopVia2"}
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def grid(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                            grid(max(x1, x2)), grid(max(y1, y2))))


def both(layer, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    box(layer, -x1, y1, -x2, y2)


def label(layer, name, x, y, half=0.1):
    number = LAYERS[layer][0]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(pya.Box(grid(x - half), grid(y - half), grid(x + half), grid(y + half)))
    top.shapes(pin).insert(pya.Text(name, pya.Trans(grid(x), grid(y))))


# kit PCells, one variant at a time

variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        # Counts stay integers: via_stack compares them with numbers and, given
        # strings, draws nothing while KLayout carries on.
        values = {k: v if isinstance(v, int) else str(v) for k, v in params.items()}
        variants[key] = layout.create_cell(name, "SG13_dev", values)
    return variants[key]


def place(cell, x, y, rotation=0, mirror=False):
    trans = pya.Trans(rotation, False, grid(x), grid(y))
    if mirror:
        trans = pya.Trans(pya.Trans.M90) * trans
    top.insert(pya.CellInstArray(cell.cell_index(), trans))


def stack(bottom, upper, x, y, columns=2, rows=2, top_columns=1, top_rows=1):
    cell = pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows,
                 vt1_columns=top_columns, vt1_rows=top_rows, vt2_columns=top_columns, vt2_rows=top_rows)
    place(cell, x, y)


def cut(layer, x, y):
    half = CUTS[layer] / 2
    box(layer, x - half, y - half, x + half, y + half)


def cuts(layer, x1, y1, x2, y2, pitch):
    """An array of cuts filling a box, centred in it."""
    size = CUTS[layer]
    count_x = max(1, int((abs(x2 - x1) - size) / pitch) + 1)
    count_y = max(1, int((abs(y2 - y1) - size) / pitch) + 1)
    start_x = (x1 + x2) / 2 - pitch * (count_x - 1) / 2
    start_y = (y1 + y2) / 2 - pitch * (count_y - 1) / 2
    for i in range(count_x):
        for j in range(count_y):
            cut(layer, start_x + i * pitch, start_y + j * pitch)


def jog(lower, upper, x, y, pad=0.4):
    """Vias from one metal up to another at one point, with area-safe pads between."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first + 1, last + 1):
        cut(CUT_BELOW[METALS[level]], x, y)
        if level < last:
            box(METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


# NMOS with its gate strap

PITCH = 0.51


def nmos(x, y, finger, fingers, gate="bottom", length=0.13):
    """Places a kit nmos with its lower left active corner at (x, y) and straps its gates.

    Returns the x of each source/drain strip; even ones are sources.
    """
    place(pcell("nmos", w=f"{finger * fingers:g}u", l=f"{length:g}u", ng=fingers), x, y)
    if gate == "bottom":
        bar, metal = (y - 0.48, y - 0.18), (y - 0.44, y - 0.22)
    else:
        bar, metal = (y + finger + 0.18, y + finger + 0.48), (y + finger + 0.22, y + finger + 0.44)
    gates = [x + 0.405 + PITCH * g for g in range(fingers)]
    box("GatPoly", gates[0] - 0.15, bar[0], gates[-1] + 0.15, bar[1])
    for g in gates:
        box("Cont", g - 0.08, sum(bar) / 2 - 0.08, g + 0.08, sum(bar) / 2 + 0.08)
    box("Metal1", gates[0] - 0.13, metal[0], gates[-1] + 0.13, metal[1])
    return [x + 0.15 + PITCH * i for i in range(fingers + 1)], sum(metal) / 2


def strip_vias(strips, y1, y2):
    """Via1 columns on the given strips between y1 and y2, under an M2 strap."""
    rows = max(1, int((y2 - y1 - 0.21) / 0.41) + 1)
    for x in strips:
        stack("Metal1", "Metal2", x, (y1 + y2) / 2, columns=1, rows=rows)


# floor plan

P = 8.5                     # bank pitch
YS = 6.4                    # switch row
SWITCH_FINGER = 16.0
YB = YS + SWITCH_FINGER + 9.5   # bank array bottom, above the buses
PAIR_FINGER = 12.5
Y0 = YB + 48.0              # pair, lower row
Y1 = Y0 + PAIR_FINGER + 0.6     # pair, upper row
PAIR_TOP = Y1 + PAIR_FINGER


def column_x(c):
    return -51.0 + P * c


def row_y(r):
    return YB + P * r


# varactors, 2 fingers of 5 um a side
VARACTOR_X = 15.0
VARACTOR_WIDTH = 0.3 + 0.88 * 2
VARACTOR_FINGER = 5.0
VARACTOR_Y = Y1 + 2.0
VARACTOR_REACH = VARACTOR_X + VARACTOR_WIDTH / 2 + 0.2


# trim bank array
# Each side is a 3 x 5 core of units in common-centroid order, bit 0 at its centre,
# inside a ring of dummies whose plates are shorted to vss.

BITS = [[3, 3, 2, 3, 3],
        [2, 1, 0, 1, 2],
        [3, 3, 2, 3, 3]]
TRACK_OFFSET = (2.5, 6.0)
BUS_Y = {(side, bit): YB - 8.0 + 2 * bit + (side == "n") for bit in range(4) for side in "pn"}
landings = {key: [] for key in BUS_Y}
unit = pcell("cmim", w="7u", l="7u")
dummy_extension = 1.6

for side, sign in (("p", -1), ("n", 1)):
    # units and their column tracks
    for j in range(5):
        c = 1 + j if side == "p" else 10 - j
        bits = sorted({BITS[i][j] for i in range(3)}, reverse=True)
        for slot, bit in enumerate(bits):
            offset = TRACK_OFFSET[slot] if side == "p" else P - TRACK_OFFSET[slot]
            x = column_x(c) + offset
            rows = [i for i in range(3) if BITS[i][j] == bit]
            top_y = row_y(1 + max(rows)) + 0.45
            bus = (side, bit)
            box("Metal4", x - 0.2, BUS_Y[bus] - 0.25, x + 0.2, top_y + 0.3)
            for i in rows:
                cut("Via4", x, row_y(1 + i) + 0.45)
            landings[bus].append(x)
        for i in range(3):
            place(unit, column_x(c) + 0.75, row_y(1 + i) + 0.75)

    # dummy ring, plates shorted through TopVia1 on an outward Metal5 tongue
    left = column_x(0) if side == "p" else column_x(11)
    ring = [(0 if side == "p" else 11, r, "side") for r in range(5)]
    ring += [(c, r, "end") for c in (range(1, 6) if side == "p" else range(6, 11)) for r in (0, 4)]
    for c, r, kind in ring:
        x0, y0 = column_x(c) + 0.75, row_y(r) + 0.75
        place(unit, x0, y0)
        if kind == "side":
            outward = -1 if side == "p" else 1
            edge = x0 if outward < 0 else x0 + 7
            box("Metal5", edge, y0 - 0.6, edge + outward * (0.6 + dummy_extension), y0 + 7.6)
            box("TopMetal1", x0 + 0.35 if outward < 0 else x0 + 6.65, y0 + 0.35,
                edge + outward * 2.14, y0 + 6.65)
            cuts("TopVia1", edge + outward * 1.3, y0 + 1.0, edge + outward * 1.72, y0 + 6.0, 0.9)
        else:
            outward = -1 if r == 0 else 1
            edge = y0 if outward < 0 else y0 + 7
            box("Metal5", x0 - 0.6, edge, x0 + 7.6, edge + outward * (0.6 + dummy_extension))
            box("TopMetal1", x0 + 0.35, y0 + 0.35 if outward < 0 else y0 + 6.65,
                x0 + 6.65, edge + outward * 2.14)
            cuts("TopVia1", x0 + 1.0, edge + outward * 1.3, x0 + 6.0, edge + outward * 1.72, 0.9)

# Metal5 band joining the dummies around the array
ring_out = 0.75 - 0.6 - dummy_extension
band = 1.2
box("Metal5", column_x(0) + ring_out, row_y(0) + ring_out, column_x(12) - ring_out, row_y(0) + ring_out + band)
box("Metal5", column_x(0) + ring_out, row_y(5) - ring_out - band, column_x(12) - ring_out, row_y(5) - ring_out)
both("Metal5", column_x(0) + ring_out, row_y(0) + ring_out, column_x(0) + ring_out + band, row_y(5) - ring_out)

# tank plates of the core, Metal5 bottom plates stay apart
both("TopMetal1", column_x(1) + 1.1, row_y(1) + 1.1, column_x(5) + 7.4, row_y(3) + 7.4)

# tank trunks on TopMetal2, from the bank to the coil side
TRUNK = (-10.0, -4.0)
YTOP = PAIR_TOP + 30.0
both("TopMetal2", TRUNK[0], row_y(1) + 2.0, TRUNK[1], YTOP)
for sign in (-1, 1):
    cuts("TopVia2", sign * 9.4, row_y(1) + 2.6, sign * 4.6, row_y(3) + 6.4, 2.0)

# bank switches
# Every unit has one switch finger of 16 um, and LVS merges the units of a bit.
# The 15 units stand in one row at half the bank pitch, bit 3 on the odd places
# and bits 0, 1 and 2 in common-centroid order on the even ones. The left strip
# of each finger is its p side and the right strip its n side, so the two buses
# see the same wiring.

SWITCH_WIDTH = 0.3 + PITCH
SWITCH_BITS = {0: 0, 2: 1, 4: 2, 6: 2}
switches = [(P / 2 * k, 3 if k % 2 else SWITCH_BITS[abs(k)]) for k in range(-7, 8)]
FT_Y = {0: 1.2, 1: 2.2, 2: 3.2, 3: 4.2}
VTUNE_Y = YS - 1.2
ft_reach = {bit: 0.0 for bit in range(4)}

for centre, bit in switches:
    strips, gate_y = nmos(centre - SWITCH_WIDTH / 2, YS, SWITCH_FINGER, 1)
    strip_vias(strips, YS + SWITCH_FINGER / 2, YS + SWITCH_FINGER - 0.2)
    head = YS + SWITCH_FINGER - 0.5
    for strip, side, sign in ((strips[0], "p", -1), (strips[1], "n", 1)):
        x = centre + sign * 1.0
        box("Metal2", strip - sign * 0.1, head - 0.3, x + sign * 0.2, head + 0.3)
        jog("Metal2", "Metal4", x, head)
        box("Metal4", x - 0.2, head - 0.2, x + 0.2, BUS_Y[side, bit] + 0.25)
        landings[side, bit].append(x)
    box("Metal1", centre - 0.13, FT_Y[bit] - 0.145, centre + 0.13, gate_y)
    jog("Metal1", "Metal2", centre, FT_Y[bit])
    ft_reach[bit] = max(ft_reach[bit], centre + 0.3)

# plate keepers, gates on vtune
keepers = [(-49.5, "p", 0), (-47.0, "p", 1), (-44.5, "p", 2), (-38.25, "p", 3)]
keepers += [(-x, "n", bit) for x, _, bit in keepers]
for stub, side, bit in keepers:
    mirror = side == "n"
    drain = stub
    xk = drain - 1.53 if not mirror else drain - 0.15
    place(pcell("nmos", w="0.3u", l="1u", ng=1), xk, YS)
    source = xk + 0.15 if not mirror else xk + 1.53
    gate = xk + 0.84
    box("GatPoly", gate - 0.15, YS - 0.6, gate + 0.15, YS - 0.18)
    stack("GatPoly", "Metal1", gate, YS - 0.45, columns=1, rows=1)
    box("Metal1", gate - 0.13, VTUNE_Y - 0.145, gate + 0.13, YS - 0.37)
    jog("Metal1", "Metal2", gate, VTUNE_Y)
    box("Metal1", drain - 0.08, YS, drain + 0.08, YS + 1.4)
    stack("Metal1", "Metal4", drain, YS + 1.2)
    box("Metal4", drain - 0.2, YS + 1.0, drain + 0.2, BUS_Y[side, bit] + 0.25)
    landings[side, bit].append(drain)
    box("Metal1", source - 0.08, YS, source + 0.08, YS + 2.3)

# keeper sources and the dummy ring go to vss down the outer edges
both("Metal1", -52.4, YS + 2.0, -37.0, YS + 2.3)
both("Metal1", -52.4, -1.2, -51.6, YS + 2.3)
both("Metal1", -52.4, YS + 2.0, -51.6, row_y(0) - 0.3)
for sign in (-1, 1):
    stack("Metal1", "Metal5", sign * 52.0, row_y(0) - 0.65)

# bank buses
for (side, bit), xs in landings.items():
    y = BUS_Y[side, bit]
    box("Metal3", min(xs) - 0.3, y - 0.25, max(xs) + 0.3, y + 0.25)
    for x in xs:
        cut("Via3", x, y)

# gate and vtune tracks, ported at the left edge
for bit, y in FT_Y.items():
    box("Metal2", -53.5, y - 0.2, ft_reach[bit], y + 0.2)
box("Metal2", -53.5, VTUNE_Y - 0.2, 50.6, VTUNE_Y + 0.2)

# substrate taps along the bottom and along the switches' tops, which lie 22.6 um
# above the bottom row: the kit allows no part of an NMOS active more than
# 20 um from a substrate tap (LU.b). The upper row's Metal1 meets the vss edges.
place(pcell("ptap1", w="105u", l="1u"), -52.5, -1.2)
place(pcell("ptap1", w="104.8u", l="0.6u"), -52.4, YS + SWITCH_FINGER + 0.6)

# vtune rises on the axis to the varactors
jog("Metal2", "Metal4", 0.0, VTUNE_Y)
box("Metal4", -0.2, VTUNE_Y - 0.2, 0.2, YB + 0.2)
jog("Metal2", "Metal4", 0.0, YB)
box("Metal2", -0.2, YB - 0.2, 0.2, Y0 - 2.8)
box("Metal2", -VARACTOR_REACH, Y0 - 3.2, VARACTOR_REACH, Y0 - 2.8)

# cross-quad pair
# Upper row A1 (tp drains) left and B1 right; lower row B2 left and A2 right, so
# each side's centroid is on the axis. Each device is 8 fingers of 12.5 um.
# Drains take the outer halves of the rows and sources the inner halves, which
# one tail plate joins.

PAIR_WIDTH = 0.3 + PITCH * 8
PAIR_CENTRE = 1.5 + PAIR_WIDTH / 2
HALF = PAIR_FINGER / 2
pair_x = 1.5 + PAIR_WIDTH
for sign in (-1, 1):
    x = -pair_x if sign < 0 else 1.5
    for row_base, gate in ((Y0, "bottom"), (Y1, "top")):
        strips, gate_y = nmos(x, row_base, PAIR_FINGER, 8, gate)
        source, drain = strips[0::2], strips[1::2]
        lower = (row_base + 0.2, row_base + HALF - 0.25)
        upper = (row_base + HALF + 0.25, row_base + PAIR_FINGER - 0.2)
        if gate == "bottom":
            strip_vias(drain, *lower)
            strip_vias(source, *upper)
            box("Metal2", x, lower[0], x + PAIR_WIDTH, lower[1])
        else:
            strip_vias(source, *lower)
            strip_vias(drain, *upper)
            box("Metal2", x, upper[0], x + PAIR_WIDTH, upper[1])
box("Metal2", -pair_x, Y0 + HALF + 0.25, pair_x, Y1 + HALF - 0.25)

# tank columns on TopMetal1 over the pair, joined to the trunks
TANK_BOTTOM = Y0 - 2.2
TANK_TOP = PAIR_TOP + 3.6
both("TopMetal1", TRUNK[0], TANK_BOTTOM, -1.8, TANK_TOP)

# upper row drains straight up to their own side
for sign in (-1, 1):
    stack("Metal2", "TopMetal1", sign * PAIR_CENTRE, Y1 + HALF + 3.15, columns=6, rows=6,
          top_columns=2, top_rows=2)

# lower row drains cross on Metal3: B2 (tn) to the right, A2 (tp) to the left
for sign, y1, y2 in ((1, Y0 + 0.4, Y0 + 1.6), (-1, Y0 + 1.9, Y0 + 3.1)):
    box("Metal3", -pair_x + 0.1, y1, pair_x - 0.1, y2)
    home = -sign
    cuts("Via2", home * 1.8, y1 + 0.1, home * (pair_x - 0.3), y2 - 0.1, 0.45)
    stack("Metal3", "TopMetal1", sign * PAIR_CENTRE, (y1 + y2) / 2, columns=6, rows=1,
          top_columns=3, top_rows=1)

# lower row gates on their own side
for sign in (-1, 1):
    box("Metal1", sign * PAIR_CENTRE - 0.13, Y0 - 1.6, sign * PAIR_CENTRE + 0.13, Y0 - 0.22)
    stack("Metal1", "TopMetal1", sign * PAIR_CENTRE, Y0 - 1.25)

# upper row gates cross on Metal3: A1 gate (tn) low track, B1 gate (tp) high track
for sign, y in ((-1, PAIR_TOP + 1.6), (1, PAIR_TOP + 2.6)):
    box("Metal1", sign * PAIR_CENTRE - 0.13, PAIR_TOP + 0.22, sign * PAIR_CENTRE + 0.13, y + 0.3)
    stack("Metal1", "Metal3", sign * PAIR_CENTRE, y)
    box("Metal3", -PAIR_CENTRE - 0.35, y - 0.3, PAIR_CENTRE + 0.35, y + 0.3)
    stack("Metal3", "TopMetal1", -sign * PAIR_CENTRE, y)

# substrate taps beside the pair, tied down to the dummy ring
for sign in (-1, 1):
    tap = sign * 11.5
    place(pcell("ptap1", w="1u", l=f"{PAIR_TOP - Y0:g}u"), tap - 0.5, Y0)
    box("Metal1", tap - 0.4, Y0 - 1.85, tap + 0.4, Y0 + 0.5)
    stack("Metal1", "Metal5", tap, Y0 - 1.5)
    box("Metal5", tap - 0.5, row_y(5) + 0.25, tap + 0.5, Y0 - 1.15)

# tail leaves on the axis towards the coil side
box("Metal2", -1.0, Y1 + HALF - 0.5, 1.0, YTOP)

# varactors, wells on their own tank side
varactor = pcell("pmos", w="10u", l="0.5u", ng=2)
for mirror in (False, True):
    sign = 1 if mirror else -1
    x = -VARACTOR_X - VARACTOR_WIDTH if not mirror else VARACTOR_X
    place(varactor, x, VARACTOR_Y)
    gates = [x + 0.59 + 0.88 * g for g in range(2)]
    box("GatPoly", gates[0] - 0.25, VARACTOR_Y - 0.48, gates[-1] + 0.25, VARACTOR_Y - 0.18)
    for g in gates:
        box("Cont", g - 0.08, VARACTOR_Y - 0.41, g + 0.08, VARACTOR_Y - 0.25)
    box("Metal1", gates[0] - 0.13, VARACTOR_Y - 0.44, gates[-1] + 0.13, VARACTOR_Y - 0.22)
    strips = [x + 0.15 + 0.88 * i for i in range(3)]
    strip_vias(strips, VARACTOR_Y + 0.2, VARACTOR_Y + VARACTOR_FINGER - 0.2)
    tap_x = x - 2.4 if not mirror else x + VARACTOR_WIDTH + 1.4
    # The tap runs the well's full height: a short one leaves a notch where its
    # buried layer meets the one that the mask flow generates under this well.
    place(pcell("ntap1", w="1u", l=f"{VARACTOR_FINGER:g}u"), tap_x, VARACTOR_Y)
    stack("Metal1", "Metal2", tap_x + 0.5, VARACTOR_Y + VARACTOR_FINGER / 2, columns=1, rows=10)
    left, right = min(tap_x, x), max(tap_x + 1, x + VARACTOR_WIDTH)
    box("NWell", left - 0.31, VARACTOR_Y - 0.31, right + 0.31, VARACTOR_Y + VARACTOR_FINGER + 0.31)
    box("Metal2", left, VARACTOR_Y + 0.15, right, VARACTOR_Y + VARACTOR_FINGER - 0.15)
    gx = x + VARACTOR_WIDTH / 2
    middle = VARACTOR_Y + VARACTOR_FINGER / 2
    stack("Metal2", "TopMetal1", gx, middle, columns=3, rows=6)
    box("TopMetal1", gx + sign * 1.2, middle - 1.0, sign * 4.0, middle + 1.0)

    # vtune up the outside of the pair
    box("Metal2", gx - 0.2, Y0 - 3.2, gx + 0.2, VARACTOR_Y - 0.33 + 0.145)
    jog("Metal1", "Metal2", gx, VARACTOR_Y - 0.33)

# fixed capacitors
# Top plates join their own side, and bottom plates cross to the other on Metal4.
CAP_Y = PAIR_TOP + 6.0
FIXED_SIDE = 15.1
fixed = pcell("cmim", w=f"{FIXED_SIDE}u", l=f"{FIXED_SIDE}u")
for sign, strap_y in ((-1, CAP_Y + 3.0), (1, CAP_Y + 12.0)):
    x = -11.4 - FIXED_SIDE if sign < 0 else 11.4
    place(fixed, x, CAP_Y)
    inner = x + FIXED_SIDE if sign < 0 else x
    box("TopMetal1", inner + sign * 1.0, CAP_Y - 0.01, sign * 4.0, CAP_Y + FIXED_SIDE + 0.01)
    rim = inner - sign * 0.3
    cuts("Via4", rim - 0.2, strap_y - 0.4, rim + 0.2, strap_y + 0.4, 0.41)
    box("Metal4", rim + sign * 0.3, strap_y - 0.5, -sign * 7.8, strap_y + 0.5)
    stack("Metal4", "TopMetal1", -sign * 7.0, strap_y, columns=3, rows=2, top_columns=2, top_rows=1)
both("TopMetal1", TRUNK[0], TANK_TOP, TRUNK[1], CAP_Y + FIXED_SIDE - 1.0)
for sign in (-1, 1):
    cuts("TopVia2", sign * 7.0 - 0.5, TANK_BOTTOM + 0.6, sign * 7.0 + 0.5, CAP_Y + FIXED_SIDE - 1.6, 2.0)

# damping resistors, tank ends inside, the common end outside
RES_Y = CAP_Y + 19.0
damper = pcell("rsil", w="1u", l="41u")
place(damper, -2.5, RES_Y, rotation=1)
place(damper, -2.5, RES_Y, rotation=1, mirror=True)
for sign in (-1, 1):
    head = sign * 2.3
    box("Metal1", head - 0.13, RES_Y + 0.02, head + 0.13, RES_Y + 2.3)
    stack("Metal1", "TopMetal1", sign * 2.3, RES_Y + 2.0)
    box("TopMetal1", sign * 1.35, RES_Y + 1.05, sign * 7.0, RES_Y + 2.95)
    far = sign * (2.5 + 41.0 + 0.2)
    box("Metal1", far - 0.13, RES_Y + 0.02, far + 0.13, RES_Y + 3.35)
    stack("Metal1", "Metal3", far, RES_Y + 3.0)
box("Metal3", -44.2, RES_Y + 2.7, 44.2, RES_Y + 3.3)
both("TopMetal1", TRUNK[0], CAP_Y + FIXED_SIDE - 1.0, TRUNK[1], RES_Y + 2.95)
for sign in (-1, 1):
    cut("TopVia2", sign * 7.0, RES_Y + 2.0)

# ports
label("TopMetal2", "tp", -7.0, YTOP - 1.0)
label("TopMetal2", "tn", 7.0, YTOP - 1.0)
label("Metal2", "tail", 0.0, YTOP - 0.5)
label("Metal2", "vtune", -53.0, VTUNE_Y)
for bit, y in FT_Y.items():
    label("Metal2", f"ft{bit}", -53.0, y)
label("Metal1", "vss", -52.0, -0.7)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# picture of the drawn core
view = pya.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
tech = os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp")
view.load_layer_props(tech)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PICTURE, 900, 900)
