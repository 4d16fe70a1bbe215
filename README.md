# tinyrailwatch

tinyrailwatch is a brown-out and power-on reset monitor for the 3.3 V rail of a sensor
chip in IHP SG13G2. It holds the active-low reset nRST whenever the rail is below a
2.75 V falling threshold, from a cold ramp upward, over -40 to 125 C and a 3.0 to 3.6 V
operating range, with no trim. A bandgap reference of npn13G2 transistors sets the
threshold through an rhigh divider of the rail and a comparator, and a release timer
holds nRST low for 10 to 40 us after the rail comes back. Every block is hand-written
SPICE on the kit's sg13_hv devices, npn13G2, rppd, rhigh and cap_cmim, and it runs from
the rail itself.

## Block diagram

```
            bs (kick)            nb, pb                 ctl                 pg (diode line)
 bg_start ─────────► bias ──────────────► bg_amp ─────────────► bg_core: gm ─► pMOS diode ─► legs
    │  ▲  ▲ ctl kick, pg and pb sense        ▲ inp = va, inn = vb                              │ vbg
    │  │  └──────────────────────────────────┼─────────────────────────────────────────────────┤
    │  │                                     └──────── va, vb ─────────────────────────────────┤
    │ bgok                                                                                      ▼
    │                        rail_div ── tap ──────────────────────────────────────────► comp ── good ─┐
    │                           ▲ hys                                                                   │
    └───────────────────► rst_logic ◄──────────────────────────────────────────────────────────────────┘
                             │  │ run = good AND bgok ──► rel_timer ── done ──► rst_logic
                             │  └ hys = NOT good ──► rail_div
                            nRST = run AND done (push-pull, 0 to VDD)
```

The bandgap loop's amplifier drives the core through an nMOS transconductor into a pMOS
diode, so the core's gate line pg follows the rail on fast edges and the core current
holds through a 1 us drop or step. bgok is high only when the core current, the bias
current and the rail (about 2.1 V) are all up, so a reference whose currents have not
started holds nRST low.

| block | file | what it is | current (tt, 27 C, 3.3 V) |
|---|---|---|---|
| bias | ip/bias.sp | weak-inversion delta-VGS/R cell, K = 8, rppd R_B; 0.5 uA units on nb and pb | 0.97 uA |
| bg_core | ip/bg_core.sp | transconductor and pMOS diode on pg, three 1 uA legs into Q1, R1 + Q2, R2 + Q3 (8, 64 and 8 npn13G2 units); vbg = 1.044 V | 6 uA by design |
| bg_amp | ip/bg_amp.sp | two-stage Miller amplifier, pMOS pair, Cc with an rppd nulling resistor, p2 near twice the UGF | 3.0 uA |
| bg_start | ip/bg_start.sp | core-current and bias-current sense, kicks into ctl and bs, rail detector, bgok | 0.52 uA |
| rail_div | ip/rail_div.sp | 166-unit rhigh string, tap at 63/166, foot switch for hysteresis | 0.96 uA |
| comp | ip/comp.sp | two-stage open-loop comparator with an inverter output | 1.0 uA |
| rel_timer | ip/rel_timer.sp | rppd into a cap_cmim, Schmitt trigger, reset-request latch | 0.72 uA charging, 0.012 uA 5 to 10 us after release |
| rst_logic | ip/rst_logic.sp | static CMOS for run, nRST and hys | 0 static |

The currents come from the benches biascell, ampol, bgstart, divider and compdelay at tt
through `signoff sim` on commit 3589027; the timer's is that of its bench timer once nRST
is released. ip/tinyrailwatch.sp wires the leaves (VDD VSS NRST) with estimated wire loads.

## Results

Every figure below comes from `signoff run signoff/tinyrailwatch.toml` as .ci/run ran it on
a clean clone of commit dd49c97, on the schematic (no block is drawn yet). It ended
SIGNOFF OPEN, 25 of 27 spec items met, with the two misses in signoff/pending; the whole
of .ci/run took under 9 minutes, 426 s of it in the spec check. Its figures are the same
as those of the run of 3589027 before it; dd49c97 added the row dip_stuck. "tt" is the typical corner
over its rows' temperatures and ramps; "all corners" adds slow (ss, 3.0 V, -40 C, wcs
passives and HBTs) and fast (ff, 3.6 V, 125 C, bcs), each also at -40, 27 and 125 C where
the row says so.

| row | limit | tt | all corners | status |
|---|---|---|---|---|
| vfall, falling threshold | 2.65 to 2.85 V | 2.738 to 2.743 V | 2.730 to 2.763 V | met |
| vfall_mc, 30 mismatch samples at tt | 2.65 to 2.85 V | 2.696 to 2.798 V | | met |
| hyst, hysteresis | 50 to 110 mV | 92.5 to 94.9 mV | 91.7 to 95.6 mV | met |
| vrise, rising threshold | at most 2.96 V | 2.837 V | 2.857 V | met |
| nrst_low, nRST from a 1.2 V rail to vfall | at most 0.3 V | 43 uV | 44 uV | met |
| delay, release delay | 10 to 40 us | 20.1 to 28.2 us | 16.3 to 34.6 us | met |
| bg_start, bandgap settled after 2.6 V | at most 10 us | 9.59 us | 12.28 us (slow, -40 C, 5 us ramp) | open |
| vce, largest VCE in the core at 3.6 V | at most 1.4 V | 0.616 V | 0.715 V | met |
| drop, nRST low after a 1 us drop | at most 5 us | 1.25 to 1.72 us | 2.07 us | met |
| bg_pm, loop phase margin, 2.6 to 3.6 V | at least 50 deg | 56.8 deg | 54.2 deg | met |
| idd, rail current at 3.3 V, 27 C | at most 30 uA | 12.6 uA | (tt only) | met |
| function_typ, six power-cycle checks | 6 | 6 | (tt only) | met |
| function, six power-cycle checks | 6 | 6 | 6 | met |
| model_vfall, model against transistors | at most 20 mV | | | open, no model yet |
| vfall_tight (stretch) | 2.70 to 2.80 V | 2.738 to 2.743 V | 2.730 to 2.763 V | met |
| vfall_tight_mc (stretch) | 2.70 to 2.80 V | 2.696 to 2.798 V | | missed, 2 of 30 samples below 2.70 V |
| idd_low (stretch) | below 15 uA | 12.6 uA | | met |

Rows of our own, from the design review and the block budgets:

| row | limit | tt | all corners | status |
|---|---|---|---|---|
| step_hold, nRST share of the rail through 1 us steps 3.0 to 3.6 V | at least 0.9 | 0.9998 | 0.9997 | met |
| dip_delay, release delay after a short dip | 10 to 40 us | 19.8 us | 16.0 to 24.8 us | met |
| dip_runt, runts on nRST after short dips | 0 | 0 | 0 | met |
| dip_stuck, dip resets not released before the next dip | 0 | 0 | 0 | met |
| amp_gain, bandgap amplifier A0 | at least 80 dB | 101.9 dB | 99.0 dB | met |
| bias_start, bias cell start after a kick | at most 10 us | 3.6 us | 4.1 us | met |
| vbg_span, vbg from -40 to 125 C | at most 10 mV | 1.5 mV | 4.3 mV | met |
| bgok_dead_bias (cold, 2 ms and paused ramps) | 0 | 0 | 0 | met |
| comp_rise, comp_fall, 20 mV overdrive | at most 1 us | 0.26, 0.31 us | 0.28, 0.36 us | met |
| timer_glitch, delay after a 20 ns run pulse | 10 to 40 us | 19.8 us | 16.3 to 24.0 us | met |

Of the five dips to 2.6 V in bench dip (0.1 us edges), the 2 and 5 us ones reset with a
whole release delay, and the 0.2, 0.5 and 1 us ones left nRST high, so at tt a dip to
2.6 V is seen once it lasts somewhere between 1 and 2 us (`signoff sim` of dip at tt on
the sources of dd49c97). No row of the specification sets a shortest dip; the drop row
asks for nRST low within 5 us of a 1 us fall that stays down.

The bandgap settles at 1.044 V (bench bgtemp, tt) and the bandgap loop crosses unity gain
at 160 to 250 kHz over corners and rails (bench bgloop); both come from `signoff sim` on
commit 7b887f1. At tt the falling threshold sits 9 to
14 mV under the 2.752 V that the divider's ratio and vbg give; that gap has not been
broken down into its causes yet.

## Getting started

Two commands set up everything on a fresh machine of this kind (the EDA tools, the kit
under PDK_ROOT and the sign-off command `signoff` are installed with the machine).
The first installs the Python packages into build/venv and runs the main job, the whole
monitor through a power cycle at typical, printing its six checkpoints. The second runs
the tests and the whole sign-off.

```
make setup cycle
make check
```

`signoff` is a tool that this project needs and does not contain. Only its last line
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in
signoff/pending with its reason, which .ci/run prints before it runs the checks.

Other targets:

| target | what it does |
|---|---|
| `make tables DEV=nmos L=1u` | gm/ID, gm/gds and ft of an sg13_hv device at tt, 27 C, into tables/ |
| `make sim BENCH=ramp CORNER=slow TEMP=-40` | one bench at one corner through `signoff sim` |
| `make test` | pytest alone |
| `make layout`, `make model`, `make datasheet` | not built yet; they fail and say so |

The tables in tables/ were written by scripts/gmid_tables.py and are the ones cited beside
the devices. ip/rail_div.sp is typed out by scripts/rail_div.py from its unit counts.
ip/bg_core.sp's resistor strings were typed by a one-off script that is not kept, and the
file is maintained by hand from here on.

## Benches

Each bench is a plain ngspice deck in benches/, and benches/fixture.inc holds the rail
feed (10 ohm, 1 nH, 20 pF at the pin) and the nRST load (four sg13_hv inverters and
200 fF). Whole-monitor decks write their waveforms with wrdata, and scripts/measure.py
turns them into figures, printing nothing for an event that did not happen.

Times are those of single runs at tt on this machine's cores while other runs shared
them.

| bench | what it runs | time a run |
|---|---|---|
| ramp | cold ramp (5 or 500 us), slow fall and rise through the thresholds | 30 to 40 s |
| drop | release, then a 1 us drop to 2.5 V; also the core current's deepest dip | 15 to 18 s |
| cycle | the power cycle with six checkpoints | 40 to 50 s |
| idd | rail current over the last 20 us of 200 us | 20 s |
| step | 1 us steps between 3.0 and 3.6 V after release | 14 s |
| dip | five dips to 2.6 V, 0.2 to 5 us wide | 47 s |
| bgloop | loop gain by a two-injection probe at the amplifier output, four rails | 19 to 32 s |
| bgstart | bandgap start-up from the zero state; 2 ms and paused ramps | 10 to 21 s |
| bgtemp | vbg and leg currents from -40 to 125 C | 6 s |
| ampol | amplifier open loop at the loop's operating point | 5 s |
| biascell | bias cell start and unit currents | 2 s |
| compdelay | comparator delay at 20 mV overdrive, offset | 14 s |
| timer | release delay at 2.83 to 3.6 V, 20 ns glitch, nRST edges | 32 to 36 s |
| divider | tap ratios, string current, switch resistance | 1 s |

## Documents

- docs/review.md, the status of every design-review finding.
- doc/design_review.rst, the findings of both review rounds with their fixes.
- docs/failures.md, each design failure met, with its cause and fix.
