bgloop: bandgap loop gain, broken at the amplifier output by a two-injection probe
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14
* KLU: with both drawn blocks extracted, Sparse 1.3 calls the matrix singular at the
* nodesets and the op falls back to a pseudo-transient that leaves the start-up's 30 MOhm
* reference unsettled (2.6% off the rail current at 2.6 V); KLU solves it from the nodesets.
.options klu

.param tup=50u
.param tstop=150u
.csparam tstop={tstop}
.csparam vrail={vdd}

vsrc src 0 pwl(0 0 {tup} {vdd} {tstop} {vdd})
xfeed src pin 0 rail_feed

* bandgap blocks; the probe sits between the amplifier output (amp) and ctl, the core's input
xbias  pin 0 bs nb pb pa     bias
xcore  pin 0 ctl pg va vb vbg bg_core
xamp   pin 0 va vb amp nb pa kick bg_amp
xstart pin 0 pg ctl pb bs bgok kick bg_start

* loads on vbg: both comparators and the divider at their taps, switches off as when released
xdiv   pin 0 tap tapw 0 0    rail_div
xcomp  pin 0 tap vbg good nb pa comp
xcompw pin 0 tapw vbg warn nb pa comp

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
cw_tap  tap  0 4f
cw_good good 0 6f
cw_tapw tapw 0 4f
cw_warn warn 0 6f

* probe: series voltage source and shunt current source at ctl
* The current goes into the source's plus node; injected at its minus node, the formula below
* returns -6 dB flat.
vinj ctl amp dc 0 ac 0
iinj 0 ctl dc 0 ac 0

* operating point guesses, set from the end of the transient
.param ns_pg=0 ns_ctl=0 ns_amp=0 ns_va=0 ns_vb=0 ns_vbg=0 ns_nb=0 ns_pb=0 ns_pa=0 ns_bs=0
.param ns_bgok=0 ns_kick=0 ns_tap=0 ns_good=0 ns_ng=0 ns_nr=0 ns_o1=0 ns_d1=0 ns_tail=0
.param ns_z=0 ns_hs=0 ns_sa=0 ns_sb=0 ns_e2=0 ns_e3=0 ns_n0=0 ns_ck=0 ns_kn=0 ns_cg=0 ns_bk=0 ns_bg=0
.param ns_kb=0 ns_rok=0 ns_dd=0 ns_rbad=0 ns_sng=0 ns_ctail=0 ns_cmirror=0 ns_cfirst=0 ns_csecond=0
.param ns_tapw=0 ns_warn=0 ns_wtail=0 ns_wmirror=0 ns_wfirst=0 ns_wsecond=0
.nodeset v(pg)={ns_pg} v(ctl)={ns_ctl} v(amp)={ns_amp} v(va)={ns_va} v(vb)={ns_vb}
.nodeset v(vbg)={ns_vbg} v(nb)={ns_nb} v(pb)={ns_pb} v(pa)={ns_pa} v(bs)={ns_bs}
.nodeset v(bgok)={ns_bgok} v(kick)={ns_kick} v(tap)={ns_tap} v(good)={ns_good}
.nodeset v(xbias.ng)={ns_ng} v(xbias.nr)={ns_nr} v(xamp.o1)={ns_o1} v(xamp.d1)={ns_d1}
.nodeset v(xamp.tail)={ns_tail} v(xamp.z)={ns_z} v(xamp.hs)={ns_hs} v(xcore.e2)={ns_e2}
.nodeset v(xamp.sa)={ns_sa} v(xamp.sb)={ns_sb}
.nodeset v(xcore.e3)={ns_e3} v(xstart.n0)={ns_n0} v(xstart.ck)={ns_ck} v(xstart.kn)={ns_kn}
.nodeset v(xstart.cg)={ns_cg} v(xstart.bk)={ns_bk} v(xstart.bg)={ns_bg} v(xstart.kb)={ns_kb}
.nodeset v(xstart.rok)={ns_rok} v(xstart.dd)={ns_dd} v(xstart.rbad)={ns_rbad} v(xstart.ng)={ns_sng}
.nodeset v(xcomp.tail)={ns_ctail} v(xcomp.mirror)={ns_cmirror} v(xcomp.first)={ns_cfirst}
.nodeset v(xcomp.second)={ns_csecond}
.nodeset v(tapw)={ns_tapw} v(warn)={ns_warn} v(xcompw.tail)={ns_wtail} v(xcompw.mirror)={ns_wmirror}
.nodeset v(xcompw.first)={ns_wfirst} v(xcompw.second)={ns_wsecond}

.control
save all

* settled vbg and rail current from a cold ramp
tran 0.1u $&tstop 0 0.5u uic
let k = length(v(vbg)) - 1
let vbg_end = v(vbg)[k]
let idd_end = -i(vsrc)[k]

* the transient's end state as the guess for the operating point
* The loop has a dead state beside the live one; from scratch an op finds either.
let tmp = v(pg)[k]
alterparam ns_pg = $&tmp
let tmp = v(ctl)[k]
alterparam ns_ctl = $&tmp
let tmp = v(amp)[k]
alterparam ns_amp = $&tmp
let tmp = v(va)[k]
alterparam ns_va = $&tmp
let tmp = v(vb)[k]
alterparam ns_vb = $&tmp
let tmp = v(vbg)[k]
alterparam ns_vbg = $&tmp
let tmp = v(nb)[k]
alterparam ns_nb = $&tmp
let tmp = v(pb)[k]
alterparam ns_pb = $&tmp
let tmp = v(pa)[k]
alterparam ns_pa = $&tmp
let tmp = v(bs)[k]
alterparam ns_bs = $&tmp
let tmp = v(bgok)[k]
alterparam ns_bgok = $&tmp
let tmp = v(kick)[k]
alterparam ns_kick = $&tmp
let tmp = v(tap)[k]
alterparam ns_tap = $&tmp
let tmp = v(good)[k]
alterparam ns_good = $&tmp
let tmp = v(xbias.ng)[k]
alterparam ns_ng = $&tmp
let tmp = v(xbias.nr)[k]
alterparam ns_nr = $&tmp
let tmp = v(xamp.o1)[k]
alterparam ns_o1 = $&tmp
let tmp = v(xamp.d1)[k]
alterparam ns_d1 = $&tmp
let tmp = v(xamp.tail)[k]
alterparam ns_tail = $&tmp
let tmp = v(xamp.z)[k]
alterparam ns_z = $&tmp
let tmp = v(xamp.hs)[k]
alterparam ns_hs = $&tmp
let tmp = v(xamp.sa)[k]
alterparam ns_sa = $&tmp
let tmp = v(xamp.sb)[k]
alterparam ns_sb = $&tmp
let tmp = v(xcore.e2)[k]
alterparam ns_e2 = $&tmp
let tmp = v(xcore.e3)[k]
alterparam ns_e3 = $&tmp
let tmp = v(xstart.n0)[k]
alterparam ns_n0 = $&tmp
let tmp = v(xstart.ck)[k]
alterparam ns_ck = $&tmp
let tmp = v(xstart.kn)[k]
alterparam ns_kn = $&tmp
let tmp = v(xstart.cg)[k]
alterparam ns_cg = $&tmp
let tmp = v(xstart.bk)[k]
alterparam ns_bk = $&tmp
let tmp = v(xstart.bg)[k]
alterparam ns_bg = $&tmp
let tmp = v(xstart.kb)[k]
alterparam ns_kb = $&tmp
let tmp = v(xstart.rok)[k]
alterparam ns_rok = $&tmp
let tmp = v(xstart.dd)[k]
alterparam ns_dd = $&tmp
let tmp = v(xstart.rbad)[k]
alterparam ns_rbad = $&tmp
let tmp = v(xstart.ng)[k]
alterparam ns_sng = $&tmp
let tmp = v(xcomp.tail)[k]
alterparam ns_ctail = $&tmp
let tmp = v(xcomp.mirror)[k]
alterparam ns_cmirror = $&tmp
let tmp = v(xcomp.first)[k]
alterparam ns_cfirst = $&tmp
let tmp = v(xcomp.second)[k]
alterparam ns_csecond = $&tmp
let tmp = v(tapw)[k]
alterparam ns_tapw = $&tmp
let tmp = v(warn)[k]
alterparam ns_warn = $&tmp
let tmp = v(xcompw.tail)[k]
alterparam ns_wtail = $&tmp
let tmp = v(xcompw.mirror)[k]
alterparam ns_wmirror = $&tmp
let tmp = v(xcompw.first)[k]
alterparam ns_wfirst = $&tmp
let tmp = v(xcompw.second)[k]
alterparam ns_wsecond = $&tmp
reset
alter @vsrc[pwl] = [ 0 $&vrail 1 $&vrail ]

* operating point, held to the transient's end within 1 mV on vbg and 1% on the rail current
op
let vbg_op_v = v(vbg)
let idd_op = -i(vsrc)
let settled = tran1.vbg_end
let idd_settled = tran1.idd_end
let live = (settled gt 0.9)*(settled lt 1.3)*(abs(vbg_op_v-settled) lt 1e-3)
let live = live*(abs(idd_op-idd_settled) lt 0.01*idd_settled)

* voltage injection, then current injection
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
  set wr_singlescale
  set wr_vecnames
  wrdata loop.txt loop_db loop_ph
end
.endc
.end
