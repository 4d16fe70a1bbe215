idd: rail current after release, loaded nRST
.include benches/fixture.inc
.options method=gear reltol=1e-4

.param tup=5u
.param tstop=200u

vsrc src 0 pwl(0 0 {tup} {vdd} {tstop} {vdd})
xfeed src pin 0 rail_feed
x1 pin 0 nrst tinyrailwatch
xload pin 0 nrst nrst_load

.control
save v(pin) v(nrst) i(vsrc)
tran 0.1u {tstop} 0 0.5u uic
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(pin) v(nrst) i(vsrc)
.endc
.end
