* tinyrailwatch: brown-out and power-on reset monitor, top level

.subckt tinyrailwatch VDD VSS NRST NMR NPFW

* bandgap reference
xbias     VDD VSS bs nb pb pa       bias
xcore     VDD VSS ctl pg va vb vbg  bg_core
xamp      VDD VSS va vb ctl nb pa kick bg_amp
xstart    VDD VSS pg ctl pb bs bgok kick bg_start

* rail sense: the reset comparator on tap, the power-fail warning comparator on tapw
xdiv      VDD VSS tap tapw hys hysw rail_div
xcomp     VDD VSS tap vbg good nb pa comp
xcompw    VDD VSS tapw vbg warn nb pa comp

* manual reset input
xmr       VDD VSS NMR bgok mr_ok    mr_in

* reset sequencing
xtimer    VDD VSS run done          rel_timer
xlogic    VDD VSS good warn bgok mr_ok done run NRST NPFW hys hysw rst_logic

* wire loads, 0.1 fF/um of estimated route, 2 fF floor
cw_pg   pg   VSS 8f
cw_ctl  ctl  VSS 6f
cw_va   va   VSS 4f
cw_vb   vb   VSS 4f
cw_vbg  vbg  VSS 12f
cw_nb   nb   VSS 15f
cw_pb   pb   VSS 8f
cw_pa   pa   VSS 12f
cw_kick kick VSS 6f
cw_bs   bs   VSS 4f
cw_bgok bgok VSS 6f
cw_tap  tap  VSS 4f
cw_hys  hys  VSS 6f
cw_good good VSS 6f
cw_run  run  VSS 6f
cw_done done VSS 4f
cw_tapw tapw VSS 4f
cw_hysw hysw VSS 6f
cw_warn warn VSS 6f
cw_mrok mr_ok VSS 6f
cw_nrst NRST VSS 10f
cw_npfw NPFW VSS 10f

.ends tinyrailwatch
