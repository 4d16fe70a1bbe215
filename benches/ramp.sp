ramp: cold ramp, slow fall through the falling threshold, slow rise back
.include ip/tinyrailwatch.sp
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

.param tramp=500u
.param slow=1e3
.param fast=2e5
.param hold=100u

* rail phases: slow only between 2.55 V and 3.0 V
.param tup={tramp}
.param thold={tup+hold}
.param ttop={thold+max((vdd-3.0)/fast, 10n)}
.param tlow={ttop+0.45/slow}
.param tbot={tlow+0.05/fast}
.param tback={tbot+hold}
.param trise={tback+0.05/fast}
.param tthree={trise+0.45/slow}
.param tend={tthree+max((vdd-3.0)/fast, 10n)}
.param tstop={tend+hold}

vsrc src 0 pwl(0 0 {tup} {vdd} {thold} {vdd} {ttop} 3.0 {tlow} 2.55 {tbot} 2.5 {tback} 2.5 {trise} 2.55
+ {tthree} 3.0 {tend} {vdd} {tstop} {vdd})
xfeed src pin 0 rail_feed
x1 pin 0 nrst nmr npfw tinyrailwatch
* NMR open into 3 pF of pin load; NPFW into the same logic load as NRST
xnmr nmr 0 nmr_open
xloadw pin 0 npfw nrst_load
xload pin 0 nrst nrst_load

.tran 0.2u {tstop} 0 0.5u uic

.control
save v(src) v(pin) v(nrst) v(npfw) v(x1.good) v(x1.vbg) v(x1.va) v(x1.xcore.e2) v(x1.xcore.e3)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(src) v(pin) v(nrst) v(npfw) v(x1.good) v(x1.vbg) v(x1.va) v(x1.xcore.e2) v(x1.xcore.e3)
.endc
.end
