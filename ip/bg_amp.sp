* bg_amp: two-stage Miller amplifier of the bandgap loop
.subckt bg_amp VDD VSS inp inn out nb pb hold

* pb is the bias cell's copy pa; nb sets the start-up pull on o1

* tail, one bias unit
xmpt tail pb VDD VDD sg13_hv_pmos w=2u l=5u

* input pair, weak inversion, wells on VDD
* A well on the tail puts its junction on that node, and the tail current then has to lift it
* by 0.8 V as the inputs rise from a dead core: 2 us of a dead first stage at slow -40 C.
* inp drives the side whose drain is the first-stage output, so out rises with inp
* 0.25 uA a side, 3.1 nA/um at L 5u, gm/ID 22.6 (pmos_L5u table)
xmpa o1 inp tail VDD sg13_hv_pmos w=80u l=5u
xmpb d1 inn tail VDD sg13_hv_pmos w=80u l=5u

* mirror load, degenerated
* 12.5 nA/um at L 8u, gm/ID 21 (nmos_L8u table), gm 5.1 uS
* The mirror's VT mismatch was two thirds of the amplifier's offset, and the offset is worth
* 15 times itself at the rail. An rhigh of half of 1/gm under each side cuts the mirror's
* share by 1.5; a mirror 2.3 times larger would do the same and lower its pole further. With
* a whole 1/gm, bench bgloop found no operating point from its nodesets at tt, 3.6 V.
xmna d1 d1 sa VSS sg13_hv_nmos w=20u l=8u
xmnb o1 d1 sb VSS sg13_hv_nmos w=20u l=8u
* 72 squares of rhigh, about 100 kOhm, 25 mV at 0.25 uA
xrsa sa VSS VSS rhigh w=1u l=72u b=0
xrsb sb VSS VSS rhigh w=1u l=72u b=0

* start-up pull on o1, two nb units while hold is high
* With the core dead the pair sees no sign and o1 drifts up with out through Cc, so the second
* stage sinks the start-up kick. A limited pull, rather than a short to VSS, keeps o1 near its
* working level, so the Miller loop does not have to recharge Cc once the kick ends.
xmhold o1 hold hs VSS sg13_hv_nmos w=1u l=0.45u
xmhs hs nb VSS VSS sg13_hv_nmos w=2u l=5u

* second stage, ten units in weak inversion
* 0.25 uA each, 31 nA/um at L 1u, gm/ID 26.8 (nmos_L1u table), gm2 about 66 uS
* Short L keeps the gate capacitance on o1 small, which holds the output pole up.
xmcs1 out o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs2 out o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs3 out o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs4 out o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs5 out o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs6 out o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs7 out o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs8 out o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs9 out o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs10 out o1 VSS VSS sg13_hv_nmos w=8u l=1u

* second-stage load, five bias units
xmpl1 out pb VDD VDD sg13_hv_pmos w=2u l=5u
xmpl2 out pb VDD VDD sg13_hv_pmos w=2u l=5u
xmpl3 out pb VDD VDD sg13_hv_pmos w=2u l=5u
xmpl4 out pb VDD VDD sg13_hv_pmos w=2u l=5u
xmpl5 out pb VDD VDD sg13_hv_pmos w=2u l=5u

* compensation, Rz (one rppd unit) and Cc = 2.1 pF
* Rz is the same rppd unit as the bias cell's R_B, so gm2 Rz is a resistor ratio.
xrz o1 z VSS rppd w=1u l=52u
xcc z out cap_cmim w=37.5u l=37.5u

* output load, 5.9 pF
* out drives the core's transconductor gate and is held against VSS, where the Miller loop
* refers it. With gm2 it puts p2 near twice the UGF, as ampol reads it from the gain.
xcl out VSS cap_cmim w=62.5u l=62.5u

* layout dummies, shorted: pair, mirror, second-stage and load row ends
xdummy_pair1 VDD VDD VDD VDD sg13_hv_pmos w=20u l=5u
xdummy_pair2 VDD VDD VDD VDD sg13_hv_pmos w=20u l=5u
xdummy_pair3 VDD VDD VDD VDD sg13_hv_pmos w=20u l=5u
xdummy_pair4 VDD VDD VDD VDD sg13_hv_pmos w=20u l=5u
xdummy_mirror1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=8u
xdummy_mirror2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=8u
xdummy_cs1 VSS VSS VSS VSS sg13_hv_nmos w=8u l=1u
xdummy_cs2 VSS VSS VSS VSS sg13_hv_nmos w=8u l=1u
xdummy_load1 VDD VDD VDD VDD sg13_hv_pmos w=2u l=5u
xdummy_load2 VDD VDD VDD VDD sg13_hv_pmos w=2u l=5u

.ends bg_amp
