#!/usr/bin/env python3
"""Fit of the Verilog-A model model/tinyrailwatch.va from block simulations, its parameter files,
and the comparison of its falling thresholds (nRST's and nPFW's) with the transistors'.

Each fit takes what a block deck of model/model_bench.py wrote (wrdata tables and printed
figures) and returns model parameters by their names in the .va file. A missing, garbled or
implausible block result raises FitError, never a default.

    model_fit.py check PARAMS [PARAMS ...]     a parameter file against the model's declarations
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

VA = ROOT / "model" / "tinyrailwatch.va"
LOW = measure.LOW


class FitError(Exception):
    """A block result is missing, garbled or out of the range that the fit can stand on."""


# block results

def read_table(path, columns=(), rows=2):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by lower-case vector name.

    The first column keeps its own name (time, temp-sweep, v-sweep). Rows must be numeric and
    finite; a DC sweep may run either way, so only a transient's time must not run backwards.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no block result {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < rows + 1:
        raise FitError(f"{path}: fewer than {rows} rows")
    names = [name.lower() for name in lines[0]]
    if any(len(words) != len(names) for words in lines[1:]):
        raise FitError(f"{path}: {len(names)} names but rows of another width")
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise FitError(f"{path}: a row is not numeric") from None
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: non-finite values")
    table = {name: data[:, index] for index, name in enumerate(names)}
    if names[0] == "time" and np.any(np.diff(table["time"]) < 0):
        raise FitError(f"{path}: time runs backwards")
    missing = [name for name in columns if name.lower() not in table]
    if missing:
        raise FitError(f"{path}: lacks {', '.join(missing)}")
    return table


_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """{name: value} of the lines 'name = number' that ngspice's print writes; others are ignored."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise FitError(f"figure {match[1]} is not a number: {match[2]!r}") from None
    return found


def need(figures, *names):
    """The figures' values in order; FitError naming every one that is missing or not finite."""
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise FitError(f"the block results lack {', '.join(missing)}")
    return [figures[name] for name in names]


def columns(waves, *names):
    """The named columns of a block result; FitError naming those it lacks."""
    missing = [name for name in names if name not in waves]
    if missing:
        raise FitError(f"the block result lacks {', '.join(missing)}")
    return [waves[name] for name in names]


# polynomials

def polyfit(x, y, degree, centre=0.0):
    """Coefficients c0..c_degree of sum c_k (x - centre)^k by least squares, and the largest residual."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError("polynomial fit: x and y differ in shape")
    if len(np.unique(x)) <= degree:
        raise FitError(f"polynomial fit: {len(np.unique(x))} distinct points for degree {degree}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("polynomial fit: non-finite points")
    shifted = x - centre
    matrix = np.vander(shifted, degree + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    residual = float(np.max(np.abs(matrix @ coefficients - y)))
    return [float(value) for value in coefficients], residual


def polyval(coefficients, x, centre=0.0):
    shifted = np.asarray(x, float) - centre
    return sum(value * shifted ** power for power, value in enumerate(coefficients))


# bandgap

def fit_bandgap(ramp, rail_sweeps, temperature_sweeps, rail_ref, tref, degree=4, residual_max=0.5e-3):
    """vbg(T) at rail_ref as a polynomial about tref, its rail slope, the rail at which it starts and bgok's rail.

    ramp: the cold start (time, v(pin), v(vbg), v(bgok)); rail_sweeps: DC sweeps of the rail (v-sweep, v(vbg));
    temperature_sweeps: DC sweeps of temperature (temp-sweep, v(vbg)) at rail_ref.
    """
    temps = np.concatenate([sweep["temp-sweep"] for sweep in temperature_sweeps])
    vbg = np.concatenate([sweep["v(vbg)"] for sweep in temperature_sweeps])
    temps, index = np.unique(temps, return_index=True)
    vbg = vbg[index]
    if temps.min() > -39.5 or temps.max() < 124.5:
        raise FitError(f"vbg(T) covers {temps.min():g} to {temps.max():g} C, not -40 to 125 C")
    if np.any(vbg < 0.5) or np.any(vbg > 1.5):
        raise FitError(f"vbg(T) runs from {vbg.min():.4f} to {vbg.max():.4f} V: the reference is not running")
    coefficients, residual = polyfit(temps, vbg, degree, tref)
    if residual > residual_max:
        raise FitError(f"vbg(T) is {1e3 * residual:.2f} mV from its degree-{degree} polynomial")

    rails = np.concatenate([sweep["v-sweep"] for sweep in rail_sweeps])
    levels = np.concatenate([sweep["v(vbg)"] for sweep in rail_sweeps])
    if np.any(levels < 0.5) or np.any(levels > 1.5):
        raise FitError(f"vbg over the rail runs from {levels.min():.4f} to {levels.max():.4f} V: "
                       "the reference is not running")
    if len(np.unique(rails)) < 3 or rails.min() > rail_ref or rails.max() < rail_ref:
        raise FitError("the rail sweep of vbg does not span the threshold's rail")
    (_, slope), _ = polyfit(rails, levels, 1, rail_ref)

    time, rail, out, bgok = ramp["time"], ramp["v(pin)"], ramp["v(vbg)"], ramp["v(bgok)"]
    final = float(out[-1])
    if abs(final - polyval(coefficients, [ramp_temperature(temperature_sweeps)], tref)[0]) > 2e-3:
        raise FitError(f"vbg at the end of the start-up ({final:.4f} V) is not the operating point's")
    starts = measure.crossing(time, out, 0.5 * final, "up")
    if starts is None:
        raise FitError("vbg never reached half its value on the cold start")
    rises = measure.crossing(time, bgok - 0.5 * rail, 0.0, "up")
    if rises is None:
        raise FitError("bgok never rose on the cold start")
    params = {f"vbg{power}": value for power, value in enumerate(coefficients)}
    params.update(vbg_rail=float(slope), rail_ref=rail_ref, tref=tref,
                  bg_on=float(measure.value_at(time, rail, starts)),
                  bgok_rail=float(measure.value_at(time, rail, rises)))
    return params, residual


def ramp_temperature(temperature_sweeps):
    """The corner's temperature: where every temperature sweep starts."""
    return float(temperature_sweeps[0]["temp-sweep"][0])


# divider

SEGMENTS = ("s_above", "s_lead", "s_middle", "s_foot", "s_footw")
RATIOS = ("ratio_fall", "ratio_rise", "ratio_pfw", "ratio_pfw_rise")


def divider_ratios(shares):
    """The four ratios of the string whose five segments are shares (s_above .. s_footw), each in the
    switch state that the rail passes its threshold in, as the model computes them.

      ratio_fall      tap, footw shorted (good high, warn low)      (lead + middle + foot) / (total - footw)
      ratio_rise      tap, both shorted (good and warn low)         (lead + middle) / (above + lead + middle)
      ratio_pfw       tapw, none shorted (good and warn high)       (middle + foot + footw) / total
      ratio_pfw_rise  tapw, footw shorted                           (middle + foot) / (total - footw)
    """
    above, lead, middle, foot, footw = (shares[name] for name in SEGMENTS)
    total = above + lead + middle + foot + footw
    return {"ratio_fall": (lead + middle + foot) / (total - footw),
            "ratio_rise": (lead + middle) / (above + lead + middle),
            "ratio_pfw": (middle + foot + footw) / total,
            "ratio_pfw_rise": (middle + foot) / (total - footw)}


def fit_divider(figures):
    """The string's five segments, as shares of the whole, from the divider deck's four ratios.

    Four ratios fix the five shares once they add up to 1: footw from the warning's pair, the tap's
    lead from ratio_fall, the foot from ratio_rise, and the rest from the sum.
    """
    fall, rise, pfw, pfw_rise = need(figures, *RATIOS)
    if not 0 < rise < fall < 1:
        raise FitError(f"the reset tap's ratios {fall:g} (falling) and {rise:g} (rising) are not 0 < rise < fall < 1")
    if not 0 < pfw_rise < pfw < fall:
        raise FitError(f"the warning tap's ratios {pfw:g} (falling) and {pfw_rise:g} (rising) are not "
                       f"0 < rise < fall < {fall:g}, the reset tap's")
    footw = (pfw - pfw_rise) / (1 - pfw_rise)
    kept = 1 - footw                                    # the string with footw shorted
    middle_foot = pfw_rise * kept                       # tapw to footw
    lead = fall * kept - middle_foot                    # tap to tapw
    # ratio_rise = (lead + middle) / (kept - foot), with middle = middle_foot - foot
    foot = (lead + middle_foot - rise * kept) / (1 - rise)
    middle = middle_foot - foot
    above = kept - lead - middle_foot
    shares = dict(zip(SEGMENTS, (above, lead, middle, foot, footw)))
    bad = [name for name, value in shares.items() if not 0 < value < 1]
    if bad:
        raise FitError(f"the divider's ratios give segments {', '.join(f'{name} = {shares[name]:g}' for name in bad)}")
    return shares


# comparator

def trip_point(sweep, rail):
    """Input at which the comparator's output crosses half the rail, and the gain there, from a DC sweep of inp."""
    inp, out = sweep["v-sweep"], sweep["v(good)"]
    order = np.argsort(inp)
    inp, out = inp[order], out[order]
    at = measure.crossing(inp, out - 0.5 * rail, 0.0, "up")
    if at is None:
        raise FitError("the comparator's output never crossed half the rail in its DC sweep")
    index = int(np.searchsorted(inp, at))
    low, high = max(index - 2, 0), min(index + 2, len(inp) - 1)
    gain = float((out[high] - out[low]) / (inp[high] - inp[low]))
    if not gain > 0:
        raise FitError("the comparator's output does not rise with its input")
    return float(at), gain


def comparator_ramp(wave, vbg, slow=(20e-6, 50e-6), step_down=65.01e-6):
    """Trip (tap - vbg as good leaves 0.9 of the rail) on the slow fall, and the delay to half the rail after the
    step to 20 mV under vbg, from the comparator's bench."""
    time, rail, tap, good = columns(wave, "time", "v(rail)", "v(tap)", "v(good)")
    turns = measure.crossing(time, good - 0.9 * rail, 0.0, "down", *slow)
    if turns is None:
        raise FitError("the comparator never turned on the slow fall")
    falls = measure.crossing(time, good - 0.5 * rail, 0.0, "down", step_down)
    rises = measure.crossing(time, good - 0.5 * rail, 0.0, "up", slow[1], step_down)
    if falls is None or rises is None:
        raise FitError("the comparator did not follow the 20 mV steps")
    return measure.value_at(time, tap, turns) - vbg, falls - step_down


def fit_comparator(ramps, temp, slope_tap, tref, rail, dc_gain):
    """Offset polynomial in temperature, tanh width and output time constant.

    ramps: {temperature: (trip, delay)} from comparator_ramp; the offset is the trip on the ramp bench's
    slope, less the model's own lag to 0.9 of its swing, 0.105 tau_comp at the tap's slope slope_tap.
    dc_gain: the comparator's, from its DC sweep.
    """
    if len(ramps) < 3:
        raise FitError(f"the comparator's offset needs three temperatures, not {len(ramps)}")
    temps = sorted(ramps)
    trips = [ramps[value][0] for value in temps]
    if max(abs(value) for value in trips) > 0.03:
        raise FitError(f"the comparator trips {1e3 * max(trips, key=abs):.1f} mV from vbg")
    delay = float(np.interp(temp, temps, [ramps[value][1] for value in temps]))
    if not 0 < delay < 1e-4:
        raise FitError(f"the comparator's delay {delay:g} s is not a delay")
    if not dc_gain > 1:
        raise FitError(f"the comparator's gain is {dc_gain:g}")
    tau_comp = delay / math.log(2)
    lag = -slope_tap * 0.105 * tau_comp
    coefficients, _ = polyfit(temps, [trip + lag for trip in trips], 2, tref)
    return {"vos0": coefficients[0], "vos1": coefficients[1], "vos2": coefficients[2], "tau_comp": tau_comp,
            "vwidth": rail / (2 * dc_gain)}


# sense path: divider, both comparators, logic and loads on the falling rail

def slow_window(time, rail, before):
    """The rail's slope over the 20 us of steady fall before 'before', and its line."""
    inside = (time >= before - 20e-6) & (time <= before - 1e-6)
    if inside.sum() < 5:
        raise FitError("too few samples of the steady fall before the trip")
    (level, slope), _ = polyfit(time[inside], rail[inside], 1, before)
    return level, slope


def edge(waves, out="v(nrst)"):
    """The rail at an output's fall (nRST or nPFW) and its droop: the rail's line through the steady fall
    less the rail there."""
    time, rail, pin = columns(waves, "time", "v(pin)", out)
    released = measure.crossing(time, pin - 0.5 * rail, 0.0, "up")
    if released is None:
        raise FitError(f"{out} was never released before the fall")
    starts = measure.crossing(time, pin - 0.9 * rail, 0.0, "down", released + 1e-6)
    falls = measure.crossing(time, pin, LOW, "down", starts) if starts is not None else None
    if falls is None:
        raise FitError(f"{out} never fell below 0.3 V on the falling rail")
    level, slope = slow_window(time, rail, starts)
    vfall = measure.value_at(time, rail, falls)
    droop = level + slope * (falls - starts) - vfall
    return {"vfall": vfall, "droop": droop, "fall_time": falls - starts, "slope": slope, "falls": falls}


def fit_sense(waves, ratio, vbg, tap="v(tap)", comparator="v(good)", out="v(nrst)"):
    """Tap lag, comparator trip on the ramp, pin droop and output fall time from the sense path's falling
    rail: the reset's (tap, good, nRST) or the warning's (tapw, warn, nPFW), with ratio that tap's in the
    switch state that the rail passes its falling threshold in."""
    time, rail, level_tap, turned = columns(waves, "time", "v(pin)", tap, comparator)
    result = edge(waves, out)
    turns = measure.crossing(time, turned - 0.9 * rail, 0.0, "down", result["falls"] - 5e-6)
    if turns is None or turns > result["falls"]:
        raise FitError(f"the comparator's output {comparator} did not turn before {out} fell")
    level, slope = slow_window(time, rail, turns)
    if not -1e5 < slope < -1e1:
        raise FitError(f"the rail falls at {slope:g} V/s, not a slow ramp")
    lag = measure.value_at(time, level_tap, turns) - ratio * level
    tau_tap = lag / (ratio * -slope)
    # a lag of a few ns either way is below what the tables resolve
    if not -0.1e-6 < tau_tap < 1e-4:
        raise FitError(f"{tap} lags the rail by {tau_tap:g} s")
    tau_tap = max(tau_tap, 0.0)
    result.update(tau_tap=tau_tap, lag=lag, trip=measure.value_at(time, level_tap, turns) - vbg, turns=turns)
    return result


def rest_current(waves, name, start, stop):
    time, current = columns(waves, "time", name)
    mean = measure.mean_over(time, current, start, stop)
    if mean is None:
        raise FitError(f"no samples of {name} from {start:g} to {stop:g} s")
    return mean


# release timer

def fit_timer(waves, supply, capacitance):
    """Charge time constant and Schmitt thresholds as shares of the rail.

    waves: run rising into one timer (v(run), v(xtimer.cap), v(xtimer.full)), and a second timer whose
    capacitor is forced up to the rail and back (v(xforced.cap), v(xforced.full)); supply: that rail.
    """
    time, rail, run, cap, full = columns(waves, "time", "v(pin)", "v(run)", "v(xtimer.cap)", "v(xtimer.full)")
    forced, forced_full = columns(waves, "v(xforced.cap)", "v(xforced.full)")
    starts = measure.crossing(time, run - 0.5 * rail, 0.0, "up")
    if starts is None:
        raise FitError("run never rose in the timer's bench")
    trips = measure.crossing(time, full - 0.5 * rail, 0.0, "up", starts)
    if trips is None:
        raise FitError("the timer's Schmitt never turned")
    level = measure.value_at(time, rail, trips)
    inside = (time > starts + 0.5e-6) & (time < trips - 0.2e-6) & (cap < 0.95 * level)
    if inside.sum() < 5:
        raise FitError("too few samples of the timer's charge")
    (_, slope), _ = polyfit(time[inside], np.log(1 - cap[inside] / rail[inside]), 1, starts)
    if not slope < 0:
        raise FitError("the timer's capacitor does not charge")
    tau = -1 / slope
    top = measure.first_time(time, forced >= forced.max() - 1e-3)
    up = measure.crossing(time, forced_full - 0.5 * supply, 0.0, "up", 0.0, top)
    down = measure.crossing(time, forced_full - 0.5 * supply, 0.0, "down", top)
    if up is None or down is None:
        raise FitError("the forced capacitor never turned the timer's Schmitt both ways")
    high, low = measure.value_at(time, forced, up), measure.value_at(time, forced, down)
    if not low < high:
        raise FitError(f"the Schmitt's thresholds {low:g} V (falling) and {high:g} V (rising) have no hysteresis")
    if not 1e-13 < capacitance < 1e-10:
        raise FitError(f"the timer's capacitor reads {capacitance:g} F")
    return {"c_timer": capacitance, "r_timer": tau / capacitance, "k_high": measure.value_at(time, cap, trips) / level,
            "k_low": low / supply, "delay": trips - starts, "k_high_forced": high / supply}


# manual reset input

def fit_mr(waves, figures, tau_schmitt):
    """The keeper's and the strong pull-up's currents into a held-low NMR, the Schmitt's thresholds as
    shares of the rail, and the filter's time constant with the Schmitt's and the buffer's delay.

    waves: NMR forced down and up slowly (v(pin), v(nmr), v(xmr.filt), v(mr_ok)), then stepped down and up;
    the thresholds are the filter node at mr_ok's crossings of half the rail on the slow part, and tau_mr
    sets the model's response to the step down (filt to k_mr_low of the rail, then mr_ok's own
    tau_schmitt to half its swing) to the block's, from NMR through half the rail to mr_ok through half
    the rail. figures: i_keep and i_both, the currents into NMR held at 0 V with bgok high and low.
    """
    time, rail, nmr, filt, ok = columns(waves, "time", "v(pin)", "v(nmr)", "v(xmr.filt)", "v(mr_ok)")
    keep, both = need(figures, "i_keep", "i_both")
    if not 0 < keep < both:
        raise FitError(f"NMR's pull-ups give {keep:g} A (keeper) and {both:g} A (with the strong one): "
                       "not 0 < keeper < both")
    top = measure.first_time(time, nmr >= nmr.max() - 1e-3)
    lowest = measure.first_time(time, nmr <= 1e-3, top)
    if lowest is None:
        raise FitError("NMR never came down to 0 V from its top in the manual reset's deck")
    falls = measure.crossing(time, ok - 0.5 * rail, 0.0, "down", top, lowest)
    rises = measure.crossing(time, ok - 0.5 * rail, 0.0, "up", lowest)
    if falls is None or rises is None:
        raise FitError("mr_ok did not follow NMR's slow fall and rise")
    low = measure.value_at(time, filt, falls) / measure.value_at(time, rail, falls)
    high = measure.value_at(time, filt, rises) / measure.value_at(time, rail, rises)
    if not 0 < low < high < 1:
        raise FitError(f"the Schmitt's thresholds {low:g} (falling) and {high:g} (rising) of the rail "
                       "are not 0 < falling < rising < 1")
    press = measure.crossing(time, nmr - 0.5 * rail, 0.0, "down", rises)
    answer = measure.crossing(time, ok - 0.5 * rail, 0.0, "down", press) if press is not None else None
    if answer is None:
        raise FitError("mr_ok did not follow NMR's step down")
    release = measure.crossing(time, nmr - 0.5 * rail, 0.0, "up", answer)
    back = measure.crossing(time, ok - 0.5 * rail, 0.0, "up", release) if release is not None else None
    if back is None:
        raise FitError("mr_ok did not follow NMR's step back up")
    tau_mr = (answer - press - tau_schmitt * math.log(2)) / math.log(1 / low)
    if not 1e-9 < tau_mr < 1e-4:
        raise FitError(f"the manual reset's filter reads {tau_mr:g} s")
    return {"i_keep": keep, "i_strong": both - keep, "k_mr_low": low, "k_mr_high": high, "tau_mr": tau_mr,
            "press": answer - press, "release": back - release}


# calibration against a block figure by runs of the model

def secant(x0, f0, x1, f1, target):
    """x where a line through (x0, f0) and (x1, f1) reaches target."""
    if f1 == f0:
        raise FitError("the model's figure does not move with the parameter")
    return x0 + (target - f0) * (x1 - x0) / (f1 - f0)


# parameter files

_DECLARATION = re.compile(
    r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)\s*"
    r"(?:from\s*([\[(])\s*([^:\s]+)\s*:\s*([^\])\s]+)\s*([\])]))?\s*;", re.M)


def declarations(va=VA):
    """{name: (default, low, high, low_closed, high_closed)} of the model's parameters, in order."""
    text = Path(va).read_text()
    found = {}
    for match in _DECLARATION.finditer(re.sub(r"//.*", "", text)):
        name, default, opening, low, high, closing = match.groups()
        bound = (lambda word: math.inf if word == "inf" else -math.inf if word == "-inf" else float(word))
        found[name] = (float(default), bound(low) if low else -math.inf, bound(high) if high else math.inf,
                       opening == "[", closing == "]")
    if not found:
        raise FitError(f"{va}: no parameter declarations")
    return found


def check(params, va=VA, where="parameters"):
    """Every parameter of the model once, a finite number inside its declared range; FitError otherwise."""
    declared = declarations(va)
    unknown = [name for name in params if name not in declared]
    missing = [name for name in declared if name not in params]
    if unknown:
        raise FitError(f"{where}: {', '.join(unknown)} not a parameter of {Path(va).name}")
    if missing:
        raise FitError(f"{where}: lacks {', '.join(missing)}")
    for name, value in params.items():
        _, low, high, low_closed, high_closed = declared[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{where}: {name} = {value!r} is not a finite number")
        above = value >= low if low_closed else value > low
        below = value <= high if high_closed else value < high
        if not (above and below):
            raise FitError(f"{where}: {name} = {value:g} is outside its range {'[' if low_closed else '('}"
                           f"{low:g}:{high:g}{']' if high_closed else ')'}")
    return {name: float(params[name]) for name in declared}


def write_params(path, params, note, va=VA):
    params = check(params, va)
    lines = [f"# {line}" for line in note.splitlines()] + [f"{name} = {value:.9g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return params


def read_params(path, va=VA):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no parameter file {path}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
        if not match:
            raise FitError(f"{path}:{number}: not 'name = number': {line.strip()!r}")
        if match[1] in params:
            raise FitError(f"{path}:{number}: {match[1]} given twice")
        try:
            params[match[1]] = float(match[2])
        except ValueError:
            raise FitError(f"{path}:{number}: {match[1]} = {match[2]!r} is not a number") from None
    return check(params, va, str(path))


def model_card(name, params):
    """An ngspice .model card of the OSDI model with these parameters."""
    words = [f"{key}={value:.9g}" for key, value in params.items()]
    lines = [f".model {name} tinyrailwatch"]
    lines += [f"+ {' '.join(words[index:index + 6])}" for index in range(0, len(words), 6)]
    return "\n".join(lines)


# comparison

def falling_threshold(waves, out="v(nrst)"):
    """The rail at the pin when an output (nRST, or nPFW for the warning) falls below 0.3 V after the source
    leaves its top, as bench ramp reads it."""
    time, source, rail, pin = columns(waves, "time", "v(src)", "v(pin)", out)
    top = float(source.max())
    reached = measure.first_time(time, source >= top - 1e-3)
    leaves = measure.first_time(time, source < top - 1e-3, reached) if reached is not None else None
    if leaves is None:
        raise FitError("the rail source never falls after the cold ramp")
    released = measure.value_at(time, pin, leaves)
    if released is None or released <= LOW:
        raise FitError(f"{out} was not released when the rail began to fall")
    falls = measure.crossing(time, pin, LOW, "down", leaves)
    if falls is None:
        raise FitError(f"{out} never fell on the falling rail")
    return float(measure.value_at(time, rail, falls))


def compare(model_v, transistors_v, what="falling threshold"):
    """|model - transistors| in mV. A sign slip or a factor of 2 shows as volts of error, never as agreement."""
    for name, value in (("model", model_v), ("transistors", transistors_v)):
        if value is None or not math.isfinite(value):
            raise FitError(f"the {name}' {what} is {value!r}")
    return abs(model_v - transistors_v) * 1e3


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or argv[0] != "check":
        print("usage: model_fit.py check PARAMS [PARAMS ...]", file=sys.stderr)
        return 2
    try:
        for path in argv[1:]:
            read_params(path)
            print(f"{path}: every parameter of {VA.name}, each inside its range")
    except FitError as error:
        print(f"model_fit.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
