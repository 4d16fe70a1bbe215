* bg_amp: two-stage Miller amplifier of the bandgap loop
.subckt bg_amp VDD VSS inp inn out nb pb

* nb is not used: both current sources are pMOS units on pb

* tail, one bias unit
xmpt tail pb VDD VDD sg13_hv_pmos w=2u l=5u

* input pair, weak inversion, wells on the tail
* The output transconductor inverts once more, so inp drives the diode side here: vb up,
* o1 up, ctl down, out up, less core current.
xmpa d1 inp tail tail sg13_hv_pmos w=80u l=5u
xmpb o1 inn tail tail sg13_hv_pmos w=80u l=5u

* mirror load
xmna d1 d1 VSS VSS sg13_hv_nmos w=20u l=8u
xmnb o1 d1 VSS VSS sg13_hv_nmos w=20u l=8u

* second stage, ten units in weak inversion
* Short L keeps the gate capacitance on o1 small, which holds the output pole up.
xmcs1 ctl o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs2 ctl o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs3 ctl o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs4 ctl o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs5 ctl o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs6 ctl o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs7 ctl o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs8 ctl o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs9 ctl o1 VSS VSS sg13_hv_nmos w=8u l=1u
xmcs10 ctl o1 VSS VSS sg13_hv_nmos w=8u l=1u

* second-stage load, five bias units
xmpl1 ctl pb VDD VDD sg13_hv_pmos w=2u l=5u
xmpl2 ctl pb VDD VDD sg13_hv_pmos w=2u l=5u
xmpl3 ctl pb VDD VDD sg13_hv_pmos w=2u l=5u
xmpl4 ctl pb VDD VDD sg13_hv_pmos w=2u l=5u
xmpl5 ctl pb VDD VDD sg13_hv_pmos w=2u l=5u

* compensation, Rz (one rppd unit) and Cc = 1.68 pF
* Rz is the same rppd unit as the bias cell's R_B, so gm2 Rz is a resistor ratio.
xrz o1 z VSS rppd w=1u l=52u
xcc z ctl cap_cmim w=33.5u l=33.5u

* second-stage load, 8.4 pF
* ctl is held against VSS, where the Miller loop refers it; with gm2 it puts p2 near twice
* the UGF.
xcl ctl VSS cap_cmim w=75u l=75u

* output transconductor into a pMOS diode
* out (pg in the top) is a diode line, so it follows the rail on fast edges and the core
* current holds. A Miller output on pg itself lags the rail and starves or floods the core.
* 1 uA/um at L 2u, gm/ID 8.8 (nmos_L2u table); the diode is two core-leg units, 2 uA at
* gm/ID 10.7 (pmos_L10u table), so ctl to pg has a gain of about 0.8
xmt out ctl VSS VSS sg13_hv_nmos w=2u l=2u
xmd1 out out VDD VDD sg13_hv_pmos w=30u l=10u
xmd2 out out VDD VDD sg13_hv_pmos w=30u l=10u

* wire loads
cw_tail tail VSS 3f
cw_d1 d1 VSS 3f
cw_o1 o1 VSS 4f
cw_z z VSS 2f
cw_ctl ctl VSS 4f

.ends bg_amp
