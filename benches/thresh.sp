thresh: settled monitor, slow fall and rise through the thresholds only
.include ip/tinyrailwatch.sp
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

.param slow=1e3
.param fast=2e5

* settled start: a 5 us cold ramp and a 50 us hold release nRST at every corner (delay
* under 31 us), then bench ramp's slow slope of 1 V/ms from 3.0 V down to vlow and back.
* vlow is 30 mV under the lowest falling threshold of 120 samples at tt (2.697 V; their
* thresholds lay within 2.697 to 2.941 V, design review W8), and 3.0 V stays 59 mV over the
* highest; a falling threshold under vlow is read on the fast step or the bottom hold, low,
* or not at all.
.param vlow=2.667
.param tup=5u
.param thold={tup+50u}
.param ttop={thold+max((vdd-3.0)/fast, 10n)}
.param tlow={ttop+(3.0-vlow)/slow}
.param tbot={tlow+0.05/fast}
.param tback={tbot+10u}
.param trise={tback+0.05/fast}
.param tthree={trise+(3.0-vlow)/slow}
.param tstop={tthree+5u}

vsrc src 0 pwl(0 0 {tup} {vdd} {thold} {vdd} {ttop} 3.0 {tlow} {vlow} {tbot} {vlow-0.05} {tback} {vlow-0.05}
+ {trise} {vlow} {tthree} 3.0 {tstop} 3.0)
xfeed src pin 0 rail_feed
x1 pin 0 nrst nmr npfw tinyrailwatch
* NMR open into 3 pF of pin load; NPFW into the same logic load as NRST
xnmr nmr 0 nmr_open
xloadw pin 0 npfw nrst_load
xload pin 0 nrst nrst_load

* bench ramp's 0.5 us step: at 1 us, 5 of 90 mismatch samples stopped on a step too small and
* in 13 the timer never released nRST before the fall
.tran 0.2u {tstop} 0 0.5u uic

.control
save v(src) v(pin) v(nrst) v(npfw) v(x1.good)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(src) v(pin) v(nrst) v(npfw) v(x1.good)
.endc
.end
