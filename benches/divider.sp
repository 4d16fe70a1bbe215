* divider: both tap ratios in each switch state, string current and switch resistance of rail_div
.include benches/fixture.inc

.options method=gear reltol=1e-4
* KLU: at ss MOS, best-case rhigh and -40 C, Sparse 1.3 found the rhigh strings'
* matrix singular, and the fallback pseudo-transient ran for over 10 minutes (make crossings)
.options klu

* rail through its feed
vsrc src 0 3.3
xfeed src pin 0 rail_feed

* switches open (hys = hysw = 0), each tap loaded by a comparator's input gate
vmeas0 pin vd0 0
xdiv0 vd0 0 tap0 tapw0 0 0 rail_div
xcomp pin 0 tap0 ref good nb pb comp
xcompw pin 0 tapw0 ref warn nb pb comp
vref ref 0 1.044
cgood good 0 6f
cwarn warn 0 6f

* the warning switch closed (hysw = 1, as below the warning threshold)
vmeas1 pin vd1 0
xdiv1 vd1 0 tap1 tapw1 0 vd1 rail_div

* both switches closed (hys = hysw = 1, as below the reset threshold), gates at the rail
vmeas2 pin vd2 0
xdiv2 vd2 0 tap2 tapw2 vd2 vd2 rail_div

* bench bias, 0.5 uA into unit diodes
ibn pin nb 0.5u
xmbn nb nb 0 0 sg13_hv_nmos w=1u l=5u ng=1
ibp pb 0 0.5u
xmbp pb pb pin pin sg13_hv_pmos w=2u l=5u ng=1

.csparam rail={vdd}

.control
save v(pin) v(tap0) v(tapw0) v(tap1) v(tapw1) v(tap2) v(xdiv2.foot) v(xdiv2.footw) i(vmeas0)
dc vsrc 2.5 3.7 0.01
* each threshold's ratio in the switch state that the rail passes it in
let rfall = v(tap1)/v(pin)
let rrise = v(tap2)/v(pin)
let rpfw = v(tapw0)/v(pin)
let rpfw_rise = v(tapw1)/v(pin)
let idiv = i(vmeas0)*1e6
* switch resistance against its segment: 6 units from foot to footw, 132 from tap to foot
let ronpct = 100*(v(xdiv2.foot)-v(xdiv2.footw))*132/(6*(v(tap2)-v(xdiv2.foot)))
meas dc ratio_fall find rfall when v(pin)=2.75
meas dc ratio_rise find rrise when v(pin)=2.83
meas dc ratio_pfw find rpfw when v(pin)=2.89
meas dc ratio_pfw_rise find rpfw_rise when v(pin)=2.91
meas dc idiv_ua find idiv when v(pin)=3.3
meas dc idiv_vdd_ua find idiv when v(pin)=$&rail
meas dc switch_ron_pct find ronpct when v(pin)=2.83
* the design ratios from ip/rail_div.py's unit counts (216, 7, 119, 6 and 1), ideal switches
* (tests/test_divider.py holds them to the counts); the worst departure in percent
let err_fall = abs(ratio_fall/0.37931034 - 1)
let err_rise = abs(ratio_rise/0.36842105 - 1)
let err_pfw = abs(ratio_pfw/0.36103152 - 1)
let err_pfw_rise = abs(ratio_pfw_rise/0.35919540 - 1)
compose errs values $&err_fall $&err_rise $&err_pfw $&err_pfw_rise
let ratio_err_pct = 100*vecmax(errs)
print ratio_err_pct
let vfall_nominal_v = 1.0435/ratio_fall
let vrise_nominal_v = 1.0435/ratio_rise
let vpfw_nominal_v = 1.0435/ratio_pfw
let vpfw_rise_nominal_v = 1.0435/ratio_pfw_rise
print vfall_nominal_v vrise_nominal_v vpfw_nominal_v vpfw_rise_nominal_v
.endc

.end
