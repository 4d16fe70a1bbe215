* divider: tap ratios, string current and switch resistance of rail_div, at 3.3 V, the corner's rail and the thresholds
.include benches/fixture.inc

.options method=gear reltol=1e-4
* KLU: at ss MOS, best-case rhigh and -40 C, Sparse 1.3 found the 2 x 166 rhigh string's
* matrix singular, and the fallback pseudo-transient ran for over 10 minutes (make crossings)
.options klu

* rail through its feed
vsrc src 0 3.3
xfeed src pin 0 rail_feed

* hys = 0, tap loaded by the comparator's input gate
vmeas0 pin vd0 0
xdiv0 vd0 0 tap0 0 rail_div
xcomp pin 0 tap0 ref good nb pb comp
vref ref 0 1.044
cgood good 0 6f

* hys = 1, the switch gate at the rail as rst_logic drives it
vmeas1 pin vd1 0
xdiv1 vd1 0 tap1 vd1 rail_div

* bench bias, 0.5 uA into unit diodes
ibn pin nb 0.5u
xmbn nb nb 0 0 sg13_hv_nmos w=1u l=5u ng=1
ibp pb 0 0.5u
xmbp pb pb pin pin sg13_hv_pmos w=2u l=5u ng=1

.csparam rail={vdd}

.control
save v(pin) v(tap0) v(tap1) v(xdiv1.foot) i(vmeas0)
dc vsrc 2.5 3.7 0.01
let ratio0 = v(tap0)/v(pin)
let ratio1 = v(tap1)/v(pin)
let idiv = i(vmeas0)*1e6
* 60 and 3 are the units from tap to foot and below foot; follow them if the counts move
let ronpct = 100*v(xdiv1.foot)*60/(3*(v(tap1)-v(xdiv1.foot)))
meas dc ratio_hys0 find ratio0 when v(pin)=3.3
meas dc ratio_hys1 find ratio1 when v(pin)=3.3
meas dc idiv_ua find idiv when v(pin)=3.3
meas dc idiv_vdd_ua find idiv when v(pin)=$&rail
meas dc ratio_hys0_2v75 find ratio0 when v(pin)=2.75
meas dc ratio_hys1_2v83 find ratio1 when v(pin)=2.83
meas dc switch_ron_pct find ronpct when v(pin)=2.83
let vfall_nominal_v = 1.0443/ratio_hys0_2v75
let vrise_nominal_v = 1.0443/ratio_hys1_2v83
print vfall_nominal_v vrise_nominal_v
.endc

.end
