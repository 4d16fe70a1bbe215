mr: manual reset, NMR held low through the cold ramp, a 50 ns glitch, a press and its release
.include ip/tinyrailwatch.sp
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

* 5 us cold ramp, then the rail stays at the corner's vdd
.param tup=5u
.param tstop=145u

vsrc src 0 pwl(0 0 {tup} {vdd} {tstop} {vdd})
xfeed src pin 0 rail_feed

* the monitor's own current taken apart from the driver's and the loads'
vmeas pin vm 0
x1 vm 0 nrst nmr npfw tinyrailwatch
xload pin 0 nrst nrst_load
xloadw pin 0 npfw nrst_load

* NMR from a push-pull driver on the rail (a GPIO or a debounced key), 3 pF of pin load
*   0 to 30 us     held low through the cold ramp and the bandgap's start (row mr_hold);
*                  nRST is released by 55 us at every corner (delay from NMR at most 24.2 us in
*                  the clean-clone run of 2f5a225);
*                  the run ends 45 us after the release, past the 40 us limit of mr_delay
*   65 us          a 50 ns low pulse (row mr_glitch)
*   85 to 100 us   held low (rows mr_response and mr_idd), then released (row mr_delay)
* The driver inverts its input; 10 ns edges.
vpress press 0 pwl(0 3.6 30u 3.6 30.01u 0
+ 65u 0 65.01u 3.6 65.05u 3.6 65.06u 0
+ 85u 0 85.01u 3.6 100u 3.6 100.01u 0)
xdrv_n nmr press 0 0 sg13_hv_nmos w=4u l=0.45u ng=1
xdrv_p nmr press pin pin sg13_hv_pmos w=8u l=0.45u ng=1
cnmr nmr 0 3p

.tran 0.1u {tstop} 0 0.2u uic

.control
save v(pin) v(nrst) v(nmr) i(vmeas)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(pin) v(nrst) v(nmr) i(vmeas)
.endc
.end
