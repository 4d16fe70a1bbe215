drop: 1 us rail drop to 2.5 V after release
.include ip/tinyrailwatch.sp
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

.param tup=5u
.param tfall={tup+100u}
.param tlow={tfall+1u}
.param tstop={tlow+20u}

vsrc src 0 pwl(0 0 {tup} {vdd} {tfall} {vdd} {tlow} 2.5 {tstop} 2.5)
xfeed src pin 0 rail_feed
x1 pin 0 nrst nmr npfw tinyrailwatch
* NMR open into 3 pF of pin load; NPFW into the same logic load as NRST
xnmr nmr 0 nmr_open
xloadw pin 0 npfw nrst_load
xload pin 0 nrst nrst_load

.tran 0.1u {tstop} 0 0.2u uic

.control
save v(src) v(pin) v(nrst) v(x1.vb) v(x1.xcore.e2)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(src) v(pin) v(nrst) v(x1.vb) v(x1.xcore.e2)
.endc
.end
