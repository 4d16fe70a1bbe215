* rst_logic: run, nrst and hys from the comparator, the bandgap check and the timer

.subckt rst_logic VDD VSS good bgok done run nrst hys

* run = good AND bgok
xrun_pa run_n good VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xrun_pb run_n bgok VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xrun_na run_n good run_mid VSS sg13_hv_nmos w=2u l=0.45u ng=1
xrun_nb run_mid bgok VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xrun_n run run_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xrun_p run run_n VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* hys = NOT good
xhys_n hys good VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xhys_p hys good VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* nrst = run AND done
xrel_pa release_n run  VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xrel_pb release_n done VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xrel_na release_n run  rel_mid VSS sg13_hv_nmos w=2u l=0.45u ng=1
xrel_nb rel_mid done VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* push-pull driver
* nMOS 2u holds nrst under 0.1 mV from a 1.2 V rail at slow -40 C; pMOS 1u rises in 5 ns
* into the NRST load, well inside 100 ns, without a hard current step on the rail feed
xdrive_n nrst release_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xdrive_p nrst release_n VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1

.ends rst_logic
