* rst_logic: run, nrst, npfw and both hysteresis switches from the two comparators, the
* bandgap check, the manual-reset input and the timer

.subckt rst_logic VDD VSS good warn bgok mr_ok done run nrst npfw hys hysw

* run = good AND bgok AND mr_ok
* NMR low takes run low at once; run's return passes through the timer's request latch, so
* the release after NMR takes a whole delay, as after a brown-out
xrun_pa run_n good  VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xrun_pb run_n bgok  VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xrun_pc run_n mr_ok VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
* three nMOS in series, each 3u: by hand, the same series resistance as the two-input gate's 2u pair (3 x 1/3u against 2 x 1/2u)
xrun_na run_n  good  run_m1 VSS sg13_hv_nmos w=3u l=0.45u ng=1
xrun_nb run_m1 bgok  run_m2 VSS sg13_hv_nmos w=3u l=0.45u ng=1
xrun_nc run_m2 mr_ok VSS    VSS sg13_hv_nmos w=3u l=0.45u ng=1
xrun_n run run_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xrun_p run run_n VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* hys = NOT good, hysw = NOT warn: each comparator's switch shorts its foot while it reads low
xhys_n hys good VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xhys_p hys good VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xhysw_n hysw warn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xhysw_p hysw warn VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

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

* npfw = warn AND bgok: low below the warning threshold and until the bandgap has settled,
* with no delay on its release
xpfw_pa pfw_n warn VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xpfw_pb pfw_n bgok VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xpfw_na pfw_n warn pfw_mid VSS sg13_hv_nmos w=2u l=0.45u ng=1
xpfw_nb pfw_mid bgok VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* push-pull driver, the same as nrst's into the same load
xdrivew_n npfw pfw_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xdrivew_p npfw pfw_n VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1

.ends rst_logic
