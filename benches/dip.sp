dip: short rail dips to 2.6 V after release, widths 0.2 to 5 us
.include ip/tinyrailwatch.sp
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

.param edge=0.1u
.param gap=80u
.param t1=105u
.param t2={t1+gap}
.param t3={t2+gap}
.param t4={t3+gap}
.param t5={t4+gap}
.param tstop={t5+gap}

vsrc src 0 pwl(0 0 5u {vdd} {t1} {vdd} {t1+edge} 2.6 {t1+edge+0.2u} 2.6 {t1+2*edge+0.2u} {vdd}
+ {t2} {vdd} {t2+edge} 2.6 {t2+edge+0.5u} 2.6 {t2+2*edge+0.5u} {vdd}
+ {t3} {vdd} {t3+edge} 2.6 {t3+edge+1u} 2.6 {t3+2*edge+1u} {vdd}
+ {t4} {vdd} {t4+edge} 2.6 {t4+edge+2u} 2.6 {t4+2*edge+2u} {vdd}
+ {t5} {vdd} {t5+edge} 2.6 {t5+edge+5u} 2.6 {t5+2*edge+5u} {vdd} {tstop} {vdd})
xfeed src pin 0 rail_feed
x1 pin 0 nrst nmr npfw tinyrailwatch
* NMR open into 3 pF of pin load; NPFW into the same logic load as NRST
xnmr nmr 0 nmr_open
xloadw pin 0 npfw nrst_load
xload pin 0 nrst nrst_load

.tran 0.05u {tstop} 0 0.2u uic

.control
save v(src) v(pin) v(nrst)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(src) v(pin) v(nrst)
.endc
.end
