"""Layout of bg_amp (ip/bg_amp.sp): writes build/layout/bg_amp.gds, top cell bg_amp.

Floor plan, in um, origin at the lower left:
  y 0-1       VSS rail, a substrate tie with Metal1 and Metal2 over it, out to xcl's right edge
  y 2-9       four rhigh strips lying along x 1-73 (heads to x 0.6 and 73.8), 2 um apart:
              dummy, xrsa, xrsb, dummy; sa and sb heads at the left, rising at x 0.9 (sa on
              Metal3, sb on Metal2), VSS heads at the right under a Metal1 bar
  y 10-11     substrate tie above the strips
  y 11.5-13   sb and sa tracks (Metal2) under the mirror
  y 13.5-24   mirror row DABBAD (A xmna, B xmnb, 10u/8u fingers), gate rail d1 above
  y 25-26     substrate tie between the nMOS rows
  y 28-38     second stage D + ten xmcs + D (8u/1u), gate rail o1 above; xmhold, xmhs
  y 40-99     one NWell on VDD, ringed by well ties, one more row between the pair rows:
    y 43-47   load row D L L L T L L D (xmpl 1-5, xmpt), gate rail pb above
    y 48-71   pair row 1 DABBAD (A xmpa on inp, B xmpb on inn, 20u/5u fingers)
    y 73-97   pair row 2 DBAABD, so that A and B share one centroid
  x 67-69     Rz (rppd) standing, o1 at its foot, z at its head
  x 74-138    xcl (out to VSS) at y 2-66, right of the strips; xcc (z over out) at y 71-110
              and x 74-113
The dummy strips are the rhigh cell with its PolyRes body drawn as GatPoly (the same poly)
and no HeatRes marker, so the LVS reads them as poly wiring; both their heads are on VSS.
Routing: Metal1 in the devices, Metal2 across rows, Metal3 trunks up the left side (inp,
inn, tail, d1, o1) and at x 65.5 (out), Metal4 and Metal5 to the capacitors.
"""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import (  # noqa: E402
    box, gate_head, sides, strip, strip_to_track, track, via1, via_stack)

top = gdstk.Cell("bg_amp")
library = gdstk.Library("bg_amp", unit=1e-6, precision=1e-9)


# devices
pair_unit = kit.pcell_unit(library, "pmosHV", "pmos_hv_w20_l5", w="20u", l="5u", ng="1")
load_unit = kit.pcell_unit(library, "pmosHV", "pmos_hv_w2_l5", w="2u", l="5u", ng="1")
mirror_unit = kit.pcell_unit(library, "nmosHV", "nmos_hv_w10_l8", w="10u", l="8u", ng="1")
stage_unit = kit.pcell_unit(library, "nmosHV", "nmos_hv_w8_l1", w="8u", l="1u", ng="1")
hold_unit = kit.pcell_unit(library, "nmosHV", "nmos_hv_w1_l0p45", w="1u", l="0.45u", ng="1")
pull_unit = kit.pcell_unit(library, "nmosHV", "nmos_hv_w2_l5", w="2u", l="5u", ng="1")
resistor_unit = kit.pcell_unit(library, "rppd", "rppd_w1_l52", w="1u", l="52u", b="0")
degeneration_unit = kit.pcell_unit(library, "rhigh", "rhigh_w1_l72", w="1u", l="72u", b="0")
cc_cell = kit.pcell_unit(library, "cmim", "cmim_w37p5_l37p5", w="37.5u", l="37.5u")
cl_cell = kit.pcell_unit(library, "cmim", "cmim_w62p5_l62p5", w="62.5u", l="62.5u")


dummy_strip = kit.dummy_of(degeneration_unit, "rhigh_w1_l72_dummy")
library.add(dummy_strip)


# ---------------------------------------------------------------- unit helpers
def trunk_via(x, y):
    """Metal2 track onto a Metal3 trunk."""
    via_stack(top, x, y, "Metal2", "Metal3")


def tie_dummy(x, y, length, width, rail):
    """Short a dummy unit's gate to both its strips on the gate rail above it (its strips
    are drawn down to the row's supply by the row itself)."""
    box(top, "Metal1", x + 0.07, rail[0], x + length + 0.61, rail[1])
    for a, b in (strip(x, length, "left"), strip(x, length, "right")):
        box(top, "Metal1", a, y + width, b, rail[1])


# ---------------------------------------------------------------- rails, ties, trunks
VSS_RAIL = (0.5, 0.0, 138.1, 1.0)                    # to xcl's plate edge
kit.vss_rail(top, *VSS_RAIL)
# strips' extent along x (RES_X to RES_X + 72, heads 0.61 beyond); a tie above them
RES_X, RES_LENGTH = 1.2, 72.0
RES_TIE = (RES_X - 0.6, 10.0, RES_X + RES_LENGTH + 0.61, 11.0)
kit.substrate_tie(top, *RES_TIE)
MID_TIE = (7.0, 25.3, 53.0, 26.1)
kit.substrate_tie(top, *MID_TIE)
kit.substrate_tie(top, 7.0, RES_TIE[3], 7.8, MID_TIE[1],
                  contacts=(7.0, RES_TIE[3] + 0.3, 7.8, MID_TIE[1] - 0.3))

TRUNK = {"inp": 1.0, "inn": 2.0, "tail": 3.0, "d1": 4.0, "o1": 5.0}
OUT_TRUNK = 65.5
trunk_span = {net: [] for net in TRUNK}


def to_trunk(net, y, x_end):
    """Metal2 track from a left trunk to x_end at y, with the via onto the trunk."""
    track(top, TRUNK[net] - 0.25, x_end, y)
    trunk_via(TRUNK[net], y)
    trunk_span[net].append(y)


# ---------------------------------------------------------------- degeneration, rhigh strips
# xrsa (sa) and xrsb (sb) side by side between two dummy strips, all alike and current
# flowing the same way; sa and sb rise from their left heads at one x, sa on Metal3 to the
# upper track, sb on Metal2 to the lower one
RES_ROWS = ["dummy", "sa", "sb", "dummy"]                          # net of the left head
RES_Y0, RES_PITCH = 2.0, 2.0                                      # strip y0, bottom up
RES_TRACK = {"sa": 12.6, "sb": 11.7}                              # Metal2 under the mirror
HEAD = (RES_X - 0.41, RES_X - 0.15)                               # left head Metal1, x
RISER_X = sum(HEAD) / 2                                           # Via1 on the head
for row, net in enumerate(RES_ROWS):
    y0 = RES_Y0 + RES_PITCH * row
    kit.place(top, dummy_strip if net == "dummy" else degeneration_unit, RES_X, y0 + 1.0,
              rotation=-math.pi / 2)
    if net == "dummy":                                # left head to the rail or the tie
        y_vss = VSS_RAIL[3] if row == 0 else RES_TIE[1]
        box(top, "Metal1", HEAD[0], y_vss, HEAD[1], y0 + 0.5)
        continue
    y_head = y0 + 0.5
    via1(top, RISER_X, y_head)
    if net == "sa":
        via_stack(top, RISER_X, y_head, "Metal2", "Metal3")
        box(top, "Metal3", RISER_X - 0.25, y_head, RISER_X + 0.25, RES_TRACK[net])
        via_stack(top, RISER_X, RES_TRACK[net], "Metal2", "Metal3")
    else:
        box(top, "Metal2", RISER_X - 0.25, y_head - 0.25, RISER_X + 0.25,
            RES_TRACK[net] + 0.25)
# right heads on VSS: one Metal1 bar from the rail to the tie
box(top, "Metal1", RES_X + RES_LENGTH + 0.15, VSS_RAIL[1], RES_TIE[2], RES_TIE[3])

# ---------------------------------------------------------------- mirror row (xmna A, xmnb B)
N1_X, N1_Y, N1_PITCH, N1_L, N1_W = 9.5, 13.5, 9.6, 8.0, 10.0
N1_ORDER = "DABBAD"
N1_O1 = N1_Y + 5.0
MIRROR_SOURCE = {"A": RES_TRACK["sa"], "B": RES_TRACK["sb"]}
first = N1_X + N1_PITCH + 0.34
last = N1_X + N1_PITCH * (len(N1_ORDER) - 2) + 0.34 + N1_L
rail = (N1_Y + N1_W + 0.4, N1_Y + N1_W + 0.85)
box(top, "Metal1", first, rail[0], last, rail[1])
o1_end = 0.0
source_end = {"A": 0.0, "B": 0.0}
for index, kind in enumerate(N1_ORDER):
    x = N1_X + N1_PITCH * index
    kit.place(top, mirror_unit, x, N1_Y)
    source, drain = sides(index, len(N1_ORDER))
    gate_head(top, x, N1_Y, N1_L, N1_W)
    s0, s1 = strip(x, N1_L, source)
    d0, d1 = strip(x, N1_L, drain)
    if kind == "D":
        box(top, "Metal1", s0, RES_TIE[3], s1, N1_Y)
        box(top, "Metal1", d0, RES_TIE[3], d1, N1_Y)
        tie_dummy(x, N1_Y, N1_L, N1_W, rail)
        continue
    y_source = MIRROR_SOURCE[kind]                          # sa under A, sb under B
    box(top, "Metal1", s0, y_source, s1, N1_Y)
    source_end[kind] = max(source_end[kind], strip_to_track(top, x, N1_L, source, y_source) + 0.25)
    if kind == "A":
        box(top, "Metal1", d0, N1_Y + N1_W, d1, rail[1])      # diode: drain on d1
    else:
        o1_end = max(o1_end, strip_to_track(top, x, N1_L, drain, N1_O1) + 0.25)
for kind, net in (("A", "sa"), ("B", "sb")):
    track(top, RISER_X - 0.25, source_end[kind], RES_TRACK[net])
to_trunk("o1", N1_O1, o1_end)
D1_Y = sum(rail) / 2
to_trunk("d1", D1_Y, first + 0.6)
via1(top, first + 0.35, D1_Y)
box(top, "ThickGateOx", N1_X - 0.27, N1_Y - 0.52,
    N1_X + N1_PITCH * (len(N1_ORDER) - 1) + N1_L + 0.95, N1_Y + N1_W + 0.52)

# ---------------------------------------------------------------- second stage (xmcs), pull
N2_Y = 28.0
CS_X, CS_PITCH, CS_L, CS_W = 9.5, 2.6, 1.0, 8.0
CS_ORDER = "D" + "C" * 10 + "D"
OUT_CS = N2_Y + 4.0
O1_LINE = N2_Y + CS_W + 0.625
cs_rail = (N2_Y + CS_W + 0.4, N2_Y + CS_W + 0.85)
first = CS_X + CS_PITCH + 0.34
last = CS_X + CS_PITCH * (len(CS_ORDER) - 2) + 0.34 + CS_L
box(top, "Metal1", first, cs_rail[0], last, cs_rail[1])
out_start = None
for index, kind in enumerate(CS_ORDER):
    x = CS_X + CS_PITCH * index
    kit.place(top, stage_unit, x, N2_Y)
    source, drain = sides(index, len(CS_ORDER))
    gate_head(top, x, N2_Y, CS_L, CS_W)
    s0, s1 = strip(x, CS_L, source)
    box(top, "Metal1", s0, MID_TIE[3], s1, N2_Y)
    d0, d1 = strip(x, CS_L, drain)
    if kind == "D":
        box(top, "Metal1", d0, MID_TIE[3], d1, N2_Y)
        tie_dummy(x, N2_Y, CS_L, CS_W, cs_rail)
        continue
    xd = strip_to_track(top, x, CS_L, drain, OUT_CS)
    out_start = xd - 0.25 if out_start is None else out_start
    via1(top, x + 0.34 + CS_L / 2, O1_LINE)
track(top, out_start, OUT_TRUNK + 0.25, OUT_CS)
trunk_via(OUT_TRUNK, OUT_CS)
box(top, "ThickGateOx", CS_X - 0.27, N2_Y - 0.52,
    CS_X + CS_PITCH * (len(CS_ORDER) - 1) + CS_L + 0.95, N2_Y + CS_W + 0.52)

# xmhold (o1 to hs, gate hold) and xmhs (hs to VSS, gate nb), gate heads below
HOLD_X, PULL_X = 42.0, 45.0
HS_Y = N2_Y + 3.0
kit.place(top, hold_unit, HOLD_X, N2_Y)
kit.place(top, pull_unit, PULL_X, N2_Y)
hold_pad = gate_head(top, HOLD_X, N2_Y, 0.45, 1.0, side="bottom")
pull_pad = gate_head(top, PULL_X, N2_Y, 5.0, 2.0, side="bottom", pad=(PULL_X + 1.0, PULL_X + 4.5))
h0, h1 = strip(HOLD_X, 0.45, "left")                       # drain, o1
box(top, "Metal1", h0, N2_Y + 1.0, h1, O1_LINE)
strip_to_track(top, HOLD_X, 0.45, "left", O1_LINE)
h0, h1 = strip(HOLD_X, 0.45, "right")                      # source, hs
box(top, "Metal1", h0, N2_Y + 1.0, h1, HS_Y + 0.225)
p0, p1 = strip(PULL_X, 5.0, "left")                        # drain, hs
box(top, "Metal1", p0, N2_Y + 2.0, p1, HS_Y + 0.225)
box(top, "Metal1", h0, HS_Y - 0.225, p1, HS_Y + 0.225)
p0, p1 = strip(PULL_X, 5.0, "right")                       # source, VSS
box(top, "Metal1", p0, MID_TIE[3], p1, N2_Y)
box(top, "ThickGateOx", HOLD_X - 0.27, N2_Y - 0.52, PULL_X + 5.95, N2_Y + 2.52)

# ---------------------------------------------------------------- Rz (o1 at its foot, z at its head)
RZ_X = 67.8
RZ_Y = O1_LINE + 0.28
kit.place(top, resistor_unit, RZ_X, RZ_Y)
foot_x = RZ_X + 0.5
via_stack(top, foot_x, O1_LINE, "Metal1", "Metal2", width=0.6, height=0.5)
track(top, TRUNK["o1"] - 0.25, foot_x + 0.3, O1_LINE, width=0.45)
trunk_via(TRUNK["o1"], O1_LINE)
trunk_span["o1"].append(O1_LINE)
Z_Y = RZ_Y + 52.28

# ---------------------------------------------------------------- NWell, well ties
# rows of ties below, between the pair rows and above, joined by columns at both sides;
# the middle row keeps the pair's centre within 20 um of a tie (LU.a)
WELL = (6.3, 40.3, 64.2, 98.7)
box(top, "NWell", *WELL)
TIE_BOTTOM = (7.0, 41.0, 63.5, 42.0)
TIE_MIDDLE = (7.0, 71.3, 63.5, 72.1)
TIE_TOP = (7.0, 97.0, 63.5, 98.0)
for tie in (TIE_BOTTOM, TIE_MIDDLE, TIE_TOP):
    kit.well_tie(top, *tie)
for lower, upper in ((TIE_BOTTOM, TIE_MIDDLE), (TIE_MIDDLE, TIE_TOP)):
    for x0 in (7.0, 62.5):
        kit.well_tie(top, x0, lower[3] + 0.3, x0 + 1.0, upper[1] - 0.3)
        box(top, "Metal1", x0, lower[1], x0 + 1.0, upper[3])
WELL_LEFT, WELL_RIGHT = 7.5, 63.0                        # tie columns, Metal1 centres

# ---------------------------------------------------------------- load row (xmpl L, xmpt T)
PL_X, PL_Y, P_PITCH, P_L = 9.5, 43.5, 6.6, 5.0
PL_ORDER = "DLLLTLLD"
OUT_PL, TAIL_PL = PL_Y + 0.5, PL_Y + 1.5
pl_rail = (PL_Y + 2.4, PL_Y + 2.85)
first = PL_X + P_PITCH + 0.34
last = PL_X + P_PITCH * (len(PL_ORDER) - 2) + 0.34 + P_L
box(top, "Metal1", first, pl_rail[0], last, pl_rail[1])
out_start, tail_end = None, 0.0
for index, kind in enumerate(PL_ORDER):
    x = PL_X + P_PITCH * index
    kit.place(top, load_unit, x, PL_Y)
    source, drain = sides(index, len(PL_ORDER))
    gate_head(top, x, PL_Y, P_L, 2.0)
    s0, s1 = strip(x, P_L, source)
    box(top, "Metal1", s0, TIE_BOTTOM[3], s1, PL_Y)
    d0, d1 = strip(x, P_L, drain)
    if kind == "D":
        box(top, "Metal1", d0, TIE_BOTTOM[3], d1, PL_Y)
        tie_dummy(x, PL_Y, P_L, 2.0, pl_rail)
    elif kind == "L":
        xd = strip_to_track(top, x, P_L, drain, OUT_PL)
        out_start = xd - 0.25 if out_start is None else out_start
    else:
        tail_end = strip_to_track(top, x, P_L, drain, TAIL_PL) + 0.25
track(top, out_start, OUT_TRUNK + 0.25, OUT_PL)
trunk_via(OUT_TRUNK, OUT_PL)
to_trunk("tail", TAIL_PL, tail_end)

# ---------------------------------------------------------------- input pair, two rows
PAIR_ROWS = [(48.0, "DABBAD"), (73.5, "DBAABD")]
PAIR_W = 20.0
PAIR_DRAIN = {"A": "o1", "B": "d1"}
PAIR_GATE = {"A": "inp", "B": "inn"}
for y, order in PAIR_ROWS:
    tracks = {"tail": y + 3.0, "o1": y + 10.0, "d1": y + 17.0,
              "inp": y + PAIR_W + 1.5, "inn": y + PAIR_W + 2.3}
    reach = {net: 0.0 for net in tracks}
    head = (y + PAIR_W + 0.4, y + PAIR_W + 0.85)
    for index, kind in enumerate(order):
        x = PL_X + P_PITCH * index
        kit.place(top, pair_unit, x, y)
        gate_head(top, x, y, P_L, PAIR_W)
        if kind == "D":
            x0 = WELL_LEFT if index == 0 else x + 0.07
            x1 = WELL_RIGHT if index == len(order) - 1 else x + P_L + 0.61
            box(top, "Metal1", x0, head[0], x1, head[1])
            for a, b in (strip(x, P_L, "left"), strip(x, P_L, "right")):
                box(top, "Metal1", a, y + PAIR_W, b, head[1])
            continue
        source, drain = sides(index, len(order))
        xs = strip_to_track(top, x, P_L, source, tracks["tail"])
        xd = strip_to_track(top, x, P_L, drain, tracks[PAIR_DRAIN[kind]])
        reach["tail"] = max(reach["tail"], xs + 0.25)
        reach[PAIR_DRAIN[kind]] = max(reach[PAIR_DRAIN[kind]], xd + 0.25)
        gate_net = PAIR_GATE[kind]
        xg = x + 0.34 + P_L / 2
        box(top, "Metal1", xg - 0.25, head[1] - 0.1, xg + 0.25, tracks[gate_net] + 0.25)
        via1(top, xg, tracks[gate_net])
        reach[gate_net] = max(reach[gate_net], xg + 0.25)
    for net, y_track in tracks.items():
        to_trunk(net, y_track, reach[net])

# trunks up the left side
for net, spans in trunk_span.items():
    box(top, "Metal3", TRUNK[net] - 0.25, min(spans) - 0.25, TRUNK[net] + 0.25, max(spans) + 0.25)

# ---------------------------------------------------------------- capacitors
CL_X, CL_Y, CL_SIZE = 75.0, 3.0, 62.5
CC_X, CC_Y, CC_SIZE = 74.0, CL_Y + CL_SIZE + 6.0, 37.5
kit.place(top, cl_cell, CL_X, CL_Y)
kit.place(top, cc_cell, CC_X, CC_Y)
# xcl bottom plate (Metal5) down to the VSS rail, right of the strips
BOTTOM_TAB_X = CL_X + 26.0
box(top, "Metal5", BOTTOM_TAB_X - 0.6, VSS_RAIL[1], BOTTOM_TAB_X + 0.6, CL_Y - 0.6)
via_stack(top, BOTTOM_TAB_X, sum(VSS_RAIL[1::2]) / 2, "Metal2", "Metal5", width=1.0, height=1.0)
# xcl top plate (TopMetal1) up to a Metal5 pad that joins xcc's bottom plate: out
OUT_TAB_X, OUT_TAB_Y = CL_X + 6.0, CL_Y + CL_SIZE + 3.5
box(top, "TopMetal1", OUT_TAB_X - 1.25, CL_Y + CL_SIZE - 0.9, OUT_TAB_X + 1.25, OUT_TAB_Y + 0.9)
kit.top_via(top, OUT_TAB_X, OUT_TAB_Y)
box(top, "Metal5", OUT_TAB_X - 0.45, OUT_TAB_Y, OUT_TAB_X + 0.45, CC_Y - 0.3)
via_stack(top, OUT_TAB_X, OUT_TAB_Y, "Metal4", "Metal5", width=0.9, height=0.9)
box(top, "Metal4", OUT_TRUNK - 0.3, OUT_TAB_Y - 0.3, OUT_TAB_X, OUT_TAB_Y + 0.3)
via_stack(top, OUT_TRUNK, OUT_TAB_Y, "Metal3", "Metal4", width=0.6, height=0.6)
box(top, "Metal3", OUT_TRUNK - 0.25, OUT_CS - 0.25, OUT_TRUNK + 0.25, OUT_TAB_Y + 0.3)
# xcc top plate (TopMetal1) out of its left edge at Rz's head, down to it: z
Z_TAB_X = 71.4
box(top, "TopMetal1", Z_TAB_X - 0.9, Z_Y - 1.25, CC_X + 1.5, Z_Y + 1.25)
kit.top_via(top, Z_TAB_X, Z_Y)
via_stack(top, Z_TAB_X, Z_Y, "Metal1", "Metal5", width=0.9, height=0.9)
box(top, "Metal1", RZ_X + 0.1, Z_Y - 0.2, Z_TAB_X, Z_Y + 0.2)

# ---------------------------------------------------------------- ports and probed nets
kit.pin_label(top, "Metal1", "VDD", 20.0, TIE_BOTTOM[1], 22.0, TIE_BOTTOM[3])
kit.pin_label(top, "Metal2", "VSS", 20.0, VSS_RAIL[1], 22.0, VSS_RAIL[3])
for net in ("inp", "inn", "tail"):
    y_track = PAIR_ROWS[0][0] + {"inp": PAIR_W + 1.5, "inn": PAIR_W + 2.3, "tail": 3.0}[net]
    kit.pin_label(top, "Metal2", net, 6.0, y_track - 0.25, 7.0, y_track + 0.25)
kit.pin_label(top, "Metal2", "out", 62.0, OUT_CS - 0.25, 64.0, OUT_CS + 0.25)
kit.pin_label(top, "Metal1", "pb", 20.0, pl_rail[0], 22.0, pl_rail[1])
kit.pin_label(top, "Metal1", "nb", PULL_X + 1.5, pull_pad[0], PULL_X + 4.0, pull_pad[1])
kit.pin_label(top, "Metal1", "hold", HOLD_X + 0.34, hold_pad[0], HOLD_X + 0.79, hold_pad[1])
kit.pin_label(top, "Metal2", "o1", 55.0, O1_LINE - 0.225, 57.0, O1_LINE + 0.225)
kit.pin_label(top, "Metal2", "d1", 6.0, D1_Y - 0.225, 7.0, D1_Y + 0.225)
for net, y_track in RES_TRACK.items():
    kit.pin_label(top, "Metal2", net, 6.0, y_track - 0.25, 7.0, y_track + 0.25)
kit.pin_label(top, "Metal1", "hs", HOLD_X + 1.2, HS_Y - 0.225, PULL_X - 0.2, HS_Y + 0.225)
kit.pin_label(top, "Metal1", "z", RZ_X + 1.2, Z_Y - 0.2, Z_TAB_X - 0.6, Z_Y + 0.2)

kit.write_block(top, library)
