* timer: release delay of rel_timer with rst_logic at the corner's rail, 3.6 down to 2.83 V, and after a 20 ns run pulse
.include benches/fixture.inc

* abstol 1e-10 A: with the default, the 55 mOhm series resistor inside cap_cmim leaves no
* current tolerance at the release and the run stops with 'timestep too small'
.options method=gear reltol=1e-4 abstol=1e-10

* rail: cold ramp to vdd, then 3.6, 3.3, 3.0 and 2.83 V, each step taken while good is low
vsrc src 0 pwl(0 0 5u {vdd} 46u {vdd} 47u 3.6 81u 3.6 82u 3.3 116u 3.3 117u 3.0 151u 3.0 152u 2.83)
xfeed src pin 0 rail_feed

* good and bgok from rail-powered inverters, 10 ns input edges
vgood_in good_in 0 pwl(0 3.6
+ 10u 3.6 10.01u 0 45u 0 45.01u 3.6
+ 50u 3.6 50.01u 0 80u 0 80.01u 3.6
+ 85u 3.6 85.01u 0 115u 0 115.01u 3.6
+ 120u 3.6 120.01u 0 150u 0 150.01u 3.6
+ 155u 3.6 155.01u 0 190u 0 190.01u 3.6 190.02u 3.6 190.03u 0)
xgood_n good good_in 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xgood_p good good_in pin pin sg13_hv_pmos w=2u l=0.45u ng=1
vbgok_in bgok_in 0 pwl(0 3.6 8u 3.6 8.01u 0)
xbgok_n bgok bgok_in 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xbgok_p bgok bgok_in pin pin sg13_hv_pmos w=2u l=0.45u ng=1

* timer and logic, the timer's current taken apart
vmeas pin vt 0
xtimer vt 0 run done rel_timer
xlogic pin 0 good pin bgok pin done run nrst npfw hys hysw rst_logic

* loads: the divider switch on hys, the NRST fixture, wires
xdiv pin 0 tap tapw hys hysw rail_div
xload pin 0 nrst nrst_load
cgood good 0 6f
cbgok bgok 0 6f
crun run 0 6f
cdone done 0 4f
chys hys 0 6f
cnrst nrst 0 10f

.csparam halfrail={vdd/2}

.control
save v(pin) v(good) v(nrst) v(xtimer.cap) i(vmeas)
* 10 ns steps at most: with 50 ns the hot corners stop with 'timestep too small' at a release
tran 10n 230u 0 10n

* nrst while run is low on the cold ramp, from a 1.2 V rail to the first release
meas tran t1v2 when v(pin)=1.2 rise=1
meas tran nrst_low_max_v max v(nrst) from=t1v2 to=10u

* each delay from good rising to nrst crossing half the rail, measured only when nrst rose
meas tran nrst_vdd max v(nrst) from=10u to=45u
meas tran nrst_3v6 max v(nrst) from=50u to=80u
meas tran nrst_3v3 max v(nrst) from=85u to=115u
meas tran nrst_3v0 max v(nrst) from=120u to=150u
meas tran nrst_2v83 max v(nrst) from=155u to=190u
meas tran nrst_glitch min v(nrst) from=190u to=190.2u
meas tran nrst_after max v(nrst) from=190.5u to=230u
if nrst_vdd > halfrail
  meas tran delay_vdd trig v(good) val=$&halfrail rise=1 td=9u targ v(nrst) val=$&halfrail rise=1 td=10u
  let delay_vdd_us = delay_vdd*1e6
  print delay_vdd_us
end
if nrst_3v6 > 1.8
  meas tran delay_3v6 trig v(good) val=1.8 rise=1 td=49u targ v(nrst) val=1.8 rise=1 td=50u
  let delay_3v6_us = delay_3v6*1e6
  print delay_3v6_us
end
if nrst_3v3 > 1.65
  meas tran delay_3v3 trig v(good) val=1.65 rise=1 td=84u targ v(nrst) val=1.65 rise=1 td=85u
  let delay_3v3_us = delay_3v3*1e6
  print delay_3v3_us
end
if nrst_3v0 > 1.5
  meas tran delay_3v0 trig v(good) val=1.5 rise=1 td=119u targ v(nrst) val=1.5 rise=1 td=120u
  let delay_3v0_us = delay_3v0*1e6
  print delay_3v0_us
end
if nrst_2v83 > 1.415
  meas tran delay_2v83 trig v(good) val=1.415 rise=1 td=154u targ v(nrst) val=1.415 rise=1 td=155u
  let delay_us = delay_2v83*1e6
  print delay_us
  meas tran nrst_rise trig v(nrst) val=0.283 rise=1 td=155u targ v(nrst) val=2.547 rise=1 td=155u
  let nrst_rise_ns = nrst_rise*1e9
  print nrst_rise_ns
  if nrst_glitch < 1.415
    meas tran nrst_fall trig v(nrst) val=2.547 fall=1 td=189u targ v(nrst) val=0.283 fall=1 td=189u
    let nrst_fall_ns = nrst_fall*1e9
    print nrst_fall_ns
  end
end

* the 20 ns run pulse at 190 us: nrst must fall and release a full delay after good is back
if nrst_glitch < 0.3
  if nrst_after > 1.415
    meas tran delay_after_glitch trig v(good) val=1.415 rise=1 td=190.015u targ v(nrst) val=1.415 rise=1 td=190.015u
    let delay_after_glitch_us = delay_after_glitch*1e6
    print delay_after_glitch_us
  end
end
meas tran cap_restart_v min v(xtimer.cap) from=190u to=191u

* timer current: released at the corner's rail, and its mean while charging at 3.3 V
meas tran itimer avg i(vmeas) from=40u to=45u
meas tran icharge avg i(vmeas) from=85.1u to=97u
let itimer_ua = itimer*1e6
let itimer_charge_ua = icharge*1e6
print itimer_ua itimer_charge_ua
.endc

.end
