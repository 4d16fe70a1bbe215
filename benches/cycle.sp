cycle: power cycle of the whole monitor, six checkpoints
.include ip/tinyrailwatch.sp
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

.param slope=1e3
.param tup=100u
.param tfast={tup+150u}
.param tlow={tfast+1u}
.param tback={tlow+20u}
.param ttop={tback+1u}
.param tslow={ttop+100u}
.param tbot={tslow+(vdd-2.6)/slope}
.param tstay={tbot+20u}
.param tagain={tstay+(vdd-2.6)/slope}
.param tstop={tagain+100u}

vsrc src 0 pwl(0 0 {tup} {vdd} {tfast} {vdd} {tlow} 2.5 {tback} 2.5 {ttop} {vdd} {tslow} {vdd}
+ {tbot} 2.6 {tstay} 2.6 {tagain} {vdd} {tstop} {vdd})
xfeed src pin 0 rail_feed
x1 pin 0 nrst nmr npfw tinyrailwatch
* NMR open into 3 pF of pin load; NPFW into the same logic load as NRST
xnmr nmr 0 nmr_open
xloadw pin 0 npfw nrst_load
xload pin 0 nrst nrst_load

.tran 0.1u {tstop} 0 0.5u uic

.control
save v(src) v(pin) v(nrst)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(src) v(pin) v(nrst)
.endc
.end
