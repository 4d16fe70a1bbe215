Design review
=============

The plan was reviewed twice by reading and hand calculation, before any block was
simulated. Each finding below is a case that the plan as first written would fail,
the fix that the design now carries, and the bench or test that shows it. The
status of each against the latest sign-off run is kept in the review status table
(Review status, Findings).

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The npn13G2 bandgap settles near 1.09 V at its zero-TC point, not 1.2 V.
       Taps set for 1.2 V put the falling threshold at 2.5 V.
     - high
     - Find the zero-TC point of bg_core by a temperature sweep first, then
       set R2/R1 and the divider taps (vbg/2.75 and vbg/2.83) from it.
     - bench bgtemp at three corners; rows vfall, vrise
   * - R2
     - Each npn13G2 instance has its own 10% area sigma, so a 1:8 pair gives
       about 55 mV sigma at the rail and the mismatch row fails.
     - high
     - Q1, Q2 and Q3 are 8, 64 and 8 separate Nx = 1 instances.
     - row vfall_mc (30 samples)
   * - R3
     - A start-up that watches vbg lets go at picoamps; the core regrows over
       milliseconds and bgok is high on a dead core.
     - high
     - Sense the core current with a pMOS leg on pg against a weak rhigh
       reference and kick until it reaches about 40%; bgok also needs a crude
       rail detector.
     - bench bgstart from the zero state; rows bg_start and nrst_low
   * - R4
     - An amplifier biased from pg loads its own second stage with a diode,
       so its gain falls to about 45 dB.
     - medium
     - A separate weak-inversion bias cell with an rppd resistor feeds
       bg_amp and comp.
     - bench ampol (A0); row bg_pm
   * - R5
     - A 1 us drop can collapse the core, since Cc ties pg to ground and pg
       lags the rail; vbg sags under the tap and good stays high.
     - high
     - The plan's capacitor from pg to VDD did not hold the core in simulation.
       The amplifier now drives an nMOS transconductor into a pMOS diode whose
       gate line is pg, so pg follows the rail and the core current holds.
     - row drop, with the core current dip printed by the drop bench
   * - R6
     - The phase budget had no room for the vb pole and the mirror doublet:
       26 to 45 degrees.
     - high
     - p2 at twice the amplifier's own unity-gain frequency, about three times
       the loop's; loop unity gain 300 to 500 kHz.
     - bench ampol (UGF, p2); row bg_pm
   * - R7
     - A PTAT charge current with a rail-tracking Schmitt gives a 9.5 us release
       at fast 125 C.
     - medium
     - The timer current follows the Schmitt threshold's rail dependence and
       not temperature.
     - bench timer; row delay
   * - R8
     - Slow ramps end to end take 12 to 90 minutes of CI.
     - medium
     - The ramp bench is slow only between 2.55 and 3.0 V.
     - CI time per bench in the README
   * - R9
     - va on the non-inverting input makes the loop positive and the bandgap
       latches.
     - high
     - inp drives the pair device whose drain is the first-stage output. The
       transconductor into the core inverts once more, so the top wires
       inp = va and inn = vb.
     - row bg_pm (sign and margin)
   * - R10
     - The HBT saturation-current corner alone moves vbg by about 20 mV at the
       rail, against 16 mV budgeted for all of vbg.
     - medium
     - Budget 25 mV for vbg over corners and temperature; the stretch row is
       at risk.
     - row vfall over corners and temperatures

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 1 us rail step from 3.0 to 3.6 V slews pg as an integrator referred to
       VSS; the core current overshoots, vbg rises over the tap and nRST drops
       for a whole release delay.
     - high
     - The same diode line on pg as for R5 keeps the core current through the
       step; a bench holds nRST high through 1 us steps between 3.0 and 3.6 V.
     - bench step; row step_hold
   * - S2
     - The start-up kick ends on core current alone, so a slow or paused ramp
       can leave the bias cell dead while bgok rises; the comparator is then
       unbiased and nRST can be released at 2.5 V.
     - high
     - bg_start senses the bias current on pb too, kicks bs until it flows,
       and bgok needs bias current, core current and rail level.
     - bench bgstart (slow ramp and paused ramp)
   * - S3
     - A dip just under the threshold makes good fall for tens of ns; the timer
       capacitor is not emptied, giving a runt reset or a short release.
     - medium
     - rel_timer latches the reset request when run falls and holds done low
       and its discharge on until the capacitor is near VSS.
     - bench timer (20 ns glitch); bench dip; rows dip_delay, dip_runt and
       dip_stuck
   * - S4
     - With a 1.5 uA tail and 1 uA in the second stage the amplifier can't
       give both p2 at twice its UGF and a low offset.
     - medium
     - The second stage takes about five times the tail current, with the
       input pair in weak inversion.
     - bench ampol; row vfall_mc
