* tinyrailwatch: brown-out and power-on reset monitor, top level

.subckt tinyrailwatch VDD VSS NRST

* bandgap reference
xbias     VDD VSS bs nb pb pa       bias
xcore     VDD VSS ctl pg va vb vbg  bg_core
xamp      VDD VSS va vb ctl nb pa kick bg_amp
xstart    VDD VSS pg ctl pb bs bgok kick bg_start

* rail sense
xdiv      VDD VSS tap hys           rail_div
xcomp     VDD VSS tap vbg good nb pa comp

* reset sequencing
xtimer    VDD VSS run done          rel_timer
xlogic    VDD VSS good bgok done run NRST hys rst_logic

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
cw_nrst NRST VSS 10f

.ends tinyrailwatch
