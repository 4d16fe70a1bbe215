biascell: bias cell from a cold rail, kicked on bs, unit currents on nb and pb
.include benches/fixture.inc
.options method=gear reltol=1e-4

* rail, 0 V to vdd in 10 us
vsrc src 0 pwl(0 0 10u {vdd})
xfeed src vdd 0 rail_feed
vcell vdd vddb 0
xbias vddb 0 bs nb pb pa bias

* hold pb at the rail until 25 us
* The ramp alone often starts the cell through its capacitances. Holding it off first makes
* sure that the kick, not the ramp, is what starts it.
vhold hold 0 pwl(0 0 25u 0 25.2u {vdd})
xhold pb hold vdd vdd sg13_hv_pmos w=2u l=0.45u

* kick on bs, 0.1 uA from 30 to 35 us
* The lower end of the start-up's range, so that the weakest kick is the one shown.
ikick bs 0 pwl(0 0 30u 0 30.2u 0.1u 35u 0.1u 35.2u 0)

* unit devices at mid-rail, and the gates of the other users
* pb carries the start-up's three sense units; pa the amplifier's six and the comparator's two
vmid mid 0 {vdd/2}
vtn tn mid 0
vtp tp mid 0
xtn tn nb 0 0 sg13_hv_nmos w=1u l=5u
xtp tp pa vdd vdd sg13_hv_pmos w=2u l=5u
xln1 mid nb 0 0 sg13_hv_nmos w=1u l=5u
xln2 mid nb 0 0 sg13_hv_nmos w=1u l=5u
xln3 mid nb 0 0 sg13_hv_nmos w=1u l=5u
xlb1 mid pb vdd vdd sg13_hv_pmos w=2u l=5u
xlb2 mid pb vdd vdd sg13_hv_pmos w=2u l=5u
xlb3 mid pb vdd vdd sg13_hv_pmos w=2u l=5u
xlp1 mid pa vdd vdd sg13_hv_pmos w=2u l=5u
xlp2 mid pa vdd vdd sg13_hv_pmos w=2u l=5u
xlp3 mid pa vdd vdd sg13_hv_pmos w=2u l=5u
xlp4 mid pa vdd vdd sg13_hv_pmos w=2u l=5u
xlp5 mid pa vdd vdd sg13_hv_pmos w=2u l=5u
xlp6 mid pa vdd vdd sg13_hv_pmos w=2u l=5u
xlp7 mid pa vdd vdd sg13_hv_pmos w=2u l=5u
cw_nb nb 0 15f
cw_pb pb 0 8f
cw_pa pa 0 12f
cw_bs bs 0 4f

.control
save i(vtn) i(vtp) i(vcell) v(pb) v(pa) v(nb)
tran 20n 100u 0 0.2u

* after the hold, before the kick, then 60 us after the kick
meas tran i_off avg i(vcell) from=27u to=29u
meas tran i_n avg i(vtn) from=90u to=100u
meas tran i_p avg i(vtp) from=90u to=100u
meas tran i_cell avg i(vcell) from=90u to=100u
let idd_off_ua = i_off*1e6
let ib_n_ua = -i_n*1e6
let ib_p_ua = i_p*1e6
let idd_ua = i_cell*1e6
print idd_off_ua ib_n_ua ib_p_ua idd_ua

* start time, from the kick until the pb unit carries half its final current
meas tran i_p_early max i(vtp) from=30u to=90u
let half = i_p/2
if (i_p_early gt half)
  meas tran t_half when i(vtp)=$&half rise=1
  let start_us = t_half*1e6 - 30
  print start_us
end
.endc
.end
