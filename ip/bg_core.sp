* bg_core: bandgap core, three legs on pg
.subckt bg_core VDD VSS ctl pg va vb vbg

* gate line, a pMOS diode fed by a transconductor from ctl
* pg follows the rail on fast edges, so the core current holds. A Miller output on pg itself
* lags the rail and starves or floods the core in a 1 us drop or step.
* 1 uA/um at L 2u, gm/ID 8.7 (nmos_L2u table); three leg units make the diode, 3 uA at
* gm/ID 10.7 (pmos_L10u table); with about 4 pF of gates on pg that puts its pole near
* 1.3 MHz by hand, clear of the loop's unity gain
xmt pg ctl VSS VSS sg13_hv_nmos w=3u l=2u
xmd1 pg pg VDD VDD sg13_hv_pmos w=30u l=10u
xmd2 pg pg VDD VDD sg13_hv_pmos w=30u l=10u
xmd3 pg pg VDD VDD sg13_hv_pmos w=30u l=10u

* legs, one unit each, about 1 uA
* 0.033 uA/um at L 10u, gm/ID 10.7 (pmos_L10u table); the long L is for leg matching
xmp1 va pg VDD VDD sg13_hv_pmos w=30u l=10u
xmp2 vb pg VDD VDD sg13_hv_pmos w=30u l=10u
xmp3 vbg pg VDD VDD sg13_hv_pmos w=30u l=10u

* vbg filter, 1.0 pF
* The comparator's input pair kicks vbg by 14 mV for 100 ns as good switches; vbg lies
* outside the loop, so this costs no phase.
xcvbg vbg VSS cap_cmim w=26u l=26u

* HBTs, one instance a unit, base on collector
* Self-heating is off: at 1 uA a unit heats by microkelvin, and the kit's thermal node
* stops the operating point from converging when hot.
xq1_1 va va VSS VSS npn13G2 selft=0
xq1_2 va va VSS VSS npn13G2 selft=0
xq1_3 va va VSS VSS npn13G2 selft=0
xq1_4 va va VSS VSS npn13G2 selft=0
xq1_5 va va VSS VSS npn13G2 selft=0
xq1_6 va va VSS VSS npn13G2 selft=0
xq1_7 va va VSS VSS npn13G2 selft=0
xq1_8 va va VSS VSS npn13G2 selft=0

xq2_1 e2 e2 VSS VSS npn13G2 selft=0
xq2_2 e2 e2 VSS VSS npn13G2 selft=0
xq2_3 e2 e2 VSS VSS npn13G2 selft=0
xq2_4 e2 e2 VSS VSS npn13G2 selft=0
xq2_5 e2 e2 VSS VSS npn13G2 selft=0
xq2_6 e2 e2 VSS VSS npn13G2 selft=0
xq2_7 e2 e2 VSS VSS npn13G2 selft=0
xq2_8 e2 e2 VSS VSS npn13G2 selft=0
xq2_9 e2 e2 VSS VSS npn13G2 selft=0
xq2_10 e2 e2 VSS VSS npn13G2 selft=0
xq2_11 e2 e2 VSS VSS npn13G2 selft=0
xq2_12 e2 e2 VSS VSS npn13G2 selft=0
xq2_13 e2 e2 VSS VSS npn13G2 selft=0
xq2_14 e2 e2 VSS VSS npn13G2 selft=0
xq2_15 e2 e2 VSS VSS npn13G2 selft=0
xq2_16 e2 e2 VSS VSS npn13G2 selft=0
xq2_17 e2 e2 VSS VSS npn13G2 selft=0
xq2_18 e2 e2 VSS VSS npn13G2 selft=0
xq2_19 e2 e2 VSS VSS npn13G2 selft=0
xq2_20 e2 e2 VSS VSS npn13G2 selft=0
xq2_21 e2 e2 VSS VSS npn13G2 selft=0
xq2_22 e2 e2 VSS VSS npn13G2 selft=0
xq2_23 e2 e2 VSS VSS npn13G2 selft=0
xq2_24 e2 e2 VSS VSS npn13G2 selft=0
xq2_25 e2 e2 VSS VSS npn13G2 selft=0
xq2_26 e2 e2 VSS VSS npn13G2 selft=0
xq2_27 e2 e2 VSS VSS npn13G2 selft=0
xq2_28 e2 e2 VSS VSS npn13G2 selft=0
xq2_29 e2 e2 VSS VSS npn13G2 selft=0
xq2_30 e2 e2 VSS VSS npn13G2 selft=0
xq2_31 e2 e2 VSS VSS npn13G2 selft=0
xq2_32 e2 e2 VSS VSS npn13G2 selft=0
xq2_33 e2 e2 VSS VSS npn13G2 selft=0
xq2_34 e2 e2 VSS VSS npn13G2 selft=0
xq2_35 e2 e2 VSS VSS npn13G2 selft=0
xq2_36 e2 e2 VSS VSS npn13G2 selft=0
xq2_37 e2 e2 VSS VSS npn13G2 selft=0
xq2_38 e2 e2 VSS VSS npn13G2 selft=0
xq2_39 e2 e2 VSS VSS npn13G2 selft=0
xq2_40 e2 e2 VSS VSS npn13G2 selft=0
xq2_41 e2 e2 VSS VSS npn13G2 selft=0
xq2_42 e2 e2 VSS VSS npn13G2 selft=0
xq2_43 e2 e2 VSS VSS npn13G2 selft=0
xq2_44 e2 e2 VSS VSS npn13G2 selft=0
xq2_45 e2 e2 VSS VSS npn13G2 selft=0
xq2_46 e2 e2 VSS VSS npn13G2 selft=0
xq2_47 e2 e2 VSS VSS npn13G2 selft=0
xq2_48 e2 e2 VSS VSS npn13G2 selft=0
xq2_49 e2 e2 VSS VSS npn13G2 selft=0
xq2_50 e2 e2 VSS VSS npn13G2 selft=0
xq2_51 e2 e2 VSS VSS npn13G2 selft=0
xq2_52 e2 e2 VSS VSS npn13G2 selft=0
xq2_53 e2 e2 VSS VSS npn13G2 selft=0
xq2_54 e2 e2 VSS VSS npn13G2 selft=0
xq2_55 e2 e2 VSS VSS npn13G2 selft=0
xq2_56 e2 e2 VSS VSS npn13G2 selft=0
xq2_57 e2 e2 VSS VSS npn13G2 selft=0
xq2_58 e2 e2 VSS VSS npn13G2 selft=0
xq2_59 e2 e2 VSS VSS npn13G2 selft=0
xq2_60 e2 e2 VSS VSS npn13G2 selft=0
xq2_61 e2 e2 VSS VSS npn13G2 selft=0
xq2_62 e2 e2 VSS VSS npn13G2 selft=0
xq2_63 e2 e2 VSS VSS npn13G2 selft=0
xq2_64 e2 e2 VSS VSS npn13G2 selft=0

xq3_1 e3 e3 VSS VSS npn13G2 selft=0
xq3_2 e3 e3 VSS VSS npn13G2 selft=0
xq3_3 e3 e3 VSS VSS npn13G2 selft=0
xq3_4 e3 e3 VSS VSS npn13G2 selft=0
xq3_5 e3 e3 VSS VSS npn13G2 selft=0
xq3_6 e3 e3 VSS VSS npn13G2 selft=0
xq3_7 e3 e3 VSS VSS npn13G2 selft=0
xq3_8 e3 e3 VSS VSS npn13G2 selft=0

* R1, four rppd units of 13.4 kOhm
xr1_1 vb r1_1 VSS rppd w=1u l=52u
xr1_2 r1_1 r1_2 VSS rppd w=1u l=52u
xr1_3 r1_2 r1_3 VSS rppd w=1u l=52u
xr1_4 r1_3 e2 VSS rppd w=1u l=52u

* R2, 31.5 units: 31 in series, then two in parallel
xr2_1 vbg r2_1 VSS rppd w=1u l=52u
xr2_2 r2_1 r2_2 VSS rppd w=1u l=52u
xr2_3 r2_2 r2_3 VSS rppd w=1u l=52u
xr2_4 r2_3 r2_4 VSS rppd w=1u l=52u
xr2_5 r2_4 r2_5 VSS rppd w=1u l=52u
xr2_6 r2_5 r2_6 VSS rppd w=1u l=52u
xr2_7 r2_6 r2_7 VSS rppd w=1u l=52u
xr2_8 r2_7 r2_8 VSS rppd w=1u l=52u
xr2_9 r2_8 r2_9 VSS rppd w=1u l=52u
xr2_10 r2_9 r2_10 VSS rppd w=1u l=52u
xr2_11 r2_10 r2_11 VSS rppd w=1u l=52u
xr2_12 r2_11 r2_12 VSS rppd w=1u l=52u
xr2_13 r2_12 r2_13 VSS rppd w=1u l=52u
xr2_14 r2_13 r2_14 VSS rppd w=1u l=52u
xr2_15 r2_14 r2_15 VSS rppd w=1u l=52u
xr2_16 r2_15 r2_16 VSS rppd w=1u l=52u
xr2_17 r2_16 r2_17 VSS rppd w=1u l=52u
xr2_18 r2_17 r2_18 VSS rppd w=1u l=52u
xr2_19 r2_18 r2_19 VSS rppd w=1u l=52u
xr2_20 r2_19 r2_20 VSS rppd w=1u l=52u
xr2_21 r2_20 r2_21 VSS rppd w=1u l=52u
xr2_22 r2_21 r2_22 VSS rppd w=1u l=52u
xr2_23 r2_22 r2_23 VSS rppd w=1u l=52u
xr2_24 r2_23 r2_24 VSS rppd w=1u l=52u
xr2_25 r2_24 r2_25 VSS rppd w=1u l=52u
xr2_26 r2_25 r2_26 VSS rppd w=1u l=52u
xr2_27 r2_26 r2_27 VSS rppd w=1u l=52u
xr2_28 r2_27 r2_28 VSS rppd w=1u l=52u
xr2_29 r2_28 r2_29 VSS rppd w=1u l=52u
xr2_30 r2_29 r2_30 VSS rppd w=1u l=52u
xr2_31 r2_30 r2_31 VSS rppd w=1u l=52u
xr2_32a r2_31 e3 VSS rppd w=1u l=52u
xr2_32b r2_31 e3 VSS rppd w=1u l=52u

* layout dummies, shorted: pMOS row ends, npn13G2 array centre, rppd row ends
xdummy_mp1 VDD VDD VDD VDD sg13_hv_pmos w=15u l=10u
xdummy_mp2 VDD VDD VDD VDD sg13_hv_pmos w=15u l=10u
xdummy_q VSS VSS VSS VSS npn13G2 selft=0
xdummy_r1 VSS VSS VSS rppd w=1u l=52u
xdummy_r2 VSS VSS VSS rppd w=1u l=52u

.ends bg_core
