* comp: two-stage open-loop comparator, out high when inp is above inn

.subckt comp VDD VSS inp inn out nb pb

* nb belongs to the fixed port list and is not used here

* tail, one pb unit
* keeps 0.66 V across it at a 2.5 V rail, slow -40 C, inputs at vbg (1.044 V), by op
xtail tail pb VDD VDD sg13_hv_pmos w=2u l=5u ng=1

* input pair, own well tied to tail
* 0.25 uA each, 1.6e-8 A/um, gm/ID 18 at L 4u (pmos_L4u table); 64 um2 gives 0.8 mV sigma
* Drawn as two 8u/4u units each, common centroid D A B B A D in one row (layout/comp.py);
* the LVS merges parallel units, so each side stays one device here.
xpair_inp mirror inp tail tail sg13_hv_pmos w=16u l=4u ng=1
xpair_inn first inn tail tail sg13_hv_pmos w=16u l=4u ng=1

* mirror load
* 1.25e-7 A/um, gm/ID 10 at L 10u (nmos_L10u table): 1.2 mV sigma at the input
* Drawn as two 1u/10u units each, interdigitated D A B B A D under one gate poly.
xdiode  mirror mirror VSS VSS sg13_hv_nmos w=2u l=10u ng=1
xmirror first mirror VSS VSS sg13_hv_nmos w=2u l=10u ng=1

* second stage, half a pb unit
* The monitor carries two of these cells (reset and warning); a half-current second stage
* keeps both inside the 15 uA rail budget. The load is a pb unit at twice its L (0.24 uA, as
* the bias cell's own 10.1u mirror). The gain device has the mirror's W/L, so first idles
* near the diode voltage; at 0.5u by 2.5u its gate keeps first at about 15 fF.
xgain second first VSS VSS sg13_hv_nmos w=0.5u l=2.5u ng=1
xload second pb VDD VDD sg13_hv_pmos w=2u l=10u ng=1

* output inverter
xoutn out second VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xoutp out second VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* layout dummies, shorted: the pair row's ends on tail (in the pair's well), the mirror's on VSS
xdummy_pair1 tail tail tail tail sg13_hv_pmos w=8u l=4u ng=1
xdummy_pair2 tail tail tail tail sg13_hv_pmos w=8u l=4u ng=1
xdummy_mirror1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=10u ng=1
xdummy_mirror2 VSS VSS VSS VSS sg13_hv_nmos w=1u l=10u ng=1

.ends comp
