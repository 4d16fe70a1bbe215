idd: rail current after release, loaded nRST
.include ip/tinyrailwatch.sp
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

.param tup=5u
.param tstop=200u

vsrc src 0 pwl(0 0 {tup} {vdd} {tstop} {vdd})
xfeed src pin 0 rail_feed
x1 pin 0 nrst nmr npfw tinyrailwatch
* NMR open into 3 pF of pin load; NPFW into the same logic load as NRST
xnmr nmr 0 nmr_open
xloadw pin 0 npfw nrst_load
xload pin 0 nrst nrst_load

.tran 0.1u {tstop} 0 0.5u uic

.control
save v(pin) v(nrst) i(vsrc)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(pin) v(nrst) i(vsrc)
.endc
.end
