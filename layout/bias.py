"""Layout of bias (ip/bias.sp): writes build/layout/bias.gds, top cell bias.

Floor plan, in um, origin at the lower left:
  y 0-1       VSS rail, a substrate tie with Metal1 and Metal2 over it
  y 2.5-39.5  R_B: 21 rppd strips (1u/52u) lying along x 3-55, 1.8 um apart, bottom up:
              dummy, xrb19 .. xrb1, dummy; series joints alternate right and left heads, nr
              leaves xrb1's left head (top strip) on Metal2, xrb19's right head and both
              dummies' heads go to Metal1 VSS bars at x 1.8 and x 56.2
  y 41-41.8   substrate tie across the block (LU.b for the nMOS rows above)
  y 43.4-54.3 delta-VGS row D AAAA M AAAA D (x 3-42, 10u/2u units at 3.6 um): A the eight
              xmn2 (sources on the nr track, drains on the bs track, Metal2 across the row), M
              xmn1 in the middle (diode), D dummies (gate, source and drain on VSS); gate rail
              ng above
  x 44-56     right of that row: xmn3 (diode) and xmn4 side by side with the nb gate rail above
              them (y 44.4-46.3), xrlink (rppd 1u/2u) standing above at x 44-45 (y 49-52)
  y 56-62.3   one NWell: VDD rail and well tie below, then one pMOS row
              D xmp1 xmp2 D xmp3 xmp4 (x 3-62): the mirror pair between two dummies, pb gate
              rail above xmp1..xmp3, xmp4's own gate pad (pa) at the right end
Routing: Metal1 in the devices, Metal2 for the tracks and the risers between the rows (ng and
bs straight down from the facing drains of xmp1 and xmp2, nb from xmp3, pb to xrlink), Metal3
for pa from xmn4 to xmp4.
"""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import (  # noqa: E402
    box, gate_head, sides, strip, strip_centre, strip_to_track, track, via1, via_stack, wire)

top = gdstk.Cell("bias")
library = gdstk.Library("bias", unit=1e-6, precision=1e-9)


# devices
pair_unit = kit.pcell_unit(library, "nmosHV", "nmos_hv_w10_l2", w="10u", l="2u", ng="1")
mirror_unit = kit.pcell_unit(library, "pmosHV", "pmos_hv_w2_l10p1", w="2u", l="10.1u", ng="1")
nb_pmos = kit.pcell_unit(library, "pmosHV", "pmos_hv_w2_l5p08", w="2u", l="5.08u", ng="1")
pa_pmos = kit.pcell_unit(library, "pmosHV", "pmos_hv_w2_l5", w="2u", l="5u", ng="1")
small_nmos = kit.pcell_unit(library, "nmosHV", "nmos_hv_w1_l5", w="1u", l="5u", ng="1")
resistor_unit = kit.pcell_unit(library, "rppd", "rppd_w1_l52", w="1u", l="52u", b="0")
link_unit = kit.pcell_unit(library, "rppd", "rppd_w1_l2", w="1u", l="2u", b="0")


# ---------------------------------------------------------------- unit helpers
def dummy_to_rail(x, y, length, rail_top):
    """A dummy unit: gate head below it, gate and both strips joined down to the rail or tie
    whose top is at rail_top."""
    gate_head(top, x, y, length, 0, side="bottom")
    box(top, "Metal1", x + 0.07, rail_top, x + length + 0.61, y - 0.4)
    for a, b in (strip(x, length, "left"), strip(x, length, "right")):
        box(top, "Metal1", a, y - 0.4, b, y)


# ---------------------------------------------------------------- VSS rail and tie
X0, X1 = 1.6, 62.8
VSS_RAIL = (X0, 0.0, X1, 1.0)
kit.vss_rail(top, *VSS_RAIL)
TIE = (X0, 41.0, X1, 41.8)
kit.substrate_tie(top, *TIE)

# ---------------------------------------------------------------- R_B, 19 rppd strips and 2 dummies
RES_X, RES_Y0, RES_PITCH, RES_LENGTH = 3.0, 2.5, 1.8, 52.0
SLOTS = 21                                   # slot 0 and slot 20 dummies
LEFT_HEAD = (RES_X - 0.43, RES_X - 0.13)
RIGHT_HEAD = (RES_X + RES_LENGTH + 0.13, RES_X + RES_LENGTH + 0.43)
VSS_BAR = {"left": (1.6, 2.0), "right": (56.0, 56.4)}


def slot_y(slot):
    return RES_Y0 + RES_PITCH * slot


def head(slot, end):
    """Metal1 head box (x0, y0, x1, y1) of a strip at one end."""
    x0, x1 = LEFT_HEAD if end == "left" else RIGHT_HEAD
    return x0, slot_y(slot) + 0.02, x1, slot_y(slot) + 0.98


for slot in range(SLOTS):
    kit.place(top, resistor_unit, RES_X, slot_y(slot) + 1.0, rotation=-math.pi / 2)
# one implant, EXTBlock and salicide block over the whole row
row_y0, row_y1 = slot_y(0) - 0.2, slot_y(SLOTS - 1) + 1.2
box(top, "pSD", RES_X - 0.61, row_y0 + 0.02, RES_X + RES_LENGTH + 0.61, row_y1 - 0.02)
box(top, "EXTBlock", RES_X - 0.61, row_y0 + 0.02, RES_X + RES_LENGTH + 0.61, row_y1 - 0.02)
box(top, "SalBlock", RES_X, row_y0, RES_X + RES_LENGTH, row_y1)

# xrb(20 - slot) in slots 19 .. 1: nr at slot 19's left head; the joint between slot s and
# s - 1 is on the right when 19 - s is even; slot 1's right head is the VSS end
for slot in range(19, 1, -1):
    end = "right" if (19 - slot) % 2 == 0 else "left"
    x0, _, x1, y1 = head(slot, end)
    box(top, "Metal1", x0, head(slot - 1, end)[1], x1, y1)
# VSS bars from the rail to the tie, with stubs to the dummies' heads and slot 1's right head
for end, (b0, b1) in VSS_BAR.items():
    box(top, "Metal1", b0, VSS_RAIL[3] - 0.1, b1, TIE[1] + 0.1)
    stubs = [0, SLOTS - 1] + ([1] if end == "right" else [])
    for slot in stubs:
        x0, y0, x1, y1 = head(slot, end)
        box(top, "Metal1", min(x0, b0), y0, max(x1, b1), y1)

# ---------------------------------------------------------------- delta-VGS row
N_X, N_Y, N_PITCH, N_L, N_W = 3.0, 43.4, 3.6, 2.0, 10.0
N_ORDER = "DAAAAMAAAAD"
NR_Y, BS_Y = N_Y + 2.0, N_Y + 5.0             # Metal2 tracks across the row
ng_rail = (N_Y + N_W + 0.4, N_Y + N_W + 0.85)
first = N_X + N_PITCH + 0.34
last = N_X + N_PITCH * (len(N_ORDER) - 2) + 0.34 + N_L
box(top, "Metal1", first, ng_rail[0], last, ng_rail[1])
nr_end, bs_start = 0.0, None
for index, kind in enumerate(N_ORDER):
    x = N_X + N_PITCH * index
    kit.place(top, pair_unit, x, N_Y)
    if kind == "D":
        dummy_to_rail(x, N_Y, N_L, TIE[3])
        continue
    gate_head(top, x, N_Y, N_L, N_W)
    source, drain = sides(index, len(N_ORDER))
    s0, s1 = strip(x, N_L, source)
    d0, d1 = strip(x, N_L, drain)
    if kind == "M":                                            # xmn1: diode, source on VSS
        box(top, "Metal1", d0, N_Y + N_W, d1, ng_rail[1])
        box(top, "Metal1", s0, TIE[3], s1, N_Y)
        continue
    nr_end = max(nr_end, strip_to_track(top, x, N_L, source, NR_Y) + 0.25)
    xd = strip_to_track(top, x, N_L, drain, BS_Y)
    bs_start = xd - 0.25 if bs_start is None else bs_start
box(top, "ThickGateOx", N_X - 0.27, N_Y - 0.52,
    N_X + N_PITCH * (len(N_ORDER) - 1) + N_L + 0.95, N_Y + N_W + 0.52)

# nr: from xrb1's left head (slot 19) up on Metal2 to the nr track
NR_X = sum(LEFT_HEAD) / 2
nr_head_y = slot_y(19) + 0.5
via_stack(top, NR_X, nr_head_y, "Metal1", "Metal2", width=0.4, height=0.5)
box(top, "Metal2", NR_X - 0.25, nr_head_y - 0.25, NR_X + 0.25, NR_Y + 0.25)
track(top, NR_X - 0.25, nr_end, NR_Y)

# ---------------------------------------------------------------- xmn3, xmn4 and xrlink
S_X3, S_X4, S_Y, S_L = 44.0, 50.6, 44.4, 5.0
kit.place(top, small_nmos, S_X3, S_Y)
kit.place(top, small_nmos, S_X4, S_Y)
nb_rail = gate_head(top, S_X3, S_Y, S_L, 1.0)
gate_head(top, S_X4, S_Y, S_L, 1.0)
box(top, "Metal1", S_X3 + 0.34, nb_rail[0], S_X4 + 0.34 + S_L, nb_rail[1])
for x in (S_X3, S_X4):                                         # sources on the left, to VSS
    s0, s1 = strip(x, S_L, "left")
    box(top, "Metal1", s0, TIE[3], s1, S_Y)
d0, d1 = strip(S_X3, S_L, "right")                             # xmn3: diode on nb
box(top, "Metal1", d0, S_Y + 1.0, d1, nb_rail[1])
PA_LOW = (strip_centre(S_X4, S_L, "right"), S_Y + 0.5)         # xmn4's drain, pa
via_stack(top, *PA_LOW, "Metal1", "Metal3")

LINK_X, LINK_Y = 44.0, 49.5                                    # xrlink standing, bs below
kit.place(top, link_unit, LINK_X, LINK_Y)
LINK_MID = LINK_X + 0.5
BS_HEAD_Y, PB_HEAD_Y = LINK_Y - 0.28, LINK_Y + 2.28
via_stack(top, LINK_MID, BS_HEAD_Y, "Metal1", "Metal2", width=0.5, height=0.5)
via_stack(top, LINK_MID, PB_HEAD_Y, "Metal1", "Metal2", width=0.5, height=0.5)
track(top, bs_start, LINK_MID + 0.25, BS_Y)
box(top, "Metal2", LINK_MID - 0.25, BS_Y, LINK_MID + 0.25, BS_HEAD_Y)
box(top, "ThickGateOx", S_X3 - 0.27, S_Y - 0.52, S_X4 + S_L + 0.95, S_Y + 1.52)

# ---------------------------------------------------------------- pMOS row in one NWell
P_Y = 58.7
VDD_RAIL = (2.5, 56.7, 62.6, 57.5)
WELL = (2.0, 56.0, 63.2, 62.3)
box(top, "NWell", *WELL)
kit.well_tie(top, *VDD_RAIL)
# kind, x, length, cell: D dummy, 1 xmp1 (ng), 2 xmp2 (bs), 3 xmp3 (nb), 4 xmp4 (pa)
P_ROW = [("D", 3.0, 10.1, mirror_unit), ("1", 14.7, 10.1, mirror_unit),
         ("2", 26.4, 10.1, mirror_unit), ("D", 38.1, 10.1, mirror_unit),
         ("3", 49.8, 5.08, nb_pmos), ("4", 56.48, 5.0, pa_pmos)]
# drain side of each device: the mirror pair's drains face each other
P_DRAIN = {"1": "right", "2": "left", "3": "right", "4": "left"}
pb_rail = (P_Y + 2.4, P_Y + 2.85)
DRAIN_Y = P_Y + 1.0
drain_x = {}
for kind, x, length, cell in P_ROW:
    kit.place(top, cell, x, P_Y)
    if kind == "D":
        dummy_to_rail(x, P_Y, length, VDD_RAIL[3])
        continue
    drain = P_DRAIN[kind]
    source = "left" if drain == "right" else "right"
    s0, s1 = strip(x, length, source)
    box(top, "Metal1", s0, VDD_RAIL[3], s1, P_Y)
    pad = gate_head(top, x, P_Y, length, 2.0)
    drain_x[kind] = strip_centre(x, length, drain)
    if kind == "4":                                            # diode: drain up to its gate pad
        d0, d1 = strip(x, length, drain)
        box(top, "Metal1", d0, P_Y + 2.0, d1, pad[1])
        box(top, "Metal1", d0, pad[0], x + 0.6, pad[1])
        pa_pad = (x + 0.34, x + 0.34 + length)
first = P_ROW[1][1] + 0.34
last = P_ROW[4][1] + 0.34 + P_ROW[4][2]
box(top, "Metal1", first, pb_rail[0], last, pb_rail[1])

# ng: xmp1's drain straight down to the ng rail; bs: xmp2's drain down to the bs track
for kind, y_low in (("1", sum(ng_rail) / 2), ("2", BS_Y)):
    x = drain_x[kind]
    box(top, "Metal1", x - 0.2, DRAIN_Y - 0.25, x + 0.2, DRAIN_Y + 0.25)
    via1(top, x, DRAIN_Y)
    box(top, "Metal2", x - 0.25, y_low - 0.25, x + 0.25, DRAIN_Y + 0.25)
via1(top, drain_x["1"], sum(ng_rail) / 2)
# nb: xmp3's drain down to the nb rail
x = drain_x["3"]
box(top, "Metal1", x - 0.2, DRAIN_Y - 0.25, x + 0.2, DRAIN_Y + 0.25)
via1(top, x, DRAIN_Y)
box(top, "Metal2", x - 0.25, sum(nb_rail) / 2 - 0.25, x + 0.25, DRAIN_Y + 0.25)
via1(top, x, sum(nb_rail) / 2)
# pb: from the pb rail above the right dummy down to xrlink's upper head
box(top, "Metal2", LINK_MID - 0.25, PB_HEAD_Y, LINK_MID + 0.25, sum(pb_rail) / 2 + 0.25)
via1(top, LINK_MID, sum(pb_rail) / 2)
# pa: xmn4's drain up on Metal3 to xmp4's drain
PA_HIGH = (drain_x["4"], DRAIN_Y)
wire(top, "Metal3", [PA_LOW, (PA_LOW[0], PA_HIGH[1]), PA_HIGH], 0.5)
via_stack(top, *PA_HIGH, "Metal1", "Metal3")

# ---------------------------------------------------------------- ports and probed nets
kit.pin_label(top, "Metal1", "VDD", 5.0, VDD_RAIL[1], 7.0, VDD_RAIL[3])
kit.pin_label(top, "Metal2", "VSS", 10.0, VSS_RAIL[1], 12.0, VSS_RAIL[3])
kit.pin_label(top, "Metal2", "bs", 40.5, BS_Y - 0.25, 42.5, BS_Y + 0.25)
kit.pin_label(top, "Metal1", "nb", 46.0, nb_rail[0], 48.0, nb_rail[1])
kit.pin_label(top, "Metal1", "pb", 40.0, pb_rail[0], 42.0, pb_rail[1])
kit.pin_label(top, "Metal1", "pa", pa_pad[0] + 1.0, pb_rail[0], pa_pad[1] - 1.0, pb_rail[1])
kit.pin_label(top, "Metal1", "ng", 8.0, ng_rail[0], 10.0, ng_rail[1])
kit.pin_label(top, "Metal2", "nr", 4.0, NR_Y - 0.25, 6.0, NR_Y + 0.25)

kit.write_block(top, library)
