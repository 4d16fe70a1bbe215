bgloop: bandgap loop gain, broken at the amplifier output by a two-injection probe
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14

.param tup=50u
.param tstop=150u
.csparam tstop={tstop}
.csparam vrail={vdd}

vsrc src 0 pwl(0 0 {tup} {vdd} {tstop} {vdd})
xfeed src pin 0 rail_feed

* bandgap blocks; the probe sits between the amplifier output (amp) and ctl, the core's input
xbias  pin 0 bs nb pb        bias
xcore  pin 0 ctl pg va vb vbg bg_core
xamp   pin 0 va vb amp nb pb bg_amp
xstart pin 0 pg ctl pb bs bgok bg_start

* loads on vbg: the comparator and the divider at its tap
xdiv   pin 0 tap 0           rail_div
xcomp  pin 0 tap vbg good nb pb comp

* wire loads as in the top
cw_pg   pg   0 8f
cw_ctl  ctl  0 6f
cw_va   va   0 4f
cw_vb   vb   0 4f
cw_vbg  vbg  0 12f
cw_nb   nb   0 15f
cw_pb   pb   0 15f
cw_bs   bs   0 4f
cw_bgok bgok 0 6f
cw_tap  tap  0 4f
cw_good good 0 6f

* probe: series voltage source and shunt current source at ctl
* The current goes into the source's plus node; injected at its minus node, the formula below
* returns -6 dB flat.
vinj ctl amp dc 0 ac 0
iinj 0 ctl dc 0 ac 0

.control
save v(vbg)

* settled vbg from a cold ramp
tran 0.1u $&tstop 0 0.5u uic
let vbg_settled = v(vbg)[length(v(vbg))-1]

* operating point of the closed loop, found by a transient from the rail at vdd
* An op reads the ramp at t = 0 (a dead rail), so the source is held at vdd first.
alter @vsrc[pwl] = [ 0 $&vrail 1 $&vrail ]
optran 0 0 0 0.1u 200u 0
op
let vbg_op_v = v(vbg)
* live: within 10% of the settled vbg, which itself lies in the bandgap's range
let settled = tran1.vbg_settled
let live = (settled gt 0.9)*(settled lt 1.3)*(abs(vbg_op_v-settled) lt 0.1*settled)

* voltage injection, then current injection
save v(ctl) vinj#branch
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 1 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1 1g

* loop gain from both runs (Tian), only at a live operating point
let live = op1.live
if live
  let vx1 = ac1.v(ctl)
  let ix1 = ac1.vinj#branch
  let vx2 = v(ctl)
  let ix2 = vinj#branch
  let loop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  let loop_ph = loop_ph-360*floor((loop_ph[0]+180)/360)
  meas ac loop_ugf when loop_db=0 fall=1
  meas ac loop_ph_ugf find loop_ph when loop_db=0 fall=1
  let ugf_hz = loop_ugf
  let pm_deg = 180+loop_ph_ugf
  let loop_dc_db = loop_db[0]
  let vbg_op_v = op1.vbg_op_v
  print vbg_op_v ugf_hz pm_deg loop_dc_db
end
.endc
.end
