"""Layout of bg_core (ip/bg_core.sp): writes build/layout/bg_core.gds, top cell bg_core.

Floor plan, in um, origin at the lower left:
  y 1-2       VSS rail, a substrate tie with Metal1 and Metal2 over it
  y 4-112     npn13G2 15 x 15 array (x 8-109), its VSS trunk at x 110
  y 6-66      rppd row right of the array (x 113-183)
  y 72-107    cap_cmim above the rppd row (x 136-162), VSS on Metal3 to the array's trunk
  y 110-113   xmt with its substrate tie (x 184-189), right of the rppd row
  y 113-114   channel, Metal3: e2 and e3 from the array to the resistor row
  y 119-138   pMOS row in one NWell (x 7-193): VDD rail and well tie below, pg gate rail above
Routing: Metal1 and Metal2 inside blocks, Metal3 across rows, Metal4 for vb and vbg risers.
"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import box, cut_array, via_stack, wire  # noqa: E402

top = gdstk.Cell("bg_core")
library = gdstk.Library("bg_core", unit=1e-6, precision=1e-9)


# devices
pmos_unit = kit.pcell_unit(library, "pmosHV", "pmos_hv_w15_l10", w="15u", l="10u", ng="1")
nmos_unit = kit.pcell_unit(library, "nmosHV", "nmos_hv_w1_l2", w="1u", l="2u", ng="1")
resistor_unit = kit.pcell_unit(library, "rppd", "rppd_w1_l52", w="1u", l="52u", b="0")
capacitor = kit.pcell_unit(library, "cmim", "cmim_w26_l26", w="26u", l="26u")
npn_cell = kit.add_to_library(library, kit.npn13g2()[0])

# ---------------------------------------------------------------- VSS rail
T_X, T_Y = 186.0, 110.0            # xmt, right of the rppd row; its tie drops to the rail
RAIL = (2.0, 1.0, T_X + 2.0, 2.0)
kit.vss_rail(top, *RAIL)

# ---------------------------------------------------------------- npn13G2 array
ARRAY_X, ARRAY_Y = 8.0, 4.0
PITCH_X, PITCH_Y = 6.7, 7.11          # the cell's pSD outline, abutted
SIZE = 15                             # units a side
MID = SIZE // 2


def ring(k, *offsets):
    """Units on ring k (k out from the centre), offsets either way from the middle of each side."""
    return {(MID + a, MID + b) for side in (-k, k) for offset in offsets for sign in (-1, 1)
            for a, b in ((side, sign * offset), (sign * offset, side))}


# common centroid, every set point-symmetric about the centre; second moments in pitch^2
# (Q1 18.7, Q2 18.7, Q3 20.0, the array 18.7), so that a curved gradient nearly cancels too
Q1 = ring(2, 0, 2) | ring(6, 0, 4, 6)
Q3 = ring(6, 2)
DUMMY = {(MID, MID)}
assert (len(Q1), len(Q3)) == (24, 8) and not (Q1 & Q3 or (Q1 | Q3) & DUMMY)
TRACK = {"va": 2.9, "e2": 2.0, "e3": -2.0}          # Metal3 tracks, from the row centre
TRUNK_X = {"va": 3.0, "e2": 4.2, "e3": 5.4}          # Metal2 trunks left of the array
ARRAY_X1, ARRAY_Y1 = ARRAY_X + SIZE * PITCH_X, ARRAY_Y + SIZE * PITCH_Y
VSS_TRUNK_X = ARRAY_X1 + 1.2                         # Metal2 trunk right of the array


def unit_net(row, column):
    if (row, column) in DUMMY:
        return "VSS"
    if (row, column) in Q1:
        return "va"
    if (row, column) in Q3:
        return "e3"
    return "e2"


def centre(row, column):
    return ARRAY_X + 3.35 + PITCH_X * column, ARRAY_Y + 3.33 + PITCH_Y * row


track_rows = {net: [] for net in TRACK}
for row in range(SIZE):
    reach = {}
    for column in range(SIZE):
        x, y = centre(row, column)
        kit.place(top, npn_cell, x, y)
        net = unit_net(row, column)
        bar_x0, bar_x1 = x - 1.55, x - 1.05
        # base on collector: both Metal1 strips to one bar beside the emitter
        # (the cell's base part is mirrored: strips at y -1.26..-1.02 and 1.01..1.25)
        box(top, "Metal1", bar_x0, y - 1.26, x - 0.9, y - 1.02)
        box(top, "Metal1", bar_x0, y + 1.01, x - 0.85, y + 1.25)
        if net == "VSS":
            box(top, "Metal1", bar_x0, y - 1.26, bar_x1, y + 1.25)
            cut_array(top, "Via1", bar_x0 + 0.06, y - 0.25, bar_x1 - 0.06, y + 0.25)
            continue
        track_y = y + TRACK[net]
        box(top, "Metal1", bar_x0, min(y - 1.26, track_y - 0.25),
            bar_x1, max(y + 1.25, track_y + 0.25))
        via_stack(top, x - 1.3, track_y, "Metal1", "Metal3")
        reach[net] = max(reach.get(net, 0), x - 1.05)
    y_row = centre(row, 0)[1]
    # emitters: one Metal2 strip through the row to the VSS trunk
    box(top, "Metal2", ARRAY_X, y_row - 0.785, VSS_TRUNK_X, y_row + 0.785)
    for net, x_end in reach.items():
        track_y = y_row + TRACK[net]
        box(top, "Metal3", TRUNK_X[net] - 0.25, track_y - 0.25, x_end, track_y + 0.25)
        via_stack(top, TRUNK_X[net], track_y, "Metal2", "Metal3")
        track_rows[net].append(track_y)

box(top, "Metal2", VSS_TRUNK_X - 0.5, RAIL[1], VSS_TRUNK_X + 0.5, centre(SIZE - 1, 0)[1] + 0.785)

# substrate ties on the array's left, right and top, their pSD merged with the cells'
kit.substrate_tie(top, ARRAY_X - 1.4, RAIL[3], ARRAY_X - 0.6, ARRAY_Y1 + 1.1,
                  contacts=(ARRAY_X - 1.4, RAIL[3] + 0.3, ARRAY_X - 0.6, ARRAY_Y1 + 1.1))
kit.substrate_tie(top, ARRAY_X1 + 0.3, RAIL[3], ARRAY_X1 + 1.3, ARRAY_Y1 + 1.1,
                  contacts=(ARRAY_X1 + 0.3, RAIL[3] + 0.3, ARRAY_X1 + 1.3, ARRAY_Y1 + 1.1))
kit.substrate_tie(top, ARRAY_X - 1.4, ARRAY_Y1 + 0.3, ARRAY_X1 + 1.3, ARRAY_Y1 + 1.1,
                  contacts=(ARRAY_X - 0.3, ARRAY_Y1 + 0.3, ARRAY_X1 + 0.1, ARRAY_Y1 + 1.1))
box(top, "pSD", ARRAY_X - 0.6, ARRAY_Y, ARRAY_X, ARRAY_Y1)
box(top, "pSD", ARRAY_X1, ARRAY_Y, ARRAY_X1 + 0.3, ARRAY_Y1)
box(top, "pSD", ARRAY_X - 0.6, ARRAY_Y1, ARRAY_X1 + 0.3, ARRAY_Y1 + 0.3)
cut_array(top, "Via1", VSS_TRUNK_X - 0.44, RAIL[3] + 0.5, ARRAY_X1 + 1.24,
          centre(SIZE - 1, 0)[1] + 0.4)

# ---------------------------------------------------------------- channel and pMOS row levels
CHANNEL_Y = {"e2": 113.0, "e3": 114.2}
ROW_X, ROW_Y, ROW_PITCH = 8.0, 121.0, 11.6
DRAIN_TRACK = {"va": ROW_Y + 3.0, "vb": ROW_Y + 7.0, "vbg": ROW_Y + 11.0}

# trunks: va runs up to its pMOS track; e2, e3 up to the channel
box(top, "Metal2", TRUNK_X["va"] - 0.25, min(track_rows["va"]) - 0.25,
    TRUNK_X["va"] + 0.25, DRAIN_TRACK["va"] + 0.3)
for net in ("e2", "e3"):
    box(top, "Metal2", TRUNK_X[net] - 0.25, min(track_rows[net]) - 0.25,
        TRUNK_X[net] + 0.25, CHANNEL_Y[net] + 0.25)
    via_stack(top, TRUNK_X[net], CHANNEL_Y[net], "Metal2", "Metal3")

# ---------------------------------------------------------------- rppd row
RES_X, RES_Y, RES_PITCH = ARRAY_X1 + 5.7, 10.0, 1.8
# 38 slots, centre 18.5: five units cannot mirror, so the middle one sits at 18
# (centroids: R1 18.4, R2 18.5 with each parallel unit at a quarter weight)
R1_SLOTS = [4, 11, 18, 26, 33]
PARALLEL = [1, 36]                  # r2_30a and r2_30b, the row's end units, a mirror pair
R2_SLOTS = [slot for slot in range(2, 36) if slot not in R1_SLOTS]   # r2_1 .. r2_29
HEAD = {"bottom": (RES_Y - 0.43, RES_Y - 0.13), "top": (RES_Y + 52.13, RES_Y + 52.43)}
JUMP_Y = {("R2", "top"): RES_Y + 53.4, ("R1", "top"): RES_Y + 54.4,
          ("R2P", "top"): RES_Y + 55.4, ("R2", "bottom"): RES_Y - 1.4,
          ("R1", "bottom"): RES_Y - 2.4, ("R2P", "bottom"): RES_Y - 3.4}


def slot_x(slot):
    return RES_X + RES_PITCH * slot


LAST = len(R1_SLOTS) + len(PARALLEL) + len(R2_SLOTS) + 1      # the right dummy, slot 37
for slot in range(LAST + 1):
    kit.place(top, resistor_unit, slot_x(slot), RES_Y)
# one implant, salicide block and EXTBlock over the whole row
row_x0, row_x1 = slot_x(0) - 0.2, slot_x(LAST) + 1.2
box(top, "pSD", row_x0 + 0.02, RES_Y - 0.61, row_x1 - 0.02, RES_Y + 52.61)
box(top, "EXTBlock", row_x0 + 0.02, RES_Y - 0.61, row_x1 - 0.02, RES_Y + 52.61)
box(top, "SalBlock", row_x0, RES_Y, row_x1, RES_Y + 52.0)


def head_centre(slot, end):
    return slot_x(slot) + 0.5, sum(HEAD[end]) / 2


def join(group, slot_a, slot_b, end):
    """Series joint of two units at one end: Metal1 when adjacent, else a Metal2 jump."""
    y0, y1 = HEAD[end]
    if abs(slot_a - slot_b) == 1:
        box(top, "Metal1", slot_x(min(slot_a, slot_b)) + 0.02, y0,
            slot_x(max(slot_a, slot_b)) + 0.98, y1)
        return
    jump_y = JUMP_Y[(group, end)]
    for slot in (slot_a, slot_b):
        x = slot_x(slot) + 0.5
        box(top, "Metal1", x - 0.2, min(y0, jump_y - 0.25), x + 0.2, max(y1, jump_y + 0.25))
        via_stack(top, x, jump_y, "Metal1", "Metal2", width=0.4, height=0.5)
    box(top, "Metal2", slot_x(min(slot_a, slot_b)) + 0.3, jump_y - 0.2,
        slot_x(max(slot_a, slot_b)) + 0.7, jump_y + 0.2)


def other(end):
    return "bottom" if end == "top" else "top"


# R1: vb enters r1_1 at the top; the joints alternate bottom, top; e2 leaves r1_5 at the bottom
end = "top"
for slot_a, slot_b in zip(R1_SLOTS, R1_SLOTS[1:]):
    end = other(end)
    join("R1", slot_a, slot_b, end)
E2_END = other(end)
# R2: vbg enters r2_1 at the top; r2_29 feeds 30a and 30b at the bottom; e3 at their tops
end = "top"
for slot_a, slot_b in zip(R2_SLOTS, R2_SLOTS[1:]):
    end = other(end)
    join("R2", slot_a, slot_b, end)
end = other(end)
join("R2", R2_SLOTS[-1], PARALLEL[1], end)
join("R2P", PARALLEL[0], PARALLEL[1], end)
join("R2P", PARALLEL[0], PARALLEL[1], other(end))
E3_END = other(end)

# dummies at both ends: both heads to the VSS rail on Metal1
for slot, side in ((0, -1), (LAST, 1)):
    x_bar = slot_x(slot) + (0.5 + side * 1.1)
    box(top, "Metal1", x_bar - 0.2, RAIL[1], x_bar + 0.2, HEAD["top"][1])
    for end_name in ("bottom", "top"):
        y0, y1 = HEAD[end_name]
        box(top, "Metal1", min(x_bar, slot_x(slot) + 0.5), y0, max(x_bar, slot_x(slot) + 0.5), y1)

# terminals: e3 right of e2, so that their channel tracks do not cross
TERMINAL = {"vbg": (R2_SLOTS[0], "top"), "vb": (R1_SLOTS[0], "top"),
            "e2": (R1_SLOTS[-1], E2_END), "e3": (PARALLEL[1], E3_END)}
for net, (slot, end) in TERMINAL.items():
    x, y = head_centre(slot, end)
    if net in ("vb", "vbg"):
        via_stack(top, x, y, "Metal1", "Metal4", width=0.5, height=0.4)
        box(top, "Metal4", x - 0.25, y - 0.2, x + 0.25, DRAIN_TRACK[net] + 0.3)
        via_stack(top, x, DRAIN_TRACK[net], "Metal2", "Metal4", width=0.5, height=0.6)
    else:
        via_stack(top, x, y, "Metal1", "Metal3", width=0.5, height=0.4)
        box(top, "Metal3", x - 0.25, y - 0.2, x + 0.25, CHANNEL_Y[net] + 0.25)
        box(top, "Metal3", TRUNK_X[net] - 0.25, CHANNEL_Y[net] - 0.25, x + 0.25,
            CHANNEL_Y[net] + 0.25)

# ---------------------------------------------------------------- cap_cmim (vbg to VSS)
CAP_X, CAP_Y = 136.0, 76.0            # above the rppd row, between the vb and e2 risers
kit.place(top, capacitor, CAP_X, CAP_Y)
TAB_X = CAP_X + 12.25
# top plate (TopMetal1) out over the top edge, down to Metal4 and up to the vbg track
box(top, "TopMetal1", TAB_X - 1.25, CAP_Y + 25.6, TAB_X + 1.25, CAP_Y + 30.5)
kit.top_via(top, TAB_X, CAP_Y + 29.5)
via_stack(top, TAB_X, CAP_Y + 29.5, "Metal4", "Metal5", width=0.9, height=0.9)
box(top, "Metal4", TAB_X - 0.3, CAP_Y + 29.5, TAB_X + 0.3, DRAIN_TRACK["vbg"] + 0.3)
via_stack(top, TAB_X, DRAIN_TRACK["vbg"], "Metal2", "Metal4", width=0.6, height=0.6)
# bottom plate (Metal5) out under the bottom edge, on Metal3 to the array's VSS trunk
box(top, "Metal5", TAB_X - 0.6, CAP_Y - 3.5, TAB_X + 0.6, CAP_Y)
via_stack(top, TAB_X, CAP_Y - 2.9, "Metal3", "Metal5", width=1.0, height=1.0)
box(top, "Metal3", VSS_TRUNK_X - 0.5, CAP_Y - 3.4, TAB_X + 0.5, CAP_Y - 2.4)
via_stack(top, VSS_TRUNK_X, CAP_Y - 2.9, "Metal2", "Metal3", width=1.0, height=1.0)

# ---------------------------------------------------------------- pMOS row
# A = xmp1a, xmp1b (va), B = xmp2 (vb), C = xmp3 (vbg), d = xmd1..3 (pg), D = dummy (VDD)
# Each 30u device is two 15u fingers, mirrored about the row centre; LVS joins parallel fingers.
# Mean squared distance from the centre, pitch^2: A 16.25 (xmp1a outer, xmp1b inner), d 16.25,
# B 12.25, C 20.25, the row 16.25
ORDER = "DdACBdAddAdBCAdD"
assert ORDER == ORDER[::-1]
LEG_NET = {"A": "va", "B": "vb", "C": "vbg"}
ROW_COUNT = len(ORDER)
row_end = ROW_X + ROW_PITCH * (ROW_COUNT - 1) + 10.68
STRIP = {"left": (0.07, 0.23), "right": (10.45, 10.61)}
GATE_RAIL = (ROW_Y + 15.4, ROW_Y + 15.85)
VDD_RAIL = (ROW_Y - 1.9, ROW_Y - 1.4)

box(top, "NWell", ROW_X - 1.0, ROW_Y - 2.4, row_end + 0.62, ROW_Y + 16.3)
kit.well_tie(top, ROW_X - 0.3, VDD_RAIL[0], row_end + 0.3, VDD_RAIL[1])
first_gate = ROW_X + ROW_PITCH * 1 + 0.34
last_gate = ROW_X + ROW_PITCH * (ROW_COUNT - 2) + 10.34
box(top, "Metal1", first_gate, GATE_RAIL[0], last_gate, GATE_RAIL[1])

for index, kind in enumerate(ORDER):
    x0 = ROW_X + ROW_PITCH * index
    kit.place(top, pmos_unit, x0, ROW_Y)
    # gate contact row above the channel
    box(top, "GatPoly", x0 + 0.34, ROW_Y + 15.0, x0 + 10.34, ROW_Y + 15.9)
    cut_array(top, "Cont", x0 + 0.44, GATE_RAIL[0] + 0.05, x0 + 10.24, GATE_RAIL[1] - 0.05)
    mirrored = index >= ROW_COUNT // 2
    source, drain = ("right", "left") if mirrored else ("left", "right")
    sx0, sx1 = (x0 + v for v in STRIP[source])
    dx0, dx1 = (x0 + v for v in STRIP[drain])
    box(top, "Metal1", sx0, VDD_RAIL[0], sx1, ROW_Y)                 # source to VDD
    if kind == "D":
        box(top, "Metal1", dx0, VDD_RAIL[0], dx1, ROW_Y)             # drain to VDD
        box(top, "Metal1", x0 + 0.07, GATE_RAIL[0], x0 + 10.61, GATE_RAIL[1])
        box(top, "Metal1", sx0, ROW_Y + 15.0, sx1, GATE_RAIL[1])     # gate to VDD
        continue
    if kind == "d":
        box(top, "Metal1", dx0, ROW_Y + 15.0, dx1, GATE_RAIL[1])     # diode: drain on gate
        continue
    net = LEG_NET[kind]
    xd = (dx0 + dx1) / 2
    track = DRAIN_TRACK[net]
    box(top, "Metal1", xd - 0.2, track - 0.3, xd + 0.2, track + 0.3)
    cut_array(top, "Via1", xd - 0.14, track - 0.24, xd + 0.14, track + 0.24)

track_end = ROW_X + ROW_PITCH * (ROW_COUNT - 1)          # short of the right dummy: pg rises there
for net, track in DRAIN_TRACK.items():
    x_start = TRUNK_X["va"] - 0.25 if net == "va" else ROW_X
    box(top, "Metal2", x_start, track - 0.3, track_end, track + 0.3)

# ---------------------------------------------------------------- xmt (pg from ctl) and its tie
kit.place(top, nmos_unit, T_X, T_Y)
box(top, "GatPoly", T_X + 0.34, T_Y + 1.0, T_X + 2.34, T_Y + 1.9)
cut_array(top, "Cont", T_X + 0.44, T_Y + 1.45, T_X + 2.24, T_Y + 1.8)
box(top, "Metal1", T_X + 0.34, T_Y + 1.4, T_X + 2.34, T_Y + 1.85)
kit.substrate_tie(top, T_X - 1.8, T_Y, T_X - 1.0, T_Y + 3.0)
box(top, "Metal1", T_X - 1.8, T_Y - 0.5, T_X + 0.23, T_Y - 0.1)     # source to tie
box(top, "Metal1", T_X + 0.07, T_Y - 0.5, T_X + 0.23, T_Y)
box(top, "Metal1", T_X - 1.8, T_Y - 0.5, T_X - 1.0, T_Y)
via_stack(top, T_X - 1.4, T_Y + 1.5, "Metal1", "Metal2", width=0.6, height=0.8)
box(top, "Metal2", T_X - 1.7, RAIL[1], T_X - 1.1, T_Y + 1.9)          # tie to VSS rail
# drain to pg: Metal1 pad, Metal2 up over the right dummy and over to the gate rail's end
drain_x = T_X + 2.53
box(top, "Metal1", drain_x - 0.2, T_Y + 0.1, drain_x + 0.2, T_Y + 0.9)
box(top, "Metal2", drain_x - 0.25, T_Y + 0.1, drain_x + 0.25, T_Y + 0.9)
cut_array(top, "Via1", drain_x - 0.14, T_Y + 0.16, drain_x + 0.14, T_Y + 0.84)
PG_Y = ROW_Y + 17.2
rail_x = last_gate - 0.4
wire(top, "Metal2", [(drain_x, T_Y + 0.5), (drain_x, PG_Y), (rail_x, PG_Y),
                     (rail_x, sum(GATE_RAIL) / 2)], 0.5)
via_stack(top, rail_x, sum(GATE_RAIL) / 2, "Metal1", "Metal2", width=0.5, height=0.45)

# ---------------------------------------------------------------- ports and probed nets
kit.pin_label(top, "Metal1", "VDD", ROW_X + 2.0, VDD_RAIL[0], ROW_X + 4.0, VDD_RAIL[1])
kit.pin_label(top, "Metal2", "VSS", 10.0, RAIL[1], 12.0, RAIL[3])
kit.pin_label(top, "Metal1", "ctl", T_X + 0.44, T_Y + 1.4, T_X + 2.24, T_Y + 1.85)
kit.pin_label(top, "Metal1", "pg", first_gate + 1.0, GATE_RAIL[0], first_gate + 3.0, GATE_RAIL[1])
for net in ("va", "vb", "vbg"):
    track = DRAIN_TRACK[net]
    kit.pin_label(top, "Metal2", net, ROW_X + 0.5, track - 0.3, ROW_X + 2.5, track + 0.3)
for net in ("e2", "e3"):
    kit.pin_label(top, "Metal3", net, 20.0, CHANNEL_Y[net] - 0.25, 22.0, CHANNEL_Y[net] + 0.25)

kit.write_block(top, library)
