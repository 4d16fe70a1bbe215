# Review status

Each finding of the design review (Design review, First round and Second round) with the
bench, run or test that shows it handled and its status today. Figures are from
`signoff run signoff/tinyrailwatch.toml` as .ci/run ran it on a clean clone of commit
dd49c97, on the schematic, unless a line says otherwise.

## First round

| finding | shown by | status |
|---|---|---|
| R1, the bandgap sits near 1.09 V, not 1.2 V | bgtemp at three corners; rows vfall and vrise | met. The core's zero-TC point came out at 1.044 V, and the divider was retargeted to it (63 of 166 units). vfall 2.730 to 2.763 V, vrise at most 2.857 V over corners and -40/27/125 C |
| R2, HBT mismatch alone fails the mismatch row | row vfall_mc | met. Q1, Q2 and Q3 are 8, 64 and 8 separate instances. 30 samples from 2.696 to 2.798 V. The 2.70 V stretch bound is missed by 2 samples |
| R3, a start-up that watches vbg lets go at picoamps | bench bgstart; rows nrst_low and bg_start | open. bg_start senses the core and bias currents and the rail; bgok rises at 2.08 to 2.32 V on the 500 us and 2 ms ramps (`signoff sim ... bgstart` at the three corners, commit 7b887f1) and nRST stays under 44 uV up to vfall. bg_start is 12.28 us at slow -40 C on the 5 us ramp (limit 10 us) |
| R4, an amplifier biased from pg has no second-stage gain | row amp_gain (ampol); row bg_pm | met. A separate bias cell feeds bg_amp and comp. A0 99.0 to 103.1 dB |
| R5, a 1 us drop can collapse the core | row drop; drop prints core_dip_pct | met. The first cut did collapse (dip 100%, 9.8 us). With pg a diode line fed through a transconductor the drop response is 1.1 to 2.1 us, and the core current dips by 4 to 21% (`signoff sim ... drop` at the three corners, commit 7b887f1) |
| R6, no phase budget for the other poles | row bg_pm (bgloop); ampol prints UGF and p2 | met. 54.2 to 63.9 degrees at 2.6 to 3.6 V over corners. ampol at tt: UGF 474 kHz, -135 degree point 727 kHz, gain-based p2 1.02 MHz (`signoff sim ... ampol`, commit 7b887f1) |
| R7, a PTAT timer current gives 9.5 us at fast 125 C | bench timer; row delay | met. The capacitor charges through an rppd from the rail, so the delay follows the Schmitt threshold's rail dependence. delay 16.3 to 34.6 us |
| R8, slow ramps end to end would not fit CI | ramp is slow only from 2.55 to 3.0 V | met. A ramp run takes 30 to 40 s; the whole spec check took 426 s on 8 cores |
| R9, the amplifier's input polarity | row bg_pm (sign and margin) | met. The core is driven through an inverting transconductor, so the top wires inp = va and inn = vb; the loop is negative and bgloop reads 54 to 64 degrees |
| R10, the systematic budget was understated | row vfall over corners and temperatures | met. Spread 33 mV over corners and -40/27/125 C |

## Second round

| case | shown by | status |
|---|---|---|
| S1, a 1 us step from 3.0 to 3.6 V resets the chip | bench step; row step_hold | fixed. The first cut reset (share -0.004). With the diode-line core, nRST stays at 0.9997 of the rail or more at every corner |
| S2, bgok high with a dead bias cell | bench bgstart; rows bgok_dead_bias, bgok_dead_bias_slow, bgok_dead_bias_pause | fixed. bg_start senses the bias current on pb, kicks bs until it flows, and bgok needs bias, core and rail. 0 at every corner on the cold, 2 ms and paused ramps |
| S3, a short dip gives a runt or a short delay | bench timer (20 ns run pulse); bench dip; rows timer_glitch, dip_delay, dip_runt and dip_stuck | fixed. rel_timer latches the reset request until its capacitor is empty. Delay after a glitch 16.3 to 24.0 us, after a dip 16.0 to 24.8 us, no runt and no stuck reset |
| S4, the amplifier's current split | rows amp_gain and vfall_mc | fixed. Tail 0.5 uA and second stage 2.5 uA, pair in weak inversion. The amplifier's offset sigma came out at 0.64 mV from a 30-seed block run outside CI, above the 0.5 mV budget; vfall_mc is met all the same |
