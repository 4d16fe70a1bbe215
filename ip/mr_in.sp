* mr_in: manual-reset input NMR, pull-ups, RC glitch filter, Schmitt trigger and buffer

.subckt mr_in VDD VSS nmr bgok mr_ok

* strong pull-up while bgok is low (power-up)
* an open NMR with 3 pF needs 2 uA to follow a 5 us ramp; W/L 1/2 gives tens of uA at full
* rail, and limits the fight to that if NMR is held low while the bandgap settles
xstrong nmr bgok VDD VDD sg13_hv_pmos w=1u l=2u ng=1

* weak keeper once bgok is high, gate on VSS: a saturated current source into a held-low NMR
* 0.5u/100u: 0.46 uA at tt 3.3 V 27 C, 0.56 uA at tt -40 C, 0.72 uA at ff 3.6 V -40 C;
* nothing once NMR is up (VDS = 0); an open NMR with 3 pF climbs back in about 20 us
xkeep nmr VSS VDD VDD sg13_hv_pmos w=0.5u l=100u ng=1

* RC glitch filter, tau 152 ns at typical
* rppd (+170 ppm/K, 10% by corner) over rhigh (-2300 ppm/K, 25%): tau 126 ns at fast and
* 183 ns at slow; a 50 ns pulse leaves filt near 0.7 VDD against the Schmitt's 0.41 VDD (a
* pulse must last 0.87 tau, about 110 ns at the fastest, to pass), and a held low crosses it
* in 0.94 tau, 0.17 us at slow
* 150 kOhm: three rppd segments of 98 um at 0.5 um (194 squares each, 50 kOhm)
xrf1 nmr rf_1 VSS rppd w=0.5u l=98u b=0
xrf2 rf_1 rf_2 VSS rppd w=0.5u l=98u b=0
xrf3 rf_2 filt VSS rppd w=0.5u l=98u b=0
* 1.0 pF, 676 um2 at 1.5 fF/um2
xcf filt VSS cap_cmim w=26u l=26u

* Schmitt trigger on filt, sch low while filt is high
* thresholds 0.59 and 0.41 VDD at tt; 0.57..0.60 and 0.39..0.42 VDD at slow, fast and the
* ss 125 C, ff -40 C crossings
* a filt that climbs slowly (NMR back on the keeper, about 20 us) holds nf with n2, then p2
* with pf, in a crowbar: at L 1u that drew 6 uA on average over a slow sweep; n2, nf at L 20u
* and p2, pf at 8u and 10u draw 0.2..0.5 uA. p2 (in the pull-up of sch as filt falls) is the
* shorter of the two, which keeps the Schmitt's own delay near 0.1 us at slow;
* n1 and p1 stay short to switch sch
xsch_n1 sch filt sch_n VSS sg13_hv_nmos w=0.5u l=1u ng=1
xsch_n2 sch_n filt VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1
xsch_nf VDD sch sch_n VSS sg13_hv_nmos w=0.5u l=20u ng=1
xsch_p1 sch filt sch_p VDD sg13_hv_pmos w=0.5u l=1u ng=1
xsch_p2 sch_p filt VDD VDD sg13_hv_pmos w=0.5u l=8u ng=1
xsch_pf VSS sch sch_p VDD sg13_hv_pmos w=0.5u l=10u ng=1

* output buffer, a logic-sized inverter as in rst_logic
xout_n mr_ok sch VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xout_p mr_ok sch VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

.ends mr_in
