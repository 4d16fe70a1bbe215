* compdelay: comparator delay at 20 mV overdrive, at the corner's rail and at 2.5 V
.include benches/fixture.inc

.options method=gear reltol=1e-4
* KLU: at -40 C Sparse 1.3 finds the rhigh string's matrix singular at the start, and
* the run took 60 s at slow against 10 s at tt
.options klu

* rail: cold ramp to vdd, then down to 2.5 V at 60 us
vsrc src 0 pwl(0 0 5u {vdd} 60u {vdd} 62u 2.5)
xfeed src pin 0 rail_feed

* comparator, supply current taken apart
vmeas pin vc 0
xdut vc 0 tap vbg good nb pb comp

* tap: a 0.3 mV/us ramp through 1.044 V for the trip point, then 1.024 V to 1.064 V steps
* with 10 ns edges, all through the divider's 1.65 MOhm at tap (132 units below, 216 above)
vstep step 0 pwl(0 1.024 8u 1.024 10u 1.041 30u 1.047 31u 1.024
+ 40u 1.024 40.01u 1.064 50u 1.064 50.01u 1.024
+ 80u 1.024 80.01u 1.064 90u 1.064 90.01u 1.024)
rtap step tap 1.65meg
ctap tap 0 4f

* vbg from a low-impedance reference
vref ref 0 1.044
rref ref vbg 10k
cvbg vbg 0 12f

* load: rst_logic and the divider switch it drives
xlogic pin 0 good pin pin pin 0 run nrst npfw hys hysw rst_logic
xdiv pin 0 divtap divtapw hys hysw rail_div
cgood good 0 6f
chys hys 0 6f

* bench bias, 0.5 uA into unit diodes
ibn pin nb 0.5u
xmbn nb nb 0 0 sg13_hv_nmos w=1u l=5u ng=1
ibp pb 0 0.5u
xmbp pb pb pin pin sg13_hv_pmos w=2u l=5u ng=1
cnb nb 0 15f
cpb pb 0 15f

.csparam halfrail={vdd/2}

.control
save v(step) v(tap) v(good) v(pin) i(vmeas)
* 20 ns steps at most: the delays are near 0.3 us, and the 5 ns print step alone would
* hold every step to 5 ns (121 s a run at slow)
tran 5n 100u 0 20n
* each delay is measured only when its edge happened
meas tran goodhigh max v(good) from=40u to=50u
meas tran goodlow min v(good) from=50u to=60u
meas tran goodhigh2v5 max v(good) from=80u to=90u
meas tran goodlow2v5 min v(good) from=90u to=100u
meas tran goodramp max v(good) from=10u to=30u
meas tran icomp avg i(vmeas) from=45u to=49u
if goodhigh > halfrail
  meas tran tpd_rise trig v(step) val=1.044 rise=1 td=39u targ v(good) val=$&halfrail rise=1 td=39u
  let tpd_rise_us = tpd_rise*1e6
  print tpd_rise_us
  if goodlow < halfrail
    meas tran tpd_fall trig v(step) val=1.044 fall=1 td=49u targ v(good) val=$&halfrail fall=1 td=49u
    let tpd_fall_us = tpd_fall*1e6
    print tpd_fall_us
  end
end
if goodhigh2v5 > 1.25
  meas tran tpd_rise_2v5 trig v(step) val=1.044 rise=1 td=79u targ v(good) val=1.25 rise=1 td=79u
  let tpd_rise_2v5_us = tpd_rise_2v5*1e6
  print tpd_rise_2v5_us
  if goodlow2v5 < 1.25
    meas tran tpd_fall_2v5 trig v(step) val=1.044 fall=1 td=89u targ v(good) val=1.25 fall=1 td=89u
    let tpd_fall_2v5_us = tpd_fall_2v5*1e6
    print tpd_fall_2v5_us
  end
end
* v(tap) on the slow ramp as good first passes half the rail: not the static offset (a DC
* sweep gives tens of uV), since the comparator's switching kicks charge back into the
* 1.65 MOhm tap and moves it by several mV at that moment (-2.4 to +4.9 mV at slow, where
* good toggled three times on the schematic); printed for reading, judged by no row
if goodramp > halfrail
  meas tran ttrip when v(good)=$&halfrail rise=1 td=10u
  meas tran vtrip find v(tap) at=ttrip
  let offset_mv = (vtrip - 1.044)*1e3
  print offset_mv
end
let icomp_ua = icomp*1e6
print icomp_ua
.endc

.end
