step: 1 us rail steps between 3.0 V and 3.6 V after release
.include ip/tinyrailwatch.sp
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

.param tup=5u
.param tstep={tup+100u}
.param thigh={tstep+1u}
.param tback={thigh+50u}
.param tlow={tback+1u}
.param tstop={tlow+50u}

vsrc src 0 pwl(0 0 {tup} 3.0 {tstep} 3.0 {thigh} 3.6 {tback} 3.6 {tlow} 3.0 {tstop} 3.0)
xfeed src pin 0 rail_feed
x1 pin 0 nrst nmr npfw tinyrailwatch
* NMR open into 3 pF of pin load; NPFW into the same logic load as NRST
xnmr nmr 0 nmr_open
xloadw pin 0 npfw nrst_load
xload pin 0 nrst nrst_load

.tran 0.1u {tstop} 0 0.2u uic

.control
save v(src) v(pin) v(nrst)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(src) v(pin) v(nrst)
.endc
.end
