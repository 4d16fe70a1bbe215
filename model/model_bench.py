#!/usr/bin/env python3
"""Bench model: the Verilog-A model fitted at a corner from block simulations, against the transistors.

As the command of bench model (signoff/tinyrailwatch.toml) it runs at one corner, in $SIGNOFF_DIR,
with the corner's models in $SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST:

  1. block decks, one ngspice run each: the divider's two tap ratios in the switch states that
     the rail passes the four thresholds in; the bandgap (bias, core, amplifier, start-up) from a
     cold rail, vbg over the rail and over -40..125 C; the comparator on the ramp bench's falling
     slope at -40, 27 and 125 C with its delay at 20 mV overdrive, and the drivers' resistance at
     0.3 V; the comparator's DC gain; the manual reset input's pull-ups, Schmitt and filter; the
     sense path (divider, both comparators, timer, logic, loads) on that slope through both
     falling thresholds, for each tap's lag, nPFW's and nRST's falls and the pin's droop as each
     falls; the timer's charge and its Schmitt;
  2. the fit (model/model_fit.py), OpenVAF, and runs of the model on the sense path's rail that
     set its output resistance to the sense path's nRST fall and its two switching currents to
     the pin's droop as nRST and nPFW fall;
  3. the model and the transistors through the falling part of bench ramp (NMR open into 3 pF,
     NPFW and NRST each into the logic load): cold ramp 0 -> vdd in 500 us, 100 us hold, 2e5 V/s
     to 3.0 V, then 1e3 V/s, each stopped once nRST is low, after nPFW has fallen.

It prints vfall_model_v, vfall_tran_v and vfall_err_mv, the same of the warning (vpfw_model_v,
vpfw_tran_v, vpfw_err_mv: the rail as nPFW falls through 0.3 V), and the fitted terms, and exits
non-zero when a simulation or the fit fails. It shares nothing with other runs: every deck,
log, table, parameter file and the compiled model stay in its own folder.

    model_bench.py                 the bench, from the SIGNOFF_* variables
    model_bench.py --fit-only      the same without the two falling ramps (make model)
    model_bench.py collect ...     the parameter file of such a run, checked (make model)
    model_bench.py sweeps ...      records of the fitted model (make model-sweeps)
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_fit as fit  # noqa: E402

FIXTURE = ROOT / "benches" / "fixture.inc"
TOP = ROOT / "ip" / "tinyrailwatch.sp"

# the falling part of bench ramp (benches/ramp.sp)
SLOW = 1e3
FAST = 2e5
HOLD = 100e-6
TRAMP = 500e-6
RAIL_REF = 2.75
# where bench divider reads the other three ratios: about the nominal rising reset threshold, and
# the warning's falling and rising thresholds
RAIL_RISE = 2.83
RAIL_PFW = 2.89
RAIL_PFW_RISE = 2.91
TREF = 27.0
TEMPERATURES = (-40.0, 27.0, 125.0)
OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17"
# the model's decks step at most 0.2 us (the transistors' 0.5 us, as bench ramp): one Newton solve
# over a 0.5 us step across a comparator's turn could leave a NaN in the loads' models, after which
# every smaller step failed too ('timestep too small' at xfeed.mid, in 16 of 194 runs of the sense
# rail over r_out; none at 0.2 us)
MODEL_STEP = 0.2e-6
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                   r"transient op failed|could not be simulated", re.I)


class BenchError(Exception):
    """A simulation failed or its result is unusable."""


# ngspice

def spice_env(folder):
    """ngspice's environment: signoff's start-up file where signoff runs us, else one of our own."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        osdi = Path(env.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/osdi")
        files = sorted(osdi.glob("*.osdi"))
        if not files:
            raise BenchError(f"no OSDI models of the kit under {osdi}")
        init = folder / "spiceinit"
        init.mkdir(exist_ok=True)
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        (init / ".spiceinit").write_text("\n".join(lines + [f"osdi {path}" for path in files]) + "\n")
        env["SPICE_USERINIT_DIR"] = str(init)
    env["OPENBLAS_NUM_THREADS"] = "1"
    return env


def simulate(folder, name, text, env):
    """Write deck NAME.sp in folder, run it, and return its log; BenchError on any ngspice error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if bad or done.returncode != 0:
        cause = bad[0] if bad else f"exit code {done.returncode}"
        raise BenchError(f"ngspice {name}: {cause[:200]}; see {folder / name}.log")
    return log


def fill(template, **values):
    """A deck from its template: @NAME@ becomes the value, numbers in %.9g."""
    def word(match):
        value = values[match[1].lower()]
        return f"{value:.9g}" if isinstance(value, (int, float)) else str(value)
    return re.sub(r"@([A-Z_]+)@", word, template)


def includes(corner):
    return f'.include "{corner.header}"\n.include "{corner.netlist}"\n.include "{FIXTURE}"\n'


WRDATA = "set wr_singlescale\nset wr_vecnames\n"

# the blocks' own bias in the decks without the bias cell: 0.5 uA into unit diodes, as benches
# compdelay and divider do
BIAS = """ibn rail nb 0.5u
xmbn nb nb 0 0 sg13_hv_nmos w=1u l=5u ng=1
ibp pa 0 0.5u
xmbp pa pa rail rail sg13_hv_pmos w=2u l=5u ng=1
cnb nb 0 15f
cpa pa 0 12f
"""


# block decks

DIVIDER = """divider: both tap ratios of rail_div in the switch states that the rail passes each threshold in
@INCLUDES@.options method=gear reltol=1e-4
* KLU, as bench divider: at ss MOS, best-case rhigh and -40 C Sparse 1.3 found the strings' matrix singular
.options klu
vrail rail 0 @RAIL_REF@
* switches open (hys = hysw = 0, above the warning), each tap loaded by a comparator's input gate
xdiv0 rail 0 tap0 tapw0 0 0 rail_div
xcomp rail 0 tap0 ref good nb pa comp
xcompw rail 0 tapw0 ref warn nb pa comp
vref ref 0 1.044
cgood good 0 6f
cwarn warn 0 6f
* the warning switch closed (hysw high, below the warning threshold)
xdiv1 rail 0 tap1 tapw1 0 rail rail_div
* both switches closed (hys and hysw high, below the reset threshold)
xdiv2 rail 0 tap2 tapw2 rail rail rail_div
@BIAS@
.control
save v(rail) v(tapw0) v(tap1) v(tapw1) v(tap2)
dc vrail 2.6 3.0 0.01
let rfall = v(tap1)/v(rail)
let rrise = v(tap2)/v(rail)
let rpfw = v(tapw0)/v(rail)
let rpfw_rise = v(tapw1)/v(rail)
meas dc ratio_fall find rfall when v(rail)=@RAIL_REF@
meas dc ratio_rise find rrise when v(rail)=@RAIL_RISE@
meas dc ratio_pfw find rpfw when v(rail)=@RAIL_PFW@
meas dc ratio_pfw_rise find rpfw_rise when v(rail)=@RAIL_PFW_RISE@
.endc
.end
"""

BANDGAP = """bandgap: bias cell, core, amplifier and start-up from a cold rail; vbg over the rail and temperature
@INCLUDES@@OPTIONS@

* rail: 1.5 V in 5 us, then 10 mV/us to the threshold's rail, and 30 us there
vsrc src 0 pwl(0 0 5u 1.5 @T_UP@ @RAIL_REF@ @T_END@ @RAIL_REF@)
xfeed src pin 0 rail_feed
vmeas pin rail 0

* the reference's four blocks as the top wires them, with its wire loads
xbias  rail 0 bs nb pb pa bias
xcore  rail 0 ctl pg va vb vbg bg_core
xamp   rail 0 va vb ctl nb pa kick bg_amp
xstart rail 0 pg ctl pb bs bgok kick bg_start
cw_pg pg 0 8f
cw_ctl ctl 0 6f
cw_va va 0 4f
cw_vb vb 0 4f
cw_vbg vbg 0 12f
cw_nb nb 0 15f
cw_pb pb 0 8f
cw_pa pa 0 12f
cw_kick kick 0 6f
cw_bs bs 0 4f
cw_bgok bgok 0 6f

* operating point guesses, from the transient's end, on the nodes that bench bgloop sets
* The loop has a dead state beside the live one; from scratch an op finds either. KLU, as in
* bgloop: Sparse 1.3 can call the matrix singular at the nodesets with the drawn blocks.
.options klu
@NODESETS@
.control
save v(pin) @STATE@ i(vmeas)
tran 50n @T_END@ 0 0.5u uic
@WRDATA@wrdata bandgap_ramp.txt v(pin) v(vbg) v(bgok)
let k = length(v(vbg)) - 1
let ramp_vbg = v(vbg)[k]
print ramp_vbg
@ALTERPARAMS@reset
alter vsrc dc = @RAIL_REF@

* at the threshold's rail: the operating point, vbg over the rail, and over temperature from
* the corner's out to both ends
op
let op_vbg = v(vbg)
let op_idd = i(vmeas)
print op_vbg op_idd
dc temp @TEMP@ @HOT_END@ @HOT_STEP@
wrdata bandgap_hot.txt v(vbg)
dc temp @TEMP@ @COLD_END@ @COLD_STEP@
wrdata bandgap_cold.txt v(vbg)
dc vsrc @RAIL_REF@ 3.0 0.05
wrdata bandgap_rail_up.txt v(vbg)
dc vsrc @RAIL_REF@ 2.55 -0.05
wrdata bandgap_rail_down.txt v(vbg)
.endc
.end
"""

COMPARATOR = """comparator: trip on the ramp bench's falling slope, delay at 20 mV overdrive; the drivers' resistance
@INCLUDES@@OPTIONS@

* rail: cold ramp to 15 mV above the threshold, 15 us there, then the bench's slope of 1 V/ms
* to 15 mV below; an ideal divider gives the tap ratio_fall of the rail
vrail rail 0 dc @VTH@ pwl(0 0 5u @V_HIGH@ 20u @V_HIGH@ 50u @V_LOW@)
etap tapi 0 rail 0 @RATIO@
* steps on the tap for the delay: 20 mV above vbg at 55 us, 20 mV below at 65 us
vstep tap tapi pwl(0 0 55u 0 55.01u @STEP_UP@ 65u @STEP_UP@ 65.01u @STEP_DOWN@)
vref vbg 0 @VBG@
xcomp rail 0 tap vbg good nb pa comp
* the logic as the top wires it, warn, bgok, mr_ok and done high
xlogic rail 0 good rail rail rail rail run nrst npfw hys hysw rst_logic
cgood good 0 6f
crun run 0 6f
chys hys 0 6f
chysw hysw 0 6f
cnrst nrst 0 10f
cnpfw npfw 0 10f
@BIAS@
* the gates with good and warn low, nRST and nPFW held at 0.3 V, where bench ramp reads the
* thresholds, for the drivers' resistance
xpull rail 0 0 0 rail rail rail prun pnrst pnpfw phys physw rst_logic
vpull pnrst 0 0.3
vpullw pnpfw 0 0.3
.control
save v(rail) v(tap) v(good) i(vpull) i(vpullw)
@WRDATA@@TRANSIENTS@
* the drivers at the corner's temperature
option temp=@TEMP@
op
let r_pull = 0.3/abs(i(vpull))
let r_pullw = 0.3/abs(i(vpullw))
print r_pull r_pullw
.endc
.end
"""

COMPARATOR_GAIN = """comparator gain: DC sweep of inp by 1 uV steps about the trip, inn at vbg, at the threshold's rail
@INCLUDES@.options method=gear reltol=1e-4
vrail rail 0 @RAIL@
vref vbg 0 @VBG@
vtap tap 0 @VBG@
xcomp rail 0 tap vbg good nb pa comp
cgood good 0 6f
@BIAS@
.control
save v(good) v(rail)
dc vtap @LOW@ @HIGH@ 1u
@WRDATA@wrdata comparator_gain.txt v(good)
.endc
.end
"""

COMPARATOR_RUN = """option temp=@T@
tran 5n 75u 0 0.1u
wrdata comparator_@N@.txt v(rail) v(tap) v(good)
"""

SENSE = """sense: divider, both comparators, timer, logic and loads on the ramp bench's falling slope, vbg from a source
@INCLUDES@@OPTIONS@

* rail: cold ramp to vdd in 5 us, 40 us for the release, then through each falling threshold at
* bench ramp's 1e3 V/s, from 30 mV above it, and 2e5 V/s between
vsrc src 0 @RAIL@
xfeed src pin 0 rail_feed
vmeas pin rail 0
vref ref 0 @VBG@
rref ref vbg 10k
cvbg vbg 0 12f
* the blocks as the top wires them, bgok and mr_ok high
xdiv   rail 0 tap tapw hys hysw rail_div
xcomp  rail 0 tap vbg good nb pa comp
xcompw rail 0 tapw vbg warn nb pa comp
xtimer rail 0 run done rel_timer
xlogic rail 0 good warn rail rail done run nrst npfw hys hysw rst_logic
xload pin 0 nrst nrst_load
xloadw pin 0 npfw nrst_load
cw_tap tap 0 4f
cw_tapw tapw 0 4f
cw_hys hys 0 6f
cw_hysw hysw 0 6f
cw_good good 0 6f
cw_warn warn 0 6f
cw_run run 0 6f
cw_done done 0 4f
cw_nrst nrst 0 10f
cw_npfw npfw 0 10f
@BIAS@
.control
save v(src) v(pin) v(tap) v(tapw) v(good) v(warn) v(nrst) v(npfw) i(vmeas)
stop when time > @T_SLOW@ when v(nrst) < 0.05
tran 0.2u @T_STOP@ 0 0.5u uic
@WRDATA@wrdata sense.txt v(src) v(pin) v(tap) v(tapw) v(good) v(warn) v(nrst) v(npfw) i(vmeas)
.endc
.end
"""

# the manual reset input alone, bgok high: NMR from a source, slowly down and up for the Schmitt,
# then a step down and up for the filter; beside it a second one with bgok low, NMR held at 0 V, for
# the strong pull-up
MR = """manual reset input: Schmitt, filter and pull-ups of mr_in
@INCLUDES@.options method=gear reltol=1e-4
vsrc src 0 pwl(0 0 5u {vdd})
xfeed src pin 0 rail_feed

* NMR: with the rail to 10 us, 30 us down to 0 V, 5 us there, 30 us back up, a step down at 80 us
* and up at 85 us; 10 ns edges
vnmr nmr 0 pwl(0 0 5u {vdd} 10u {vdd} 40u 0 45u 0 75u {vdd} 80u {vdd} 80.01u 0 85u 0 85.01u {vdd} 90u {vdd})
xmr pin 0 nmr pin mr_ok mr_in
cmr_ok mr_ok 0 6f

vboth nboth 0 0
xboth pin 0 nboth 0 both_ok mr_in
cboth_ok both_ok 0 6f

.control
save v(pin) v(nmr) v(mr_ok) v(xmr.filt) i(vnmr) i(vboth)
tran 5n 90u 0 10n
@WRDATA@wrdata mr.txt v(pin) v(nmr) v(mr_ok) v(xmr.filt)
* the pull-ups push their current into each NMR source
meas tran i_keep avg i(vnmr) from=42u to=45u
meas tran i_both avg i(vboth) from=42u to=45u
print i_keep i_both
.endc
.end
"""

TIMER = """timer: rel_timer charging once run rises, its capacitor alone, and its Schmitt with its capacitor forced
@INCLUDES@.options method=gear reltol=1e-4 abstol=1e-10
vsrc src 0 pwl(0 0 5u {vdd})
xfeed src pin 0 rail_feed
vrin rin 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
xrn run rin 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xrp run rin pin pin sg13_hv_pmos w=2u l=0.45u ng=1
xtimer pin 0 run done rel_timer
crun run 0 6f
cdone done 0 4f

* the timer's capacitor alone, charged at 1 V/us
vcs cs 0 pwl(0 0 1u 0 2u 1)
xcs cs 0 cap_cmim @CAP@

* a second timer, run high, its capacitor forced up and down at 0.15 V/us
vforced forced 0 {vdd}
xforced forced 0 forced fdone rel_timer
vforce xforced.cap 0 pwl(0 0 10u 0 {10u + vdd/0.15e6} {vdd} {10u + 2*vdd/0.15e6} 0)
cfdone fdone 0 4f

.control
save v(pin) v(run) v(xtimer.cap) v(xtimer.full) i(vcs) v(xforced.cap) v(xforced.full)
tran 20n 60u 0 0.1u
@WRDATA@wrdata timer.txt v(pin) v(run) v(xtimer.cap) v(xtimer.full) v(xforced.cap) v(xforced.full)
meas tran icap avg i(vcs) from=1.2u to=1.9u
let c_timer = -icap*1e-6
print c_timer
.endc
.end
"""

# the model on the sense path's rail, for its output resistance and switching current
MODEL_SENSE = """model on the sense path's rail
@HEADER_ONLY@.include "@FIXTURE@"
@OPTIONS@
vsrc src 0 @RAIL@
xfeed src pin 0 rail_feed
n1 pin 0 nrst nmr npfw trw
@CARD@
@GRID@
xnmr nmr 0 nmr_open
xloadw pin 0 npfw nrst_load
xload pin 0 nrst nrst_load
.control
pre_osdi @OSDI@
save v(src) v(pin) v(nrst) v(npfw)
stop when time > @T_SLOW@ when v(nrst) < 0.05
tran 0.2u @T_STOP@ 0 @MAXSTEP@ uic
@WRDATA@wrdata @OUT@ v(src) v(pin) v(nrst) v(npfw)
.endc
.end
"""

# the falling part of bench ramp, for the model and for the transistors
FALL = """@TITLE@
@INCLUDES@@OPTIONS@
vsrc src 0 pwl(0 0 @T_TOP@ {vdd} @T_HOLD@ {vdd} @T_THREE@ 3.0 @T_LOW@ 2.55 @T_BOTTOM@ 2.5)
xfeed src pin 0 rail_feed
@DUT@
* NMR open into 3 pF of pin load; NPFW into the same logic load as NRST
xnmr nmr 0 nmr_open
xloadw pin 0 npfw nrst_load
xload pin 0 nrst nrst_load
.control
@PRE@save v(src) v(pin) v(nrst) v(npfw)
stop when time > @T_HOLD@ when v(nrst) < 0.05
tran 0.2u @T_BOTTOM@ 0 @MAXSTEP@ uic
@WRDATA@wrdata @OUT@ v(src) v(pin) v(nrst) v(npfw)
.endc
.end
"""


class Corner:
    def __init__(self, name, vdd, temp, header, netlist, folder):
        self.name, self.vdd, self.temp = name, vdd, temp
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)


def fall_times(vdd, tramp=TRAMP):
    t_hold = tramp + HOLD
    t_three = t_hold + max((vdd - 3.0) / FAST, 10e-9)
    t_low = t_three + 0.45 / SLOW
    return {"t_top": tramp, "t_hold": t_hold, "t_three": t_three, "t_low": t_low, "t_bottom": t_low + 0.05 / FAST}


def sense_times(vdd, vth, vpfw):
    """The sense path's rail: a cold ramp to vdd in 5 us and 40 us there, then slow (bench ramp's 1e3 V/s)
    from 30 mV above the warning's threshold vpfw (or from vdd, if that is lower) to 10 mV below it, fast
    (2e5 V/s) to 30 mV above the reset's vth, and slow to 40 mV below it; one slow stretch where the two
    lie within 50 mV. 30 mV of slow fall, 30 us, holds the 20 us of steady fall that the fits read
    before each edge, after over 20 of the taps' 1 us time constants."""
    start, stop = min(vpfw + 0.03, vdd), vth - 0.04
    t_slow = 45e-6 + max((vdd - start) / FAST, 10e-9)
    points = [(0.0, 0.0), (5e-6, vdd), (45e-6, vdd), (t_slow, start)]
    after, before = vpfw - 0.01, vth + 0.03
    if after - before > 0.01:
        points.append((points[-1][0] + (start - after) / SLOW, after))
        points.append((points[-1][0] + (after - before) / FAST, before))
    points.append((points[-1][0] + (points[-1][1] - stop) / SLOW, stop))
    rail = "pwl(" + " ".join(f"{time:.9g} {level:.9g}" for time, level in points) + ")"
    return {"rail": rail, "t_slow": t_slow, "t_stop": points[-1][0]}


# the nodes that bench bgloop sets before its operating point: the blocks' ports and the inner
# nodes of the bias cell, amplifier, core and start-up
STATE = ["pg", "ctl", "va", "vb", "vbg", "nb", "pb", "pa", "bs", "bgok", "kick", "xbias.ng", "xbias.nr",
         "xamp.o1", "xamp.d1", "xamp.tail", "xamp.z", "xamp.hs", "xamp.sa", "xamp.sb", "xcore.e2", "xcore.e3", "xstart.n0", "xstart.ck",
         "xstart.kn", "xstart.cg", "xstart.bk", "xstart.bg", "xstart.kb", "xstart.rok", "xstart.dd", "xstart.rbad", "xstart.ng"]


def state_lines():
    """.param and .nodeset lines of the bandgap's state, and the control lines that set them from a transient's end."""
    names = [f"ns{index}" for index in range(len(STATE))]
    lines = [".param " + " ".join(f"{name}=0" for name in names)]
    lines += [f".nodeset v({node})={{{name}}}" for node, name in zip(STATE, names)]
    alter = "".join(f"let tmp = v({node})[k]\nalterparam {name} = $&tmp\n" for node, name in zip(STATE, names))
    return {"nodesets": "\n".join(lines), "alterparams": alter, "state": " ".join(f"v({node})" for node in STATE)}


def temperature_sweeps(start, most=5.0):
    """Steps of at most 5 C from the corner's temperature to 125 C and to -40 C, each landing on its end.

    The stop lies a tenth of a step past the end, so that rounding in ngspice's sweep keeps the last point.
    """
    sweeps = {}
    for side, end in (("hot", 125.0), ("cold", -40.0)):
        if abs(end - start) > 1e-9:
            step = (end - start) / math.ceil(abs(end - start) / most - 1e-9)
        else:
            step = math.copysign(most, end)
        sweeps[f"{side}_step"], sweeps[f"{side}_end"] = step, end + 0.1 * step
    return sweeps


def capacitor_geometry(netlist):
    """w and l of the cap_cmim on node cap in rel_timer, as the netlist has it."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+rel_timer\b.*?^\.ends", text)
    if not body:
        raise BenchError(f"{netlist} has no rel_timer")
    found = re.findall(r"(?im)^x\S*\s+cap\s+\S+\s+cap_cmim\s+(.*)$", body[0])
    if len(found) != 1:
        raise BenchError(f"rel_timer in {netlist} has {len(found)} cap_cmim on node cap, not one")
    return " ".join(word for word in found[0].split() if re.match(r"(?i)[wl]=", word))


def blocks(corner, env):
    """Run the block decks; return the fitted parameters, the sense path's figures of nRST's and nPFW's falls
    (by output), the printed notes and the sense path's rail."""
    folder = corner.folder
    common = {"includes": includes(corner), "options": OPTIONS, "wrdata": WRDATA, "bias": BIAS}

    def run(name, template, **values):
        return fit.read_figures(simulate(folder, name, fill(template, **values, **common), env))

    def read(name, *columns, rows=2):
        return fit.read_table(folder / name, columns, rows)

    # divider: the four ratios, and the string's five segments that give them
    ratios = fit.need(run("divider", DIVIDER, rail_ref=RAIL_REF, rail_rise=RAIL_RISE, rail_pfw=RAIL_PFW,
                          rail_pfw_rise=RAIL_PFW_RISE), *fit.RATIOS)
    ratios = dict(zip(fit.RATIOS, ratios))
    params = fit.fit_divider(ratios)

    # bandgap
    t_up = 5e-6 + (RAIL_REF - 1.5) / 1e4
    figures = run("bandgap", BANDGAP, rail_ref=RAIL_REF, t_up=t_up, t_end=t_up + 30e-6, temp=corner.temp,
                  **temperature_sweeps(corner.temp), **state_lines())
    ramp_vbg, vbg, op_idd = fit.need(figures, "ramp_vbg", "op_vbg", "op_idd")
    if abs(ramp_vbg - vbg) > 1e-3:
        raise BenchError(f"the bandgap's operating point ({vbg:.4f} V) is not the state that its start-up "
                         f"reached ({ramp_vbg:.4f} V)")
    bandgap, residual = fit.fit_bandgap(
        read("bandgap_ramp.txt", "time", "v(pin)", "v(vbg)", "v(bgok)"),
        [read(name, "v-sweep", "v(vbg)") for name in ("bandgap_rail_up.txt", "bandgap_rail_down.txt")],
        [read(name, "temp-sweep", "v(vbg)", rows=1) for name in ("bandgap_hot.txt", "bandgap_cold.txt")],
        RAIL_REF, TREF)
    params.update(bandgap)
    ratio, ratio_w = ratios["ratio_fall"], ratios["ratio_pfw"]
    vth, vpfw = vbg / ratio, vbg / ratio_w
    notes = {"vbg_v": vbg, "vbg_fit_residual_mv": 1e3 * residual, "bgok_rail_v": params["bgok_rail"]}
    # the four thresholds at the comparators' DC trip, as bench divider prints them
    notes.update({f"v{name[6:]}_nominal_v": vbg / ratios[name] for name in fit.RATIOS})

    # comparator: trips on the slow fall, delays, the driver's resistance; its DC gain
    runs = "".join(fill(COMPARATOR_RUN, t=temperature, n=index) for index, temperature in enumerate(TEMPERATURES))
    low = vth - 0.015
    r_pull, r_pullw = fit.need(run("comparator", COMPARATOR, vth=vth, v_high=vth + 0.015, v_low=low, ratio=ratio,
                                   vbg=vbg, step_up=vbg + 0.02 - ratio * low, step_down=vbg - 0.02 - ratio * low,
                                   transients=runs, temp=corner.temp), "r_pull", "r_pullw")
    columns = ("time", "v(rail)", "v(tap)", "v(good)")
    ramps = {temperature: fit.comparator_ramp(read(f"comparator_{index}.txt", *columns), vbg)
             for index, temperature in enumerate(TEMPERATURES)}
    run("comparator_gain", COMPARATOR_GAIN, rail=vth, vbg=vbg, low=vbg - 2e-3, high=vbg + 2e-3)
    _, dc_gain = fit.trip_point(read("comparator_gain.txt", "v-sweep", "v(good)"), vth)
    comparator = fit.fit_comparator(ramps, corner.temp, -SLOW * ratio, TREF, vth, dc_gain)
    params.update(comparator, r_out=r_pull)
    notes.update(comp_trip_mv=1e3 * np.interp(corner.temp, TEMPERATURES, [ramps[t][0] for t in TEMPERATURES]),
                 comp_tpd_fall_us=1e6 * comparator["tau_comp"] * math.log(2), r_pullw_ohm=r_pullw)

    # manual reset input
    figures = run("mr", MR)
    mr = fit.fit_mr(read("mr.txt", "time", "v(pin)", "v(nmr)", "v(mr_ok)", "v(xmr.filt)"), figures,
                    fit.declarations()["tau_schmitt"][0])
    params.update({key: mr[key] for key in ("i_keep", "i_strong", "k_mr_low", "k_mr_high", "tau_mr")})
    notes.update(mr_press_block_ns=1e9 * mr["press"], mr_release_block_ns=1e9 * mr["release"])

    # sense path, through the warning's threshold, then the reset's
    times = sense_times(corner.vdd, vth, vpfw)
    run("sense", SENSE, vbg=vbg, **times)
    wave = read("sense.txt", "time", "v(src)", "v(pin)", "v(tap)", "v(tapw)", "v(good)", "v(warn)", "v(nrst)",
                "v(npfw)", "i(vmeas)")
    sense = {"v(nrst)": fit.fit_sense(wave, ratio, vbg),
             "v(npfw)": fit.fit_sense(wave, ratio_w, vbg, "v(tapw)", "v(warn)", "v(npfw)")}
    reset, warning = sense["v(nrst)"], sense["v(npfw)"]
    # the sense path's rail current less the two 0.5 uA bias units, which the bandgap's deck counts
    rest = fit.rest_current(wave, "i(vmeas)", reset["turns"] - 20e-6, reset["turns"] - 2e-6) - 1e-6
    params.update(tau_tap=reset["tau_tap"], tau_tapw=warning["tau_tap"], i_q=op_idd + rest)
    notes.update(tap_lag_mv=1e3 * reset["lag"] / ratio, sense_trip_mv=1e3 * reset["trip"],
                 droop_block_mv=1e3 * reset["droop"], nrst_fall_block_ns=1e9 * reset["fall_time"],
                 vfall_sense_block_v=reset["vfall"],
                 tapw_lag_mv=1e3 * warning["lag"] / ratio_w, sense_trip_w_mv=1e3 * warning["trip"],
                 droop_w_block_mv=1e3 * warning["droop"], npfw_fall_block_ns=1e9 * warning["fall_time"],
                 vpfw_sense_block_v=warning["vfall"])

    # timer
    c_timer, = fit.need(run("timer", TIMER, cap=capacitor_geometry(corner.netlist)), "c_timer")
    timer = fit.fit_timer(read("timer.txt", "time", "v(pin)", "v(run)", "v(xtimer.cap)", "v(xtimer.full)",
                               "v(xforced.cap)", "v(xforced.full)"), corner.vdd, c_timer)
    params.update({key: timer[key] for key in ("c_timer", "r_timer", "k_high", "k_low")})
    notes["timer_delay_us"] = 1e6 * timer["delay"]
    return params, sense, notes, times


# the model

def compile_model(folder):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise BenchError("openvaf is not installed: the model cannot be compiled")
    target = folder / "tinyrailwatch.osdi"
    done = subprocess.run([openvaf, str(fit.VA), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {fit.VA}; see {folder / 'openvaf.log'}")
    return target


OUTPUTS = ("v(nrst)", "v(npfw)")
COLUMNS = ("time", "v(src)", "v(pin)", "v(nrst)", "v(npfw)")


def grid(falls):
    """A source whose corners put time points through each output's fall at falls: every 1 ns from 300 ns
    before, every 50 ps from 30 ns before to 30 ns after.

    The model's states turn within a step that its smooth stretch before allows, so without these points
    a step can jump the start of the fall, and the pin's droop as the output crosses 0.3 V then moves by up
    to a millivolt from run to run; with them it stays within 0.1 mV.
    """
    # on a 1 ps raster, so that two points that print alike are one point
    points = np.unique(np.round(np.concatenate([np.concatenate([np.arange(fall - 300e-9, fall - 30e-9, 1e-9),
                                                                np.arange(fall - 30e-9, fall + 30e-9, 50e-12)])
                                                for fall in falls]) / 1e-12) * 1e-12)
    words = [f"{value:.12g} 0" for value in points if value > 0]
    lines = ["vgrid grid 0 pwl(" + " ".join(words[:8])]
    lines += [f"+ {' '.join(words[index:index + 8])}" for index in range(8, len(words), 8)]
    return "\n".join(lines) + ")\nrgrid grid 0 1meg"


def fall_moments(waves):
    return {out: fit.edge(waves, out)["falls"] for out in OUTPUTS}


def run_model(corner, env, build, name, passes=4, falls=None):
    """The model through a deck: once to find nPFW's and nRST's falls (unless falls, from an earlier run
    on the same rail, gives them), then with time points through every place where each fall has been
    seen, until each fall lands within 20 ns of one of them, inside its points' 50 ps stretch (20 uV of the
    rail at its 1 V/ms). An output's fall can take two places by turns, each where the other run's points
    put it (the warning's at tt, 14.2 ns apart, and at fast 116.8 ns); with points at both it keeps one."""
    if falls is None:
        simulate(corner.folder, f"{name}_find", build("", f"{name}_find.txt"), env)
        falls = fall_moments(fit.read_table(corner.folder / f"{name}_find.txt", COLUMNS))
    seen = {out: [falls[out]] for out in OUTPUTS}
    for attempt in range(passes):
        simulate(corner.folder, name, build(grid([moment for out in OUTPUTS for moment in seen[out]]),
                                            f"{name}.txt"), env)
        waves = fit.read_table(corner.folder / f"{name}.txt", COLUMNS)
        now = fall_moments(waves)
        off = max(min(abs(now[out] - moment) for moment in seen[out]) for out in OUTPUTS)
        if off < 20e-9:
            return waves
        for out in OUTPUTS:
            seen[out].append(now[out])
    raise BenchError(f"{name}: an output's fall still landed {1e9 * off:.1f} ns from every place its points "
                     f"were put after {passes} passes")


def run_model_sense(corner, env, osdi, params, times, name, falls=None):
    """The model on the sense path's rail: the edges of nRST and nPFW, by output."""
    def build(extra, out):
        return fill(MODEL_SENSE, header_only=f'.include "{corner.header}"\n', fixture=FIXTURE, options=OPTIONS,
                    card=fit.model_card("trw", params), grid=extra, osdi=osdi, wrdata=WRDATA, out=out,
                    maxstep=MODEL_STEP, **times)
    waves = run_model(corner, env, build, name, falls=falls)
    return {out: fit.edge(waves, out) for out in OUTPUTS}


def moments(edges):
    """Where each output fell in a run of the model on the sense path's rail."""
    return {out: edges[out]["falls"] for out in OUTPUTS}


# the switching current that each output's droop sets: i_sw on good (nRST), i_sww on warn (nPFW)
CROWBARS = {"i_sw": "v(nrst)", "i_sww": "v(npfw)"}


def calibrate(corner, env, osdi, params, sense, times):
    """r_out to the sense path's nRST fall time from 0.9 of the rail to 0.3 V, from the driver's resistance
    at 0.3 V, then i_sw and i_sww to the sense path's pin droop as nRST and nPFW fall, by runs of the model
    on the same rail. The two falls lie 140 mV of rail, over 100 us, apart, so each current is set by its
    own secant on the same runs."""
    params = dict(params, i_sw=0.0, i_sww=0.0)
    tried, got = [], None
    for step in range(6):
        got = run_model_sense(corner, env, osdi, params, times, f"model_sense_r{step}", got and moments(got))
        tried.append((params["r_out"], got["v(nrst)"]["fall_time"]))
        if abs(got["v(nrst)"]["fall_time"] / sense["v(nrst)"]["fall_time"] - 1) < 0.02:
            break
        if len(tried) == 1:
            after = params["r_out"] * sense["v(nrst)"]["fall_time"] / got["v(nrst)"]["fall_time"]
        else:
            after = fit.secant(*tried[-2], *tried[-1], sense["v(nrst)"]["fall_time"])
        params["r_out"] = min(max(after, 50.0), 1e5)
    else:
        raise BenchError(f"the model's nRST fall stays {1e9 * got['v(nrst)']['fall_time']:.2f} ns against the "
                         f"sense path's {1e9 * sense['v(nrst)']['fall_time']:.2f} ns")
    targets = {name: sense[out]["droop"] for name, out in CROWBARS.items()}
    tried = {name: [(0.0, got[out]["droop"])] for name, out in CROWBARS.items()}
    trial = {name: 300e-6 for name in CROWBARS}

    def settled(name):
        current, droop = tried[name][-1]
        return abs(droop - targets[name]) < 0.05e-3 or (current == 0.0 and droop >= targets[name])

    for step in range(1, 8):
        if all(settled(name) for name in CROWBARS):
            break
        if step == 7:
            late = [name for name in CROWBARS if not settled(name)]
            raise BenchError(f"the model's pin droop did not settle on the sense path's for {', '.join(late)}")
        values = {name: tried[name][-1][0] if settled(name) else trial[name] for name in CROWBARS}
        got = run_model_sense(corner, env, osdi, dict(params, **values), times, f"model_sense_i{step}", moments(got))
        for name, out in CROWBARS.items():
            if settled(name):
                continue
            tried[name].append((values[name], got[out]["droop"]))
            trial[name] = min(max(fit.secant(*tried[name][-2], *tried[name][-1], targets[name]), 0.0), 0.05)
    params.update({name: tried[name][-1][0] for name in CROWBARS})
    return params, got


def fall_deck(corner, dut, title, out, pre="", maxstep=0.5e-6, tramp=TRAMP, options=OPTIONS):
    # the model's decks need only the models of the load; the transistors' need the cells too
    models = includes(corner) if not pre else f'.include "{corner.header}"\n.include "{FIXTURE}"\n'
    return fill(FALL, title=title, includes=models, options=options, dut=dut, pre=pre, wrdata=WRDATA, out=out,
                maxstep=maxstep, **fall_times(corner.vdd, tramp))


def model_fall(corner, env, osdi, params, out="model_fall", tramp=TRAMP, temp=None):
    pre = f"pre_osdi {osdi}\n" + (f"option temp={temp:g}\n" if temp is not None else "")

    def build(extra, name):
        dut = "n1 pin 0 nrst nmr npfw trw\n" + fit.model_card("trw", params) + ("\n" + extra if extra else "")
        return fall_deck(corner, dut, "model: the falling part of bench ramp", name, pre=pre, maxstep=MODEL_STEP,
                         tramp=tramp)
    return run_model(corner, env, build, out)


def transistor_fall(corner, env):
    dut = f'.include "{TOP}"\nx1 pin 0 nrst nmr npfw tinyrailwatch'
    # KLU: the same equations as bench ramp's Sparse 1.3, in about 80% of the time (vfall and vpfw within
    # 0.1 uV of Sparse's at tt); the monitor's 349-unit string made this run the bench's longest
    deck = fall_deck(corner, dut, "transistors: the falling part of bench ramp", "tran_fall.txt",
                     options=OPTIONS + "\n.options klu")
    simulate(corner.folder, "tran_fall", deck, env)
    return fit.read_table(corner.folder / "tran_fall.txt", COLUMNS)


def note(corner):
    return (f"tinyrailwatch model parameters at corner {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), fitted by\n"
            f"model/model_bench.py from block simulations with {corner.header.name} and {corner.netlist.name}")


def bench(corner, fit_only=False):
    env = spice_env(corner.folder)
    params, sense, notes, times = blocks(corner, env)
    osdi = compile_model(corner.folder)
    defaults = {name: declared[0] for name, declared in fit.declarations().items()}
    params, final = calibrate(corner, env, osdi, dict(defaults, **params), sense, times)
    params = fit.write_params(corner.folder / "model.params", params, note(corner))
    figures = dict(notes, droop_model_mv=1e3 * final["v(nrst)"]["droop"], vfall_sense_model_v=final["v(nrst)"]["vfall"],
                   droop_w_model_mv=1e3 * final["v(npfw)"]["droop"], vpfw_sense_model_v=final["v(npfw)"]["vfall"],
                   npfw_fall_model_ns=1e9 * final["v(npfw)"]["fall_time"],
                   r_out_ohm=params["r_out"], i_sw_ua=1e6 * params["i_sw"], i_sww_ua=1e6 * params["i_sww"])
    if not fit_only:
        model = model_fall(corner, env, osdi, params)
        transistors = transistor_fall(corner, env)
        for name, out in (("vfall", "v(nrst)"), ("vpfw", "v(npfw)")):
            model_v = fit.falling_threshold(model, out)
            tran_v = fit.falling_threshold(transistors, out)
            figures.update({f"{name}_model_v": model_v, f"{name}_tran_v": tran_v,
                            f"{name}_err_mv": fit.compare(model_v, tran_v, f"{out} falling threshold")})
    return figures


def corner_from_env():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run by signoff as the command of bench model: {', '.join(missing)} not set")
    return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                  os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])


# records of the fitted model, outside the sign-off

def collect(runs, target):
    """The parameter file and model header of a fit-only run of bench model, checked, as TARGET.params and
    TARGET.header.spice."""
    found = sorted(Path(runs).glob("spec/model/*/model.params"))
    if len(found) != 1:
        logs = sorted(Path(runs).glob("spec/model/*/command.log"))
        said = "no run of bench model there"
        if logs:
            said = "the bench said:\n" + "".join(logs[0].read_text().splitlines(True)[-5:])
        raise BenchError(f"{runs} holds {len(found)} fitted parameter files, not one; {said}")
    params = fit.read_params(found[0])
    header = found[0].parent / "header.spice"
    if not header.is_file():
        raise BenchError(f"no header.spice beside {found[0]}")
    target = Path(target)
    fit.write_params(target.with_suffix(".params"), params, "".join(
        line[2:] for line in found[0].read_text().splitlines(True) if line.startswith("# ")).rstrip("\n"))
    shutil.copyfile(header, target.with_suffix(".header.spice"))
    print(f"{target.with_suffix('.params')}: fitted at {found[0].parent.name}")


def header_corner(header, name, folder):
    """vdd and temperature of a corner from the model header that signoff wrote for it."""
    text = Path(header).read_text()
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", text)
    temp = re.search(r"(?m)^\.temp (\S+)", text)
    if not (vdd and temp):
        raise BenchError(f"{header} gives no .param vdd and .temp")
    return Corner(name, float(vdd[1]), float(temp[1]), header, header, folder)


def ramp_figures(waves):
    """vfall, the highest nRST from a 1.2 V rail to vfall on the cold ramp, the source's rail when nRST is
    released (the source's: nRST's own rising edge draws the pin down by millivolts as it crosses), and the
    falling warning threshold vpfw."""
    vfall = fit.falling_threshold(waves)
    time, source, rail, nrst = waves["time"], waves["v(src)"], waves["v(pin)"], waves["v(nrst)"]
    released = measure.crossing(time, nrst - 0.5 * rail, 0.0, "up")
    window = (time <= (released if released is not None else time[-1])) & (rail >= 1.2) & (rail <= vfall)
    return {"vfall_v": vfall, "nrst_low_max_v": float(nrst[window].max()) if window.any() else math.nan,
            "release_src_v": measure.value_at(time, source, released) if released is not None else math.nan,
            "vpfw_v": fit.falling_threshold(waves, "v(npfw)")}


def sweeps(corner, params, osdi, temperatures, ramps):
    """The model through the falling part of bench ramp at each temperature, and after each cold ramp."""
    env = spice_env(corner.folder)
    rows = []
    for temperature in temperatures:
        waves = model_fall(corner, env, osdi, params, f"temp_{temperature:+05.0f}", temp=temperature)
        rows.append(dict(sweep="temperature", temp_c=temperature, tramp_s=TRAMP, **ramp_figures(waves)))
    for tramp in ramps:
        waves = model_fall(corner, env, osdi, params, f"ramp_{tramp:.0e}", tramp=tramp)
        rows.append(dict(sweep="cold ramp", temp_c=corner.temp, tramp_s=tramp, **ramp_figures(waves)))
    return rows


def write_rows(path, corner, rows):
    names = list(rows[0])
    lines = [f"# model of tinyrailwatch at corner {corner.name} ({corner.vdd:g} V), falling part of bench ramp",
             ",".join(names)]
    for row in rows:
        lines.append(",".join(f"{row[name]:.6g}" if isinstance(row[name], float) else str(row[name]) for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["collect"]:
        parser = argparse.ArgumentParser(prog="model_bench.py collect", description=collect.__doc__)
        parser.add_argument("runs")
        parser.add_argument("target")
        args = parser.parse_args(argv[1:])
        work = lambda: collect(args.runs, args.target)  # noqa: E731
    elif argv[:1] == ["sweeps"]:
        parser = argparse.ArgumentParser(prog="model_bench.py sweeps", description=sweeps.__doc__)
        parser.add_argument("--corner", required=True)
        parser.add_argument("--params", required=True)
        parser.add_argument("--header", required=True, help="the corner's models, as signoff wrote them for the fit")
        parser.add_argument("--osdi", required=True)
        parser.add_argument("--out", required=True, help="a folder for the decks, logs and the table CORNER.csv")
        args = parser.parse_args(argv[1:])

        def work():
            folder = (Path(args.out) / args.corner).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            corner = header_corner(Path(args.header).resolve(), args.corner, folder)
            if not Path(args.osdi).is_file():
                raise BenchError(f"no compiled model {args.osdi}: run make model")
            rows = sweeps(corner, fit.read_params(args.params), Path(args.osdi).resolve(),
                          [float(value) for value in range(-40, 126, 5)], [TRAMP, 10e-3, 100e-3])
            write_rows(Path(args.out) / f"{args.corner}.csv", corner, rows)
            for row in rows:
                print(f"{args.corner} {row['sweep']:11} {row['temp_c']:6.1f} C  tramp {row['tramp_s']:.0e} s  "
                      f"vfall {row['vfall_v']:.4f} V  vpfw {row['vpfw_v']:.4f} V  "
                      f"nrst_low_max {row['nrst_low_max_v']:.2e} V  released at {row['release_src_v']:.4f} V")
    else:
        parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
        parser.add_argument("--fit-only", action="store_true",
                            help="block simulations, fit and compile; no falling ramps")
        args = parser.parse_args(argv)

        def work():
            corner = corner_from_env()
            fit_only = args.fit_only or float(os.environ.get("SIGNOFF_FIT_ONLY", "0") or 0) > 0
            for name, value in bench(corner, fit_only).items():
                print(f"{name} = {value:.6g}")
    try:
        work()
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
