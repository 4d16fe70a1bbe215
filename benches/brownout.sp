brownout: 1 us rail falls after release, 0 V to the detector's trip plus 0.1 V, each released before the next
.include ip/tinyrailwatch.sp
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

* the falling trip of bg_start's rail detector, 2.29 V at tt, 27 C (2.27 to 2.37 V over the
* corners at -40, 27 and 125 C; ip/bg_start.sp); dips 9 to 11 go to 0.1 V either side of 2.30 V,
* under the trip and over it at every corner
.param trip=2.30

* settled start as in bench thresh: a 5 us cold ramp and a 50 us hold release nRST at every
* corner (delay under 31 us), then twelve dips, each a 1 us fall from vdd, a hold at the dip's
* level, a 1 us return to vdd and 45 us at vdd for the release (limit 40 us) before the next
*   1, 2    1.0 V, 2 and 20 us          7, 8    2.0 V, 2 and 20 us
*   3, 4    1.2 V, 2 and 20 us          9, 10   trip - 0.1 V, 2 and 20 us
*   5, 6    1.6 V, 2 and 20 us          11      trip + 0.1 V, 20 us
*   12      0 V for 2 us, a dropout, judged by its release and edges only
.param edge=1u
.param wait=45u
.param short=2u
.param long=20u
.param t1=55u
.param t2={t1+2*edge+short+wait}
.param t3={t2+2*edge+long+wait}
.param t4={t3+2*edge+short+wait}
.param t5={t4+2*edge+long+wait}
.param t6={t5+2*edge+short+wait}
.param t7={t6+2*edge+long+wait}
.param t8={t7+2*edge+short+wait}
.param t9={t8+2*edge+long+wait}
.param t10={t9+2*edge+short+wait}
.param t11={t10+2*edge+long+wait}
.param t12={t11+2*edge+long+wait}
.param tstop={t12+2*edge+short+wait}

vsrc src 0 pwl(0 0 5u {vdd}
+ {t1} {vdd} {t1+edge} 1.0 {t1+edge+short} 1.0 {t1+2*edge+short} {vdd}
+ {t2} {vdd} {t2+edge} 1.0 {t2+edge+long} 1.0 {t2+2*edge+long} {vdd}
+ {t3} {vdd} {t3+edge} 1.2 {t3+edge+short} 1.2 {t3+2*edge+short} {vdd}
+ {t4} {vdd} {t4+edge} 1.2 {t4+edge+long} 1.2 {t4+2*edge+long} {vdd}
+ {t5} {vdd} {t5+edge} 1.6 {t5+edge+short} 1.6 {t5+2*edge+short} {vdd}
+ {t6} {vdd} {t6+edge} 1.6 {t6+edge+long} 1.6 {t6+2*edge+long} {vdd}
+ {t7} {vdd} {t7+edge} 2.0 {t7+edge+short} 2.0 {t7+2*edge+short} {vdd}
+ {t8} {vdd} {t8+edge} 2.0 {t8+edge+long} 2.0 {t8+2*edge+long} {vdd}
+ {t9} {vdd} {t9+edge} {trip-0.1} {t9+edge+short} {trip-0.1} {t9+2*edge+short} {vdd}
+ {t10} {vdd} {t10+edge} {trip-0.1} {t10+edge+long} {trip-0.1} {t10+2*edge+long} {vdd}
+ {t11} {vdd} {t11+edge} {trip+0.1} {t11+edge+long} {trip+0.1} {t11+2*edge+long} {vdd}
+ {t12} {vdd} {t12+edge} 0 {t12+edge+short} 0 {t12+2*edge+short} {vdd} {tstop} {vdd})
xfeed src pin 0 rail_feed
x1 pin 0 nrst nmr npfw tinyrailwatch
* NMR open into 3 pF of pin load; NPFW into the same logic load as NRST
xnmr nmr 0 nmr_open
xloadw pin 0 npfw nrst_load
xload pin 0 nrst nrst_load

* the benches' 0.5 us step: every corner of the edges is a breakpoint of the source and the rail
* is straight between them, so the rail's crossings interpolate exactly, and the truncation-error
* control takes the outputs' edges; in the run at tt on 9b7a5b6's circuit 2% of the 36,608 steps
* were 0.5 us long (all in quiet holds) and every step at a crossing that a figure reads was
* under 0.1 us, so bench dip's 0.2 us would only add points to the holds
.tran 0.2u {tstop} 0 0.5u uic

.control
* bgok and good are saved for reading which path resets in each dip (measure.py prints them to
* its error stream, and judges nothing on them)
save v(src) v(pin) v(nrst) v(npfw) v(x1.bgok) v(x1.good)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(src) v(pin) v(nrst) v(npfw) v(x1.bgok) v(x1.good)
.endc
.end
