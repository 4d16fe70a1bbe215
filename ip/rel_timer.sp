* rel_timer: release delay from an rppd charging a cap_cmim, with a reset-request latch

.subckt rel_timer VDD VSS run done

* reset request latch
* run low sets request; it clears only once run is back and the capacitor is sensed empty,
* so a run pulse of tens of ns still empties the capacitor and restarts the delay from zero
xreq_pa  request run  VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xreq_pb  request hold VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xreq_na  request run  req_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1
xreq_nb  req_mid hold VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xhold_pa hold loaded  VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xhold_pb hold request VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xhold_na hold loaded  hold_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1
xhold_nb hold_mid request VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xreqn_n  request_n request VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xreqn_p  request_n request VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* charge path
* the current (VDD - v(cap))/R follows the rail as the Schmitt threshold does, so the delay
* R C ln(VDD/(VDD - VH)) holds over the rail; rppd moves it by only +170 ppm/K
* 3.78 MOhm (73 segments of 100 um at 0.5 um, 7350 um and about 14500 squares) and 5.0 pF:
* RC 19 us, 20 us at 2.83 V with VH about 0.65 VDD
xcharge top request VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xres top cap VSS rppd w=0.5u l=100u b=72
xcap cap VSS cap_cmim w=58u l=58u

* top-up once done, so that nothing is drawn in the released state
* weak on purpose: cap climbs the last volt in about 10 us while the Schmitt output settles
xtopup cap done_n VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1
xdonen_n done_n done VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xdonen_p done_n done VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* discharge, about 1 kOhm on: tau 5 ns on 5 pF
xdump cap request VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* empty sense, active only while request is high
* strong nMOS against a long pMOS: empty rises only with cap near VSS, and slowly enough
* that the discharge runs on for tens of ns after it
xsense_pa empty_mid request_n VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xsense_pb empty cap empty_mid VDD sg13_hv_pmos w=0.5u l=20u ng=1
xsense_na empty cap VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xsense_nb empty request_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* loaded = NOT (empty AND full_n)
xload_pa loaded empty  VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xload_pb loaded full_n VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xload_na loaded empty  load_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1
xload_nb load_mid full_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Schmitt trigger on cap
* rising threshold about 0.65 VDD at 2.83 V from the bottom and feedback nMOS of equal size;
* L 60u holds their crowbar, and with it the timer's mean charge current, under 0.85 uA
xsch_n1 schmitt cap sch_n VSS sg13_hv_nmos w=0.5u l=2u ng=1
xsch_n2 sch_n cap VSS VSS sg13_hv_nmos w=0.5u l=60u ng=1
xsch_nf VDD schmitt sch_n VSS sg13_hv_nmos w=0.5u l=60u ng=1
xsch_p1 schmitt cap sch_p VDD sg13_hv_pmos w=0.5u l=2u ng=1
xsch_p2 sch_p cap VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1
xsch_pf VSS schmitt sch_p VDD sg13_hv_pmos w=0.5u l=20u ng=1

* Schmitt preset while request is high
* the falling cap kicks the weak Schmitt output below VSS through the long gates; holding it
* at VDD during the discharge leaves it in its empty state when request clears
xsch_preset schmitt request_n VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1

* Schmitt output squared up
* the Schmitt's own output is slow and weak; latch and done both read the restored full_n,
* so request can never clear while done would still see a half-way level
xfull_n full schmitt VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xfull_p full schmitt VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xfulln_n full_n full VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xfulln_p full_n full VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* done = full AND NOT request
xdone_pa done_mid full_n VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xdone_pb done request done_mid VDD sg13_hv_pmos w=2u l=0.45u ng=1
xdone_na done full_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xdone_nb done request VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

.ends rel_timer
