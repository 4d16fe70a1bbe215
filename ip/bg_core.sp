* bg_core: bandgap core, three legs on pg
.subckt bg_core VDD VSS ctl pg va vb vbg

* gate line, a pMOS diode fed by a transconductor from ctl
* pg follows the rail on fast edges, so the core current holds. A Miller output on pg itself
* lags the rail and starves or floods the core in a 1 us drop or step.
* 3.2 uA/um at L 2u (nmos_L2u table). A 3u device at 1 uA/um, gm/ID 8.7, left the loop 42.7 deg
* at fast, 3.6 V with Q1's second leg unit and the larger R1 below; this narrow one lowers
* the loop's gain and unity gain instead of a larger Cc, which would slow the start-up.
* Three leg units make the diode, 3.2 uA at gm/ID 10.7 (pmos_L10u table); with about 4.5 pF
* of gates on pg that puts its pole near 1.2 MHz by hand, clear of the loop's unity gain.
xmt pg ctl VSS VSS sg13_hv_nmos w=1u l=2u
xmd1 pg pg VDD VDD sg13_hv_pmos w=30u l=10u
xmd2 pg pg VDD VDD sg13_hv_pmos w=30u l=10u
xmd3 pg pg VDD VDD sg13_hv_pmos w=30u l=10u

* legs, about 1.07 uA a unit; Q1's leg has two units
* 0.036 uA/um at L 10u, gm/ID 10.7 (pmos_L10u table); the long L is for leg matching
* Twice the current density in Q1 (p = 2) makes the difference of VBE VT ln 16 rather than
* VT ln 8. The HBTs' and the amplifier's shares of vfall's sigma both fall by ln 16 / ln 8.
xmp1a va pg VDD VDD sg13_hv_pmos w=30u l=10u
xmp1b va pg VDD VDD sg13_hv_pmos w=30u l=10u
xmp2 vb pg VDD VDD sg13_hv_pmos w=30u l=10u
xmp3 vbg pg VDD VDD sg13_hv_pmos w=30u l=10u

* vbg filter, 1.0 pF
* The comparator's input pair kicks vbg by 14 mV for 100 ns as good switches; vbg lies
* outside the loop, so this costs no phase.
xcvbg vbg VSS cap_cmim w=26u l=26u

* HBTs, one instance a unit, base on collector
* Self-heating is off: at 1 uA a unit heats by microkelvin, and the kit's thermal node
* stops the operating point from converging when hot.
* The kit draws a 10% area error for every instance whatever its Nx, so the ratio N = 8 is
* made of many units: 24 and 192 take the HBT share of vfall's sigma from 23 mV (8 and 64)
* to 8.6 mV with p = 2. Q2's units then carry 5.6 nA each, and its collector-substrate leakage
* (85 pA a unit at 125 C) lifts vbg by about 2 mV when hot.
xq1_1 va va VSS VSS npn13G2 selft=0
xq1_2 va va VSS VSS npn13G2 selft=0
xq1_3 va va VSS VSS npn13G2 selft=0
xq1_4 va va VSS VSS npn13G2 selft=0
xq1_5 va va VSS VSS npn13G2 selft=0
xq1_6 va va VSS VSS npn13G2 selft=0
xq1_7 va va VSS VSS npn13G2 selft=0
xq1_8 va va VSS VSS npn13G2 selft=0
xq1_9 va va VSS VSS npn13G2 selft=0
xq1_10 va va VSS VSS npn13G2 selft=0
xq1_11 va va VSS VSS npn13G2 selft=0
xq1_12 va va VSS VSS npn13G2 selft=0
xq1_13 va va VSS VSS npn13G2 selft=0
xq1_14 va va VSS VSS npn13G2 selft=0
xq1_15 va va VSS VSS npn13G2 selft=0
xq1_16 va va VSS VSS npn13G2 selft=0
xq1_17 va va VSS VSS npn13G2 selft=0
xq1_18 va va VSS VSS npn13G2 selft=0
xq1_19 va va VSS VSS npn13G2 selft=0
xq1_20 va va VSS VSS npn13G2 selft=0
xq1_21 va va VSS VSS npn13G2 selft=0
xq1_22 va va VSS VSS npn13G2 selft=0
xq1_23 va va VSS VSS npn13G2 selft=0
xq1_24 va va VSS VSS npn13G2 selft=0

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
xq2_65 e2 e2 VSS VSS npn13G2 selft=0
xq2_66 e2 e2 VSS VSS npn13G2 selft=0
xq2_67 e2 e2 VSS VSS npn13G2 selft=0
xq2_68 e2 e2 VSS VSS npn13G2 selft=0
xq2_69 e2 e2 VSS VSS npn13G2 selft=0
xq2_70 e2 e2 VSS VSS npn13G2 selft=0
xq2_71 e2 e2 VSS VSS npn13G2 selft=0
xq2_72 e2 e2 VSS VSS npn13G2 selft=0
xq2_73 e2 e2 VSS VSS npn13G2 selft=0
xq2_74 e2 e2 VSS VSS npn13G2 selft=0
xq2_75 e2 e2 VSS VSS npn13G2 selft=0
xq2_76 e2 e2 VSS VSS npn13G2 selft=0
xq2_77 e2 e2 VSS VSS npn13G2 selft=0
xq2_78 e2 e2 VSS VSS npn13G2 selft=0
xq2_79 e2 e2 VSS VSS npn13G2 selft=0
xq2_80 e2 e2 VSS VSS npn13G2 selft=0
xq2_81 e2 e2 VSS VSS npn13G2 selft=0
xq2_82 e2 e2 VSS VSS npn13G2 selft=0
xq2_83 e2 e2 VSS VSS npn13G2 selft=0
xq2_84 e2 e2 VSS VSS npn13G2 selft=0
xq2_85 e2 e2 VSS VSS npn13G2 selft=0
xq2_86 e2 e2 VSS VSS npn13G2 selft=0
xq2_87 e2 e2 VSS VSS npn13G2 selft=0
xq2_88 e2 e2 VSS VSS npn13G2 selft=0
xq2_89 e2 e2 VSS VSS npn13G2 selft=0
xq2_90 e2 e2 VSS VSS npn13G2 selft=0
xq2_91 e2 e2 VSS VSS npn13G2 selft=0
xq2_92 e2 e2 VSS VSS npn13G2 selft=0
xq2_93 e2 e2 VSS VSS npn13G2 selft=0
xq2_94 e2 e2 VSS VSS npn13G2 selft=0
xq2_95 e2 e2 VSS VSS npn13G2 selft=0
xq2_96 e2 e2 VSS VSS npn13G2 selft=0
xq2_97 e2 e2 VSS VSS npn13G2 selft=0
xq2_98 e2 e2 VSS VSS npn13G2 selft=0
xq2_99 e2 e2 VSS VSS npn13G2 selft=0
xq2_100 e2 e2 VSS VSS npn13G2 selft=0
xq2_101 e2 e2 VSS VSS npn13G2 selft=0
xq2_102 e2 e2 VSS VSS npn13G2 selft=0
xq2_103 e2 e2 VSS VSS npn13G2 selft=0
xq2_104 e2 e2 VSS VSS npn13G2 selft=0
xq2_105 e2 e2 VSS VSS npn13G2 selft=0
xq2_106 e2 e2 VSS VSS npn13G2 selft=0
xq2_107 e2 e2 VSS VSS npn13G2 selft=0
xq2_108 e2 e2 VSS VSS npn13G2 selft=0
xq2_109 e2 e2 VSS VSS npn13G2 selft=0
xq2_110 e2 e2 VSS VSS npn13G2 selft=0
xq2_111 e2 e2 VSS VSS npn13G2 selft=0
xq2_112 e2 e2 VSS VSS npn13G2 selft=0
xq2_113 e2 e2 VSS VSS npn13G2 selft=0
xq2_114 e2 e2 VSS VSS npn13G2 selft=0
xq2_115 e2 e2 VSS VSS npn13G2 selft=0
xq2_116 e2 e2 VSS VSS npn13G2 selft=0
xq2_117 e2 e2 VSS VSS npn13G2 selft=0
xq2_118 e2 e2 VSS VSS npn13G2 selft=0
xq2_119 e2 e2 VSS VSS npn13G2 selft=0
xq2_120 e2 e2 VSS VSS npn13G2 selft=0
xq2_121 e2 e2 VSS VSS npn13G2 selft=0
xq2_122 e2 e2 VSS VSS npn13G2 selft=0
xq2_123 e2 e2 VSS VSS npn13G2 selft=0
xq2_124 e2 e2 VSS VSS npn13G2 selft=0
xq2_125 e2 e2 VSS VSS npn13G2 selft=0
xq2_126 e2 e2 VSS VSS npn13G2 selft=0
xq2_127 e2 e2 VSS VSS npn13G2 selft=0
xq2_128 e2 e2 VSS VSS npn13G2 selft=0
xq2_129 e2 e2 VSS VSS npn13G2 selft=0
xq2_130 e2 e2 VSS VSS npn13G2 selft=0
xq2_131 e2 e2 VSS VSS npn13G2 selft=0
xq2_132 e2 e2 VSS VSS npn13G2 selft=0
xq2_133 e2 e2 VSS VSS npn13G2 selft=0
xq2_134 e2 e2 VSS VSS npn13G2 selft=0
xq2_135 e2 e2 VSS VSS npn13G2 selft=0
xq2_136 e2 e2 VSS VSS npn13G2 selft=0
xq2_137 e2 e2 VSS VSS npn13G2 selft=0
xq2_138 e2 e2 VSS VSS npn13G2 selft=0
xq2_139 e2 e2 VSS VSS npn13G2 selft=0
xq2_140 e2 e2 VSS VSS npn13G2 selft=0
xq2_141 e2 e2 VSS VSS npn13G2 selft=0
xq2_142 e2 e2 VSS VSS npn13G2 selft=0
xq2_143 e2 e2 VSS VSS npn13G2 selft=0
xq2_144 e2 e2 VSS VSS npn13G2 selft=0
xq2_145 e2 e2 VSS VSS npn13G2 selft=0
xq2_146 e2 e2 VSS VSS npn13G2 selft=0
xq2_147 e2 e2 VSS VSS npn13G2 selft=0
xq2_148 e2 e2 VSS VSS npn13G2 selft=0
xq2_149 e2 e2 VSS VSS npn13G2 selft=0
xq2_150 e2 e2 VSS VSS npn13G2 selft=0
xq2_151 e2 e2 VSS VSS npn13G2 selft=0
xq2_152 e2 e2 VSS VSS npn13G2 selft=0
xq2_153 e2 e2 VSS VSS npn13G2 selft=0
xq2_154 e2 e2 VSS VSS npn13G2 selft=0
xq2_155 e2 e2 VSS VSS npn13G2 selft=0
xq2_156 e2 e2 VSS VSS npn13G2 selft=0
xq2_157 e2 e2 VSS VSS npn13G2 selft=0
xq2_158 e2 e2 VSS VSS npn13G2 selft=0
xq2_159 e2 e2 VSS VSS npn13G2 selft=0
xq2_160 e2 e2 VSS VSS npn13G2 selft=0
xq2_161 e2 e2 VSS VSS npn13G2 selft=0
xq2_162 e2 e2 VSS VSS npn13G2 selft=0
xq2_163 e2 e2 VSS VSS npn13G2 selft=0
xq2_164 e2 e2 VSS VSS npn13G2 selft=0
xq2_165 e2 e2 VSS VSS npn13G2 selft=0
xq2_166 e2 e2 VSS VSS npn13G2 selft=0
xq2_167 e2 e2 VSS VSS npn13G2 selft=0
xq2_168 e2 e2 VSS VSS npn13G2 selft=0
xq2_169 e2 e2 VSS VSS npn13G2 selft=0
xq2_170 e2 e2 VSS VSS npn13G2 selft=0
xq2_171 e2 e2 VSS VSS npn13G2 selft=0
xq2_172 e2 e2 VSS VSS npn13G2 selft=0
xq2_173 e2 e2 VSS VSS npn13G2 selft=0
xq2_174 e2 e2 VSS VSS npn13G2 selft=0
xq2_175 e2 e2 VSS VSS npn13G2 selft=0
xq2_176 e2 e2 VSS VSS npn13G2 selft=0
xq2_177 e2 e2 VSS VSS npn13G2 selft=0
xq2_178 e2 e2 VSS VSS npn13G2 selft=0
xq2_179 e2 e2 VSS VSS npn13G2 selft=0
xq2_180 e2 e2 VSS VSS npn13G2 selft=0
xq2_181 e2 e2 VSS VSS npn13G2 selft=0
xq2_182 e2 e2 VSS VSS npn13G2 selft=0
xq2_183 e2 e2 VSS VSS npn13G2 selft=0
xq2_184 e2 e2 VSS VSS npn13G2 selft=0
xq2_185 e2 e2 VSS VSS npn13G2 selft=0
xq2_186 e2 e2 VSS VSS npn13G2 selft=0
xq2_187 e2 e2 VSS VSS npn13G2 selft=0
xq2_188 e2 e2 VSS VSS npn13G2 selft=0
xq2_189 e2 e2 VSS VSS npn13G2 selft=0
xq2_190 e2 e2 VSS VSS npn13G2 selft=0
xq2_191 e2 e2 VSS VSS npn13G2 selft=0
xq2_192 e2 e2 VSS VSS npn13G2 selft=0

xq3_1 e3 e3 VSS VSS npn13G2 selft=0
xq3_2 e3 e3 VSS VSS npn13G2 selft=0
xq3_3 e3 e3 VSS VSS npn13G2 selft=0
xq3_4 e3 e3 VSS VSS npn13G2 selft=0
xq3_5 e3 e3 VSS VSS npn13G2 selft=0
xq3_6 e3 e3 VSS VSS npn13G2 selft=0
xq3_7 e3 e3 VSS VSS npn13G2 selft=0
xq3_8 e3 e3 VSS VSS npn13G2 selft=0

* R1, five rppd units of 13.4 kOhm: VT ln 16 over 67 kOhm is 1.07 uA at 27 C
xr1_1 vb r1_1 VSS rppd w=1u l=52u
xr1_2 r1_1 r1_2 VSS rppd w=1u l=52u
xr1_3 r1_2 r1_3 VSS rppd w=1u l=52u
xr1_4 r1_3 r1_4 VSS rppd w=1u l=52u
xr1_5 r1_4 e2 VSS rppd w=1u l=52u

* R2, 29.5 units: 29 in series, then two in parallel
* vbg 1.0436, 1.0453 and 1.0465 V at -40, 27 and 125 C (bench bgtemp, tt); 29 units would tilt
* it the other way by about 4 mV end to end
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
xr2_30a r2_29 e3 VSS rppd w=1u l=52u
xr2_30b r2_29 e3 VSS rppd w=1u l=52u

* layout dummies, shorted: pMOS row ends, centre of the 15 x 15 npn13G2 array, rppd row ends
xdummy_mp1 VDD VDD VDD VDD sg13_hv_pmos w=15u l=10u
xdummy_mp2 VDD VDD VDD VDD sg13_hv_pmos w=15u l=10u
xdummy_q VSS VSS VSS VSS npn13G2 selft=0
xdummy_r1 VSS VSS VSS rppd w=1u l=52u
xdummy_r2 VSS VSS VSS rppd w=1u l=52u

.ends bg_core
