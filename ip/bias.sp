* bias: weak-inversion delta-VGS/R reference, K = 8
.subckt bias VDD VSS bs nb pb pa

* pMOS mirror, 0.235 uA a side
* L is trimmed so that a unit pMOS on pb with its drain at mid-rail sources 0.5 uA.
xmp1 ng pb VDD VDD sg13_hv_pmos w=2u l=10.1u
xmp2 bs pb VDD VDD sg13_hv_pmos w=2u l=10.1u

* start node
* bs is the drain of the pMOS diode xmp2 and of the K-side nMOS. Current sunk from bs
* pulls pb down and starts the cell; the gate link carries no current once it runs.
xrlink bs pb VSS rppd w=1u l=2u

* delta-VGS pair, one side of 8 units
xmn1 ng ng VSS VSS sg13_hv_nmos w=10u l=2u
xmn2a bs ng nr VSS sg13_hv_nmos w=10u l=2u
xmn2b bs ng nr VSS sg13_hv_nmos w=10u l=2u
xmn2c bs ng nr VSS sg13_hv_nmos w=10u l=2u
xmn2d bs ng nr VSS sg13_hv_nmos w=10u l=2u
xmn2e bs ng nr VSS sg13_hv_nmos w=10u l=2u
xmn2f bs ng nr VSS sg13_hv_nmos w=10u l=2u
xmn2g bs ng nr VSS sg13_hv_nmos w=10u l=2u
xmn2h bs ng nr VSS sg13_hv_nmos w=10u l=2u

* R_B, 19 rppd units of 13.4 kOhm
xrb1 nr rb1 VSS rppd w=1u l=52u
xrb2 rb1 rb2 VSS rppd w=1u l=52u
xrb3 rb2 rb3 VSS rppd w=1u l=52u
xrb4 rb3 rb4 VSS rppd w=1u l=52u
xrb5 rb4 rb5 VSS rppd w=1u l=52u
xrb6 rb5 rb6 VSS rppd w=1u l=52u
xrb7 rb6 rb7 VSS rppd w=1u l=52u
xrb8 rb7 rb8 VSS rppd w=1u l=52u
xrb9 rb8 rb9 VSS rppd w=1u l=52u
xrb10 rb9 rb10 VSS rppd w=1u l=52u
xrb11 rb10 rb11 VSS rppd w=1u l=52u
xrb12 rb11 rb12 VSS rppd w=1u l=52u
xrb13 rb12 rb13 VSS rppd w=1u l=52u
xrb14 rb13 rb14 VSS rppd w=1u l=52u
xrb15 rb14 rb15 VSS rppd w=1u l=52u
xrb16 rb15 rb16 VSS rppd w=1u l=52u
xrb17 rb16 rb17 VSS rppd w=1u l=52u
xrb18 rb17 rb18 VSS rppd w=1u l=52u
xrb19 rb18 VSS VSS rppd w=1u l=52u

* nb leg, 0.5 uA into a unit nMOS diode
* xmp3 is a little longer than a unit to undo its larger drain voltage.
xmp3 nb pb VDD VDD sg13_hv_pmos w=2u l=5.08u
xmn3 nb nb VSS VSS sg13_hv_nmos w=1u l=5u

* pa, a copy of pb for the amplifier and the comparator
* The start-up kick into bs then moves only this cell's gates and the start-up's senses on pb,
* about a fifth of the gate area, so pb settles in a fraction of the time. pa follows once nb
* carries its 0.5 uA; its diode is a pb unit of those blocks, so each unit sources 0.5 uA.
xmn4 pa nb VSS VSS sg13_hv_nmos w=1u l=5u
xmp4 pa pa VDD VDD sg13_hv_pmos w=2u l=5u

* layout dummies, shorted: delta-VGS row ends, mirror row ends, R_B row ends
xdummy_n1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=2u
xdummy_n2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=2u
xdummy_p1 VDD VDD VDD VDD sg13_hv_pmos w=2u l=10.1u
xdummy_p2 VDD VDD VDD VDD sg13_hv_pmos w=2u l=10.1u
xdummy_r1 VSS VSS VSS rppd w=1u l=52u
xdummy_r2 VSS VSS VSS rppd w=1u l=52u

.ends bias
