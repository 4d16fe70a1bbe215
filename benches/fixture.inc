* rail source impedance, pin decoupling, the logic load on NRST and NPFW, and the open NMR pin

* 10 ohm and 1 nH from the source, 20 pF of the rest of the rail at the pin
.subckt rail_feed src pin gnd
rsrc src mid 10
lsrc mid pin 1n
cpin pin gnd 20p
.ends rail_feed

* four sg13_hv inverters and 200 fF of wire
.subckt nrst_load vdd gnd in
xn1 o1 in gnd gnd sg13_hv_nmos w=1u l=0.45u
xp1 o1 in vdd vdd sg13_hv_pmos w=2u l=0.45u
xn2 o2 in gnd gnd sg13_hv_nmos w=1u l=0.45u
xp2 o2 in vdd vdd sg13_hv_pmos w=2u l=0.45u
xn3 o3 in gnd gnd sg13_hv_nmos w=1u l=0.45u
xp3 o3 in vdd vdd sg13_hv_pmos w=2u l=0.45u
xn4 o4 in gnd gnd sg13_hv_nmos w=1u l=0.45u
xp4 o4 in vdd vdd sg13_hv_pmos w=2u l=0.45u
cwire in gnd 200f
.ends nrst_load

* NMR left open: 3 pF of pin and board load, the case of every whole-monitor bench but mr
.subckt nmr_open pin gnd
cpin pin gnd 3p
.ends nmr_open
