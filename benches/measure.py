#!/usr/bin/env python3
"""Figures of the whole-monitor benches, read from the waveforms that each deck writes with wrdata."""

import math
import os
import sys
from pathlib import Path

import numpy as np

LOW = 0.3
HIGH_SHARE = 0.9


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


def thresh(waves):
    time, source, rail, nrst, good, npfw = need(waves, "time", "v(src)", "v(pin)", "v(nrst)", "v(x1.good)", "v(npfw)")
    phase = phases(time, source)
    if phase["rises"] is None:
        raise MeasureError("the rail source never rises after the fall")
    figures, vfall, _, _ = thresholds(time, rail, nrst, good, phase)
    return figures + warnings(time, rail, npfw, phase, vfall)[0]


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


BENCHES = {"ramp": ramp, "thresh": thresh, "drop": drop, "idd": idd, "cycle": cycle, "step": step, "dip": dip, "mr": mr}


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
