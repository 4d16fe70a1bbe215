#!/usr/bin/env python3
"""Figures of the whole-monitor benches, read from the waveforms that each deck writes with wrdata."""

import math
import os
import sys
from pathlib import Path

import numpy as np

LOW = 0.3
HIGH_SHARE = 0.9

# output edges: an output is read only while the rail is at or above READ_RAIL (nrst_low's floor;
# below it no output is defined), as high above EDGE_HIGH and low below EDGE_LOW of the rail, a
# band about half the rail so that an edge is counted once
READ_RAIL = 1.2
EDGE_HIGH = 0.55
EDGE_LOW = 0.45

# brown-outs: the rail level that starts and ends the response window, how long the window is,
# the rail that counts as back (the locked vrise limit), a dip deep enough to be a dropout, and
# the figure printed for a response or release that did not happen, or came too late to judge
BROWN_LEVEL = 2.5
BROWN_WINDOW = 5e-6
BROWN_BACK = 2.96
DROPOUT = 0.5
MISS_US = 1000.0


class MeasureError(Exception):
    """The waveform file is missing, garbled or lacks a phase that the bench defines."""


# waveform file

def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a sample line is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: non-finite values or time running backwards")
    waves = {name.lower(): data[:, index] for index, name in enumerate(names)}
    return waves


def need(waves, *names):
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"the waveform file lacks {', '.join(missing)}")
    return [waves[name] for name in names]


# crossings

def crossing(time, signal, level, direction, start=-math.inf, stop=math.inf):
    """First time in [start, stop] at which signal passes level going 'up' or 'down', linearly interpolated."""
    if direction not in ("up", "down"):
        raise ValueError(direction)
    shifted = signal - level if direction == "up" else level - signal
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > stop:
            continue
        if shifted[index - 1] < 0 <= shifted[index]:
            share = -shifted[index - 1] / (shifted[index] - shifted[index - 1])
            found = time[index - 1] + share * (time[index] - time[index - 1])
            if start <= found <= stop:
                return found
    return None


def value_at(time, signal, moment):
    if moment < time[0] or moment > time[-1]:
        return None
    return float(np.interp(moment, time, signal))


def first_time(time, condition, start=-math.inf):
    """First sample time at or after start where condition holds."""
    chosen = np.nonzero(condition & (time >= start))[0]
    return float(time[chosen[0]]) if len(chosen) else None


def mean_over(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if stop <= start or inside.sum() < 2:
        return None
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


# phases of the rail source

def phases(time, source):
    """Times at which the source reaches its top on the cold ramp, then leaves it, bottoms, and rises again."""
    top = float(source.max())
    reached = first_time(time, source >= top - 1e-3)
    leaves = first_time(time, source < top - 1e-3, reached)
    if leaves is None:
        raise MeasureError("the rail source never falls after the cold ramp")
    bottom = float(source[time >= leaves].min())
    bottomed = first_time(time, source <= bottom + 1e-3, leaves)
    rises = first_time(time, source > bottom + 1e-3, bottomed)
    return {"top": top, "reached": reached, "leaves": leaves, "bottom": bottom, "bottomed": bottomed, "rises": rises}


# benches

def crossings(time, rail, falling, rising, phase):
    """Rail levels at which 'falling' passes 0.3 V downward on the slow fall (once it was above 0.3 V
    as the fall began) and 'rising' passes half the rail upward on the slow rise, with that moment."""
    released = value_at(time, falling, phase["leaves"])
    falls = crossing(time, falling, LOW, "down", phase["leaves"]) if released is not None and released > LOW else None
    down = value_at(time, rail, falls) if falls is not None and falls < phase["rises"] else None
    rises = crossing(time, rising - 0.5 * rail, 0.0, "up", phase["rises"])
    up = value_at(time, rail, rises) if rises is not None else None
    return down, up, rises


def named(pairs):
    return [(name, value) for name, value in pairs if value is not None]


def thresholds(time, rail, nrst, good, phase):
    """Falling threshold (nRST through 0.3 V on the slow fall), rising threshold (good through half
    the rail on the slow rise) and their difference, with the moment good rises."""
    vfall, vrise, good_rises = crossings(time, rail, nrst, good, phase)
    hyst = 1000 * (vrise - vfall) if vfall is not None and vrise is not None else None
    return named([("vfall_v", vfall), ("vrise_v", vrise), ("hyst_mv", hyst)]), vfall, vrise, good_rises


def warnings(time, rail, npfw, phase, vfall):
    """Falling warning threshold (NPFW through 0.3 V on the slow fall), rising warning threshold
    (NPFW through half the rail on the slow rise), the warning's hysteresis and its lead over vfall."""
    vpfw, vpfw_rise, _ = crossings(time, rail, npfw, npfw, phase)
    hyst = 1000 * (vpfw_rise - vpfw) if vpfw is not None and vpfw_rise is not None else None
    lead = 1000 * (vpfw - vfall) if vpfw is not None and vfall is not None else None
    return named([("vpfw_v", vpfw), ("vpfw_rise_v", vpfw_rise), ("pfw_hyst_mv", hyst),
                  ("pfw_lead_mv", lead)]), vpfw_rise


def edges(time, rail, output, start=-math.inf, stop=math.inf, state=None):
    """Rises and falls of an output between start and stop, read while the rail is at or above READ_RAIL.

    The output is high once above EDGE_HIGH of the rail and low once below EDGE_LOW; 'state' is its
    state before the first sample read (True for high), else that sample's side of half the rail.
    A dip of the rail under READ_RAIL is read across: high before it and low after it is one fall.
    """
    read = (time >= start) & (time <= stop) & (rail >= READ_RAIL)
    share = output[read] / rail[read]
    rises = falls = 0
    for value in share:
        if state is None:
            state = bool(value > 0.5)
        elif state and value < EDGE_LOW:
            state, falls = False, falls + 1
        elif not state and value > EDGE_HIGH:
            state, rises = True, rises + 1
    return rises, falls


def thresh(waves):
    """Thresholds of the slow window, and the wrong edges of each output over the whole run.

    From the cold start each output must rise once, then fall once and rise once in the slow window;
    nrst_edges and npfw_edges count the edges missing or extra against that (0 when exactly right),
    from a low output at 0 V.
    """
    time, source, rail, nrst, good, npfw = need(waves, "time", "v(src)", "v(pin)", "v(nrst)", "v(x1.good)", "v(npfw)")
    phase = phases(time, source)
    if phase["rises"] is None:
        raise MeasureError("the rail source never rises after the fall")
    figures, vfall, _, _ = thresholds(time, rail, nrst, good, phase)
    figures += warnings(time, rail, npfw, phase, vfall)[0]
    for name, output in (("nrst_edges", nrst), ("npfw_edges", npfw)):
        rises, falls = edges(time, rail, output, state=False)
        figures.append((name, abs(rises - 2) + abs(falls - 1)))
    return figures


def ramp(waves):
    time, source, rail, nrst, good, vbg, npfw = need(waves, "time", "v(src)", "v(pin)", "v(nrst)", "v(x1.good)",
                                                     "v(x1.vbg)", "v(npfw)")
    collectors = [waves[name] for name in waves if name.startswith("v(x1.xcore.") or name == "v(x1.va)"]
    if not collectors:
        raise MeasureError("the waveform file has no collector of the bandgap core")
    phase = phases(time, source)
    if phase["rises"] is None:
        raise MeasureError("the rail source never rises after the fall")
    figures, vfall, vrise, good_rises = thresholds(time, rail, nrst, good, phase)
    warned, vpfw_rise = warnings(time, rail, npfw, phase, vfall)
    figures += warned

    if vpfw_rise is not None:
        window = (time <= phase["reached"]) & (rail >= 1.2) & (rail <= vpfw_rise)
        if window.any():
            figures.append(("npfw_low_max_v", float(npfw[window].max())))

    if vfall is not None:
        window = (time <= phase["reached"]) & (rail >= 1.2) & (rail <= vfall)
        if window.any():
            figures.append(("nrst_low_max_v", float(nrst[window].max())))

    if vrise is not None:
        crossed = crossing(time, rail, vrise, "up", 0.0, phase["reached"])
        released_at = crossing(time, nrst - 0.5 * rail, 0.0, "up", crossed) if crossed is not None else None
        if released_at is not None and released_at < phase["leaves"]:
            figures.append(("delay_us", 1e6 * (released_at - crossed)))
        released_at = crossing(time, nrst - 0.5 * rail, 0.0, "up", good_rises)
        if released_at is not None:
            figures.append(("delay_us", 1e6 * (released_at - good_rises)))

    passes = crossing(time, rail, 2.6, "up", 0.0, phase["reached"])
    if passes is not None:
        final = value_at(time, vbg, phase["leaves"])
        outside = (time >= passes) & (time <= phase["leaves"]) & (np.abs(vbg - final) > 0.01 * abs(final))
        settled = float(time[outside].max()) - passes if outside.any() else 0.0
        figures.append(("bg_settle_us", 1e6 * settled))

    figures.append(("vce_max_v", float(max(wave.max() for wave in collectors))))
    return figures


def drop(waves):
    time, source, rail, nrst = need(waves, "time", "v(src)", "v(pin)", "v(nrst)")
    phase = phases(time, source)
    start = phase["leaves"]
    figures = []
    before = value_at(time, nrst, start)
    supply = value_at(time, rail, start)
    if before is not None and before > HIGH_SHARE * supply:
        low = crossing(time, nrst, LOW, "down", start)
        if low is not None:
            figures.append(("response_us", 1e6 * (low - start)))
    if "v(x1.vb)" in waves and "v(x1.xcore.e2)" in waves:
        across = waves["v(x1.vb)"] - waves["v(x1.xcore.e2)"]
        settled = value_at(time, across, start)
        if settled and settled > 0:
            deepest = float(across[time >= start].min())
            figures.append(("core_dip_pct", 100 * (1 - deepest / settled)))
    return figures


def idd(waves, window=20e-6):
    time, rail, nrst, current = need(waves, "time", "v(pin)", "v(nrst)", "i(vsrc)")
    end = float(time[-1])
    if nrst[-1] <= HIGH_SHARE * rail[-1]:
        return []
    mean = mean_over(time, -current, end - window, end)
    return [] if mean is None else [("idd_ua", 1e6 * mean)]


def cycle(waves, after=60e-6):
    time, source, rail, nrst = need(waves, "time", "v(src)", "v(pin)", "v(nrst)")
    top = float(source.max())

    def low_at(moment):
        value = value_at(time, nrst, moment) if moment is not None else None
        return value is not None and value < LOW

    def high_at(moment):
        value = value_at(time, nrst, moment) if moment is not None else None
        return value is not None and value > HIGH_SHARE * value_at(time, rail, moment)

    def later(moment, delay):
        return None if moment is None else moment + delay

    reached = first_time(time, source >= top - 1e-3)
    fast_fall = first_time(time, source < top - 1e-3, reached)
    back = first_time(time, source >= top - 1e-3, later(fast_fall, 1e-6)) if fast_fall is not None else None
    slow_fall = first_time(time, source < top - 1e-3, back) if back is not None else None
    at_low = crossing(time, rail, 2.6, "down", slow_fall) if slow_fall is not None else None
    slow_rise = crossing(time, rail, 2.96, "up", at_low) if at_low is not None else None
    checks = [
        low_at(crossing(time, rail, 2.0, "up")),
        high_at(later(crossing(time, rail, 2.96, "up"), after)),
        low_at(later(fast_fall, 5e-6)),
        high_at(later(back, after)),
        low_at(at_low),
        high_at(later(slow_rise, after)),
    ]
    return [(f"check{index}", int(ok)) for index, ok in enumerate(checks, 1)] + [("checks_met", sum(checks))]


def step(waves):
    time, source, rail, nrst = need(waves, "time", "v(src)", "v(pin)", "v(nrst)")
    reached = first_time(time, source >= source[-1] - 1e-3)
    moves = first_time(time, np.abs(source - source[-1]) > 1e-3, reached)
    if moves is None:
        raise MeasureError("the rail source never steps")
    before = value_at(time, nrst, moves)
    if before is None or before <= HIGH_SHARE * value_at(time, rail, moves):
        return []
    after = time >= moves
    return [("step_nrst_share", float((nrst[after] / rail[after]).min()))]


def dip(waves):
    """Each dip is a fall of the source below its top and a return; one that resets must hold nRST low 10..40 us.

    A reset that is not released before the next dip, or the end, has no delay to print and counts as stuck.
    """
    time, source, rail, nrst = need(waves, "time", "v(src)", "v(pin)", "v(nrst)")
    top = float(source.max())
    reached = first_time(time, source >= top - 1e-3)
    figures, runts, stuck, start = [], 0, 0, reached
    while True:
        leaves = first_time(time, source < top - 1e-3, start)
        if leaves is None:
            break
        back = first_time(time, source >= top - 1e-3, leaves)
        if back is None:
            raise MeasureError("the rail source ends inside a dip")
        following = first_time(time, source < top - 1e-3, back)
        stop = following if following is not None else float(time[-1])
        before = value_at(time, nrst, leaves)
        if before is not None and before > HIGH_SHARE * value_at(time, rail, leaves):
            window = (time >= leaves) & (time <= stop)
            share = nrst[window] / rail[window]
            if nrst[window].min() < LOW:
                released = crossing(time, nrst - 0.5 * rail, 0.0, "up", back, stop)
                if released is not None:
                    figures.append(("dip_delay_us", 1e6 * (released - back)))
                else:
                    stuck += 1
            elif share.min() < HIGH_SHARE:
                runts += 1
        start = back
    return figures + [("dip_runts", runts), ("dip_stuck", stuck)]


def mr(waves):
    """Manual reset: NMR held low through the cold ramp, a short low pulse, then a press and its release.

    NMR's edges are its crossings of half the rail; the first rise ends the hold. mr_hold_us is printed
    only when nRST stayed under 0.3 V from a 1.2 V rail to that rise. mr_glitch_runts counts the falls
    of nRST under 90% of the rail from the short pulse to the press, once nRST was released before the
    pulse: a runt or a whole reset alike is an edge that the pulse must not make.
    """
    time, rail, nrst, nmr, current = need(waves, "time", "v(pin)", "v(nrst)", "v(nmr)", "i(vmeas)")
    half = nmr - 0.5 * rail
    start = crossing(time, rail, 1.2, "up")
    if start is None:
        raise MeasureError("the rail never reaches 1.2 V")
    edges = []
    moment = start
    for direction in ("up", "down", "up", "down", "up"):
        moment = crossing(time, half, 0.0, direction, moment + 1e-9) if moment is not None else None
        edges.append(moment)
    hold_end, pulse, pulse_end, press, release = edges
    if None in edges:
        raise MeasureError("NMR lacks one of its five edges: hold end, pulse, pulse end, press, release")
    figures = []

    hold_max = float(nrst[(time >= start) & (time <= hold_end)].max())
    figures.append(("mr_hold_nrst_max_v", hold_max))
    freed = crossing(time, nrst - 0.5 * rail, 0.0, "up", hold_end, pulse)
    if hold_max < LOW and freed is not None:
        figures.append(("mr_hold_us", 1e6 * (freed - hold_end)))

    before = value_at(time, nrst, pulse)
    if before is not None and before > HIGH_SHARE * value_at(time, rail, pulse):
        window = (time >= pulse) & (time <= press)
        below = nrst[window] < HIGH_SHARE * rail[window]
        figures.append(("mr_glitch_runts", int(np.count_nonzero(below[1:] & ~below[:-1]))))

    before = value_at(time, nrst, press)
    if before is not None and before > HIGH_SHARE * value_at(time, rail, press):
        low = crossing(time, nrst, LOW, "down", press, release)
        if low is not None:
            figures.append(("mr_response_us", 1e6 * (low - press)))
            freed = crossing(time, nrst - 0.5 * rail, 0.0, "up", release)
            if freed is not None:
                figures.append(("mr_delay_us", 1e6 * (freed - release)))

    # the monitor's draw with NMR high (released, after the pulse) and held low (the press)
    high = mean_over(time, current, pulse_end + 10e-6, press - 1e-6)
    low = mean_over(time, current, press + 5e-6, release - 0.5e-6)
    if high is not None and low is not None:
        if high <= 0:
            raise MeasureError("the monitor's current through vmeas is not positive: the probe is turned round")
        figures += [("mr_idd_high_ua", 1e6 * high), ("mr_idd_ua", 1e6 * (low - high))]
    return figures


def last_before(time, moment):
    """The sample before the one at moment: where a source that has just left a level last sat on it."""
    index = int(np.searchsorted(time, moment))
    return float(time[max(index - 1, 0)])


def dips(time, source):
    """Each fall of the source from its top after the cold ramp: when it leaves the top, reaches its
    bottom, starts back and is back at the top, and when the next fall starts (or the run ends).

    The source's corners are time points of the simulation, so each of these moments is a sample.
    """
    top = float(source.max())
    found, start = [], first_time(time, source >= top - 1e-3)
    while start is not None:
        below = first_time(time, source < top - 1e-3, start)
        if below is None:
            break
        leaves = last_before(time, below)
        back = first_time(time, source >= top - 1e-3, below)
        if back is None:
            raise MeasureError("the rail source ends inside a dip")
        bottom = float(source[(time >= leaves) & (time <= back)].min())
        bottomed = first_time(time, source <= bottom + 1e-3, leaves)
        above = first_time(time, source > bottom + 1e-3, bottomed)
        rises = last_before(time, above) if above is not None and above <= back else None
        found.append({"leaves": leaves, "bottom": bottom, "bottomed": bottomed, "rises": rises, "back": back})
        start = back
    for dip, following in zip(found, found[1:] + [None]):
        dip["next"] = following["leaves"] if following is not None else float(time[-1])
    return found


def brown_window(time, rail, dip):
    """The response window of a dip: from the rail passing BROWN_LEVEL downward to its climbing back
    through it, or, for a dip whose rail stays above BROWN_LEVEL, from the source reaching its bottom
    to its start back. None where a crossing is missing."""
    if float(rail[(time >= dip["leaves"]) & (time <= dip["back"])].min()) >= BROWN_LEVEL:
        return dip["bottomed"], dip["rises"]
    down = crossing(time, rail, BROWN_LEVEL, "down", dip["leaves"], dip["back"])
    up = crossing(time, rail, BROWN_LEVEL, "up", down, dip["next"]) if down is not None else None
    return down, up


def brown_response(time, rail, output, dip):
    """Response of an output to a dip, in us from the start of its window (brown_window) to the output
    below 0.3 V, 0 if it is already low then, with the moment it went low (None if it did not).

    The response is MISS_US unless the output is low within BROWN_WINDOW of the window's start and
    before its end: a reset that comes only after the rail climbs back has missed (review X1). An
    output that was not released before the fall has no response to judge, and misses too.
    """
    before = value_at(time, output, dip["leaves"])
    if before is None or before <= HIGH_SHARE * value_at(time, rail, dip["leaves"]):
        return MISS_US, None
    down, up = brown_window(time, rail, dip)
    low = crossing(time, output, LOW, "down", dip["leaves"], dip["next"])
    if down is None or up is None or low is None or low > min(down + BROWN_WINDOW, up):
        return MISS_US, low
    return 1e6 * max(0.0, low - down), low


def brown_release(time, rail, output, dip):
    """Time from the rail passing BROWN_BACK upward on the return to the output's first rise through
    half the rail, 0 if it is already above half the rail then, or MISS_US if it does not rise before
    the next fall (or the end)."""
    back = crossing(time, rail, BROWN_BACK, "up", dip["rises"], dip["next"])
    if back is None:
        raise MeasureError(f"the rail does not climb back through {BROWN_BACK} V after the dip at "
                           f"{1e6 * dip['leaves']:.1f} us")
    if value_at(time, output, back) > 0.5 * value_at(time, rail, back):
        return 0.0
    released = crossing(time, output - 0.5 * rail, 0.0, "up", back, dip["next"])
    return MISS_US if released is None else 1e6 * (released - back)


def brownout(waves):
    """Brown-outs: 1 us falls from the released rail to several depths, each returned to the top and
    released before the next fall (benches/brownout.sp).

    brown_resp_us, brown_pfw_us  the worst response of nRST and of NPFW over the dips but the
        dropout (brown_response); MISS_US when any dip misses, so that the row fails
    brown_delay_us  the release of nRST after each return, the dropout's too, one value a return
        (brown_release): 0 for an nRST that is already high as the rail passes BROWN_BACK, MISS_US
        for one not released before the next fall
    nrst_edges_brown, npfw_edges_brown  edges missing or extra over all dips: from the fall of the
        source to the next fall (or the end) each output must fall once and rise once
    A dip whose rail goes under DROPOUT is a dropout. Each dip's readings go to the error stream: the
    outputs' lows from the start of the response window, their edges, the release, and where the
    waves hold them the lowest bgok and good over the fall and the hold (before the source starts back).
    """
    time, source, rail, nrst, npfw = need(waves, "time", "v(src)", "v(pin)", "v(nrst)", "v(npfw)")
    found = dips(time, source)
    if not found:
        raise MeasureError("the rail source never dips after the cold ramp")
    responses, delays, wrong = {"nrst": [], "npfw": []}, [], {"nrst": 0, "npfw": 0}
    for index, dip in enumerate(found, 1):
        if dip["rises"] is None:
            raise MeasureError(f"the rail source does not start back from the dip at {1e6 * dip['leaves']:.1f} us")
        words = [f"dip {index}: {dip['bottom']:.3f} V for {1e6 * (dip['rises'] - dip['bottomed']):.1f} us "
                 f"from {1e6 * dip['leaves']:.1f} us"]
        down = brown_window(time, rail, dip)[0]
        if dip["bottom"] >= DROPOUT and down is not None:
            back = 1e6 * (dip["rises"] - down)
            words.append(f"window from {1e6 * down:.3f} us, the source starting back {back:.3f} us later")
        for name, output in (("nrst", nrst), ("npfw", npfw)):
            if dip["bottom"] >= DROPOUT:
                response, low = brown_response(time, rail, output, dip)
                responses[name].append(response)
                late = f"{1e6 * (low - down):.3f} us" if low is not None and down is not None else "never"
                words.append(f"{name} response {response:.3f} us (low {late} into the window)")
            rises, falls = edges(time, rail, output, dip["leaves"], dip["next"])
            wrong[name] += abs(rises - 1) + abs(falls - 1)
            words.append(f"{name} rises {rises} falls {falls}")
        delays.append(brown_release(time, rail, nrst, dip))
        words.append(f"release {delays[-1]:.3f} us")
        inside = (time >= dip["leaves"]) & (time <= dip["rises"])
        words += [f"{name} min {float(waves[f'v(x1.{name})'][inside].min()):.3f} V"
                  for name in ("bgok", "good") if f"v(x1.{name})" in waves]
        print(", ".join(words), file=sys.stderr)
    figures = []
    if responses["nrst"]:
        figures += [("brown_resp_us", max(responses["nrst"])), ("brown_pfw_us", max(responses["npfw"]))]
    figures += [("brown_delay_us", delay) for delay in delays]
    return figures + [("nrst_edges_brown", wrong["nrst"]), ("npfw_edges_brown", wrong["npfw"])]


BENCHES = {"ramp": ramp, "thresh": thresh, "drop": drop, "idd": idd, "cycle": cycle, "step": step, "dip": dip, "mr": mr,
           "brownout": brownout}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [wave file]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else Path(os.environ.get("SIGNOFF_DIR", "."), "wave.txt")
    try:
        figures = BENCHES[argv[0]](read_waves(path))
    except MeasureError as error:
        print(f"measure.py {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
