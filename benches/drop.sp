drop: 1 us rail drop to 2.5 V after release
.include benches/fixture.inc
.options method=gear reltol=1e-4

.param tup=5u
.param tfall={tup+100u}
.param tlow={tfall+1u}
.param tstop={tlow+20u}

vsrc src 0 pwl(0 0 {tup} {vdd} {tfall} {vdd} {tlow} 2.5 {tstop} 2.5)
xfeed src pin 0 rail_feed
x1 pin 0 nrst tinyrailwatch
xload pin 0 nrst nrst_load

.control
save v(src) v(pin) v(nrst) v(x1.vb) v(x1.xcore.vq2)
tran 0.1u {tstop} 0 0.2u uic
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(src) v(pin) v(nrst) v(x1.vb) v(x1.xcore.vq2)
.endc
.end
