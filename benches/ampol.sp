ampol: bandgap amplifier open loop at the loop's operating point, loaded by the core
.include benches/fixture.inc
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

* rail, 0 V to vdd in 10 us
vsrc src 0 pwl(0 0 10u {vdd})
xfeed src vdd 0 rail_feed

* bias, amplifier and core as in the top, the amplifier's inputs through the servo
xbias vdd 0 bs nb pb pa bias
vamp vdd vdda 0
xamp vdda 0 in ip ctl nb pa 0 bg_amp
xcore vdd 0 ctl pg va vb vbg bg_core
cw_pg pg 0 8f
cw_ctl ctl 0 6f
cw_va va 0 4f
cw_vb vb 0 4f
cw_vbg vbg 0 12f
cw_nb nb 0 15f
cw_pb pb 0 8f
cw_pa pa 0 12f
cw_bs bs 0 4f

* DC servo: inn on vb and inp on va through inductors, AC drive on inn, inp held
* The elements are small during the start-up transient and are made huge before the
* AC run, so the loop is closed at DC and open above a fraction of a hertz.
lsp vb ip 1n
lsn va in 1n
csp ip drive 1a
csn in 0 1a
vdrive drive 0 dc 0 ac 0

* kicks in place of the start-up
ikb bs 0 pwl(0 0 12u 0 12.2u 0.5u 20u 0.5u 20.2u 0)
ikp 0 ctl pwl(0 0 20u 0 20.2u 2u 25u 2u 26u 0)

* operating point guesses, set from the end of the transient
.param ns_pg=0 ns_ctl=0 ns_va=0 ns_vb=0 ns_vbg=0 ns_nb=0 ns_pb=0 ns_bs=0 ns_ng=0 ns_nr=0
.param ns_o1=0 ns_d1=0 ns_tail=0 ns_z=0 ns_e2=0 ns_e3=0
.nodeset v(pg)={ns_pg} v(ctl)={ns_ctl} v(va)={ns_va} v(vb)={ns_vb} v(vbg)={ns_vbg} v(nb)={ns_nb} v(pb)={ns_pb}
.nodeset v(ip)={ns_vb} v(in)={ns_va}
.nodeset v(bs)={ns_bs} v(xbias.ng)={ns_ng} v(xbias.nr)={ns_nr} v(xamp.o1)={ns_o1}
.nodeset v(xamp.d1)={ns_d1} v(xamp.tail)={ns_tail} v(xamp.z)={ns_z} v(xcore.e2)={ns_e2}
.nodeset v(xcore.e3)={ns_e3}

.control
save all
tran 20n 150u 0 0.2u uic

meas tran vbg_end avg v(vbg) from=140u to=150u
meas tran vbg_lo min v(vbg) from=120u to=150u
meas tran vbg_hi max v(vbg) from=120u to=150u
let k = length(v(vbg)) - 1
let rail = v(src)[k]
let settled = vbg_hi - vbg_lo
set s_end = "$&vbg_end"
set s_settled = "$&settled"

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
alter lsp = 1e6
alter lsn = 1e6
alter csp = 1
alter csn = 1

* operating point and supply current
op
let op_vbg = v(vbg)
let op_err = v(vb) - v(va)
let iamp = i(vamp) * 1e6
set s_op_vbg = "$&op_vbg"
set s_op_err = "$&op_err"
set s_iamp = "$&iamp"

* open-loop gain from inp to out; the drive sits on inn (vb), hence the sign
alter vdrive acmag=1
ac dec 50 0.1 100meg
let gain = -v(ctl) / v(ip)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac a0 find gain_db at=0.1
meas ac fu when gain_db=0
meas ac phase_u find phase when gain_db=0
meas ac fp2 when phase=-135
let gbw = mag(gain) * frequency
meas ac gbw_mid find gbw at=1e4
let gbw_ratio = gbw / gbw_mid
meas ac fp2_gain when gbw_ratio=0.7071 from=1e4

let ok_settled = ($s_settled lt 1e-3)
let ok_op = (abs($s_op_vbg - $s_end) lt 1e-3) & (abs($s_op_err) lt 1e-3)
if (ok_settled & ok_op)
  let a0_db = a0
  let ugf_hz = fu
  let pm_deg = 180 + phase_u
  let p2_hz = fp2
  let p2_gain_hz = fp2_gain
  let amp_idd_ua = $s_iamp
  let p2_ugf = p2_gain_hz / ugf_hz
  print a0_db ugf_hz pm_deg p2_hz p2_gain_hz p2_ugf amp_idd_ua
end
.endc
.end
