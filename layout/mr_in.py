"""Layout of mr_in (ip/mr_in.sp): writes build/layout/mr_in.gds, top cell mr_in.

Nothing in the block must match, so it is drawn compact around its long devices: the three
98 um filter strips and the 100 um keeper set the width, the MIM capacitor stands at the right.
Floor plan, in um, origin at the lower left:
  y 0-1       VSS rail, a substrate tie with Metal1 and Metal2 over it, out under the capacitor
  y 2.5-6     filter: xrf3, xrf2, xrf1 (rppd 0.5u/98u) lying along x 3.5-101.5, 1.5 um apart,
              bottom up; nmr enters xrf1 at its left head, filt leaves xrf3 at its right head
  y 7.2-8     substrate tie (LU.b for the nMOS row)
  y 10-11.9   nMOS row x 52-102: xout_n, xsch_nf, xsch_n1, xsch_n2, gate heads above
  y 11.9-14   channel: each column's nMOS and pMOS gate pads joined on Metal1; sch on Metal2
  y 13.2-22.4 one NWell: pMOS row (y 14-17) xstrong at x 6, then xout_p, xsch_pf, xsch_p1,
              xsch_p2 above the nMOS of their columns, gate heads below and sch_p bar above;
              VDD rail and well tie (y 18.2-19); xkeep (0.5u/100u) lying along x 3-104 (y 20-22)
  x 105-133   cap_cmim 26 x 26 (y 1.9-29.1): top plate (filt) by a TopMetal1 tab to the filt
              riser at x 103.6, bottom plate (Metal5) down to the VSS rail
Columns (gate net): A xout_n/xout_p (sch), B xsch_nf/xsch_pf (sch), C xsch_n1/xsch_p1 (filt),
D xsch_n2/xsch_p2 (filt). Routing: Metal1 in the rows, Metal2 for the nmr riser at x 3.2, the
filt riser at x 103.6, sch and mr_ok, Metal3 for VDD into xsch_nf and VSS out of xsch_pf.
"""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import box, cut_array, gate_head, strip, strip_centre, via1, via_stack  # noqa: E402

top = gdstk.Cell("mr_in")
library = gdstk.Library("mr_in", unit=1e-6, precision=1e-9)


# devices
def mos(device, name, w, l):
    return kit.pcell_unit(library, device, name, w=w, l=l, ng="1")


strong = mos("pmosHV", "pmos_hv_w1_l2", "1u", "2u")
keeper = mos("pmosHV", "pmos_hv_w0p5_l100", "0.5u", "100u")
n_short = mos("nmosHV", "nmos_hv_w0p5_l1", "0.5u", "1u")
n_long = mos("nmosHV", "nmos_hv_w0p5_l20", "0.5u", "20u")
p_short = mos("pmosHV", "pmos_hv_w0p5_l1", "0.5u", "1u")
p_8 = mos("pmosHV", "pmos_hv_w0p5_l8", "0.5u", "8u")
p_10 = mos("pmosHV", "pmos_hv_w0p5_l10", "0.5u", "10u")
n_out = mos("nmosHV", "nmos_hv_w1_l0p45", "1u", "0.45u")
p_out = mos("pmosHV", "pmos_hv_w2_l0p45", "2u", "0.45u")
filter_unit = kit.pcell_unit(library, "rppd", "rppd_w0p5_l98", w="0.5u", l="98u", b="0")
capacitor = kit.pcell_unit(library, "cmim", "cmim_w26_l26", w="26u", l="26u")


# ---------------------------------------------------------------- unit helpers
def gate_pad(x, y, length, width, side):
    """kit.gate_head on a unit; returns the Metal1 pad as a box (x0, y0, x1, y1)."""
    y0, y1 = gate_head(top, x, y, length, width, side)
    return x + 0.34, y0, x + 0.34 + length, y1


def riser(metal, x, y0, y1, width=0.5):
    """A vertical wire on one metal from y0 to y1 at x."""
    box(top, metal, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


# ---------------------------------------------------------------- VSS rail, tie and trunk
CAP_X, CAP_Y, CAP_SIZE = 106.0, 2.5, 26.0
VSS_RAIL = (0.7, 0.0, CAP_X + CAP_SIZE + 0.6, 1.0)
kit.vss_rail(top, *VSS_RAIL)
TIE = (0.95, 7.2, 102.6, 8.0)
kit.substrate_tie(top, *TIE)
VSS_TRUNK_X = 1.2                                      # Metal2 from the rail up to xkeep's gate
via_stack(top, VSS_TRUNK_X, sum(TIE[1::2]) / 2, "Metal1", "Metal2", width=0.5, height=0.5)

# ---------------------------------------------------------------- filter strips
RES_X, RES_Y0, RES_PITCH, RES_LENGTH = 3.5, 2.5, 1.5, 98.0
LEFT_HEAD = (RES_X - 0.43, RES_X - 0.13)
RIGHT_HEAD = (RES_X + RES_LENGTH + 0.13, RES_X + RES_LENGTH + 0.43)


def slot_y(slot):
    return RES_Y0 + RES_PITCH * slot


def head(slot, end):
    x0, x1 = LEFT_HEAD if end == "left" else RIGHT_HEAD
    return x0, slot_y(slot) + 0.02, x1, slot_y(slot) + 0.48


for slot in range(3):                                  # xrf3, xrf2, xrf1 bottom up
    kit.place(top, filter_unit, RES_X, slot_y(slot) + 0.5, rotation=-math.pi / 2)
box(top, "pSD", RES_X - 0.61, slot_y(0) - 0.18, RES_X + RES_LENGTH + 0.61, slot_y(2) + 0.68)
box(top, "EXTBlock", RES_X - 0.61, slot_y(0) - 0.18, RES_X + RES_LENGTH + 0.61, slot_y(2) + 0.68)
box(top, "SalBlock", RES_X, slot_y(0) - 0.2, RES_X + RES_LENGTH, slot_y(2) + 0.7)
# rf_1: xrf1 to xrf2 at the right; rf_2: xrf2 to xrf3 at the left
for upper, end in ((2, "right"), (1, "left")):
    x0, _, x1, y1 = head(upper, end)
    box(top, "Metal1", x0, head(upper - 1, end)[1], x1, y1)
NMR_X = sum(LEFT_HEAD) / 2
NMR_LOW = slot_y(2) + 0.25
FILT_X = 103.6
FILT_LOW = slot_y(0) + 0.25
x0, y0, _, y1 = head(0, "right")
box(top, "Metal1", x0, y0, FILT_X + 0.25, y1)
via1(top, FILT_X, FILT_LOW, pads=True)

# ---------------------------------------------------------------- nMOS row (columns A to D)
N_Y = 10.0
COLUMN_X = {"A": 52.0, "B": 55.0, "C": 77.4, "D": 80.8}
N_DEVICES = {"A": (n_out, 0.45, 1.0), "B": (n_long, 20.0, 0.5), "C": (n_short, 1.0, 0.5),
             "D": (n_long, 20.0, 0.5)}


def place_row(devices, y, side):
    """Place one row's devices in their columns with gate heads on one side; their pads."""
    pads = {}
    for column, (cell, length, width) in devices.items():
        kit.place(top, cell, COLUMN_X[column], y)
        pads[column] = gate_pad(COLUMN_X[column], y, length, width, side)
    return pads


def row_strip(devices, y, column, side):
    """A row device's strip (x0, x1) on one side, and the y of its middle."""
    _, length, width = devices[column]
    return strip(COLUMN_X[column], length, side), y + width / 2


n_pad = place_row(N_DEVICES, N_Y, "top")
box(top, "ThickGateOx", COLUMN_X["A"] - 0.27, N_Y - 0.52, COLUMN_X["D"] + 20.95, N_Y + 1.52)


def n_strip(column, side):
    return row_strip(N_DEVICES, N_Y, column, side)


# VSS: xout_n left, xsch_n2 right, down to the tie
for column, side in (("A", "left"), ("D", "right")):
    (s0, s1), _ = n_strip(column, side)
    box(top, "Metal1", s0, TIE[3], s1, N_Y)
# sch_n: xsch_nf right to xsch_n1 left in the row; xsch_n2 left under the row to xsch_n1 left
(b0, _), _ = n_strip("B", "right")
(_, c1), _ = n_strip("C", "left")
box(top, "Metal1", b0, N_Y, c1, N_Y + 0.5)
(c0, c1), _ = n_strip("C", "left")
(d0, d1), _ = n_strip("D", "left")
SCH_N_BAR = (N_Y - 0.9, N_Y - 0.6)
box(top, "Metal1", c0, SCH_N_BAR[0], d1, SCH_N_BAR[1])
for a, b in ((c0, c1), (d0, d1)):
    box(top, "Metal1", a, SCH_N_BAR[0], b, N_Y)
# VDD into xsch_nf's left strip on Metal3 (to the VDD rail)
NF_VDD = (strip_centre(COLUMN_X["B"], 20.0, "left"), N_Y + 0.25)
via_stack(top, *NF_VDD, "Metal1", "Metal3")

# ---------------------------------------------------------------- pMOS row and NWell
P_Y = 15.0
VDD_RAIL = (2.5, 18.2, 104.0, 19.0)
K_X, K_Y = 3.07, 20.4                                  # xkeep, its left strip under nmr
WELL = (2.0, 13.2, 104.5, 22.4)
box(top, "NWell", *WELL)
kit.well_tie(top, *VDD_RAIL)
P_DEVICES = {"A": (p_out, 0.45, 2.0), "B": (p_10, 10.0, 0.5), "C": (p_short, 1.0, 0.5),
             "D": (p_8, 8.0, 0.5)}
p_pad = place_row(P_DEVICES, P_Y, "bottom")
box(top, "ThickGateOx", COLUMN_X["A"] - 0.62, P_Y - 0.62, COLUMN_X["D"] + 8.68 + 0.62, P_Y + 2.62)


def p_strip(column, side):
    return row_strip(P_DEVICES, P_Y, column, side)


# VDD: xout_p left, xsch_p2 right, up to the VDD rail
for column, side in (("A", "left"), ("D", "right")):
    (s0, s1), _ = p_strip(column, side)
    box(top, "Metal1", s0, P_Y + P_DEVICES[column][2], s1, VDD_RAIL[1])
# sch_p: the left strips of xsch_pf, xsch_p1 and xsch_p2 up to one bar above the row
SCH_P_BAR = (P_Y + 1.0, P_Y + 1.3)
strips = [p_strip(column, "left")[0] for column in ("B", "C", "D")]
box(top, "Metal1", strips[0][0], SCH_P_BAR[0], strips[-1][1], SCH_P_BAR[1])
for a, b in strips:
    box(top, "Metal1", a, P_Y + 0.5, b, SCH_P_BAR[1])
# VSS out of xsch_pf's right strip on Metal3, down to the tie
PF_VSS = (strip_centre(COLUMN_X["B"], 10.0, "right"), P_Y + 0.25)
via_stack(top, *PF_VSS, "Metal1", "Metal3")
TIE_Y = sum(TIE[1::2]) / 2
via_stack(top, PF_VSS[0], TIE_Y, "Metal1", "Metal3")
riser("Metal3", PF_VSS[0], TIE_Y, PF_VSS[1])
RAIL_Y = sum(VDD_RAIL[1::2]) / 2
via_stack(top, NF_VDD[0], RAIL_Y, "Metal1", "Metal3")
riser("Metal3", NF_VDD[0], NF_VDD[1], RAIL_Y)

# ---------------------------------------------------------------- channel: gates, sch, mr_ok
# gate links, each column's nMOS pad up to its pMOS pad
LINK_X = {"A": None, "B": 60.15, "C": 78.24, "D": 85.15}
for column in "ABCD":
    nx0, _, nx1, ny1 = n_pad[column]
    px0, py0, px1, _ = p_pad[column]
    if column == "A":
        box(top, "Metal1", max(nx0, px0), ny1, min(nx1, px1), py0)
        continue
    x = LINK_X[column]
    box(top, "Metal1", x - 0.25, ny1, x + 0.25, py0)
# sch: the gates of A and B joined on Metal1; xsch_n1 and xsch_p1 drains (right strips) joined
# by a Metal2 riser, and on a Metal2 track to B's gate link
SCH_Y = 12.9
box(top, "Metal1", n_pad["A"][0], SCH_Y - 0.2, LINK_X["B"] + 0.25, SCH_Y + 0.2)
sch_x = strip_centre(COLUMN_X["C"], 1.0, "right")
via1(top, sch_x, N_Y + 0.25, pads=True)
via1(top, sch_x, P_Y + 0.25, pads=True)
riser("Metal2", sch_x, N_Y + 0.25, P_Y + 0.25)
box(top, "Metal2", LINK_X["B"] - 0.25, SCH_Y - 0.25, sch_x + 0.25, SCH_Y + 0.25)
via1(top, LINK_X["B"], SCH_Y, pads=True)
# filt: the gate pads of C and D joined, out to the filt riser
box(top, "Metal1", n_pad["C"][0], n_pad["C"][1], FILT_X + 0.25, n_pad["C"][3])
FILT_HIGH = sum(n_pad["C"][1::2]) / 2
via1(top, FILT_X, FILT_HIGH, pads=True)
riser("Metal2", FILT_X, FILT_LOW, FILT_HIGH)
# mr_ok: xout_n and xout_p drains (right strips) on a Metal2 riser
ok_x = strip_centre(COLUMN_X["A"], 0.45, "right")
via1(top, ok_x, N_Y + 0.5, pads=True)
via1(top, ok_x, P_Y + 1.0, pads=True)
riser("Metal2", ok_x, N_Y + 0.5, P_Y + 1.0)

# ---------------------------------------------------------------- xstrong and nmr
S_X = 6.0
kit.place(top, strong, S_X, P_Y)
bgok_pad = gate_pad(S_X, P_Y, 2.0, 1.0, "bottom")
s0, s1 = strip(S_X, 2.0, "right")                              # source to VDD
box(top, "Metal1", s0, P_Y + 1.0, s1, VDD_RAIL[1])
d0, d1 = strip(S_X, 2.0, "left")                               # drain, nmr
NMR_STRONG = P_Y + 0.5
box(top, "Metal1", NMR_X, NMR_STRONG - 0.25, d1, NMR_STRONG + 0.25)
via1(top, NMR_X, NMR_STRONG, pads=True)

# ---------------------------------------------------------------- xkeep (nmr to VDD, gate on VSS)
kit.place(top, keeper, K_X, K_Y)
keep_pad = gate_pad(K_X, K_Y, 100.0, 0.5, "top")
s0, s1 = strip(K_X, 100.0, "right")                            # source to VDD
box(top, "Metal1", s0, VDD_RAIL[3], s1, K_Y)
NMR_HIGH = K_Y + 0.25                                          # left strip, nmr
via1(top, NMR_X, NMR_HIGH, pads=True)
via_stack(top, NMR_X, NMR_LOW, "Metal1", "Metal2", width=0.4, height=0.5)
riser("Metal2", NMR_X, NMR_LOW, NMR_HIGH)
# gate: a Via1 at the pad's left end, Metal2 to the VSS trunk
GATE_Y = sum(keep_pad[1::2]) / 2
cut_array(top, "Via1", K_X + 0.74, GATE_Y - 0.1, K_X + 0.94, GATE_Y + 0.1)
box(top, "Metal2", VSS_TRUNK_X - 0.25, GATE_Y - 0.25, K_X + 1.09, GATE_Y + 0.25)
box(top, "Metal2", VSS_TRUNK_X - 0.25, VSS_RAIL[1], VSS_TRUNK_X + 0.25, GATE_Y + 0.25)

# ---------------------------------------------------------------- cap_cmim (filt over VSS)
kit.place(top, capacitor, CAP_X, CAP_Y)
# top plate (TopMetal1) out of the left edge to the filt riser
TAB_Y = 6.0
box(top, "TopMetal1", FILT_X - 0.9, TAB_Y - 1.25, CAP_X + 1.5, TAB_Y + 1.25)
kit.top_via(top, FILT_X, TAB_Y)
via_stack(top, FILT_X, TAB_Y, "Metal2", "Metal5", width=0.9, height=0.9)
# bottom plate (Metal5) down to the VSS rail
BOTTOM_TAB_X = CAP_X + 13.0
box(top, "Metal5", BOTTOM_TAB_X - 0.6, VSS_RAIL[1], BOTTOM_TAB_X + 0.6, CAP_Y)
via_stack(top, BOTTOM_TAB_X, sum(VSS_RAIL[1::2]) / 2, "Metal2", "Metal5", width=1.0, height=1.0)

# ---------------------------------------------------------------- ports and probed nets
kit.pin_label(top, "Metal1", "VDD", 10.0, VDD_RAIL[1], 12.0, VDD_RAIL[3])
kit.pin_label(top, "Metal2", "VSS", 10.0, VSS_RAIL[1], 12.0, VSS_RAIL[3])
kit.pin_label(top, "Metal2", "nmr", NMR_X - 0.25, 10.0, NMR_X + 0.25, 12.0)
kit.pin_label(top, "Metal1", "bgok", bgok_pad[0] + 0.3, bgok_pad[1], bgok_pad[2] - 0.3,
              bgok_pad[3])
kit.pin_label(top, "Metal2", "mr_ok", ok_x - 0.25, 12.0, ok_x + 0.25, 13.5)
kit.pin_label(top, "Metal2", "filt", FILT_X - 0.25, 8.5, FILT_X + 0.25, 9.5)

kit.write_block(top, library)
