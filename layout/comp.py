"""Layout of comp (ip/comp.sp): writes build/layout/comp.gds, top cell comp.

Floor plan, in um, origin at the lower left:
  y 0-1       VSS rail, a substrate tie with Metal1 and Metal2 over it, the whole width;
              a tie column at x 0.5-1.3 up to y 13.4
  y 2.5-12.5  mirror column at x 3-13.7: six 1u/10u nMOS units stacked, D A B B A D
              (A xdiode, B xmirror, pitch 1.8), sources left on one VSS bar; one gate poly
              over the four inner units, its contact in the middle gap; drains right to the
              mirror (x 14.6) and first (x 15.6) Metal3 trunks
  y 2-3       nMOS row right of the trunks: xgain (x 31), its gate head on the first track
              (y 3.1, Metal2, from the first trunk); xoutn (x 36) under xoutp
  y 4-9.5     one NWell on VDD (x 17-37.9): xtail (x 17.7), xload (x 24.4), xoutp (x 36),
              gate heads below (pb rail under xtail and xload), sources up to the VDD well
              tie at y 7.8-8.8; xoutn and xoutp share one gate poly, contacted at y 4 on
              second (Metal2 from xgain's and xload's drains); out a Metal1 bar at x 38
  y 13.8-25.5 one NWell on tail: tail well tie at y 14.5-15.5, pair row D A B B A D
              (A xpair_inp, B xpair_inn, 8u/4u units, pitch 5.68, x 3-36.1) with sources
              down to the tie, drain tracks mirror and first across the row, gate heads above
  y 25.9-26.7 inp and inn tracks (Metal2) over the gate heads, ports at the left edge
xtail's drain rises on Metal2 at x 23.3 to the tail tie. The pair's dummies are shorted to
tail, the mirror's to VSS. Routing: Metal1 in the devices, Metal2 across, Metal3 for the
mirror and first trunks. nb is a port with no device: a Metal2 pin on its own.
"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import (  # noqa: E402
    box, cut_array, gate_head, sides, strip, strip_to_track, track, via1, via_stack)

top = gdstk.Cell("comp")
library = gdstk.Library("comp", unit=1e-6, precision=1e-9)


# devices: matched units and the single devices
pair_unit = kit.pcell_unit(library, "pmosHV", "pmos_hv_w8_l4", w="8u", l="4u", ng="1")
mirror_unit = kit.pcell_unit(library, "nmosHV", "nmos_hv_w1_l10", w="1u", l="10u", ng="1")
tail_unit = kit.pcell_unit(library, "pmosHV", "pmos_hv_w2_l5", w="2u", l="5u", ng="1")
load_unit = kit.pcell_unit(library, "pmosHV", "pmos_hv_w2_l10", w="2u", l="10u", ng="1")
outp_unit = kit.pcell_unit(library, "pmosHV", "pmos_hv_w2_l0p45", w="2u", l="0.45u", ng="1")
gain_unit = kit.pcell_unit(library, "nmosHV", "nmos_hv_w0p5_l2p5", w="0.5u", l="2.5u", ng="1")
outn_unit = kit.pcell_unit(library, "nmosHV", "nmos_hv_w1_l0p45", w="1u", l="0.45u", ng="1")


# ---------------------------------------------------------------- VSS rail and tie column
RIGHT = 38.6                                          # the block's right edge
VSS_RAIL = (0.5, 0.0, RIGHT, 1.0)
kit.vss_rail(top, *VSS_RAIL)
TIE_COLUMN = (0.5, VSS_RAIL[3], 1.3, 13.35)
kit.substrate_tie(top, *TIE_COLUMN,
                  contacts=(TIE_COLUMN[0], TIE_COLUMN[1] + 0.3, TIE_COLUMN[2], TIE_COLUMN[3]))

# ---------------------------------------------------------------- mirror column (xdiode A, xmirror B)
M_X, M_Y, M_PITCH, M_L, M_W = 3.0, 2.5, 1.8, 10.0, 1.0
M_ORDER = "DABBAD"
M_EXTENT = M_L + 0.68
TRUNK = {"mirror": 14.6, "first": 15.6}
M_DRAIN = {"A": "mirror", "B": "first"}


def m_y(index):
    return M_Y + M_PITCH * index


for index, kind in enumerate(M_ORDER):
    kit.place(top, mirror_unit, M_X, m_y(index))
# sources: every left strip on one VSS bar joined to the tie column
vss_bar_top = m_y(len(M_ORDER) - 1) + M_W + 0.85
box(top, "Metal1", TIE_COLUMN[0], VSS_RAIL[3], M_X + 0.23, vss_bar_top)
# dummies: gate heads outward, Metal1 over strips and pad, all on VSS
for index, side in ((0, "bottom"), (len(M_ORDER) - 1, "top")):
    y = m_y(index)
    pad = gate_head(top, M_X, y, M_L, M_W, side=side)
    if side == "bottom":
        box(top, "Metal1", M_X + 0.07, VSS_RAIL[3], M_X + M_EXTENT - 0.07, y)
    else:
        box(top, "Metal1", M_X + 0.07, y + M_W, M_X + M_EXTENT - 0.07, pad[1])
# one gate poly over the four inner units, its contacts in the middle gap
slab = (m_y(1) - 0.18, m_y(4) + M_W + 0.18)
box(top, "GatPoly", M_X + 0.34, slab[0], M_X + 0.34 + M_L, slab[1])
GATE_Y = (m_y(2) + M_W + m_y(3)) / 2
cut_array(top, "Cont", M_X + 0.6, GATE_Y - 0.08, M_X + M_L + 0.1, GATE_Y + 0.08)
box(top, "Metal1", M_X + 0.5, GATE_Y - 0.15, TRUNK["mirror"] + 0.25, GATE_Y + 0.15)
via_stack(top, TRUNK["mirror"], GATE_Y, "Metal1", "Metal3")
trunk_low = {"mirror": GATE_Y, "first": 99.0}
for index, kind in enumerate(M_ORDER):
    if kind == "D":
        continue
    yc = m_y(index) + M_W / 2
    net = M_DRAIN[kind]
    x_trunk = TRUNK[net]
    box(top, "Metal1", M_X + M_EXTENT - 0.23, yc - 0.2, x_trunk + 0.25, yc + 0.2)
    via_stack(top, x_trunk, yc, "Metal1", "Metal3")
    trunk_low[net] = min(trunk_low[net], yc)
box(top, "ThickGateOx", M_X - 0.27, m_y(0) - 0.52, M_X + M_EXTENT + 0.27,
    m_y(len(M_ORDER) - 1) + M_W + 0.52)

# ---------------------------------------------------------------- output stage and xtail, lower right
# nMOS row (xgain, xoutn) on the VSS rail; above it one NWell on VDD with xtail, xload and
# xoutp, gate heads below, sources up to the VDD well tie; xoutn under xoutp on one gate poly
N_Y = 2.0                                            # nMOS row, Activ bottom
V_Y = 5.0                                            # VDD row, Activ bottom
G_X, G_L, G_W = 31.0, 2.5, 0.5                       # xgain
T_X, T_L = 17.7, 5.0                                 # xtail
LOAD_X, LOAD_L = 24.38, 10.0                         # xload
INV_X, INV_L = 36.06, 0.45                           # xoutn and xoutp, one above the other
V_TIE = (T_X, V_Y + 2.8, INV_X + INV_L + 0.68, V_Y + 3.8)
# NWell 0.7 um round the tie, which lies in ThickGateOx (NW.e1), 1 um below the pMOS Activ
VDD_WELL = (T_X - 0.7, V_Y - 1.0, V_TIE[2] + 0.7, V_TIE[3] + 0.7)
box(top, "NWell", *VDD_WELL)
kit.well_tie(top, *V_TIE)

# xgain: source to VSS, gate head above on the first track, drain up to second (Metal2)
kit.place(top, gain_unit, G_X, N_Y)
gate_pad = gate_head(top, G_X, N_Y, G_L, G_W)
FIRST_LOW = sum(gate_pad) / 2
s0, s1 = strip(G_X, G_L, "left")
box(top, "Metal1", s0, VSS_RAIL[3], s1, N_Y)
xg = G_X + 0.34 + G_L / 2
via1(top, xg, FIRST_LOW)
track(top, TRUNK["first"] - 0.25, xg + 0.25, FIRST_LOW)
via_stack(top, TRUNK["first"], FIRST_LOW, "Metal2", "Metal3")
trunk_low["first"] = min(trunk_low["first"], FIRST_LOW)
SECOND_Y = 4.0                                       # second, Metal2, between the rows
xd_gain = strip_to_track(top, G_X, G_L, "right", N_Y + G_W / 2)
box(top, "Metal2", xd_gain - 0.25, N_Y, xd_gain + 0.25, SECOND_Y + 0.25)

# VDD row: sources up to the tie, gate heads below; pb joins xtail's and xload's gates
for x, unit, length in ((T_X, tail_unit, T_L), (LOAD_X, load_unit, LOAD_L),
                        (INV_X, outp_unit, INV_L)):
    kit.place(top, unit, x, V_Y)
    s0, s1 = strip(x, length, "left")
    box(top, "Metal1", s0, V_Y + 2.0, s1, V_TIE[1])
pb_pad = gate_head(top, T_X, V_Y, T_L, 2.0, side="bottom")
gate_head(top, LOAD_X, V_Y, LOAD_L, 2.0, side="bottom")
box(top, "Metal1", T_X + 0.34, pb_pad[0], LOAD_X + 0.34 + LOAD_L, pb_pad[1])
xd_load = strip_to_track(top, LOAD_X, LOAD_L, "right", V_Y + 0.5)
box(top, "Metal2", xd_load - 0.25, SECOND_Y - 0.25, xd_load + 0.25, V_Y + 0.75)

# inverter: xoutn below xoutp, one gate poly between them with its contact on second
kit.place(top, outn_unit, INV_X, N_Y)
s0, s1 = strip(INV_X, INV_L, "left")
box(top, "Metal1", s0, VSS_RAIL[3], s1, N_Y)
g0, g1 = INV_X + 0.34, INV_X + 0.34 + INV_L
box(top, "GatPoly", g0, N_Y + 1.0, g1, V_Y)
gc = (g0 + g1) / 2
cut_array(top, "Cont", gc - 0.09, SECOND_Y - 0.09, gc + 0.09, SECOND_Y + 0.09)
box(top, "Metal1", g0 - 0.8, SECOND_Y - 0.15, g1 + 0.01, SECOND_Y + 0.15)
via1(top, g0 - 0.55, SECOND_Y)
track(top, xd_gain - 0.25, g0 - 0.3, SECOND_Y)
# out: both drains to one Metal1 bar right of the inverter
OUT_X = INV_X + INV_L + 1.45
d0, _ = strip(INV_X, INV_L, "right")
OUT_N, OUT_P = N_Y + 0.5, V_Y + 1.0
for level in (OUT_N, OUT_P):
    box(top, "Metal1", d0, level - 0.2, OUT_X + 0.15, level + 0.2)
box(top, "Metal1", OUT_X - 0.15, OUT_N - 0.2, OUT_X + 0.15, OUT_P + 0.2)
box(top, "ThickGateOx", T_X - 0.9, N_Y - 0.52, VDD_WELL[2] + 0.3, VDD_WELL[3] + 0.3)

# ---------------------------------------------------------------- input pair, one NWell on tail
# tail well tie below the row, gate heads above, inn and inp tracks above them
PAIR_WELL_Y0 = 13.8
P_X, P_PITCH, P_L, P_W = 3.0, 5.68, 4.0, 8.0
P_TIE = (2.7, PAIR_WELL_Y0 + 0.7, 36.4, PAIR_WELL_Y0 + 1.7)   # tail well tie
P_Y = P_TIE[3] + 0.8                                  # pSD 0.4 um clear of the tie
P_ORDER = "DABBAD"
P_EXTENT = P_L + 0.68
P_DRAIN = {"A": "mirror", "B": "first"}
P_GATE = {"A": "inp", "B": "inn"}
P_TRACK = {"mirror": P_Y + 2.5, "first": P_Y + 5.5, "inp": P_Y + P_W + 1.6,
           "inn": P_Y + P_W + 2.4}
PAIR_WELL = (2.0, PAIR_WELL_Y0, 37.1, P_Y + P_W + 1.2)
box(top, "NWell", *PAIR_WELL)
kit.well_tie(top, *P_TIE)
reach = {net: [] for net in P_TRACK}
for index, kind in enumerate(P_ORDER):
    x = P_X + P_PITCH * index
    kit.place(top, pair_unit, x, P_Y)
    pad = gate_head(top, x, P_Y, P_L, P_W)
    if kind == "D":
        # gate and both strips on tail: strips down to the tie, up to the gate pad
        box(top, "Metal1", x + 0.07, pad[0], x + P_EXTENT - 0.07, pad[1])
        for a, b in (strip(x, P_L, "left"), strip(x, P_L, "right")):
            box(top, "Metal1", a, P_TIE[3], b, pad[1])
        continue
    source, drain = sides(index, len(P_ORDER))
    s0, s1 = strip(x, P_L, source)
    box(top, "Metal1", s0, P_TIE[3], s1, P_Y)
    net = P_DRAIN[kind]
    reach[net].append(strip_to_track(top, x, P_L, drain, P_TRACK[net]))
    gate_net = P_GATE[kind]
    xg = x + 0.34 + P_L / 2
    box(top, "Metal1", xg - 0.25, pad[0], xg + 0.25, P_TRACK[gate_net] + 0.25)
    via1(top, xg, P_TRACK[gate_net])
    reach[gate_net].append(xg)
for net in ("mirror", "first"):
    x0 = min(reach[net] + [TRUNK[net]]) - 0.25
    x1 = max(reach[net] + [TRUNK[net]]) + 0.25
    track(top, x0, x1, P_TRACK[net])
    via_stack(top, TRUNK[net], P_TRACK[net], "Metal2", "Metal3")
    box(top, "Metal3", TRUNK[net] - 0.25, trunk_low[net] - 0.25, TRUNK[net] + 0.25,
        P_TRACK[net] + 0.25)
PORT_X = 0.5                                         # inp and inn tracks start at the left edge
for net in ("inp", "inn"):
    track(top, PORT_X, max(reach[net]) + 0.25, P_TRACK[net])
# ThickGateOx 0.98 um above the mirror's (TGO.e), the tie inside it
box(top, "ThickGateOx", PAIR_WELL[0], PAIR_WELL[1] + 0.2, PAIR_WELL[2], PAIR_WELL[3])

# xtail's drain up to the tail tie (Metal2 across the VDD tie)
xt = strip_to_track(top, T_X, T_L, "right", V_Y + 1.5)
TAIL_Y = sum(P_TIE[1::2]) / 2
box(top, "Metal2", xt - 0.25, V_Y + 1.25, xt + 0.25, TAIL_Y + 0.25)
via1(top, xt, TAIL_Y)

# ---------------------------------------------------------------- ports and probed nets
kit.pin_label(top, "Metal2", "VSS", 20.0, VSS_RAIL[1], 22.0, VSS_RAIL[3])
kit.pin_label(top, "Metal1", "VDD", 26.0, V_TIE[1], 28.0, V_TIE[3])
for net in ("inp", "inn"):
    kit.pin_label(top, "Metal2", net, PORT_X, P_TRACK[net] - 0.25, PORT_X + 1.0,
                  P_TRACK[net] + 0.25)
kit.pin_label(top, "Metal1", "out", OUT_X - 0.15, OUT_N + 1.0, OUT_X + 0.15, OUT_P - 1.0)
kit.pin_label(top, "Metal1", "pb", LOAD_X + 2.0, pb_pad[0], LOAD_X + 4.0, pb_pad[1])
NB_PIN = (RIGHT - 2.5, 10.5, RIGHT - 1.5, 11.0)
box(top, "Metal2", *NB_PIN)
kit.pin_label(top, "Metal2", "nb", *NB_PIN)
kit.pin_label(top, "Metal1", "tail", 20.0, P_TIE[1], 22.0, P_TIE[3])
kit.pin_label(top, "Metal2", "mirror", 16.0, P_TRACK["mirror"] - 0.25, 17.0,
              P_TRACK["mirror"] + 0.25)
kit.pin_label(top, "Metal2", "first", 17.0, FIRST_LOW - 0.25, 18.0, FIRST_LOW + 0.25)
kit.pin_label(top, "Metal2", "second", xd_gain + 0.5, SECOND_Y - 0.25, xd_gain + 1.0,
              SECOND_Y + 0.25)

kit.write_block(top, library)
