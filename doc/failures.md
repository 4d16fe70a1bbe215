# Design failures

Each entry is a failure met while designing, with its cause and the fix that the design
now carries. Entries came from the block or whole-monitor bench named in each heading,
at the typical corner unless the entry says otherwise. Their figures come from
`signoff sim` of that bench on the circuit as it stood before the fix; those runs were
not kept, and the figures after a fix are the sign-off run's that the README names.

## Whole monitor (benches drop, step, ramp, cycle)

- **The core collapsed in a 1 us drop.** With the amplifier's Miller output driving pg
  directly, pg is an integrator referred to VSS below p2, so it lagged the falling rail and
  the core current fell to zero (core_dip_pct 100). vbg sagged under the tap and good stayed
  high, so nRST fell only after the core recovered: 7.9 us at 3.3 V and 9.8 us at 3.6 V.
  bg_start did not catch it, because its reference node is held by a capacitor to VDD and
  its sinks turn off while the rail falls. The amplifier's output (ctl) now drives an nMOS
  transconductor into a pMOS diode, and pg is that diode's gate line, so pg follows the
  rail and the core current holds. At tt the dip is now 5 to 14% and the response 1.25 to 1.72 us.
- **A 1 us step from 3.0 to 3.6 V reset the monitor.** The same lag flooded the core, vbg
  rose over the tap and good fell for a whole release delay (step_nrst_share -0.004). The
  same change fixed it (0.9998).
- **Falling threshold at 2.63 V.** The divider was set for a 1.090 V bandgap, and the core
  settles at 1.044 V. The string is now typed by ip/rail_div.py with 63 of 166 units
  below the tap and 60 of 163 with the foot shorted.
- **bg_settle_us of 38 us on the 500 us ramp.** The comparator's input pair kicked vbg by
  14 mV for 100 ns as good switched, which the 1% window counts. A 1 pF capacitor now
  loads vbg, which lies outside the loop.
- **Phase margin 47.5 degrees at fast.** The first transconductor version had a 2 uA diode
  and an 8.4 pF output load, and the pg pole sat near the loop's unity gain. The diode is
  now three leg units at 3 uA and the output load 5.9 pF (54 to 64 degrees).
- **Timestep too small in the HBTs of a settled monitor.** ngspice's default charge
  tolerance. The whole-monitor benches run with abstol = 1e-14 and chgtol = 1e-16.
- **Start-up kick lost its grip.** With pg a diode line, a 2 I0 pull on pg moved the core
  current by a few percent only. The kick now sources about 4 uA into ctl. The 5 us ramp
  at slow -40 C still settled in 12.3 us against 10 us after three attempts (stronger kick,
  longer kick, kick on ctl); the next entry has the cause and the fourth attempt.
- **Bandgap settled 12.3 us after 2.6 V at slow -40 C (fourth attempt).** Three causes
  stacked up. The bias kick (about 16 nA there) had to pull about 0.75 pF of pMOS gates on
  pb, so the amplifier's tail had no current until 9 us. With the core dead the amplifier's
  inputs carry no sign, o1 rose with ctl through Cc, and the second stage sank the whole
  kick, so ctl sat at 0.74 V for 4 us. Once the core ran, the pair's wells, tied to the tail,
  had to be lifted 0.8 V by the tail current before the first stage could act, and ctl,
  overshot to 1.6 V by a plain hold of o1 at VSS, slewed back at 0.1 V/us. Fixes: bg_amp
  and comp run from pa, a copy of pb made from the bias cell's nb leg, so the kick moves
  only the bias cell's and bg_start's gates; while the kick runs, two nb units pull o1 down
  (a limited pull, so o1 stays near its working level and Cc keeps its charge); the pair's
  wells sit on VDD, with Cc raised from 1.68 to 2.1 pF to win back the phase that this cost
  (bg_pm at tt and 3.3 V fell from 62 to 52.5 degrees with the wells on VDD, and is 58
  with the larger Cc). Debug runs of the ramp deck at slow -40 C on the 5 us ramp, one
  change at a time: hold of o1 at VSS 13.7 us, limited pull 11.2 us, wells on VDD with no
  hold 8.0 us, wells on VDD with the limited pull 5.6 us. `signoff sim` of every bench at
  the three corners on the result: bg_settle_us at most 6.8 us (slow, 125 C).

## Threshold spread over mismatch (bench thresh, 30 samples at tt)

These runs were made on scratch copies of the sources outside CI (schematic blocks, bench
thresh, `signoff sim ... thresh --samples 30`, on 2026-12-25). A copy whose
device list differs draws differently from the kit's generator, so two sigmas agree only to
about 13% (30 samples). The breakdown before and after is in Design review, Fourth round.

- **The HBTs and the amplifier made 23 and 19 mV of a 31 mV sigma.** With 8/64 units the
  kit's 10% area draw per instance gives the ratio N an error that R2/R1 (7.8) and the
  divider (2.63) multiply, and the amplifier's offset (about 0.9 mV, two thirds of it from
  the weak-inversion nMOS mirror) is multiplied by 20. The array is now 24/192/8 in 15 x 15,
  Q1 runs at twice Q2's current density (p = 2), and the mirror is degenerated.
- **p = 2 cost 11 deg of phase margin** (53.8 to 42.7 deg at fast, 3.6 V): R1 and the loop
  gain grew by a quarter and a seventh pMOS unit loaded pg.
- **Attempt 1, Cc and the output load scaled up to win it back.** 1.4 times gave 49.8 deg
  with the degenerated mirror, 1.5 times 51.7 deg and 1.6 times 53.1 deg, but bg_settle_us
  at slow, 125 C, on the 5 us ramp rose from 6.6 to 9.6 and 10.0 us against 10 us. After
  the start-up kick the first stage has to slew o1 up through Cc before the second stage
  pulls ctl down, so vbg overshoots to 2.8 V for 4 us, longer with a larger Cc.
- **Attempt 2, a tail of two units with a larger pair and mirror (80u/10u, 20u/16u).**
  bg_pm 41.4 deg at fast; with Cc and the output load both twice, 53.6 deg but
  bg_settle_us 10.4 to 11.9 us at slow.
- **Fix: a weaker transconductor.** xmt went from 3u to 1u wide, which lowers the loop's
  gain and unity gain without touching the amplifier: 56.7 deg at fast, 3.6 V and
  bg_settle_us 7.3 us at slow, with the first Cc and output load.
- **A mirror degenerated by a whole 1/gm left bench bgloop without an operating point** at
  tt, 3.6 V. Newton and the gmin and source steps failed from the transient's end state,
  and ngspice's transient operating point landed 0.1 to 2.5 V away from it, so the bench
  printed nothing. Options (KLU off, gmin, rshunt, itl1, more steps) did not help; an ideal
  200 kOhm failed the same way and 100 kOhm did not. The rhigh is now about 100 kOhm (half
  of 1/gm), which still takes the mirror's share down by 1.5.
- **vfall_sigma is missed on the extracted core's draws.** The clean-clone sign-off runs of
  f12cbee and 44ecf6e gave 17.3 mV at tt (mean 2.7496 V, 2.710 to 2.784 V), 15.2 mV at slow
  and 20.6 mV at fast, against 11.2 mV for the same circuit on the schematic's draws. The
  extracted netlist lists its devices in another order, so each sample draws other values;
  30 samples hold a sigma to about 13%, and the two figures differ by more than that.
  vfall_3s is met at all three corners (2.680 V is the lowest mean - 3 sigma, at fast). The
  row stays open in signoff/pending after the three attempts above; the amplifier (9.1 mV)
  and the core's legs (6.0 mV) are the next levers. With bias, comp and mr_in drawn and
  extracted, whose instances give every sample a new draw, the row is met: 12.2 mV at tt in
  the clean-clone run of b09d090 (17.0 mV in that of 2f5a225). No design change made that:
  the margin is a draw's, within the 13% that 30 samples hold a sigma to.
- **A comparator pair and mirror four times larger kicked vbg out of its 1% window.** Its
  input capacitance coupled 11 mV into vbg as good switched, and bg_settle_us on the 500 us
  ramp at tt became 38 us. The comparator keeps its size (its share is 3.6 mV).
- **A mirror out of weak inversion (1u/40u) left its output side in triode.** Its 1.0 V
  gate-source voltage is far above o1, which the second stage holds near 0.45 V, so the
  loop settled with vbg 30 mV low. Degeneration keeps the mirror's gate voltage where it was.

## Bandgap core, amplifier and bias (benches bgtemp, ampol, biascell)

- **No operating point at 125 C.** The HBTs' self-heating node stalled the solver. Every
  npn13G2 carries selft = 0 (microkelvin at 1 uA).
- **Operating points of the AC benches off their rest state.** An op after optran returned
  states with the rail current 10 to 30% off. ampol and bgtemp copy the end of a start-up
  transient into nodesets and print nothing unless the op agrees with it within 1 mV.
- **Mirror pole cost 9 degrees of amplifier margin.** The mirror was resized and the
  second stage's L shortened.
- **Bias cell started by itself in its bench.** The bench now holds pb first, so the kick
  is what starts it.

## Start-up (bench bgstart, bench bgloop)

- **Core sense never saw the core as running.** Four stacked w 2u l 20u sense devices were
  far from the leg's current density, so the kick stayed on and vbg oscillated between
  0.5 V and the rail. The sense devices now have the leg's L and current density.
- **Bias sense fooled by its own kick.** An unlimited kick through the bias cell's pMOS diode
  read as a running cell. The kick is held to I0/3 and the good threshold is twice the
  kick threshold.
- **bgok high at a 1.44 V rail on a 5 us ramp at slow.** The reference node and the rail
  detector's gate lagged the rail. Capacitors now hold n0 and r1 to VDD and the flag nodes
  to VSS.
- **Probe read a flat -6 dB.** The current was injected at the series source's minus node;
  it now goes into the plus node.
- **Operating point found the dead state.** A ramp source reads 0 V at the op. The source
  is held at vdd and the op found by a transient, checked against the settled vbg.

- **bgloop's operating point off its transient (T3, extracted blocks).** With bg_core and
  bg_amp both simulated from their extracted netlists, Sparse 1.3 called the matrix
  singular at the nodesets, gmin and source stepping failed, and the op fell back to a
  pseudo-transient that left the start-up's 30 MOhm reference unsettled: at tt and 2.6 V
  vbg agreed within 0.3 mV but the rail current was 2.6% off the transient's end, so the
  bench rightly printed nothing, and at 3.0 V the fallback itself stopped (`signoff sim` of
  bgloop at tt on the sources that became c40db05). bgloop now
  solves with KLU, which finds the op from the nodesets at once (vbg and current equal to
  the transient's end to the printed digit).

## Brown-out (bench brownout, bench bgstart, the rail detector alone)

- **A fast fall to 1..2 V left nRST at the rail, and bgok never fell (design review W1).**
  Cause: the rail detector of bg_start had memory. Its stack and its flag sr ran on sinks
  biased from n0, and the capacitor from the rail to n0 (xcn0) coupled n0 down on every fall,
  which turned those sinks off, while the flags' capacitors to VSS held cg, bg and sr high
  until the 29.6 MOhm reference refilled n0; the comparator, starved below about 1.5 V,
  froze with good high. Bench brownout at tt on the sources of 9b7a5b6 (its first run, by
  the helper that wrote it): bgok at the dip's level through every fall and hold, nRST low
  only 0.35 us after the source started back from a 2 us dip to 1.0 V, and not asserted for
  3.4 us at the 1.0 V floor of a 20 us dip. Fix: a rail detector with no memory of the rail
  (ip/bg_start.sp): an rhigh divider into an nMOS near its zero-TC density with an rhigh
  load, two inverters; rok is an input of bgok's gate, and rbad empties the core-good and
  bias-good flags while the rail is under the trip, so bgok, run and NPFW go low within
  about a microsecond of the rail passing the trip, and after the return bgok waits for both
  currents to be sensed again.
- **The detector's divider held its tap for 5 to 12 us after a fall.** The strings' own body
  capacitance (the kit's r3_cmc cax and cpx, about 30 fF a unit) discharged into the tap, so
  rok fell 6 to 9 us after the rail passed 2.5 V on a 1 us fall to 2.0 V and 12 us on one to
  2.2 V (scratch runs of the detector alone, tt, slow and fast). Fix: capacitors across the
  divider in its ratio (cap_cmim 40 x 40 and 48 x 48 um), large against the bodies: 1.2 to
  1.4 us at 2.0 V and 1.5 to 3.4 us at 2.2 V. Capacitors of 26 and 30 um gave 1.6 us at
  2.0 V but still 12.5 us at 2.2 V.
- **On fast rises the detector's output reads the rail as good from under 1 V.** The load's
  node dd charges through 20 MOhm of rhigh with its body capacitance, so on a 5 us or 1 us
  ramp it stays low and rok high (scratch runs of the detector alone, every corner). Tried:
  a pMOS mirror of the load current with a capacitor from the rail to its gate (rok still
  high from 1.46 V at fast on the 5 us ramp, and a fall to 1.6 V seen only after 3.5 to
  7.6 us), a capacitor from the rail to dd (falls to 1.6 V seen after 2.5 to 5.2 us), a
  long pMOS from the rail as the load (it out-pulled the sense device at every rail). The
  detector is kept as it is, fast on falls; on rises bgok is held by the flags, as on a cold
  ramp, and after a dip under the trip the flags were emptied, so bgok waits for the
  currents. Written beside the devices.
- **Without xcn0 the core started late.** xcn0 was the W1 coupling, so the first repair
  took it out and fed n0 from a pMOS gated by rok instead. On the 5 us cold ramp at tt,
  -40 C, bg_start then read 15.5 us against 10 (bench ramp at tt, 5 us ramps): the detector
  reads the rail as good on that ramp (above), so the pMOS never ran, n0 was still at
  7 mV when the rail passed 2 V, no sink ran and the kicks waited until about 15 us. xcn0 is
  back; with the detector in bgok's gate and rbad on the flags its fall no longer matters.
- **A shallow dip's return emptied the core-good flag at fast.** After a 1 us return from
  2.45 V or 2.25 V to 3.6 V, xcn0 lifted n0 by 0.28 V, the sinks ran at several I0, and cg
  fell from 2.7 to 1.55 V: bgok low for 0.5 to 1.5 us with the warning already up, so NPFW
  rose twice (npfw_edges_brown 6 at fast, bench brownout). Fix: cg's capacitor from 8 x 8
  to 14 x 14 um; cg then dips to 2.11 V and bgok stays up (a scratch deck of that dip at
  fast).

- **bgloop and the model bench stopped on the old detector's nodes.** Both set the bandgap's
  operating point from a transient's end with .nodeset lines on bg_start's inner nodes, and two
  of them, sr and r1, went with the old detector: ngspice stopped on ".nodeset syntax error",
  so bg_pm and the three model rows gave no value in the clean-clone run of ec8d459 (the only
  rows that failed there). Cause: those two benches were not run at one corner after the
  redesign. Fix: the new detector's rok, dd and rbad in their place; bg_pm 57.6 deg at tt and
  model_vfall_range 2.7473 V at tt (`signoff sim` of each on 55be1e1's sources).

## Comparator (bench compdelay)

- **Dead comparator, 0.1 nA.** The input pair was written with gate and source swapped
  (the kit's order is d g s b). Fixed by correcting the pin order.
- **Bench voided by the sign-off command.** An `if` line read a measure that had failed.
  Each measure is now guarded by max/min measures of good that can't fail, and the
  dependent measure runs inside the `if`.

## Release timer (bench timer)

- **Runt reset after a 20 ns run pulse.** The first reset-request latch cleared as soon as
  the capacitor read empty while the slow Schmitt output still read full, so done went high
  for about 200 ns. The latch now clears only on NOT(empty AND full_n).
- **Second runt.** done read the slow Schmitt node at another threshold than the latch. Two
  inverters now square the Schmitt output (full, full_n) and both the latch and done use it.
- **Current after release.** The RC charge never quite finishes, and the empty sense and the
  Schmitt conducted through the whole charge (2.5 uA mean, 0.2 uA left at 3.3 V). Fixed by a
  top-up pMOS after done, an empty sense gated by the request, and the Schmitt's bottom and
  feedback nMOS at L = 60 um.
- **Spurious resets after a glitch.** The falling capacitor pushed the Schmitt output to
  -0.77 V through the long gates, and with long time steps the request latch flipped in one
  step (a doubled 38 us delay, and 0.45 us releases). A preset pMOS now holds the Schmitt
  output at VDD while the request is high, and the Schmitt's top devices are at L = 2 um.
- **Timestep too small at every release.** The 55 mOhm series resistor inside cap_cmim with
  the default abstol. The timer bench runs with abstol = 1e-10 and a 10 ns maximum step.
- **Delay off target twice.** 22 to 23.5 us at first, 18 us after the Schmitt changes.
  The rppd's bends were retuned (b = 72).

## Manual-reset input (bench mrin)

- **Crossing current after a release, 14 uA for 40 us.** With all six Schmitt devices at
  L 1 um the block drew 14 uA on average (103 uA peak) over the 40 us after NMR was let go:
  an open NMR climbs slowly on its keeper, so the filter node sat between the thresholds and
  the bottom and feedback pairs conducted in turn. The stack-end and feedback devices are now
  long (n2 and nf at 20 um, p2 at 8 um, pf at 10 um): 0.5 to 0.8 uA with the keeper's own.
- **Slow response with every long device at 20 um.** With p2 and pf at 20 um the response
  grew to 0.31 us at slow and 0.36 us at ss 125 C, since p2 is in the pull-up of the
  Schmitt's output as NMR falls. p2 at 8 um and pf at 10 um give 0.28 us at the worst.
- **A negative current with NMR open.** Measured 10 to 20 us after bgok rose, the block drew
  -0.25 nA, and a row with only a maximum passed it for the wrong reason: bgok's edge couples
  NMR about 2.6 mV above the rail through the strong pull-up's gate, and it drains back
  through the keeper with a 9 us time constant. The settled current is now taken with NMR
  driven high, and the open one has a row with both limits.
- **An open-drain driver stretched the 50 ns pulse to 20 us.** Only the keeper lifts the
  3 pF pin after an open-drain pulse. The block bench drives NMR from a push-pull stage whose
  two gates are driven apart, so NMR can also be left open.

## Two modes in the whole monitor (benches ramp, thresh, mr, drop)

- **A second comparator put the rail current over 15 uA.** The plan's second comparator
  (1.02 uA) on the 166-unit string gave 15.68 uA at tt by the block currents (bias 1.48,
  core 7.64, amplifier 3.04, start-up 0.52, divider 0.96, comparator 1.02 uA; bench idd with
  a 0 V source in each block's feed, scratch copy). The re-cut string has 349 units of the
  same rhigh (7 MOhm, 0.47 uA), and each comparator's second stage runs at half a pb unit
  (0.74 uA a comparator): bench idd gives 14.65 uA at tt.
- **The 7 MOhm string slows the drop response.** Its lag took the drop row from 1.73 us to
  3.0 us at slow, 3.6 V (bench drop at slow and fast before the sign-off run), inside its
  5 us limit. The string stays at 7 MOhm for the current above.
- **CI took 40 min 41 s with the two modes** (clean-clone run of their first cut, a commit
  that did not land, whose bench mr ran 195 us; against 20 min 29 s
  for 44ecf6e): every whole-monitor run took 1.5 to 2 times as long (bench thresh 63 to
  105 s a run, ramp 67 to 111 s, eight at once), from about 18% more time points and 35% more
  time a point with the second comparator, mr_in and the 349-unit string. KLU cut one ramp
  run from 97 to 80 s with two runs at once, but with eight at once thresh and cycle took as
  long as before (77 to 144 s), so the decks keep Sparse 1.3. Bench mr was cut from 195 to
  145 us, and mr_response runs at the three corners only, so that its planted fault reruns
  three runs, not nine. CI stays over its 30-minute aim (README, CI time).
- **Bench thresh from the operating point lost samples.** Its cold ramp and 50 us hold take
  about 40% of a run (2,700 of 7,500 time points before 10 us, the bandgap and timer
  starting). Started instead from the operating point at the corner's rail, sample 1 at tt
  took 55.5 s against 90.6 s, with vfall equal to 0.01 mV; but of the first 27 samples at tt
  (a scratch run of the 90 at tt, slow and fast, stopped there), 18 ran, 5 (samples 2, 8, 9,
  13 and 26) found no operating point and stopped, and 4 (samples 5, 14, 15 and 18) were
  still in it after 5 to 8 minutes. On samples 5 and 14, gmin stepping, source stepping and
  the pseudo-transient all failed (no operating point, NaN node voltages); nodesets on the
  bandgap, logic and pin nodes did not help alone, and KLU found the operating point of
  sample 5 with them and of sample 14 only without them. Looser tolerances failed sooner:
  reltol 1e-3 found no operating point, and the default abstol and chgtol stopped on a step too small at the first comparator edge.
  Bench thresh keeps its cold start. By perf on sample 1's run from the operating point,
  ngspice's own code (the 225 VBIC HBT units of the extracted core among it) took 59% of the
  time, PSP103 20%, libm 10% and the 349 rhigh units (r3_cmc) 7%; the string as ideal
  resistors took 25% off the cold-start run (68.4 s against 90.6 s). Each edge of nRST or
  NPFW into its load, through the 1 nH feed, costs about 500 time points of 2 to 10 ps.
- **A diagnostic run read half-edited benches.** Two scratch runs of bench thresh, started
  from the working tree, read the decks and blocks as they were being edited, and 25 of
  their 60 samples failed in the post script. Runs that must see one state now run from a
  separate worktree of the commit.

## Layout (make layout: bg_core, bg_amp, bias, rail_div, comp, mr_in)

- **244 Metal1 spacing errors on the npn array's base wiring.** The kit's npn13G2 cell has
  its base in two mirrored strips, either side of the emitter, and the first base wiring
  did not allow for that. Both strips are now joined to one Metal1 bar beside the emitter.
  The count is from the kit's DRC as the drawing helper reported it; that run was not kept.
- **111 errors from contact arrays drawn twice.** Substrate ties that overlap (a row and
  a column) each drew their own contacts, and the overlapping cuts broke the contact
  rules. A tie now takes a box that limits its contacts to its own part.
- **LVS read the schematic as empty.** The kit's LVS reader takes kit devices as CDL
  elements (M, Q, R, C), not as the X calls of the SPICE schematic, and compared the
  layout against nothing. layout/check.py writes a CDL copy with the element letters.
- **npn13G2 size mismatch in LVS.** The deck measures the emitter (0.07 x 0.9 um); the
  CDL copy now writes that size on each Q.
- **bias: LVS mismatch on the first cut.** The six layout dummies (the ends of the 1 : 8
  pair's row, of the mirror and of R_B, every terminal on a rail) had no counterpart in the
  schematic, and the kit's LVS keeps shorted devices. They are now listed in ip/bias.sp as
  shorted xdummy_* instances, as in bg_core and bg_amp (the drawing helper's kit LVS runs).
- **mr_in: three NW.e errors.** The VDD well tie began at the NWell's edge; outside thick
  oxide an N+ tie needs 0.24 um of NWell round it. The tie now starts 0.5 um inside.
- **comp: six NW.e1 errors.** The well ties lie inside ThickGateOx, where the NWell must
  enclose them by 0.62 um; 0.5 um was drawn, now 0.7 um.
- **comp: the first floor plan made the extracted comparator 20 to 40% slower.** With a VDD
  row on top, the output stage's second and out ran as 0.5 um-spaced Metal3 trunks side by
  side over 26 um (4.7 fF between them, about 10 fF on second): tpd_fall at tt 0.456 us
  against 0.324 us on the schematic (bench compdelay). The output stage and the tail source
  moved into a VDD island beside the mirror, so second and out stay local (1.6 fF on second,
  0.08 fF between them): tpd_fall 0.397 us, and the block shrank from 39.9 x 35.4 to
  38.2 x 27.0 um.
- **rail_div: no exact centroids on five rows.** With 5 rows of 71 columns and whole columns
  of the two large segments, no middle block put every segment's centroid at the array's
  centre: the segments tap to tapw, tapw to foot and footw to VSS have odd counts, and the
  last needs the centre. On 7 rows, 119 = 17 x 7 and the tap-to-tapw segment is one column.
- **rail_div: rhigh units 1.76 um apart broke Sal.d.** At that pitch the implants merge, but
  the salicide block comes 0.16 um from the neighbour's poly head (0.20 um needed); apart,
  the implants need 2.22 um (Sal.b). The pitch is 2.3 um.
- **rail_div: a capacitance-only extraction hides the wires on a DC bench.** Bench divider
  gave the same ratios to seven digits extracted and schematic. A one-off rc extraction
  (outside CI, not kept) moved ratio_fall by +0.009% (about -0.25 mV on vfall) and the
  switch's share of its segment from 0.160% to 0.188%, from the wires to and from the switch.
- **Magic's extracted rail_div made every whole-monitor run 70% longer.** Magic extracts each
  rhigh unit's poly body as a conductor of its own, joined to no device: 349 floating nets
  with 1,743 coupling capacitors, 82% of the block's 1.71 pF. One ramp run at tt (5 us, 27 C,
  3.3 V; scratch copies of its deck, outside CI) took 170 s on Magic's netlist and 125 s on
  the same with KLU, the two run side by side; alone, 134 s with the bodies' mutual couplings
  turned to ground (figures unchanged). With the string as a schematic and the other leaves
  extracted it had taken 92 s. A netlist whose floating bodies were folded onto their own
  units' ends, all of Magic's capacitance kept (a script layout/bodies.py, since removed),
  took 111 s alone, but it counts each body's capacitance twice, since the kit's r3_cmc model
  already carries about as much (cax and cpx over the unit's area and perimeter, near the
  3.6 fF that Magic puts from each body to the substrate). On it the string lagged a fast
  fall so much that the locked drop row failed: 7.59 us against 5 us at slow, 3.6 V, in the
  clean-clone run of ac310bd (vfall 1.4 mV lower and the hysteresis 2.8 mV wider than on
  Magic's netlist at tt). Back on Magic's own netlist, the ramp run at tt, -40 C, after the
  500 us ramp stopped on a step too small at 431 us in the core's HBTs, with Sparse 1.3 and
  with KLU, with KLU and rshunt 1e12 and with KLU and gmin 1e-13; a 0.25 us step limit ran it
  through in 150 s, against 110 s for the same run with the string as a schematic (scratch
  copies, outside CI). With these attempts recorded, and no whole run of every bench at the
  shorter step made yet, the monitor's configuration simulates rail_div's schematic, and
  the drawn string is signed off on its own in signoff/drawn.toml (DRC, LVS, extraction and
  div_ratio on Magic's netlist).
- **rail_div without its body nets is refused as an extraction (design review W3).** Cause: the
  349 floating bodies hold 1,403.9 fF of Magic's 1,710.9 fF (1,264.8 fF to VSS, 139.1 fF of
  couplings), and the kit's r3_cmc model already puts 3.741 fF on each unit (ngspice AC of one
  w = 1.4u, l = 20u rhigh at tt, equal to 2 (cax a + cpx p) with a = 14.60 um2, p = 22.26 um).
  Fix tried: `python3 layout/extracted.py --no-bodies rail_div` (make layout runs it) writes
  build/extracted/rail_div.nobody.spice without the body nets, their Rfloat marks and every
  capacitor on them, and prints what it kept. The string's capacitance to the substrate (VSS):

  | netlist | rhigh model | wires to VSS | total to VSS | between nets |
  |---|---|---|---|---|
  | schematic | 1,305.7 fF | 0 | 1,305.7 fF | 0 |
  | without the bodies | 1,305.7 fF | 233.7 fF | 1,539.4 fF | 73.4 fF |
  | Magic's | 1,305.7 fF | 233.7 fF | 1,539.4 fF, and 1,264.8 fF on floating bodies | 73.4 fF, and 139.1 fF on bodies |

  `signoff sim` refuses it on divider and on the monitor's benches: "holds 307 fF of wiring,
  under half of the 1711 fF that Magic finds" (an `extracted` netlist must hold at least half,
  `signoff help drawn`), so the monitor keeps the schematic. Outside signoff (scratch copies of
  its decks with the string swapped, on a git archive of 9b7a5b6), the ramp run at tt, -40 C,
  500 us went through at 3.3 and 3.6 V: vfall 2.7407 V, hyst 91.9 mV against 2.7410 V and
  91.3 mV on the schematic; drop at tt gave 1.84 to 2.37 us against 1.76 to 2.20 us. Each
  run took 11 to 30% longer than the schematic's run beside it (Magic's own: 70%). The ramp
  run's stop on a step too small, in a core npn13G2 where the rail passes 2.84 V just after
  the reset's rising edge, comes and goes with the netlist: on
  the same archive the schematic stopped at 3.6 V (395.3 us, reproduced in plain ngspice; CI
  runs 3.6 V at 27 C only), and so did a fold of the bodies onto their units' ends with the
  model's own capacitance off (a=0 p=0, 3.3 V, 431.5 us), which signoff accepts.
- **A planted fault's drawing failed at random.** The kit's PCell library writes its
  preprocessed modules under fixed names in the temp folder and deletes them after, so two
  KLayout runs at once (the two layout faults of signoff/drawn.toml, built side by side) took
  each other's files: "No such file or directory: /tmp/via_stack_code_pre.py". Each KLayout
  run of layout/kit.py now has a temp folder of its own.
- **The first clean-clone run with the four leaves extracted failed (commit ac310bd, 57 min),**
  on the folded netlist above. Besides drop, one ramp run, tt at -40 C after the 500 us
  ramp, stopped on a step too small at 433 us in the core's HBTs, so every row of bench ramp
  lacked one value (KLU ran that one through on the folded netlist, 121 s, but not on
  Magic's). Bench model failed at tt (below, Model), and with it the planted fault
  divider_tap_model, whose row could not fail by the fault alone.

## Model (bench model)

- **The model's falling threshold moved by up to 1.1 mV from run to run** (model bench runs
  at tt while the model was written, not kept). ngspice stepped
  over the model's nRST edge, so the pin droop that the edge causes was read at different
  points. The gates now have a fixed width and delay, the bench places time points through
  the edge, and it reruns until the edge stays within 2 ns.
- **The bandgap's block run fell into its dead state at slow** (model bench runs while it
  was written, not kept). With nodesets on the block's
  ports only, the op found the zero-current state. The bench now takes bgloop's list of
  internal nodesets and solves with KLU; it relies on those internal net names (xamp.o1 and
  the others), and fails with a message if one is gone.

- **Model runs stopped on a step too small once NPFW and NMR joined the model** (16 of 194
  sense-path runs of the model bench's calibration at tt, while the modes were added). One
  Newton solve over a 0.5 us step across a comparator's turn left a NaN, and ngspice starts
  each smaller step from that iterate, so every smaller step failed too. The states now enter
  the other equations held to [0, 1] (4 of 194 still failed), and the model decks cap the
  step at 0.2 us (none failed).
- **A wider logic tanh slowed the model's output edges.** w_logic at 0.02 as a remedy for the
  above gave nRST and NPFW edges of tens of ns, more than r_out can shape; the calibration
  drove r_out to its 50 ohm floor with 63 mV of pin droop. w_logic is back at 1e-3.
- **The model bench's time points could repeat a time** where two ranges met and printed
  alike (found by reading, while the warning's points were added). The points are now on a
  1 ps grid with repeats removed.
- **The model's warning fall took two places by turns.** With the four leaves extracted, the
  model's run on the sense path's rail at tt put NPFW's fall 14.2 ns earlier or later by
  turns, each where the other run's extra time points put it, so the loop that puts points
  through each fall (at most 2 ns of movement) gave up after 4 passes (clean-clone run of
  ac310bd), and after 8 in a scratch run. A loop that stopped at 20 ns then failed at fast,
  116.8 ns apart (clean-clone run of b09d090, which left model_vfall, model_vfall_range and
  model_vpfw unmeasured there, and so the planted fault divider_tap_model uncaught). The loop
  now puts points through every place where a fall has been seen, and stops once each fall
  lands within 20 ns of one of them (20 uV of the rail at 1 V/ms), inside the points' 50 ps
  stretch, which runs 30 ns either side: bench model then ran at tt, slow and fast
  (`signoff sim ... model --corner tt,slow,fast`, outside CI).

## Benches in general

- **Bench thresh at a 1 us time step lost 18 of its 90 mismatch samples.** One run at tt
  had matched the 0.5 us step to 0.1 mV in 15% less time, but in the clean-clone run of
  8492cb5, 5 samples stopped on a step too small in an npn13G2, and in 13 the timer released
  nRST late (56 us) or not at all before the fall at 55 us, so no vfall was printed. At
  0.5 us every sample of the run of 44ecf6e releases by 35.2 us (slow), 20 us before the
  fall. The bench keeps bench ramp's 0.5 us step.
- **Bench refused at corner lists.** The timer and divider decks never used {vdd}, so the
  sign-off command could not tell them apart by corner. Each now has a phase at {vdd}.
- **A dead bias cell read as live in bgstart.** The dead-bias flag compared the probe with
  half of its own final current, so a cell that never started would have given 0. A final
  current under half a unit (0.25 uA) now counts as dead throughout. Found by reading.
- **The divider bench stuck for over 10 minutes at ss_bcs** (`make crossings` on the sources
  that became c40db05). At ss MOS, best-case rhigh and -40 C, Sparse 1.3 found the two
  166-unit rhigh strings' matrix singular, and ngspice's pseudo-transient fallback did not
  finish; the run was stopped. The divider alone gave its op at once. The bench now solves
  with KLU and takes 0.6 s there.
- **compdelay took 121 s at slow in the clean-clone run of a563f42** (18 to 20 s elsewhere).
  Its 5 ns print step also capped every time step at 5 ns, and at -40 C Sparse 1.3 found
  the divider string's matrix singular at the start. The bench now caps the step at
  20 ns and solves with KLU: 9 to 10 s a run, delays within 1.5 ns of before.
- **A dip reset that never releases printed nothing.** The dip measure printed a delay only
  for a release it found, so a stuck reset left no figure. It now counts such dips as
  dip_stuck, a row of its own at 0. Found by reading.
