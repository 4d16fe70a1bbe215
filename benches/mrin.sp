* mrin: manual-reset input, open NMR on a cold ramp, 50 ns and 2 us low pulses, held low, released
.include benches/fixture.inc

.options method=gear reltol=1e-4

* rail: cold ramp to vdd in 5 us, then held
vsrc src 0 pwl(0 0 5u {vdd} 130u {vdd})
xfeed src pin 0 rail_feed

* bgok from a rail-powered inverter: low on the ramp, high from 8 us
vbgok_in bgok_in 0 pwl(0 3.6 8u 3.6 8.01u 0)
xbgok_n bgok bgok_in 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xbgok_p bgok bgok_in pin pin sg13_hv_pmos w=2u l=0.45u ng=1

* NMR: a rail-powered push-pull stage (Wn 1u, Wp 2u, L 0.45u) with its two gates driven apart,
* each through a rail-powered inverter, so that NMR is open while neither conducts
*   0..28 us open; 28..60 us driven high, low for 50 ns at 30 us and for 2 us at 50 us;
*   60..70 us open; 70..90 us driven low; from 90 us open, climbing on the keeper
vpg_in pg_in 0 pwl(0 0 28u 0 28.01u 3.6
+ 30u 3.6 30.001u 0 30.05u 0 30.051u 3.6
+ 50u 3.6 50.001u 0 52u 0 52.001u 3.6
+ 60u 3.6 60.01u 0)
xpg_n pg pg_in 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xpg_p pg pg_in pin pin sg13_hv_pmos w=2u l=0.45u ng=1
vng_in ng_in 0 pwl(0 3.6
+ 30u 3.6 30.001u 0 30.05u 0 30.051u 3.6
+ 50u 3.6 50.001u 0 52u 0 52.001u 3.6
+ 70u 3.6 70.01u 0 90u 0 90.01u 3.6)
xng_n ng ng_in 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xng_p ng ng_in pin pin sg13_hv_pmos w=2u l=0.45u ng=1
xdrv_p nmr pg pin pin sg13_hv_pmos w=2u l=0.45u ng=1
xdrv_n nmr ng 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

* the block, its current taken apart
vmeas pin vt 0
xmr vt 0 nmr bgok mr_ok mr_in

* loads: NMR pin, wires
cnmr nmr 0 3p
cbgok bgok 0 6f
cmr_ok mr_ok 0 6f

.csparam rail={vdd}

.control
save v(pin) v(nmr) v(mr_ok) v(xmr.filt) i(vmeas)
tran 10n 130u 0 10n

let rail90 = 0.9*rail
let rail10 = 0.1*rail
let halfrail = 0.5*rail
let okm = v(mr_ok) - 0.9*v(pin)

* open NMR on the cold ramp: mr_ok over the rail as the rail passes 2.5 V; from the rail at 90%
* of vdd to mr_ok above 90% of the rail (0 when it is there already); the lowest mr_ok over the
* rail from the end of the ramp until the driver takes NMR at 28 us, across bgok's rise at 8 us
meas tran t2v5 when v(pin)=2.5 rise=1
meas tran ok_2v5 find v(mr_ok) at=$&t2v5
let ok_share_2v5 = ok_2v5/2.5
print ok_share_2v5
meas tran t90 when v(pin)=$&rail90 rise=1
meas tran ok_at_t90 find okm at=$&t90
if ok_at_t90 > 0
  let open_ok_us = 0
  print open_ok_us
else
  meas tran okm_max max okm from=$&t90 to=28u
  if okm_max > 0
    meas tran t_ok when okm=0 rise=1 td=$&t90
    let open_ok_us = (t_ok - t90)*1e6
    print open_ok_us
  end
end
meas tran open_min_v min v(mr_ok) from=5.5u to=28u
let open_min_share = open_min_v/rail
print open_min_share

* the 50 ns low pulse at 30 us: lowest mr_ok and lowest filter node over the next 2 us
meas tran glitch_min_v min v(mr_ok) from=30u to=32.05u
let glitch_min_share = glitch_min_v/rail
print glitch_min_share
meas tran filt_min min v(xmr.filt) from=30u to=32.05u
let glitch_filt_share = filt_min/rail
print glitch_filt_share

* the 2 us low pulse at 50 us: NMR through half the rail to mr_ok below 10% of the rail,
* and NMR back through half the rail to mr_ok above 90% of it
meas tran pulse_min min v(mr_ok) from=50u to=52u
if pulse_min < rail10
  meas tran resp trig v(nmr) val=$&halfrail fall=1 td=49u targ v(mr_ok) val=$&rail10 fall=1 td=49u
  let resp_us = resp*1e6
  print resp_us
  meas tran pulse_back_max max v(mr_ok) from=52u to=60u
  if pulse_back_max > rail90
    meas tran back trig v(nmr) val=$&halfrail rise=1 td=51u targ v(mr_ok) val=$&rail90 rise=1 td=51u
    let back_us = back*1e6
    print back_us
  end
end

* block current: NMR driven high, settled, and open, 10 to 20 us after bgok rose; NMR held
* low at 0 V. Open, NMR sits a few mV above the rail after bgok's edge couples into it through
* the strong pull-up's gate, and drains back through the keeper: a reverse current of 0.2 nA
meas tran ihigh avg i(vmeas) from=40u to=48u
meas tran iopen avg i(vmeas) from=18u to=28u
meas tran ilow avg i(vmeas) from=85u to=90u
meas tran nmr_low_v max v(nmr) from=85u to=90u
let idd_high_na = ihigh*1e9
let idd_open_na = iopen*1e9
let idd_low_ua = ilow*1e6
print idd_high_na idd_open_na idd_low_ua nmr_low_v

* held low: mr_ok stays low; released at 90 us: NMR climbs on the keeper, mr_ok back high
meas tran held_max_v max v(mr_ok) from=71u to=90u
* mean block current over the 40 us after the release: the keeper charging NMR, and the
* Schmitt trigger's crossing current while filt climbs slowly through its thresholds
meas tran irel avg i(vmeas) from=90u to=130u
let idd_release_ua = irel*1e6
print idd_release_ua
meas tran rel_max max v(mr_ok) from=90u to=130u
if rel_max > rail90
  meas tran t_rel when okm=0 rise=1 td=90u
  let release_us = (t_rel - 90u)*1e6
  print release_us
end
.endc

.end
