* bg_start: bandgap and bias start-up, bgok flag

.subckt bg_start VDD VSS pg ctl pb bs bgok kick

* reference current
* 29.6 MOhm (rhigh 1360 ohm/sq, 0.46 um effective width) sets I0 = 86 nA at 3.3 V, 50 nA at 2.1 V.
* Drawn as 40 units of 0.5u x 250u (0.74 MOhm each), the unit of every rhigh in this block: rows
* of equal strips, 10 mm in all, with dummies at the row ends (units in series, one mismatch
* draw each)
xr0_1 VDD r0_1 VSS rhigh w=0.5u l=250u b=0
xr0_2 r0_1 r0_2 VSS rhigh w=0.5u l=250u b=0
xr0_3 r0_2 r0_3 VSS rhigh w=0.5u l=250u b=0
xr0_4 r0_3 r0_4 VSS rhigh w=0.5u l=250u b=0
xr0_5 r0_4 r0_5 VSS rhigh w=0.5u l=250u b=0
xr0_6 r0_5 r0_6 VSS rhigh w=0.5u l=250u b=0
xr0_7 r0_6 r0_7 VSS rhigh w=0.5u l=250u b=0
xr0_8 r0_7 r0_8 VSS rhigh w=0.5u l=250u b=0
xr0_9 r0_8 r0_9 VSS rhigh w=0.5u l=250u b=0
xr0_10 r0_9 r0_10 VSS rhigh w=0.5u l=250u b=0
xr0_11 r0_10 r0_11 VSS rhigh w=0.5u l=250u b=0
xr0_12 r0_11 r0_12 VSS rhigh w=0.5u l=250u b=0
xr0_13 r0_12 r0_13 VSS rhigh w=0.5u l=250u b=0
xr0_14 r0_13 r0_14 VSS rhigh w=0.5u l=250u b=0
xr0_15 r0_14 r0_15 VSS rhigh w=0.5u l=250u b=0
xr0_16 r0_15 r0_16 VSS rhigh w=0.5u l=250u b=0
xr0_17 r0_16 r0_17 VSS rhigh w=0.5u l=250u b=0
xr0_18 r0_17 r0_18 VSS rhigh w=0.5u l=250u b=0
xr0_19 r0_18 r0_19 VSS rhigh w=0.5u l=250u b=0
xr0_20 r0_19 r0_20 VSS rhigh w=0.5u l=250u b=0
xr0_21 r0_20 r0_21 VSS rhigh w=0.5u l=250u b=0
xr0_22 r0_21 r0_22 VSS rhigh w=0.5u l=250u b=0
xr0_23 r0_22 r0_23 VSS rhigh w=0.5u l=250u b=0
xr0_24 r0_23 r0_24 VSS rhigh w=0.5u l=250u b=0
xr0_25 r0_24 r0_25 VSS rhigh w=0.5u l=250u b=0
xr0_26 r0_25 r0_26 VSS rhigh w=0.5u l=250u b=0
xr0_27 r0_26 r0_27 VSS rhigh w=0.5u l=250u b=0
xr0_28 r0_27 r0_28 VSS rhigh w=0.5u l=250u b=0
xr0_29 r0_28 r0_29 VSS rhigh w=0.5u l=250u b=0
xr0_30 r0_29 r0_30 VSS rhigh w=0.5u l=250u b=0
xr0_31 r0_30 r0_31 VSS rhigh w=0.5u l=250u b=0
xr0_32 r0_31 r0_32 VSS rhigh w=0.5u l=250u b=0
xr0_33 r0_32 r0_33 VSS rhigh w=0.5u l=250u b=0
xr0_34 r0_33 r0_34 VSS rhigh w=0.5u l=250u b=0
xr0_35 r0_34 r0_35 VSS rhigh w=0.5u l=250u b=0
xr0_36 r0_35 r0_36 VSS rhigh w=0.5u l=250u b=0
xr0_37 r0_36 r0_37 VSS rhigh w=0.5u l=250u b=0
xr0_38 r0_37 r0_38 VSS rhigh w=0.5u l=250u b=0
xr0_39 r0_38 r0_39 VSS rhigh w=0.5u l=250u b=0
xr0_40 r0_39 n0 VSS rhigh w=0.5u l=250u b=0
* 0.09 uA/um, VGS 0.76 V, gm/ID 8.6 (nmos_L20u table); every sink below is this unit
xn0  n0  n0 VSS VSS sg13_hv_nmos w=1u l=20u
* Holds n0 up while the rail ramps fast, so the sinks win and no flag reads good early. It
* couples n0 down on a fall too, which turns the sinks off; below the rail detector's trip
* rbad empties the flags and rok holds bgok low whatever n0 does (Design failures, Brown-out).
xcn0 VDD n0 cap_cmim w=18u l=18u

* core current sense
* one third and one sixth of a core leg (w 30u l 10u, 1 uA), same L and current density
* 0.033 uA/um, gm/ID 10.7 (pmos_L10u table)
* kick ends above 0.26 of design, core good above 0.52
xpck ck pg VDD VDD sg13_hv_pmos w=10u l=10u
xnck ck n0 VSS VSS sg13_hv_nmos w=1u l=20u
xpcg cg pg VDD VDD sg13_hv_pmos w=5u l=10u
xncg cg n0 VSS VSS sg13_hv_nmos w=1u l=20u
* 14 x 14 um: a 1 us return of the rail to 3.6 V lifts n0 through xcn0 and the sink runs
* at several I0 for a microsecond; at 8 x 8 um cg fell from 2.7 to 1.55 V after a shallow dip
* at fast and bgok blinked, at 14 x 14 um it dips to 2.11 V (Design failures, Brown-out)
xccg cg VSS cap_cmim w=14u l=14u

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

* rail detector, with no memory of the rail
* rok is high while the rail is above the trip, 2.27 to 2.37 V falling and 2.33 to 2.44 V rising
* over the corners at -40, 27 and 125 C (scratch DC sweeps of this cell alone, a 1 V/ms ramp).
* Its floor: the reset comparator, alone at slow -40 C with 20 mV overdrive, still falls within
* 1 us at a 1.8 V rail (0.82 us; 3.4 us at 1.7 V; bench compdelay with --at vdd), so the falling
* trip sits 0.5 V above the lowest rail that the comparator resolves at, and the rising trip
* 0.1 V under 2.55 V, so that it never sets the reset threshold.
* The trip is dx = VGS of xmd at the current of its load: xmd runs near its zero-TC density
* (about 6 nA/um at L 40u), where VGS moves little with temperature, and the rhigh load's
* -2300 ppm/K raises the current as VGS would fall. The ratio of two strings of one unit sets
* the rest, so the trip holds within +-2% untrimmed.
* divider, 16 units over 11 (20 MOhm, 0.16 uA at 3.3 V); the hysteresis piece below is shorted
* while the rail is bad, which lowers dx by 0.9% and raises the rising trip by about 55 mV
xrdt1 VDD rdt1 VSS rhigh w=0.5u l=250u b=0
xrdt2 rdt1 rdt2 VSS rhigh w=0.5u l=250u b=0
xrdt3 rdt2 rdt3 VSS rhigh w=0.5u l=250u b=0
xrdt4 rdt3 rdt4 VSS rhigh w=0.5u l=250u b=0
xrdt5 rdt4 rdt5 VSS rhigh w=0.5u l=250u b=0
xrdt6 rdt5 rdt6 VSS rhigh w=0.5u l=250u b=0
xrdt7 rdt6 rdt7 VSS rhigh w=0.5u l=250u b=0
xrdt8 rdt7 rdt8 VSS rhigh w=0.5u l=250u b=0
xrdt9 rdt8 rdt9 VSS rhigh w=0.5u l=250u b=0
xrdt10 rdt9 rdt10 VSS rhigh w=0.5u l=250u b=0
xrdt11 rdt10 rdt11 VSS rhigh w=0.5u l=250u b=0
xrdt12 rdt11 rdt12 VSS rhigh w=0.5u l=250u b=0
xrdt13 rdt12 rdt13 VSS rhigh w=0.5u l=250u b=0
xrdt14 rdt13 rdt14 VSS rhigh w=0.5u l=250u b=0
xrdt15 rdt14 rdt15 VSS rhigh w=0.5u l=250u b=0
xrdt16 rdt15 dx VSS rhigh w=0.5u l=250u b=0
xrdb1 dx rdb1 VSS rhigh w=0.5u l=250u b=0
xrdb2 rdb1 rdb2 VSS rhigh w=0.5u l=250u b=0
xrdb3 rdb2 rdb3 VSS rhigh w=0.5u l=250u b=0
xrdb4 rdb3 rdb4 VSS rhigh w=0.5u l=250u b=0
xrdb5 rdb4 rdb5 VSS rhigh w=0.5u l=250u b=0
xrdb6 rdb5 rdb6 VSS rhigh w=0.5u l=250u b=0
xrdb7 rdb6 rdb7 VSS rhigh w=0.5u l=250u b=0
xrdb8 rdb7 rdb8 VSS rhigh w=0.5u l=250u b=0
xrdb9 rdb8 rdb9 VSS rhigh w=0.5u l=250u b=0
xrdb10 rdb9 rdb10 VSS rhigh w=0.5u l=250u b=0
xrdb11 rdb10 dh VSS rhigh w=0.5u l=250u b=0
xrdh dh VSS VSS rhigh w=0.5u l=60u b=0
xsdh dh rbad VSS VSS sg13_hv_nmos w=1u l=0.45u
* speed-up capacitors in the divider's ratio, large against the strings' own body capacitance,
* which alone held dx for 5 to 9 us after a 1 us fall to 1.6..2.0 V and 12 us after one to
* 2.2 V: with them rok falls within 1.5 us of the rail passing 2.5 V on a 1 us fall to 2.0 V,
* and within 3.5 us on one to 2.2 V, 0.1 V under the typical trip (scratch runs of this cell
* alone at tt, slow and fast)
xcdt VDD dx cap_cmim w=40u l=40u
xcdb dx VSS cap_cmim w=48u l=48u
* sense device, 0.5u x 40u: 0.12 uA at the trip (6 nA/um per square), its gate 20 um2 of the
* divider's 4.8 MOhm
xmd dd dx VSS VSS sg13_hv_nmos w=0.5u l=40u
* load, 27 units (20 MOhm) from the rail: at 1.2 V, and at any rail below the trip, it holds dd
* at the rail, since xmd is off. On a fall dd rises from about 0.2 V and rok falls within
* 0.4 to 1.4 us of the rail passing 2.5 V (1 us falls to 1.0 to 2.0 V). On a rise faster than
* about 0.1 V/us dd cannot follow the rail through the load's body capacitance, so rok reads the
* rail as good early: there bgok is held by the flags, as on a cold ramp, and after a dip under
* the trip rbad has emptied them, so bgok waits for both currents (Design failures, Brown-out).
xrdl1 VDD rdl1 VSS rhigh w=0.5u l=250u b=0
xrdl2 rdl1 rdl2 VSS rhigh w=0.5u l=250u b=0
xrdl3 rdl2 rdl3 VSS rhigh w=0.5u l=250u b=0
xrdl4 rdl3 rdl4 VSS rhigh w=0.5u l=250u b=0
xrdl5 rdl4 rdl5 VSS rhigh w=0.5u l=250u b=0
xrdl6 rdl5 rdl6 VSS rhigh w=0.5u l=250u b=0
xrdl7 rdl6 rdl7 VSS rhigh w=0.5u l=250u b=0
xrdl8 rdl7 rdl8 VSS rhigh w=0.5u l=250u b=0
xrdl9 rdl8 rdl9 VSS rhigh w=0.5u l=250u b=0
xrdl10 rdl9 rdl10 VSS rhigh w=0.5u l=250u b=0
xrdl11 rdl10 rdl11 VSS rhigh w=0.5u l=250u b=0
xrdl12 rdl11 rdl12 VSS rhigh w=0.5u l=250u b=0
xrdl13 rdl12 rdl13 VSS rhigh w=0.5u l=250u b=0
xrdl14 rdl13 rdl14 VSS rhigh w=0.5u l=250u b=0
xrdl15 rdl14 rdl15 VSS rhigh w=0.5u l=250u b=0
xrdl16 rdl15 rdl16 VSS rhigh w=0.5u l=250u b=0
xrdl17 rdl16 rdl17 VSS rhigh w=0.5u l=250u b=0
xrdl18 rdl17 rdl18 VSS rhigh w=0.5u l=250u b=0
xrdl19 rdl18 rdl19 VSS rhigh w=0.5u l=250u b=0
xrdl20 rdl19 rdl20 VSS rhigh w=0.5u l=250u b=0
xrdl21 rdl20 rdl21 VSS rhigh w=0.5u l=250u b=0
xrdl22 rdl21 rdl22 VSS rhigh w=0.5u l=250u b=0
xrdl23 rdl22 rdl23 VSS rhigh w=0.5u l=250u b=0
xrdl24 rdl23 rdl24 VSS rhigh w=0.5u l=250u b=0
xrdl25 rdl24 rdl25 VSS rhigh w=0.5u l=250u b=0
xrdl26 rdl25 rdl26 VSS rhigh w=0.5u l=250u b=0
xrdl27 rdl26 dd VSS rhigh w=0.5u l=250u b=0
* rok = NOT dd, rbad = NOT rok: the first inverter's nMOS has dd, the rail itself, on its gate
* below the trip, so rok is driven low by a device that conducts from a 1.2 V rail up
xirn rok dd VSS VSS sg13_hv_nmos w=1u l=0.45u
xirp rok dd VDD VDD sg13_hv_pmos w=1u l=0.45u
xibn rbad rok VSS VSS sg13_hv_nmos w=1u l=0.45u
xibp rbad rok VDD VDD sg13_hv_pmos w=1u l=0.45u

* while the rail is bad, rbad (high, at the rail) empties the core-good and bias-good flags, so
* on the rail's return bgok waits until both currents are sensed again: the bandgap is back
xrcg cg rbad VSS VSS sg13_hv_nmos w=1u l=0.45u
xrbg bg rbad VSS VSS sg13_hv_nmos w=1u l=0.45u

* bgok = core good AND bias good AND rail ok
xpg1 ng cg VDD VDD sg13_hv_pmos w=1u l=2u
xpg2 ng bg VDD VDD sg13_hv_pmos w=1u l=2u
xpg3 ng rok VDD VDD sg13_hv_pmos w=1u l=2u
xng1 ng cg g1  VSS sg13_hv_nmos w=1u l=2u
xng2 g1 bg g2  VSS sg13_hv_nmos w=1u l=2u
xng3 g2 rok VSS VSS sg13_hv_nmos w=1u l=2u
xpo bgok ng VDD VDD sg13_hv_pmos w=2u l=0.5u
xno bgok ng VSS VSS sg13_hv_nmos w=1u l=0.5u

* wire loads
cw_n0 n0 VSS 6f
cw_ck ck VSS 2f
cw_bk bk VSS 2f
cw_kn kn VSS 2f
cw_kb kb VSS 2f

.ends bg_start
