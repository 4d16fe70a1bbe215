bgtemp: bandgap closed loop from a cold rail, vbg and core current, vbg over -40 to 125 C
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

* rail, 0 V to vdd in 10 us
vsrc src 0 pwl(0 0 10u {vdd})
xfeed src vdd 0 rail_feed

* bias, amplifier and core as in the top
xbias vdd 0 bs nb pb pa bias
xamp vdd 0 va vb ctl nb pa 0 bg_amp
vcore vdd vddc 0
xcore vddc 0 ctl pg va vb vbg bg_core
cw_pg pg 0 8f
cw_ctl ctl 0 6f
cw_va va 0 4f
cw_vb vb 0 4f
cw_vbg vbg 0 12f
cw_nb nb 0 15f
cw_pb pb 0 8f
cw_pa pa 0 12f
cw_bs bs 0 4f

* kicks in place of the start-up
* 2 uA into ctl turns the core's transconductor on; the loop takes over once it stops.
ikb bs 0 pwl(0 0 12u 0 12.2u 0.5u 20u 0.5u 20.2u 0)
ikp 0 ctl pwl(0 0 20u 0 20.2u 2u 25u 2u 26u 0)

* temperature of the run
btemp tk 0 v=temper

* operating point guesses, set from the end of the transient
.param ns_pg=0 ns_ctl=0 ns_va=0 ns_vb=0 ns_vbg=0 ns_nb=0 ns_pb=0 ns_bs=0 ns_ng=0 ns_nr=0
.param ns_o1=0 ns_d1=0 ns_tail=0 ns_z=0 ns_e2=0 ns_e3=0
.nodeset v(pg)={ns_pg} v(ctl)={ns_ctl} v(va)={ns_va} v(vb)={ns_vb} v(vbg)={ns_vbg} v(nb)={ns_nb} v(pb)={ns_pb}
.nodeset v(bs)={ns_bs} v(xbias.ng)={ns_ng} v(xbias.nr)={ns_nr} v(xamp.o1)={ns_o1}
.nodeset v(xamp.d1)={ns_d1} v(xamp.tail)={ns_tail} v(xamp.z)={ns_z} v(xcore.e2)={ns_e2}
.nodeset v(xcore.e3)={ns_e3}

.control
save all
tran 20n 150u 0 0.2u uic

* settled vbg at the run's temperature
meas tran vbg_end avg v(vbg) from=140u to=150u
meas tran vbg_lo min v(vbg) from=120u to=150u
meas tran vbg_hi max v(vbg) from=120u to=150u
let k = length(v(vbg)) - 1
let t0 = v(tk)[k]
let rail = v(src)[k]
let settled = vbg_hi - vbg_lo
set s_end = "$&vbg_end"
set s_settled = "$&settled"
set s_t0 = "$&t0"

* the transient's end state as the guess for the operating point
* A high-gain loop with a dead state beside the live one rarely converges from scratch.
let tmp = v(pg)[k]
alterparam ns_pg = $&tmp
let tmp = v(ctl)[k]
alterparam ns_ctl = $&tmp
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
let tmp = v(bs)[k]
alterparam ns_bs = $&tmp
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
let tmp = v(xcore.e2)[k]
alterparam ns_e2 = $&tmp
let tmp = v(xcore.e3)[k]
alterparam ns_e3 = $&tmp
reset
alter vsrc dc = rail

* core current at the operating point: three legs, the pg diode and its transconductor
op
let op_vbg = v(vbg)
let op_err = v(vb) - v(va)
let icore = i(vcore) * 1e6
set s_op_vbg = "$&op_vbg"
set s_op_err = "$&op_err"
set s_core = "$&icore"

* vbg from the run's temperature out to both ends, 1 C steps, written for the datasheet
set wr_singlescale
set wr_vecnames
set s_hmax = "$s_op_vbg"
set s_hmin = "$s_op_vbg"
set s_hend = "$s_op_vbg"
set s_hsteps = "0"
set s_cmax = "$s_op_vbg"
set s_cmin = "$s_op_vbg"
set s_cend = "$s_op_vbg"
set s_csteps = "0"
if ($s_t0 lt 124.5)
  dc temp $s_t0 125 1
  let n = length(v(vbg)) - 1
  let tmp = vecmax(v(vbg))
  set s_hmax = "$&tmp"
  let tmp = vecmin(v(vbg))
  set s_hmin = "$&tmp"
  let tmp = v(vbg)[n]
  set s_hend = "$&tmp"
  set s_hsteps = "$&n"
  wrdata vbg_hot.txt v(vbg)
end
if ($s_t0 gt -39.5)
  dc temp $s_t0 -40 -1
  let n = length(v(vbg)) - 1
  let tmp = vecmax(v(vbg))
  set s_cmax = "$&tmp"
  let tmp = vecmin(v(vbg))
  set s_cmin = "$&tmp"
  let tmp = v(vbg)[n]
  set s_cend = "$&tmp"
  set s_csteps = "$&n"
  wrdata vbg_cold.txt v(vbg)
end
let vmax = $s_hmax
if ($s_cmax gt vmax)
  let vmax = $s_cmax
end
let vmin = $s_hmin
if ($s_cmin lt vmin)
  let vmin = $s_cmin
end

* nothing is printed unless the transient settled, the operating point is that state
* and both sweeps reached their ends
let ok_settled = ($s_settled lt 1e-3)
let ok_op = (abs($s_op_vbg - $s_end) lt 1e-3) & (abs($s_op_err) lt 1e-3)
let ok_sweep = (abs($s_hsteps - (125 - $s_t0)) lt 0.5) & (abs($s_csteps - ($s_t0 + 40)) lt 0.5)
if (ok_settled & ok_op & ok_sweep)
  let vbg_v = $s_end
  let vbg_m40_v = $s_cend
  let vbg_125_v = $s_hend
  let vbg_drift_mv = (vbg_125_v - vbg_m40_v) * 1e3
  let vbg_span_mv = (vmax - vmin) * 1e3
  let core_ua = $s_core
  print vbg_v vbg_m40_v vbg_125_v vbg_drift_mv vbg_span_mv core_ua
end
.endc
.end
