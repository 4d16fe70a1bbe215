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
            bs (kick)          nb, pb, pa (copy of pb)   ctl                 pg (diode line)
 bg_start ─────────► bias ─────────────────► bg_amp ─────────────► bg_core: gm ─► pMOS diode ─► legs
  │ ▲ ▲ ▲ ctl kick; kick ──► hold (o1 pull) ▲ inp = va, inn = vb                             │ vbg
  │ │ │ └ pg and pb sense                   └──────── va, vb ────────────────────────────────┤
  │ bgok                                                                                     ▼
  │                        rail_div ── tap ──────────────────────────────────────────► comp ── good ─┐
  │                           ▲ hys                                                   (nb, pa)       │
  └───────────────────► rst_logic ◄──────────────────────────────────────────────────────────────────┘
                           │  │ run = good AND bgok ──► rel_timer ── done ──► rst_logic
                           │  └ hys = NOT good ──► rail_div
                          nRST = run AND done (push-pull, 0 to VDD)
```

The bandgap loop's amplifier drives the core through an nMOS transconductor into a pMOS
diode, so the core's gate line pg follows the rail on fast edges and the core current
holds through a 1 us drop or step. bgok is high only when the core current, the bias
current and the rail (about 2.1 V) are all up, so a reference whose currents have not
started holds nRST low. While bg_start kicks the core (its output kick is high), kick
also pulls the amplifier's first-stage output o1 down through a limited nb sink, so the
second stage does not sink the kick. bg_amp and comp take their pMOS bias from pa, a copy
of pb made on the bias cell's nb leg, so the bias kick moves only the bias cell's own gates
and bg_start's sense.

| block | file | what it is | drawn | current (tt, 27 C, 3.3 V) |
|---|---|---|---|---|
| bias | ip/bias.sp | weak-inversion delta-VGS/R cell, K = 8, rppd R_B; 0.5 uA units on nb and pb, and pa, a pMOS diode on an nb unit | no | 1.48 uA |
| bg_core | ip/bg_core.sp | transconductor and pMOS diode on pg, three 1 uA legs into Q1, R1 + Q2, R2 + Q3 (8, 64 and 8 npn13G2 units in a 9 x 9 common-centroid array); vbg = 1.044 V | yes, 180 x 95 um (make layout) | 6.14 uA |
| bg_amp | ip/bg_amp.sp | two-stage Miller amplifier, pMOS pair (wells on VDD, common-centroid), Cc 2.1 pF with an rppd nulling resistor, p2 near 2.4 times the UGF, limited start-up pull on o1 | yes, 137 x 110 um (make layout) | 3.04 uA |
| bg_start | ip/bg_start.sp | core-current and bias-current sense, kicks into ctl and bs, kick flag, rail detector, bgok | no | 0.52 uA |
| rail_div | ip/rail_div.sp | 166-unit rhigh string, tap at 63/166, foot switch for hysteresis | no | 0.96 uA |
| comp | ip/comp.sp | two-stage open-loop comparator with an inverter output | no | 1.00 uA |
| rel_timer | ip/rel_timer.sp | rppd into a cap_cmim, Schmitt trigger, reset-request latch | no | 0.72 uA charging, 0.012 uA 5 to 10 us after release |
| rst_logic | ip/rst_logic.sp | static CMOS for run, nRST and hys | no | 0 static |

The currents of bias, bg_core, bg_amp, bg_start and comp are those that the benches
biascell, bgtemp, ampol, bgstart and compdelay printed at tt in the clean-clone CI run of
commit a563f42 (bg_core and bg_amp extracted); the divider's and the timer's are from
`signoff sim` of the benches divider and timer at tt on commit 3589027 (those blocks have
not changed since). ip/tinyrailwatch.sp wires the leaves (VDD VSS NRST) with estimated wire
loads between blocks.

## Views

Each tool sits beside the view it serves:

| folder | what it holds | its tools |
|---|---|---|
| ip/ | the blocks, one hand-written SPICE subcircuit a file, and ip/tinyrailwatch.sp | rail_div.py, which types out rail_div.sp |
| benches/ | the ngspice decks and fixture.inc | measure.py, the figures of the whole-monitor benches from their waveforms (their post script) |
| layout/ | the gdstk scripts of bg_core and bg_amp, kit.py (kit cells and helpers), check.py (kit DRC and LVS) | layout_rules.py (LU.b and wide-metal spacing), extracted.py (selft = 0 on the extracted npn13G2), layout_png.py (the pictures) |
| model/ | the Verilog-A model | model_bench.py (the bench model), model_fit.py (the fit and the parameter-file check) |
| tables/ | the gm/ID tables | gmid_tables.py (make tables) |
| doc/ | the documents and their plots | datasheet.py (make datasheet), crossings_doc.py (Range crossings) |

signoff/ and crossings/ hold the sign-off configurations, and tests/ the pytest suite.

## Results

Every figure below comes from `signoff run signoff/tinyrailwatch.toml` as .ci/run ran it on
a clean clone of commit 953d818, unless a line says otherwise; the datasheet (Documents)
gives the same run's figures as min, typ and max. Every value of that run equals that of
the clean-clone run of de63c72, the commit that added the model. bg_core and bg_amp were
simulated from their extracted layouts (capacitance extracted, selft = 0 kept on the
npn13G2 units) in every row whose bench holds them, the other blocks from their
schematics; the column "netlist" says which. The run ended SIGNOFF PASS, 28 of 28 spec
items met and both planted faults caught. "tt" is
the typical corner over its rows' temperatures and ramps; "all corners" adds slow (ss,
3.0 V, -40 C, wcs passives and HBTs) and fast (ff, 3.6 V, 125 C, bcs), each also at -40,
27 and 125 C where the row says so.

| row | limit | tt | all corners | netlist | status |
|---|---|---|---|---|---|
| vfall, falling threshold | 2.65 to 2.85 V | 2.738 to 2.744 V | 2.730 to 2.764 V | extracted core | met |
| vfall_mc, 30 mismatch samples at tt | 2.65 to 2.85 V | 2.678 to 2.789 V | | extracted core | met |
| hyst, hysteresis | 50 to 110 mV | 91.1 to 93.6 mV | 90.5 to 93.9 mV | extracted core | met |
| vrise, rising threshold | at most 2.96 V | 2.836 V | 2.856 V | extracted core | met |
| nrst_low, nRST from a 1.2 V rail to vfall | at most 0.3 V | 43 uV | 43 uV | extracted core | met |
| delay, release delay | 10 to 40 us | 20.1 to 24.3 us | 16.3 to 30.4 us | extracted core | met |
| bg_start, bandgap settled after 2.6 V | at most 10 us | 6.19 us | 6.62 us (slow, 125 C, 5 us ramp) | extracted core | met |
| vce, largest VCE in the core at 3.6 V | at most 1.4 V | 0.672 V | 0.762 V | extracted core | met |
| drop, nRST low after a 1 us drop | at most 5 us | 1.14 to 1.43 us | 1.86 us | extracted core | met |
| bg_pm, loop phase margin, 2.6 to 3.6 V | at least 50 deg | 56.3 deg | 52.9 deg (fast, 3.6 V) | extracted core | met |
| idd, rail current at 3.3 V, 27 C | at most 30 uA | 13.2 uA | (tt only) | extracted core | met |
| function_typ, six power-cycle checks | 6 | 6 | (tt only) | extracted core | met |
| function, six power-cycle checks | 6 | 6 | 6 | extracted core | met |
| model_vfall, model against transistors | at most 20 mV | 0.36 mV | 0.99 mV | model against extracted core | met |
| vfall_tight (stretch) | 2.70 to 2.80 V | 2.738 to 2.744 V | 2.730 to 2.764 V | extracted core | met |
| vfall_tight_mc (stretch) | 2.70 to 2.80 V | 2.678 to 2.789 V | | extracted core | missed, 2 of 30 samples below 2.70 V |
| idd_low (stretch) | below 15 uA | 13.2 uA | | extracted core | met |

"extracted core" means bg_core and bg_amp extracted, the other blocks schematic.

Rows of our own, from the design review and the block budgets:

| row | limit | tt | all corners | netlist | status |
|---|---|---|---|---|---|
| step_hold, nRST share of the rail through 1 us steps 3.0 to 3.6 V | at least 0.9 | 0.9998 | 0.9997 | extracted core | met |
| dip_delay, release delay after a short dip | 10 to 40 us | 19.7 us | 16.0 to 24.6 us | extracted core | met |
| dip_runt, runts on nRST after short dips | 0 | 0 | 0 | extracted core | met |
| dip_stuck, dip resets not released before the next dip | 0 | 0 | 0 | extracted core | met |
| amp_gain, bandgap amplifier A0 | at least 80 dB | 102.9 dB | 101.0 dB | extracted amplifier and core | met |
| bias_start, bias cell start after a kick | at most 10 us | 2.6 us | 2.9 us | schematic | met |
| vbg_span, vbg from -40 to 125 C | at most 10 mV | 1.5 mV | 4.3 mV | extracted core | met |
| bgok_dead_bias (cold, 2 ms and paused ramps) | 0 | 0 | 0 | extracted core | met |
| comp_rise, comp_fall, 20 mV overdrive | at most 1 us | 0.26, 0.31 us | 0.28, 0.35 us | schematic | met |
| model_vfall_range, the model's own vfall | 2.65 to 2.85 V | 2.744 V | 2.730 to 2.751 V | model | met |
| timer_glitch, delay after a 20 ns run pulse | 10 to 40 us | 19.8 us | 16.3 to 24.0 us | schematic | met |

The planted faults, each a patch applied to a copy: the timer's discharge gate on the
wrong net (caught by timer_glitch) and the divider's tap four units up the string (caught
by model_vfall_range: in the same run the model's vfall moved to 2.567 to 2.587 V).

The drawn blocks, in signoff/bandgap.toml (kind analog), in the same run: DRC, LVS and
extraction pass on bg_core and bg_amp; vbg_span (1.5 to 4.3 mV) and amp_gain (101.0 to
103.6 dB) are met on each block alone; the planted layout fault is caught by LVS. It ended
SIGNOFF PASS. The specification's two layout rules, measured by our own script
(layout/layout_rules.py) in make layout of the same run: LU.b, farthest N+ point from a
substrate tie 3.68 um in bg_core and 12.0 um in bg_amp (limit 20 um); wide-metal spacing
met with the least margin 0.06 um (Metal2 in bg_amp).

At the range crossings (slow process hot, fast cold, fast at 3.0 V, slow at 3.6 V, and
MOS against passives and HBTs) every row of each block's shortest bench and of the 5 us
cold ramp was met (`make crossings` on commit c40db05; Range crossings). The same
document holds the 30-sample mismatch runs of the ramp bench at slow and fast (`make
mismatch` on commit a563f42): vfall 2.692 to 2.791 V at slow and 2.657 to 2.784 V at fast,
both within the specification's 2.65 to 2.85 V, though sample 9 at fast is only 6.8 mV
above the lower limit; the stretch bound of 2.70 V is missed by 1 sample at slow and 8 at
fast.

Of the five dips to 2.6 V in bench dip (0.1 us edges), the 2 and 5 us ones reset with a
whole release delay, and the 0.2, 0.5 and 1 us ones left nRST high, so at tt a dip to
2.6 V is seen once it lasts somewhere between 1 and 2 us (`signoff sim` of dip at tt on
the sources of dd49c97, schematic). No row of the specification sets a shortest dip; the
drop row asks for nRST low within 5 us of a 1 us fall that stays down.

At tt on the 500 us ramp vfall sits 8.8 mV under the 2.752 V that vbg and the divider's
ratio give: 2.85 mV of pin droop while nRST switches its load through the 10 ohm feed,
3.35 mV of comparator trip, 1.58 mV of tap lag and 1.05 mV of vbg lower at a 2.75 V rail
(read from the ramp bench's waveforms on the schematic, commit 2a7cac9).

## Layout

`make layout` draws bg_core and bg_amp, each from a short gdstk script in layout/ that
places the kit's own cells (the npn13G2 cell from the kit's GDS; the MOS, rppd and
cap_cmim PCells made through KLayout one at a time) and wires them by hand-chosen
coordinates. It then runs the kit's KLayout DRC (one thread) and LVS (run_lvs.py, deep
mode) on each through layout/check.py, extracts each with `signoff extract`, gives the
extracted bg_core selft = 0 on every npn13G2 as in the schematic (layout/extracted.py),
and measures the two layout rules that the specification names (layout/layout_rules.py).
GDS and extraction output stay in build/. `make layout-plots` writes the two pictures:

- doc/bg_core_layout.png: the 9 x 9 npn13G2 array (8 Q1, 64 Q2, 8 Q3, a centre dummy),
  R1 and R2 interdigitated with end dummies, the leg and diode pMOS, and the capacitor.
- doc/bg_amp_layout.png: the mirror row (ABBA with end dummies), the ten second-stage
  units, the tail and load row and the input pair in two rows (ABBA, BAAB) in one NWell,
  Rz standing beside them and the two MIM capacitors.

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
| `make layout` | draw bg_core and bg_amp, kit DRC and LVS, extraction, our layout-rule script |
| `make layout-plots` | the PNG of each drawn block into doc/ |
| `make crossings` | each block's shortest bench and the 5 us cold ramp at six range crossings, outside CI |
| `make mismatch` | 30 mismatch samples of the ramp bench at slow and at fast, outside CI |
| `make model` | fit the Verilog-A model at tt, slow and fast from block simulations, check the parameter files, compile with OpenVAF |
| `make model-sweeps` | the model's records, outside CI: vfall every 5 C from -40 to 125 C and after 500 us, 10 ms and 100 ms ramps |
| `make datasheet` | doc/datasheet.md and its plots from make check's sign-off run and the model's records (making those first where missing) |

make layout needs KLayout, the kit under PDK_ROOT and PYTHON_EXE (a Python with the klayout
module); the klayout and gdstk packages come into build/venv with make setup.

The tables in tables/ were written by tables/gmid_tables.py and are the ones cited beside
the devices. ip/rail_div.sp is typed out by its generator beside it, ip/rail_div.py, from its
unit counts (`python3 ip/rail_div.py`).
ip/bg_core.sp's resistor strings were typed by a one-off script that is not kept, and the
file is maintained by hand from here on.

### CI time

The clean-clone run of 953d818 took 9 min 17 s of wall time on this machine's 8 cores
(`/usr/bin/time` around .ci/run): the spec rows of signoff/tinyrailwatch.toml 373 s (the
model bench among them, about a minute a corner) and its two planted faults 53 s, all of
signoff/bandgap.toml (DRC, LVS, extraction, two rows, one fault) about 35 s by the times it
printed, and make setup, pytest and make layout the rest, about 2.5 min by difference.

## Model

model/tinyrailwatch.va is a Verilog-A model of the monitor with continuous expressions
only (ports VDD VSS NRST). It reads like the circuit's equations: vbg as a quartic in
temperature with a rail term, the divider's two ratios switched by good, the string's lag,
the comparator as a tanh of the tap against vbg with its trip offset, bgok as a smooth step
in the rail, the timer as a current into a capacitor with a smooth Schmitt, and nRST through
a push-pull resistance into the load. Its equations head the file.

The bench model (model/model_bench.py, a command bench) fits it at the corner it is
given: it simulates the blocks through the corner's models (divider ratios, the bandgap over
rail and temperature, the comparator's trip on the ramp bench's slope and its gain, the
sense path's tap lag and pin droop, the timer's charge and thresholds), fits the parameters
(model/model_fit.py), compiles the model with OpenVAF, then runs the model and the
transistors through the falling part of the ramp bench and prints both thresholds and
their difference. Benches share no results, so it simulates all of that on each run (about
a minute a corner). The model's own terms for the 8.8 mV between vfall and 2.752 V at tt
come from these block runs and differ from the waveform reading above: 4.2 mV of pin droop,
3.3 mV of comparator trip (almost all delay on the 1 V/ms fall), 0.07 mV of tap lag and
about 0.2 mV of vbg at a 2.75 V rail (block runs of the model bench at tt, on the sources
of the commit that added the model).

## Benches

Each bench is a plain ngspice deck in benches/, and benches/fixture.inc holds the rail
feed (10 ohm, 1 nH, 20 pF at the pin) and the nRST load (four sg13_hv inverters and
200 fF). Whole-monitor decks write their waveforms with wrdata, and benches/measure.py
turns them into figures, printing nothing for an event that did not happen.

Times a run are from the clean-clone run of a563f42 (from each run folder's file times,
eight runs at once on eight cores), over all its corners; compdelay has since been mended
(Design failures, Benches in general) and takes 9 to 10 s a run at every corner.

| bench | what it runs | time a run |
|---|---|---|
| ramp | cold ramp (5 or 500 us), slow fall and rise through the thresholds | 35 to 65 s |
| drop | release, then a 1 us drop to 2.5 V; also the core current's deepest dip | 21 to 30 s |
| cycle | the power cycle with six checkpoints | 66 to 70 s |
| idd | rail current over the last 20 us of 200 us | 18 s |
| step | 1 us steps between 3.0 and 3.6 V after release | 24 to 33 s |
| dip | five dips to 2.6 V, 0.2 to 5 us wide | 59 to 68 s |
| bgloop | loop gain by a two-injection probe at the amplifier output, four rails | 5 to 9 s |
| bgstart | bandgap start-up from the zero state; 2 ms and paused ramps | 19 to 27 s |
| bgtemp | vbg and leg currents from -40 to 125 C | 9 to 12 s |
| ampol | amplifier open loop at the loop's operating point | 5 to 7 s |
| biascell | bias cell start and unit currents | 1 s |
| compdelay | comparator delay at 20 mV overdrive, offset | 18 to 121 s (now 9 to 10 s) |
| timer | release delay at 2.83 to 3.6 V, 20 ns glitch, nRST edges | 32 to 37 s |
| divider | tap ratios, string current, switch resistance (no row; make crossings) | 1 s |

## Documents

All in doc/:

- Design review: the findings of three review rounds, their fixes, what covers each, and
  its status.
- Design failures: each design failure met, with its cause and fix.
- Datasheet: pins, operating conditions, the electrical characteristics over the corners
  with their limits and sources, the model's records and the main curves.
- Range crossings: every run at the crossings of the specification's ranges, and the
  mismatch runs at slow and fast, with their commands.
- The two layout pictures named under Layout.
