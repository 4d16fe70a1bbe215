bgstart: bandgap start-up from the zero state, cold ramp, slow ramp and paused ramp
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16

.param tramp=500u
.param hold=100u
.param vpause=1.3
.param tpause=1n

* rail: 0 -> vpause, pause, -> vdd, hold
.param tone={tramp*vpause/vdd}
.param ttwo={tone+tpause}
.param tup={ttwo+tramp*(vdd-vpause)/vdd}
.param tstop={tup+hold}
.csparam tstop={tstop}

vsrc src 0 pwl(0 0 {tone} {vpause} {ttwo} {vpause} {tup} {vdd} {tstop} {vdd})
xfeed src pin 0 rail_feed

* bandgap blocks, wired as in the top
xbias  pin 0 bs nb pb pa     bias
xcore  pin 0 ctl pg va vb vbg bg_core
xamp   pin 0 va vb ctl nb pa kick bg_amp
xstart vstart 0 pg ctl pb bs bgok kick bg_start

* bg_start's own rail current
vistart pin vstart 0

* bgok load, the release logic with its other inputs held high
xlogic pin 0 pin pin bgok pin pin run nrst npfw hys hysw rst_logic

* wire loads as in the top
cw_pg   pg   0 8f
cw_ctl  ctl  0 6f
cw_va   va   0 4f
cw_vb   vb   0 4f
cw_vbg  vbg  0 12f
cw_nb   nb   0 15f
cw_pb   pb   0 8f
cw_pa   pa   0 12f
cw_kick kick 0 6f
cw_bs   bs   0 4f
cw_bgok bgok 0 6f

* bias current probe, one pb unit into ground
xprobe ib pb pin pin sg13_hv_pmos w=2u l=5u
vib ib 0 0

.control
save v(pin) v(vbg) v(bgok) vib#branch vistart#branch

* cold ramp
tran 0.1u $&tstop 0 0.5u uic
let vend = v(vbg)[length(v(vbg))-1]
meas tran t26_s when v(pin)=2.6 rise=1
* settle time only for a bandgap that came up
if vend gt 0.5
  let err = abs(v(vbg)-vend)/vend
  let late = time*(err gt 0.01)
  let tlast = vecmax(late)
  let bg_settle_us = (tlast gt t26_s)*(tlast-t26_s)*1e6
  print bg_settle_us
end
let vbg_v = vend
* bgok counts as high above half the rail once the rail is above 1 V
* dead: bgok high while the probe carries under half its final current; a cell that ends
* under half a unit (0.25 uA) never ran, so then every moment of a high bgok counts
let high = (v(bgok)-0.5*v(pin))*(v(pin) gt 1.0)-1m
meas tran bgok_on_v find v(pin) when high=0 rise=1
let ibend = vib#branch[length(vib#branch)-1]
let iref = ibend*(ibend gt 0.25e-6) + (ibend le 0.25e-6)
let dead = (high gt 0)*(vib#branch lt 0.5*iref)
let bgok_dead_bias = vecmax(dead)
let istart_ua = vistart#branch[length(vistart#branch)-1]*1e6
print vbg_v bgok_dead_bias istart_ua
* vbg's settled value for the two settle figures below: this cold ramp's vbg at the end of its
* 100 us hold (vbg_v), read from this run's plot by name in the next two runs; none, and so no
* settle figure, when the cold ramp's bandgap did not come up (vbg_v under 0.5 V)
if vend gt 0.5
  set coldplot = $curplot
end

* slow ramp, 0 -> vdd in 2 ms
alterparam tramp=2m
alterparam hold=20u
reset
tran 0.2u $&tstop 0 2u uic
let high = (v(bgok)-0.5*v(pin))*(v(pin) gt 1.0)-1m
meas tran slow_bgok_on_v find v(pin) when high=0 rise=1
let ibend = vib#branch[length(vib#branch)-1]
let iref = ibend*(ibend gt 0.25e-6) + (ibend le 0.25e-6)
let dead = (high gt 0)*(vib#branch lt 0.5*iref)
let slow_dead_bias = vecmax(dead)
let slow_vbg_v = v(vbg)[length(v(vbg))-1]
print slow_dead_bias slow_vbg_v
* deviation of the 2 ms ramp's vbg at its end from the settled value, in percent
if $?coldplot
  let slow_settle_pct = 100*abs(slow_vbg_v-{$coldplot}.vbg_v)/{$coldplot}.vbg_v
  print slow_settle_pct
end

* ramp paused 100 us at 1.3 V
alterparam tramp=500u
alterparam tpause=100u
reset
tran 0.1u $&tstop 0 1u uic
let high = (v(bgok)-0.5*v(pin))*(v(pin) gt 1.0)-1m
meas tran pause_bgok_on_v find v(pin) when high=0 rise=1
let ibend = vib#branch[length(vib#branch)-1]
let iref = ibend*(ibend gt 0.25e-6) + (ibend le 0.25e-6)
let dead = (high gt 0)*(vib#branch lt 0.5*iref)
let pause_dead_bias = vecmax(dead)
let pause_vbg_v = v(vbg)[length(v(vbg))-1]
print pause_dead_bias pause_vbg_v
* the same for the paused ramp
if $?coldplot
  let pause_settle_pct = 100*abs(pause_vbg_v-{$coldplot}.vbg_v)/{$coldplot}.vbg_v
  print pause_settle_pct
end
.endc
.end
