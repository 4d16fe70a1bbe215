* bg_start: bandgap and bias start-up, bgok flag

.subckt bg_start VDD VSS pg ctl pb bs bgok kick

* reference current
* 29.6 MOhm (rhigh 1360 ohm/sq, 0.46 um effective width) sets I0 = 86 nA at 3.3 V, 50 nA at 2.1 V
xr0  VDD n0 VSS rhigh w=0.5u l=10000u b=0
* 0.09 uA/um, VGS 0.76 V, gm/ID 8.6 (nmos_L20u table); every sink below is this unit
xn0  n0  n0 VSS VSS sg13_hv_nmos w=1u l=20u
* Holds n0 up while the rail ramps fast, so the sinks win and no flag reads good early.
xcn0 VDD n0 cap_cmim w=18u l=18u

* core current sense
* one third and one sixth of a core leg (w 30u l 10u, 1 uA), same L and current density
* 0.033 uA/um, gm/ID 10.7 (pmos_L10u table)
* kick ends above 0.26 of design, core good above 0.52
xpck ck pg VDD VDD sg13_hv_pmos w=10u l=10u
xnck ck n0 VSS VSS sg13_hv_nmos w=1u l=20u
xpcg cg pg VDD VDD sg13_hv_pmos w=5u l=10u
xncg cg n0 VSS VSS sg13_hv_nmos w=1u l=20u
xccg cg VSS cap_cmim w=8u l=8u

* bias current sense
* a pb unit (0.5 uA) and two in series (0.25 uA), 0.25 uA/um, gm/ID 6.2 (pmos_L5u table)
* kick ends above 0.17 of design, bias good above 0.34
xpbk bk pb VDD VDD sg13_hv_pmos w=2u l=5u
xnbk bk n0 VSS VSS sg13_hv_nmos w=1u l=20u
xpbg1 bm pb VDD VDD sg13_hv_pmos w=2u l=5u
xpbg2 bg pb bm  VDD sg13_hv_pmos w=2u l=5u
xnbg bg n0 VSS VSS sg13_hv_nmos w=1u l=20u
xcbg bg VSS cap_cmim w=8u l=8u

* core kick
* Sources 3.5 to 4.3 uA (tt, 3.0 to 3.3 V) into ctl, the amplifier's output, so the
* core's transconductor turns on. It ends once the core current passes the kick threshold
* and the loop takes over.
* kick is high while it runs and holds the amplifier's first-stage output low
xpkc kick ck VDD VDD sg13_hv_pmos w=1u l=20u
xnkc kick ck VSS VSS sg13_hv_nmos w=1u l=20u
xpkn kn kick VDD VDD sg13_hv_pmos w=1u l=20u
xnkn kn kick VSS VSS sg13_hv_nmos w=1u l=20u
xkc  ctl kn VDD VDD sg13_hv_pmos w=1u l=20u

* bias kick
* The kick is held to I0/3 by three sink units in series. Through the bias cell's half-unit
* pMOS diode it shows as 2/3 I0 on a pb unit, below both bias thresholds, so the kick alone
* never reads as a running bias cell.
xpkb kb bk VDD VDD sg13_hv_pmos w=1u l=20u
xnkb kb bk VSS VSS sg13_hv_nmos w=1u l=20u
xkb  bs kb kx1 VSS sg13_hv_nmos w=1u l=4u
xkl1 kx1 n0 kx2 VSS sg13_hv_nmos w=1u l=20u
xkl2 kx2 n0 kx3 VSS sg13_hv_nmos w=1u l=20u
xkl3 kx3 n0 VSS VSS sg13_hv_nmos w=1u l=20u

* rail detector
* The stack carries I0/2 once the rail is above VSG + VGS, about 2.1 V. The pMOS sits near
* its zero-TC point and the nMOS above threshold, which keeps the trip within 2.0..2.3 V.
* 0.05 uA/um: VSG 1.09 V (pmos_L50u table), VGS 0.90 V (nmos_L100u table)
xpr  r1 r1 VDD VDD sg13_hv_pmos w=0.5u l=50u
xnr  r1 r1 r2  VSS sg13_hv_nmos w=0.5u l=100u
xnrs r2 n0 VSS VSS sg13_hv_nmos w=1u l=20u
xcr1 VDD r1 cap_cmim w=8u l=8u
xprm sr r1 VDD VDD sg13_hv_pmos w=0.5u l=50u
xnrh1 sr n0 r3 VSS sg13_hv_nmos w=1u l=20u
xnrh2 r3 n0 VSS VSS sg13_hv_nmos w=1u l=20u
xcsr sr VSS cap_cmim w=8u l=8u

* bgok = core good AND bias good AND rail good
xpg1 ng cg VDD VDD sg13_hv_pmos w=1u l=2u
xpg2 ng bg VDD VDD sg13_hv_pmos w=1u l=2u
xpg3 ng sr VDD VDD sg13_hv_pmos w=1u l=2u
xng1 ng cg g1  VSS sg13_hv_nmos w=1u l=2u
xng2 g1 bg g2  VSS sg13_hv_nmos w=1u l=2u
xng3 g2 sr VSS VSS sg13_hv_nmos w=1u l=2u
xpo bgok ng VDD VDD sg13_hv_pmos w=2u l=0.5u
xno bgok ng VSS VSS sg13_hv_nmos w=1u l=0.5u

* wire loads
cw_n0 n0 VSS 6f
cw_ck ck VSS 2f
cw_bk bk VSS 2f
cw_kn kn VSS 2f
cw_kb kb VSS 2f

.ends bg_start
