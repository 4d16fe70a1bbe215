"""Layout of rail_div (ip/rail_div.sp): writes build/layout/rail_div.gds, top cell rail_div.

The string's 349 rhigh units (w 1.4 um, l 20 um) stand upright in one array of 7 rows and
53 columns, pitch 2.3 um across and 24 um up; the two columns at the ends are dummies, so
every row has a dummy at each end. Column dx runs from -26 to 26 (0 in the middle), row r
from 0 at the bottom to 6 at the top. Segments, from VDD down: A above tap (216), B tap to
tapw (7), C tapw to foot (119), D foot to footw (6), E footw to VSS (1); S is an inner
dummy, d an end dummy. Map, dx -26 at the left, top row first:

  r6  dACACAACAACAACAACAACAACASSDSSACAACAACAACAACAACAACACAd
  r5  dACACAACAACAACAACAACAACACCDBBACAACAACAACAACAACAACACAd
  r4  dACACAACAACAACAACAACAACABADACACAACAACAACAACAACAACACAd
  r3  dACACAACAACAACAACAACAACABAEACACAACAACAACAACAACAACACAd
  r2  dACACAACAACAACAACAACAACABADACACAACAACAACAACAACAACACAd
  r1  dACACAACAACAACAACAACAACACCDBBACAACAACAACAACAACAACACAd
  r0  dACACAACAACAACAACAACAACASSDSSACAACAACAACAACAACAACACAd

How the order was chosen. With seven rows a column holds 7 units, and 119 = 17 x 7: C is
16 outer columns and 7 units in the middle, A 30 outer columns and 6 units in the middle.
The outer columns (|dx| 3 to 25) are whole columns of A or C that interleave over the width
and mirror about dx 0, so each of A and C has its centroid there. The middle five columns
hold E in the array's centre with D three above and three below it, B, the rest of C and A,
and 8 inner dummies in the top and bottom rows. B and C each have an odd count, so neither
can mirror about the centre that E holds; each takes 3 units in one column at dx -2 or 2
(rows 2 to 4) and two pairs at rows 1 and 5 on the other side, whose x sums cancel
(B: -2 x 3 + (1 + 2) x 2 = 0; C likewise). Among the outer patterns with no two C columns
side by side, this one keeps a quadratic gradient small on both ratios as well: the mean
x^2 of the units below tap is 3.9% under that of the string (footw shorted), the mean x^2
below tapw 0.9% over it; in y, 0.5% under and 0.9% over.

Centroids, relative to the array's centre (the middle of unit dx 0, r 3), x and y in um:
A above tap, B tap to tapw, C tapw to foot, D foot to footw, E footw to VSS: all (0, 0),
exactly, so a linear gradient of sheet resistance in x or y changes every segment by the
same share and leaves both tap ratios as they are. The script checks this and prints them.

Series order. Each outer column is 7 units in series, joined head to head by straight
Metal1 across the channels between rows; the columns of one segment join at the array's
bottom or top edge (a Metal1 jumper for neighbours, else Metal1 stubs to a Metal2 track
there). A runs from VDD at dx -25 bottom through the left columns, the middle (dx -1 down,
dx 1 up) and the right columns to dx 25 bottom, whence tap returns along the bottom edge.
C runs from tapw (dx 2, row 4 top) down dx 2, through its pairs at rows 1 and 5, out through
the left columns to dx -24, along the top edge to dx 24 and back in through the right
columns to foot at dx 4 top; foot joins D at dx 0 top. D: dx 0 rows 6 to 4, then rows 0
to 2, whose top meets E's foot at footw; E's top is VSS.

Floor plan, in um, origin at the lower left:
  x 1-2, 125-126      left and right substrate ties (VSS), joined to the ties below and above
  y 0-1               substrate tie (VSS) under the array
  y 1.5-3.4           bottom edge channel: Metal2 tracks of A links, C links, tap
  y 4-168             the array: row r at y 4 + 24 r to 24 + 24 r, column dx at x 62.8 + 2.3 dx
                      to 64.2 + 2.3 dx; between rows, channels of four Metal2 tracks for the
                      middle's links
  y 168.6-170.5       top edge channel: Metal2 tracks of A links, C links, the long C link
  y 171-172           substrate tie (VSS) over the array
  y 173.5-182.4       the two switches (8/0.45 sg13_hv_nmos) over the middle: xsww at x 63,
                      xsw at x 70, sources down to the tie, drains on Metal3 risers from the
                      array, gates hysw and hys above
Metal3 risers run up the 0.9 um gaps between columns (never over a unit) between the
channels, and up to the switches' drains. The dummies are the rhigh cell with its PolyRes
body drawn as GatPoly (the same poly) and no HeatRes marker, as in bg_amp.py: the LVS reads
them as poly wiring; a Metal1 strip over each ties both its heads to VSS.
Ports: VDD (Metal2, left of the bottom edge), tap (Metal2, right of the bottom edge), tapw
(Metal3, between the switches), hys, hysw (Metal1, gate pads), VSS (Metal1, the tie);
foot and footw are labelled on Metal2 for the benches' probes.
"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import box, via_stack  # noqa: E402

top = gdstk.Cell("rail_div")
library = gdstk.Library("rail_div", unit=1e-6, precision=1e-9)

unit = kit.pcell_unit(library, "rhigh", "rhigh_w1p4_l20", w="1.4u", l="20u", b="0")
switch = kit.pcell_unit(library, "nmosHV", "nmos_hv_w8_l0p45", w="8u", l="0.45u", ng="1")

dummy = kit.dummy_of(unit, "rhigh_w1p4_l20_dummy")
library.add(dummy)

# ---------------------------------------------------------------- the map
ROWS, HALF = 7, 26                       # rows 0..6, columns dx -26..26
PITCH_X, PITCH_Y = 2.3, 24.0
X0, Y0 = 3.0, 4.0                        # body corner of unit dx -26, row 0
L_UNIT = 20.0
OUTER = "ACAACAACAACAACAACAACACA"        # dx 3..25 (and -3..-25)
MIDDLE = {                               # dx -2..2, rows 6..0
    6: "SSDSS",
    5: "CCDBB",
    4: "BADAC",
    3: "BAEAC",
    2: "BADAC",
    1: "CCDBB",
    0: "SSDSS",
}
COUNTS = {"A": 216, "B": 7, "C": 119, "D": 6, "E": 1}


def segment(dx, r):
    """The segment of the unit at (dx, r): A..E, S an inner dummy, d an end dummy."""
    if abs(dx) == HALF:
        return "d"
    if abs(dx) >= 3:
        return OUTER[abs(dx) - 3]
    return MIDDLE[r][dx + 2]


def ux(dx):
    """Left edge of the body of the units in column dx."""
    return X0 + (dx + HALF) * PITCH_X


def uy(r):
    """Bottom of the body of the units in row r."""
    return Y0 + r * PITCH_Y


def cx(dx):
    """Centre of column dx."""
    return ux(dx) + 0.7


def gap(g):
    """Centre of the gap between columns g and g + 1."""
    return ux(g) + 1.85


# head Metal1 of the kit cell, relative to the body: x 0.02..1.38, y -0.41..-0.15, 20.15..20.41
HEAD_Y = {"bottom": (-0.41, -0.15), "top": (L_UNIT + 0.15, L_UNIT + 0.41)}


def head_box(dx, r, side):
    y0, y1 = HEAD_Y[side]
    return ux(dx) + 0.02, uy(r) + y0, ux(dx) + 1.38, uy(r) + y1


def channel_of(r, side):
    """Channel c lies under row c: 0 is the bottom edge, 7 the top edge."""
    return r if side == "bottom" else r + 1


TRACK_PITCH = 0.7
TRACK_W = 0.4


def track_y(c, index):
    """Centre of Metal2 track `index` in channel c (counted away from the row under it, or
    down from row 0 in the bottom edge channel)."""
    if c == 0:
        return uy(0) - 0.41 - 0.45 - TRACK_PITCH * index
    return uy(c - 1) + L_UNIT + 0.41 + 0.45 + TRACK_PITCH * index


# ---------------------------------------------------------------- metal with its nets
# every drawn Metal1..3 box is kept with its net, so that the script can look for shorts
# and spacing before the DRC and the LVS do
DRAWN = {"Metal1": [], "Metal2": [], "Metal3": []}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21}


def metal(name, net, x0, y0, x1, y1):
    box(top, name, x0, y0, x1, y1)
    DRAWN[name].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))


def via12(net, x, y):
    via_stack(top, x, y, "Metal1", "Metal2", width=0.4, height=0.4)
    DRAWN["Metal1"].append((x - 0.2, y - 0.2, x + 0.2, y + 0.2, net))
    DRAWN["Metal2"].append((x - 0.2, y - 0.2, x + 0.2, y + 0.2, net))


def via23(net, x, y):
    via_stack(top, x, y, "Metal2", "Metal3", width=0.4, height=0.4)
    DRAWN["Metal2"].append((x - 0.2, y - 0.2, x + 0.2, y + 0.2, net))
    DRAWN["Metal3"].append((x - 0.2, y - 0.2, x + 0.2, y + 0.2, net))


def via13(net, x, y, size=0.5):
    via_stack(top, x, y, "Metal1", "Metal3", width=size, height=size)
    for name in ("Metal1", "Metal2", "Metal3"):
        DRAWN[name].append((x - size / 2, y - size / 2, x + size / 2, y + size / 2, net))


def check_spacing():
    """Boxes of different nets that touch or lie closer than the metal's least space."""
    problems = []
    for name, boxes in DRAWN.items():
        space = SPACE[name]
        ordered = sorted(boxes)
        for i, (x0, y0, x1, y1, net) in enumerate(ordered):
            for a0, b0, a1, b1, other in ordered[i + 1:]:
                if a0 >= x1 + space:
                    break
                if other == net:
                    continue
                if b0 < y1 + space and y0 < b1 + space:
                    gap_x = max(a0 - x1, x0 - a1, 0)
                    gap_y = max(b0 - y1, y0 - b1, 0)
                    if (gap_x ** 2 + gap_y ** 2) ** 0.5 < space - 1e-6:
                        problems.append(f"{name}: {net} {(x0, y0, x1, y1)} and {other} "
                                        f"{(a0, b0, a1, b1)}")
    return problems


# ---------------------------------------------------------------- series order
OTHER = {"top": "bottom", "bottom": "top"}


def columns(dxs, first):
    """Whole columns in series, the first entered at `first`, the next at the other end."""
    units, side = [], first
    for dx in dxs:
        rows = range(ROWS) if side == "bottom" else range(ROWS - 1, -1, -1)
        units += [(dx, r, side) for r in rows]
        side = OTHER[side]
    return units


A_LEFT = [-25, -23, -21, -20, -18, -17, -15, -14, -12, -11, -9, -8, -6, -5, -3]
A_RIGHT = [3, 5, 6, 8, 9, 11, 12, 14, 15, 17, 18, 20, 21, 23, 25]
C_LEFT = [-4, -7, -10, -13, -16, -19, -22, -24]
C_RIGHT = [24, 22, 19, 16, 13, 10, 7, 4]

# a unit is (dx, row, the end where the string enters it); a string between two units names
# the net of their junction where it is routed by hand (ROUTES); other junctions are straight
# links, jumpers between neighbours, or links along an edge channel
STRING = [
    "VDD", *columns(A_LEFT, "bottom"),
    "a_left", (-1, 4, "top"), (-1, 3, "top"), (-1, 2, "top"),
    "a_mid", (1, 2, "bottom"), (1, 3, "bottom"), (1, 4, "bottom"),
    "a_right", *columns(A_RIGHT, "top"),
    "tap", (2, 1, "top"), (1, 1, "bottom"),
    "b_mid1", (-2, 2, "bottom"), (-2, 3, "bottom"), (-2, 4, "bottom"),
    "b_mid2", (1, 5, "bottom"), (2, 5, "top"),
    "tapw", (2, 4, "top"), (2, 3, "top"), (2, 2, "top"),
    "c_mid1", (-1, 1, "top"), (-2, 1, "bottom"),
    "c_mid2", (-2, 5, "bottom"), (-1, 5, "top"),
    "c_mid3", *columns(C_LEFT, "top"),
    "c_long", *columns(C_RIGHT, "top"),
    "foot", (0, 6, "top"), (0, 5, "top"), (0, 4, "top"),
    "d_mid", (0, 0, "bottom"), (0, 1, "bottom"), (0, 2, "bottom"),
    "footw", (0, 3, "bottom"), "VSS",
]
BOUNDARY = {"tap": "A", "tapw": "B", "foot": "C", "footw": "D", "VSS": "E"}   # net: segment above

# hand routes: Metal2 track index in each channel, Metal3 risers (gap g, from channel, to
# channel), and extra reaches of a track (channel, x)
X_RING_L, X_RING_R = ux(-HALF) - 2.0, ux(HALF) + 1.4 + 2.0
ROUTES = {
    "VDD": {"tracks": {0: 0}, "reach": [(0, X_RING_L - 1.0)]},
    "a_left": {"tracks": {7: 0, 5: 0}, "risers": [(-1, 7, 5)]},
    "a_mid": {"tracks": {2: 3}},
    "a_right": {"tracks": {5: 0, 7: 0}, "risers": [(2, 5, 7)]},
    "tap": {"tracks": {0: 2, 2: 0}, "risers": [(2, 0, 2)], "reach": [(0, X_RING_R + 1.0)]},
    "b_mid1": {"tracks": {2: 2}},
    "b_mid2": {"tracks": {5: 1}},
    "tapw": {"tracks": {5: 2}},
    "c_mid1": {"tracks": {2: 1}},
    "c_mid2": {"tracks": {2: 0, 5: 2}, "risers": [(-3, 2, 5)]},
    "c_mid3": {"tracks": {5: 2, 7: 1}, "risers": [(-2, 5, 7)]},
    "c_long": {"tracks": {7: 2}},
    "foot": {"tracks": {7: 1}},
    "d_mid": {"tracks": {4: 1, 0: 0}, "risers": [(-1, 4, 0)]},
    "footw": {"tracks": {3: 0}},
    "VSS": {"tracks": {4: 0}, "reach": [(4, cx(-HALF))]},
}
EDGE_TRACK = {"A": 0, "C": 1}            # links between whole columns along the edges
RISER_W = 0.4


def walk():
    """Units with their nets (bottom head, top head), and the junctions in series order."""
    nets, junctions = {}, []
    counter = {seg: 0 for seg in COUNTS}
    pending, previous = None, None
    for item in STRING:
        if isinstance(item, str):
            pending = item
            if item == "VSS":
                dx, r, side = previous
                nets[(dx, r)][OTHER[side]] = "VSS"
                junctions.append(("VSS", previous, None))
            continue
        dx, r, side = item
        seg = segment(dx, r)
        assert (dx, r) not in nets, f"unit {(dx, r)} twice"
        assert seg in COUNTS, f"unit {(dx, r)} is {seg}"
        if previous is None:
            net = pending
        elif pending is not None:
            net = pending
        else:
            previous_seg = segment(*previous[:2])
            counter[previous_seg] += 1
            net = f"{previous_seg.lower()}{counter[previous_seg]}"
        nets[(dx, r)] = {side: net}
        if previous is not None:
            pdx, pr, pside = previous
            nets[(pdx, pr)][OTHER[pside]] = net
            junctions.append((net, previous, item))
        else:
            junctions.append((net, None, item))
        previous, pending = item, None
    return nets, junctions


NETS, JUNCTIONS = walk()
for seg, count in COUNTS.items():
    drawn = sum(1 for dx, r in NETS if segment(dx, r) == seg)
    assert drawn == count, f"{seg}: {drawn} units, {count} wanted"


def centroids():
    """Centroid of each segment relative to the array's centre, in um."""
    result = {}
    for seg in COUNTS:
        units = [(dx, r) for dx, r in NETS if segment(dx, r) == seg]
        result[seg] = (sum(dx * PITCH_X for dx, _ in units) / len(units),
                       sum((r - 3) * PITCH_Y for _, r in units) / len(units))
    return result


CENTROIDS = centroids()
assert all(abs(x) < 1e-9 and abs(y) < 1e-9 for x, y in CENTROIDS.values()), CENTROIDS

# ---------------------------------------------------------------- units and dummies
for dx in range(-HALF, HALF + 1):
    for r in range(ROWS):
        real = segment(dx, r) in COUNTS
        kit.place(top, unit if real else dummy, ux(dx), uy(r))
        if real:
            for side in ("bottom", "top"):
                DRAWN["Metal1"].append((*head_box(dx, r, side), NETS[(dx, r)][side]))

# ---------------------------------------------------------------- substrate ties (VSS)
Y_RING_B = uy(0) - 4.0                   # the tie under the array, 1 um
Y_RING_T = uy(ROWS - 1) + L_UNIT + 3.0   # the tie over it, 1 um
RING = [(X_RING_L, Y_RING_B, X_RING_R, Y_RING_B + 1.0),
        (X_RING_L, Y_RING_T, X_RING_R, Y_RING_T + 1.0),
        (X_RING_L, Y_RING_B, X_RING_L + 1.0, Y_RING_T + 1.0),
        (X_RING_R - 1.0, Y_RING_B, X_RING_R, Y_RING_T + 1.0)]
for index, (x0, y0, x1, y1) in enumerate(RING):
    # the side ties leave their contacts off the corners that the lower and upper ones have
    contacts = None if index < 2 else (x0, y0 + 1.3, x1, y1 - 1.3)
    kit.substrate_tie(top, x0, y0, x1, y1, contacts=contacts)
    DRAWN["Metal1"].append((x0, y0, x1, y1, "VSS"))

# dummies: Metal1 over each, both heads to VSS, and down or up to the tie at the edges
for dx in (-HALF, HALF):
    metal("Metal1", "VSS", ux(dx) + 0.02, Y_RING_B + 0.5, ux(dx) + 1.38, Y_RING_T + 0.5)
for dx in (-2, -1, 1, 2):
    metal("Metal1", "VSS", ux(dx) + 0.02, Y_RING_B + 0.5, ux(dx) + 1.38, uy(0) + L_UNIT + 0.41)
    metal("Metal1", "VSS", ux(dx) + 0.02, uy(ROWS - 1) - 0.41, ux(dx) + 1.38, Y_RING_T + 0.5)


# ---------------------------------------------------------------- junctions
def pin_point(dx, r, side, c, y):
    """Metal1 stub from a head to the track at y in its channel, with a Via1 there."""
    x = cx(dx)
    h0, h1 = head_box(dx, r, side)[1::2]
    net = NETS[(dx, r)][side]
    metal("Metal1", net, x - 0.2, min(h0, y - 0.2), x + 0.2, max(h1, y + 0.2))
    via12(net, x, y)
    return x


def straight(net, lower, upper):
    """Head-to-head Metal1 across a channel: the top of `lower` to the bottom of `upper`."""
    dx, r = lower
    metal("Metal1", net, ux(dx) + 0.02, uy(r) + L_UNIT + 0.15, ux(dx) + 1.38,
          uy(upper[1]) - 0.15)


def jumper(net, a, b, side):
    """Metal1 between the heads at one end of two neighbours in a row."""
    (dxa, r), (dxb, _) = a, b
    y0, y1 = HEAD_Y[side]
    metal("Metal1", net, ux(min(dxa, dxb)) + 0.02, uy(r) + y0, ux(max(dxa, dxb)) + 1.38,
          uy(r) + y1)


def route(net, pins, spec):
    """A hand route: stubs from the pins (dx, r, side) to the net's tracks, Metal3 risers
    between channels in column gaps, and one Metal2 span in each channel."""
    reach = {c: [] for c in spec["tracks"]}
    for dx, r, side, link in pins:
        c = channel_of(r, side)
        y = track_y(c, spec["tracks"][c])
        if link:                           # a straight link crosses the channel: a via on it
            via12(net, cx(dx), y)
            reach[c].append(cx(dx))
        else:
            reach[c].append(pin_point(dx, r, side, c, y))
    for g, ca, cb in spec.get("risers", []):
        x = gap(g)
        ya, yb = track_y(ca, spec["tracks"][ca]), track_y(cb, spec["tracks"][cb])
        metal("Metal3", net, x - RISER_W / 2, min(ya, yb) - 0.2, x + RISER_W / 2,
              max(ya, yb) + 0.2)
        via23(net, x, ya)
        via23(net, x, yb)
        reach[ca].append(x)
        reach[cb].append(x)
    for c, x in spec.get("reach", []):
        reach[c].append(x)
        if c == 4 and net == "VSS":      # onto the left dummy column's Metal1
            via12(net, x, track_y(c, spec["tracks"][c]))
    for c, xs in reach.items():
        y = track_y(c, spec["tracks"][c])
        metal("Metal2", net, min(xs) - 0.2, y - TRACK_W / 2, max(xs) + 0.2, y + TRACK_W / 2)


def exit_side(unit_item):
    return OTHER[unit_item[2]]


for net, before, after in JUNCTIONS:
    pins = []
    if before is not None and after is not None:
        (adx, ar, aside), (bdx, br, bside) = before, after
        out = OTHER[aside]
        if adx == bdx and abs(ar - br) == 1 and \
                ((out, bside) == ("top", "bottom") and br == ar + 1 or
                 (out, bside) == ("bottom", "top") and br == ar - 1):
            lower, upper = ((adx, ar), (bdx, br)) if br > ar else ((bdx, br), (adx, ar))
            straight(net, lower, upper)
            pins = [(lower[0], lower[1], "top", True)]
        elif ar == br and abs(adx - bdx) == 1 and out == bside:
            jumper(net, (adx, ar), (bdx, br), out)
            pins = [(adx, ar, out, False)]
        else:
            pins = [(adx, ar, out, False), (bdx, br, bside, False)]
            if net not in ROUTES:
                c = channel_of(ar, out)
                assert c == channel_of(br, bside) and c in (0, ROWS), f"{net}: no route"
                seg = segment(adx, ar)
                route(net, pins, {"tracks": {c: EDGE_TRACK[seg]}})
                continue
    elif after is not None:                 # VDD, the string's start
        pins = [(after[0], after[1], after[2], False)]
    else:                                   # VSS, its end
        pins = [(before[0], before[1], OTHER[before[2]], False)]
    if net in ROUTES:
        if len(pins) == 1 and pins[0][3] is False and net not in ("VDD", "VSS") and \
                before is not None and after is not None:
            # a jumper's net that also goes elsewhere: none in this string
            raise AssertionError(f"{net}: routed jumper")
        route(net, pins, ROUTES[net])

# ---------------------------------------------------------------- switches over the middle
SW_Y = Y_RING_T + 2.5                    # Activ bottom
SWITCHES = {"footw": (0, "hysw"), "foot": (3, "hys")}    # drain net: (riser gap, gate net)
DRAIN_Y = SW_Y + 4.0
for drain, (g, gate) in SWITCHES.items():
    x = gap(g) - 1.6                     # device origin: its drain pad sits on the riser
    kit.place(top, switch, x, SW_Y)
    # source: the left strip down to the tie
    metal("Metal1", "VSS", x + 0.07, Y_RING_T + 0.5, x + 0.23, SW_Y + 8.0)
    # drain: the right strip, a bar out to the riser's via stack
    metal("Metal1", drain, x + 0.9, SW_Y, x + 1.06, SW_Y + 8.0)
    metal("Metal1", drain, x + 0.9, DRAIN_Y - 0.2, gap(g) + 0.25, DRAIN_Y + 0.2)
    via13(drain, gap(g), DRAIN_Y)
    # gate head above: poly, one contact, a Metal1 pad
    g0, g1 = x + 0.34, x + 0.79
    box(top, "GatPoly", g0, SW_Y + 8.0, g1, SW_Y + 8.9)
    kit.cut_array(top, "Cont", g0 + 0.1, SW_Y + 8.45, g1 - 0.1, SW_Y + 8.8)
    metal("Metal1", gate, g0, SW_Y + 8.4, g1, SW_Y + 8.85)
    kit.pin_label(top, "Metal1", gate, g0, SW_Y + 8.4, g1, SW_Y + 8.85)

# risers from the array to the drains, and tapw up to its pin between the switches
RISERS = {"footw": (0, 3, 0), "foot": (3, 7, 1)}           # net: gap, channel, track
for net, (g, c, index) in RISERS.items():
    x, y = gap(g), track_y(c, index)
    via23(net, x, y)
    metal("Metal3", net, x - RISER_W / 2, y - 0.2, x + RISER_W / 2, DRAIN_Y + 0.25)
    metal("Metal2", net, min(x, cx(0)) - 0.2, y - TRACK_W / 2, max(x, cx(0)) + 0.2,
          y + TRACK_W / 2)
TAPW_PIN_Y = DRAIN_Y
x, y = gap(1), track_y(5, 2)
via23("tapw", x, y)
metal("Metal2", "tapw", x - 0.2, y - TRACK_W / 2, cx(2) + 0.2, y + TRACK_W / 2)
metal("Metal3", "tapw", x - RISER_W / 2, y - 0.2, x + RISER_W / 2, TAPW_PIN_Y + 1.0)

# ---------------------------------------------------------------- ports and probed nets
kit.pin_label(top, "Metal2", "VDD", X_RING_L - 1.0, track_y(0, 0) - 0.2, X_RING_L,
              track_y(0, 0) + 0.2)
kit.pin_label(top, "Metal2", "tap", X_RING_R, track_y(0, 2) - 0.2, X_RING_R + 1.0,
              track_y(0, 2) + 0.2)
kit.pin_label(top, "Metal3", "tapw", gap(1) - RISER_W / 2, TAPW_PIN_Y, gap(1) + RISER_W / 2,
              TAPW_PIN_Y + 1.0)
kit.pin_label(top, "Metal1", "VSS", X_RING_L + 10.0, Y_RING_B, X_RING_L + 12.0, Y_RING_B + 1.0)
y = track_y(7, 1)
kit.pin_label(top, "Metal2", "foot", cx(1) - 0.5, y - 0.2, cx(1) + 0.5, y + 0.2)
y = track_y(3, 0)
kit.pin_label(top, "Metal2", "footw", gap(0) - 0.4, y - 0.2, gap(0) - 0.1, y + 0.2)

problems = check_spacing()
if problems:
    print("\n".join(problems[:40]), file=sys.stderr)
    raise SystemExit(f"rail_div.py: {len(problems)} metal shorts or spacing errors")

library.add(top)
kit.BUILD.mkdir(parents=True, exist_ok=True)
output = kit.BUILD / "rail_div.gds"
library.write_gds(str(output))
(x_min, y_min), (x_max, y_max) = top.bounding_box()
print(f"{output}: {x_max - x_min:.1f} x {y_max - y_min:.1f} um")
for seg, (x, y) in CENTROIDS.items():
    print(f"  centroid {seg}: ({round(x, 6) + 0.0:+.3f}, {round(y, 6) + 0.0:+.3f}) um")
