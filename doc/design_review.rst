Design review
=============

The plan was reviewed twice by reading and hand calculation, before any block was
simulated, and a third time once the whole monitor ran at every corner (by running the
benches and reading their waveforms). Each finding below is a case that the plan or the
design as it then stood would fail, the fix that the design now carries, the bench, row or
test that covers it, and its status. Figures in a status come from the run that the
status names; "README, Results" points to the results table there, which names its run.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 24 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The npn13G2 bandgap settles near 1.09 V at its zero-TC point, not 1.2 V.
       Taps set for 1.2 V put the falling threshold at 2.5 V.
     - high
     - Find the zero-TC point of bg_core by a temperature sweep first, then
       set R2/R1 and the divider taps (vbg/2.75 and vbg/2.83) from it.
     - bench bgtemp at three corners; rows vfall, vrise
     - met. The core's zero-TC point came out at 1.044 V and the divider was retargeted to it (63 of 166 units); vfall and vrise met at every corner (README, Results)
   * - R2
     - Each npn13G2 instance has its own 10% area sigma, so a 1:8 pair gives
       about 55 mV sigma at the rail and the mismatch row fails.
     - high
     - Q1, Q2 and Q3 are 8, 64 and 8 separate Nx = 1 instances.
     - row vfall_mc (30 samples)
     - met. 8, 64 and 8 separate instances in a 9 x 9 common-centroid array; vfall_mc met on the extracted core (README, Results)
   * - R3
     - A start-up that watches vbg lets go at picoamps; the core regrows over
       milliseconds and bgok is high on a dead core.
     - high
     - Sense the core current with a pMOS leg on pg against a weak rhigh
       reference and kick until it reaches about 40%; bgok also needs a crude
       rail detector.
     - bench bgstart from the zero state; rows bg_start and nrst_low
     - met. bg_start senses core current, bias current and rail; bg_start met at every corner after T1 and T2 (README, Results)
   * - R4
     - An amplifier biased from pg loads its own second stage with a diode,
       so its gain falls to about 45 dB.
     - medium
     - A separate weak-inversion bias cell with an rppd resistor feeds
       bg_amp and comp.
     - bench ampol (A0); row bg_pm
     - met. A separate bias cell feeds bg_amp and comp; amp_gain met (README, Results)
   * - R5
     - A 1 us drop can collapse the core, since Cc ties pg to ground and pg
       lags the rail; vbg sags under the tap and good stays high.
     - high
     - The plan's capacitor from pg to VDD did not hold the core in simulation.
       The amplifier now drives an nMOS transconductor into a pMOS diode whose
       gate line is pg, so pg follows the rail and the core current holds.
     - row drop, with the core current dip printed by the drop bench
     - met. The first cut collapsed (dip 100%, 9.8 us; Design failures, Whole monitor); with the diode line the drop row is met (README, Results)
   * - R6
     - The phase budget had no room for the vb pole and the mirror doublet:
       26 to 45 degrees.
     - high
     - p2 at twice the amplifier's own unity-gain frequency, about three times
       the loop's; loop unity gain 300 to 500 kHz.
     - bench ampol (UGF, p2); row bg_pm
     - met. bg_pm met on the extracted core and amplifier at 2.6 to 3.6 V (README, Results)
   * - R7
     - A PTAT charge current with a rail-tracking Schmitt gives a 9.5 us release
       at fast 125 C.
     - medium
     - The timer current follows the Schmitt threshold's rail dependence and
       not temperature.
     - bench timer; row delay
     - met. The capacitor charges through an rppd from the rail; delay met (README, Results)
   * - R8
     - Slow ramps end to end take 12 to 90 minutes of CI.
     - medium
     - The ramp bench is slow only between 2.55 and 3.0 V.
     - CI time per bench in the README
     - met. CI time per part in the README
   * - R9
     - va on the non-inverting input makes the loop positive and the bandgap
       latches.
     - high
     - inp drives the pair device whose drain is the first-stage output. The
       transconductor into the core inverts once more, so the top wires
       inp = va and inn = vb.
     - row bg_pm (sign and margin)
     - met. The loop is negative; bg_pm reads its margin at every corner
   * - R10
     - The HBT saturation-current corner alone moves vbg by about 20 mV at the
       rail, against 16 mV budgeted for all of vbg.
     - medium
     - Budget 25 mV for vbg over corners and temperature; the stretch row is
       at risk.
     - row vfall over corners and temperatures
     - met. vfall spread over corners and temperatures within the row (README, Results)

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 24 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - A 1 us rail step from 3.0 to 3.6 V slews pg as an integrator referred to
       VSS; the core current overshoots, vbg rises over the tap and nRST drops
       for a whole release delay.
     - high
     - The same diode line on pg as for R5 keeps the core current through the
       step; a bench holds nRST high through 1 us steps between 3.0 and 3.6 V.
     - bench step; row step_hold
     - fixed. The first cut reset (share -0.004); step_hold met (README, Results)
   * - S2
     - The start-up kick ends on core current alone, so a slow or paused ramp
       can leave the bias cell dead while bgok rises; the comparator is then
       unbiased and nRST can be released at 2.5 V.
     - high
     - bg_start senses the bias current on pb too, kicks bs until it flows,
       and bgok needs bias current, core current and rail level.
     - bench bgstart (slow ramp and paused ramp)
     - fixed. bgok needs bias, core and rail; bgok_dead_bias rows 0 at every corner
   * - S3
     - A dip just under the threshold makes good fall for tens of ns; the timer
       capacitor is not emptied, giving a runt reset or a short release.
     - medium
     - rel_timer latches the reset request when run falls and holds done low
       and its discharge on until the capacitor is near VSS.
     - bench timer (20 ns glitch); bench dip; rows dip_delay, dip_runt and
       dip_stuck
     - fixed. rel_timer latches the request until its capacitor is empty; timer_glitch, dip rows met
   * - S4
     - With a 1.5 uA tail and 1 uA in the second stage the amplifier can't
       give both p2 at twice its UGF and a low offset.
     - medium
     - The second stage takes about five times the tail current, with the
       input pair in weak inversion.
     - bench ampol; row vfall_mc
     - fixed. Tail 0.5 uA, second stage 2.5 uA, pair in weak inversion; the amplifier's offset sigma came out at 0.64 mV in a 30-seed block run outside CI (above the 0.5 mV budget), and vfall_mc is met all the same

Third round
-----------

Held once the whole monitor met its rows on the schematic at tt, slow and fast: the
sign-off run's waveforms were read at the corners nearest each limit, and the plan for
drawing the core was read against them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 24 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - Ramp bench, slow corner, -40 C, 5 us cold ramp: the amplifier has no tail
       current yet, so Cc carries o1 up with ctl and the ten output units sink
       the whole start-up kick; ctl sits at 0.73 V, the core waits, and vbg
       settles 12.28 us after the rail passes 2.6 V (limit 10 us).
     - high
     - While the kick runs (bg_start's new port kick) an nMOS on o1, in series
       with a two-unit nb sink, pulls o1 down with a limited current; the pair's
       wells sit on VDD so the tail node need not lift a well, and Cc is 2.1 pF
       for the margin that the wells cost.
     - row bg_start (ramp, every corner, -40/27/125 C, both ramps)
     - met; the fourth recorded attempt (Design failures, Whole monitor)
       (README, Results)
   * - T2
     - The bias kick is I0/3, weakest at slow -40 C (about 16 nA), and it must
       move about 161 um2 of pMOS gate on pb; pb settles 4.7 us after the rail
       passes 2.6 V.
     - medium
     - The bias cell makes a copy pa of pb from its unused nb leg (an nMOS unit
       into a pMOS diode); bg_amp and comp take pa, so the kick moves only the
       bias cell's own gates and bg_start's. The bias senses stay on pb.
     - rows bg_start and bias_start; bench biascell
     - met (README, Results)
   * - T3
     - bgloop's operating point came from ngspice's transient fallback and was
       accepted within 10% of the settled vbg, so the margin could be read off
       the rest state.
     - medium
     - The op is solved from nodesets taken at the end of the cold-ramp
       transient, and the bench prints nothing unless vbg and the rail current
       agree with that end within 1 mV and 1%. With both blocks extracted the
       op needs KLU (Design failures, Start-up).
     - row bg_pm (bench bgloop, four rails, every corner)
     - met (README, Results)
   * - T4
     - Two documentation folders, and the review status kept apart from the
       review that the specification names.
     - low
     - One folder, doc/; the status column is in this table.
     - reading
     - done

Fourth round
------------

Held on the built specification (commit fb364af) and on the plan for the threshold's spread
over mismatch, the two modes and the drawn macro. The findings that bear on the spread are
below; the modes' findings (U1, U4) come with the modes.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 24 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - `signoff sim` of bench model at tt alone reads vfall_err_mv (0.36 mV against at most
       20 mV) as a figure without its unit's prefix and leaves model_vfall unmeasured; the
       whole run passed only through the larger figure at fast.
     - medium
     - Bench model lists vfall_err_mv in as_printed. No other figure of a row with one limit
       and a prefixed unit comes near that test's range.
     - `signoff sim signoff/tinyrailwatch.toml model --corner tt`
     - met. Row model_vfall met at tt alone, 0.53 mV (that command on commit f12cbee)
   * - V2
     - No gate saw mismatch away from typical. At fast the 30 samples of bench ramp had a
       sigma of 32.9 mV and mean - 3 sigma at 2.623 V, under the specification's 2.65 V.
     - high
     - Rows vfall_3s (mean +- 3 sigma inside 2.65 to 2.85 V at tt, slow and fast),
       vfall_sigma (at most 15 mV at tt) and the stretch row vfall_tight_3s, each on 30
       fixed-seed samples of bench thresh, landed with the redesigned core.
     - rows vfall_3s, vfall_sigma, vfall_tight_3s
     - vfall_3s met at every corner (2.680 to 2.804 V, the low end at fast); vfall_sigma
       missed, 17.3 mV at tt, open in signoff/pending with three attempts; vfall_tight_3s
       (stretch) missed (run of 44ecf6e). With the two modes (run of 2f5a225): vfall_3s 2.682
       to 2.804 V, vfall_sigma 17.0 mV, still open. With bias, comp and mr_in drawn and
       extracted (clean-clone run of b09d090), a new draw: vfall_3s 2.695 to 2.784 V,
       vfall_sigma 12.2 mV, met, its pending row removed; vfall_tight_3s missed at fast only
   * - V3
     - Ten tools of four views stood together in scripts/.
     - low
     - Each tool sits beside its view: measures in benches/, the model's bench and fit in
       model/, the layout rules, extraction step and pictures in layout/, the table writer in
       tables/, the divider's generator in ip/, the datasheet and crossings generators in doc/.
     - pytest imports each from its new place; CI runs make layout and every bench's post
       script from there
     - done
   * - U2
     - Every lever on the spread costs phase margin or current: bg_pm was 52.9 deg at fast,
       3.6 V, and a larger N p raises R1 and the loop gain.
     - high
     - Q1 at twice Q2's current density (p = 2) costs 11 deg and 1.5 uA. The margin is won
       back by a transconductor a third as wide (lower loop gain and unity gain), not by a
       larger Cc, which slowed the start-up past 10 us at slow (Design failures, Threshold
       spread over mismatch). The amplifier's mirror is degenerated by half of 1/gm, which
       costs about 1 deg.
     - rows bg_pm, bg_start, drop, vbg_span, idd_low
     - met. bg_pm 56.3 deg at its worst (fast, 3.6 V), bg_start 7.51 us (slow, 125 C),
       drop 1.73 us, vbg_span 6.4 mV (slow); idd 14.66 uA at tt, so idd_low holds with
       0.34 uA to spare, and the next comparator's current has to be found elsewhere
       (run of 44ecf6e). With the second comparator, the 7 MOhm string and half-current
       second stages: idd 14.65 uA (run of 2f5a225)
   * - U3
     - More Q1 units with Q2 kept at 64 shrink ln N and widen the spread.
     - medium
     - Q1 and Q2 grow together with N = 8: 24 and 192 units in a 15 x 15 array with Q3's 8
       and a centre dummy.
     - breakdown below
     - done. HBT share 23.3 to 8.6 mV at tt (breakdown below), with p = 2 in the second figure
   * - U5
     - 60 more runs of bench ramp for the mismatch rows at slow and fast cost 4.4 to 8.1 min.
     - medium
     - Bench thresh starts from a settled monitor (5 us ramp and a 50 us hold) and runs only
       bench ramp's slow fall and rise through 2.55 to 3.0 V at the same slope; the locked
       rows keep bench ramp.
     - CI time (README, CI time)
     - met. CI took 20 min 29 s on 8 cores (run of 44ecf6e); bench thresh's 90 sample runs took
       3910 of the spec rows' 7890 s of run time (README, CI time)

Breakdown of sigma(vfall)
~~~~~~~~~~~~~~~~~~~~~~~~~

Each figure is the sigma of 30 fixed-seed samples of bench thresh at tt with the kit's
mismatch left on in one group of devices only (mm_ok = 0 on every other kit device), on
scratch copies of the schematic blocks outside CI, run on 2026-12-25: before, the sources of
fb364af; after, those of 746efc1 (the same circuit as f12cbee). A copy with another device
list draws other values, so each figure holds to about 13%. The divider and the remaining
blocks were not changed and were not rerun after.

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - before, mV
     - after, mV
   * - Q1 and Q2 (8/64, then 24/192 at p = 2)
     - 23.3
     - 8.6
   * - bg_amp
     - 19.1
     - 9.1
   * - bg_core's pMOS legs, transconductor, resistors and capacitor
     - 5.8
     - 6.0
   * - comp
     - 3.6
     - 3.6
   * - Q3
     - 2.7
     - 2.7
   * - rail_div
     - 2.5
     - not rerun
   * - bias, bg_start, rel_timer, rst_logic
     - 0.1
     - not rerun
   * - every device
     - 30.7
     - 11.2

The modes' findings
~~~~~~~~~~~~~~~~~~~

Held on the same plan, Stage 5 (two modes, a manual reset input and a power-fail warning),
before the modes were built; their status is that of the run named in each.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 24 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - U1
     - Both taps share vbg, so the warning threshold is about 1.05 vfall and carries the
       bandgap's whole spread: an absolute 2.86 to 2.96 V window is, in vfall terms, tighter
       than the stretch row that mismatch already misses. On the 166-unit string a tap near
       2.9 V moves in 49 mV steps.
     - high
     - The warning is gated by its lead over the reset (pfw_lead, 100 to 200 mV in every run
       and sample) and by its rising threshold (vpfw_rise, at most 2.99 V in every run and
       sample); its absolute window vpfw is a stretch row. The string is re-cut to 349 units
       of the same rhigh: with the total free as well as the counts, the units' counts put vfall
       1 mV and the warning 0.3 mV from their targets, 2.75 and 2.89 V (ip/rail_div.py, for
       comparators that trip at 1.0435 V), the warning tap 7 units below the reset tap.
     - rows pfw_lead, pfw_lead_mc, vpfw_rise, vpfw_rise_mc, pfw_hyst, npfw_low, vpfw
     - met (clean-clone run of 2f5a225): pfw_lead 141.3 to 142.1 mV over every corner,
       temperature and ramp, and 130.1 to 155.1 mV over the 90 samples; vpfw_rise at most
       2.934 V, and 2.943 V over the samples; pfw_hyst 16.4 to 21.1 mV; vpfw (stretch) 2.876
       to 2.914 V, met on the corners, though the samples' vpfw spans 2.845 to 2.925 V
   * - U4
     - A keeper that meets mr_idd (3.3 MOhm or more) against 3 pF of pin load is a 10 us time
       constant: on the 5 us cold ramp an open NMR would reach its Schmitt threshold late and
       push the release past 40 us.
     - medium
     - mr_in pulls NMR up through a pMOS (1 um by 2 um, tens of uA) while bgok is low, and keeps
       it up after with a 0.46 uA long-channel keeper; every whole-monitor bench leaves NMR
       open into 3 pF, so the locked delay rows see it.
     - rows delay (locked), mrin_open, mrin_open_hold, mr_idd
     - met (clean-clone run of 2f5a225): delay 16.3 to 31.2 us with NMR open; mr_ok is up
       before the rail reaches 90% of vdd on the block's cold ramp (mrin_open 0 us) and stays
       up across bgok's rise; NMR held low adds 0.46 uA at tt (mr_idd)

Fifth round: the landing at 9b7a5b6 and the plan's stages 8 to 11
-----------------------------------------------------------------

Held on the review of the landing at 9b7a5b6 (W1 to W8) and of the plan's stages 8 to 11
(X1 to X5); the rows here are those of stage 8. W2, W4, W5, W7 and X4 belong to stage 9 and
are not built yet. A status names the run that made its figures: "README, Results" is the
clean-clone run that the README names; a scratch run is a `signoff sim` of one bench at one
corner on the sources that were committed with it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 24 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - A 1 us fall to 1..2 V after release left nRST at the rail for up to 17 us (slow), and
       bgok never fell: the old rail detector and the flags held their state through a fall
       (xcn0 turned their sinks off), and the comparator froze with good high.
     - high
     - A rail detector with no memory of the rail in bg_start: an rhigh divider (16 over 11
       units) into an nMOS near its zero-TC density with a 20 MOhm rhigh load, speed-up
       capacitors across the divider, two inverters. rok is an input of bgok's gate, so run
       and NPFW follow it; rbad empties the core-good and bias-good flags, so after a dip
       under the trip bgok waits until both currents are sensed again. The trip is 2.27 to
       2.37 V falling and 2.33 to 2.44 V rising over the corners and -40, 27, 125 C (the
       detector alone, a 1 V/ms ramp). The reference's 29.6 MOhm is 40 units of 0.5 x 250 um,
       the unit of every rhigh in the block, for its drawing. Planted fault
       rail_detector_out_of_bgok.
     - bench brownout; rows brown_resp, brown_pfw, brown_delay, nrst_edges_brown,
       npfw_edges_brown; fault rail_detector_out_of_bgok
     - met (clean-clone run of 55be1e1): nRST low within 1.39 us and NPFW within 1.16 us of the
       rail passing 2.5 V in every dip, at its worst (slow); releases 16.5 to 31.1 us after each
       return; one fall and one rise of each output a dip. The fault misses brown_resp at slow
       (nRST 17.7 us after the rail passed 2.5 V on the 20 us dip to 1.0 V; a patched copy,
       `signoff sim` at slow)
   * - W3
     - The drawn divider is not in the monitor's runs: Magic's 349 floating rhigh bodies repeat
       the model's own body capacitance.
     - medium
     - layout/extracted.py --no-bodies writes rail_div's netlist without the body nets, every
       wire kept; its capacitance beside the schematic's is in Design failures, Layout.
       signoff refuses it as an extraction (under half of Magic's capacitance), so the monitor
       still simulates the schematic, and the point stands in signoff/pending as a tool row.
     - tests/test_extracted.py; the scratch runs in Design failures, Layout
     - open (signoff/pending)
   * - W6
     - Output edges were not counted; the figures read the first crossing only.
     - low
     - Bench thresh counts nRST's and NPFW's edges from 0 V (one rise, then one fall and one
       rise in the slow window); bench brownout counts one fall and one rise a dip.
     - rows nrst_edges, npfw_edges (30 samples, every corner), nrst_edges_brown,
       npfw_edges_brown
     - met (clean-clone run of 55be1e1): no edge missing or extra in any of the 90 samples or
       the 36 dips
   * - W8
     - CI took 53 min 58 s against 30; a 2-core machine would not finish it.
     - high
     - Bench thresh's slow window stops at 2.617 V, 30 mV under the lowest falling threshold
       of 120 samples, instead of 2.5 V (about 6% of its time points). Bench brownout is one
       run a corner.
     - README, CI time
     - README, CI time
   * - X1
     - brown_resp as first drafted accepted a reset that comes only after the rail's return.
     - high
     - brown_resp and brown_pfw take the output's fall within 5 us of the rail passing 2.5 V
       downward and before it climbs back through 2.5 V; a later fall prints a figure that
       fails the row.
     - rows brown_resp, brown_pfw; tests/test_measure.py (a reset after the return fails)
     - met (clean-clone run of 55be1e1); on today's circuit without the detector, the planted
       fault's copy, brown_resp reads a miss at slow
   * - X2
     - A trip of about 2.0 V left 2.0 to 2.5 V to a comparator that nothing showed working
       there.
     - high
     - The comparator alone at slow, -40 C, 20 mV overdrive, falls within 1 us down to a
       1.8 V rail (0.82 us; 3.4 us at 1.7 V; bench compdelay with --at vdd, scratch runs), so
       the detector's falling trip sits 0.5 V above that floor and its rising trip 0.1 V under
       2.55 V. Bench brownout dips to the trip plus and minus 0.1 V, to 1.0 V, and drops out to
       0 V.
     - bench brownout; the floor beside the devices in ip/bg_start.sp
     - met (clean-clone run of 55be1e1): every dip resets within 1.39 us of the rail passing
       2.5 V at every corner, the dips to 2.2 and 2.4 V too, where the comparator, above its
       floor, falls first (at 2.4 V the detector does not trip)
   * - X3
     - No row read the bandgap's settling on the slow and paused ramps of bench bgstart.
     - high
     - Figures slow_settle_pct and pause_settle_pct against the cold ramp's settled vbg.
     - rows bg_settle_slow, bg_settle_pause
     - met (clean-clone run of 55be1e1): vbg within 1e-5 % of its settled value at the end of
       both ramps, at every corner
   * - X5
     - Edges were counted where no failure is; the start-up and the returns were not.
     - medium
     - nRST and NPFW edges counted from 0 V in bench thresh and after each return in bench
       brownout.
     - rows nrst_edges, npfw_edges, nrst_edges_brown, npfw_edges_brown
     - met (clean-clone run of 55be1e1), as W6
   * - Y1
     - A fast cold ramp that stops between the thresholds can release nRST under the rising
       threshold: vbg undershoots while bgok is already high.
     - low
     - Datasheet's opening paragraph narrowed; circuit unchanged.
     - no bench
     - open; no specification row missed
