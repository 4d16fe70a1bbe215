#!/usr/bin/env python3
"""Small made-up waveforms for benches/measure.py's brownout and edge figures, written beside this script.

Usage: python3 tests/cases/make_wave_cases.py

Each file is what a deck writes with wrdata (wr_singlescale, wr_vecnames), for an ideal monitor whose
outputs switch at set moments. The rail is straight between the source's corners, so only the samples
where some column bends are kept; measure.py interpolates between them as it does on a simulation.

brownout_good.txt       three dips (1.2 V for 2 us, 2.6 V for 20 us, a 2 us dropout to 0 V): nRST low
                        1.5 us and NPFW low 1.0 us after the rail passes 2.5 V (from the bottom for the
                        2.6 V dip), nRST released 20 us after the rail is back at 2.96 V, NPFW at 2.91 V
brownout_late.txt       the same, but nRST low only 4.5 us after the 1.2 V dip's crossing: within 5 us,
                        but after the rail has climbed back through 2.5 V (review X1)
brownout_two_rises.txt  the same as good, but nRST rises 5 us after the 1.2 V dip's return, falls 2 us
                        later and rises again at the whole delay
thresh_edges_good.txt   bench thresh's cold ramp and slow window, one rise, one fall, one rise each
thresh_edges_toggle.txt the same, but NPFW rises, falls and rises again on the cold ramp
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
STEP = 0.01e-6
TOP = 3.3


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def level_times(time, rail, level, direction):
    """Every moment the rail passes level in the given direction, on the grid."""
    above = rail >= level
    turns = np.nonzero(above[1:] != above[:-1])[0] + 1
    return [float(time[index]) for index in turns if above[index] == (direction == "up")]


def switched(time, rail, moments, start_high=False):
    """An output at the rail while high, 0 V while low, toggling at each of the sorted moments."""
    high = np.full(time.shape, start_high)
    for moment in moments:
        high = np.where(time >= moment, ~high, high)
    return np.where(high, rail, 0.0)


def sparse(columns):
    """Keep the first and last sample and each one where any column bends."""
    data = np.column_stack(list(columns.values()))
    slope = np.diff(data, axis=0) / np.diff(data[:, :1], axis=0)
    bends = np.any(np.abs(np.diff(slope, axis=0)) > 1e-3 * (1 + np.abs(slope[1:])), axis=1)
    keep = np.concatenate(([True], bends, [True]))
    return {name: column[keep] for name, column in columns.items()}


def write(name, columns):
    columns = sparse(columns)
    rows = np.column_stack(list(columns.values()))
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def brownout(late=False, two_rises=False):
    """Three dips after a 5 us cold ramp and release at 30 us; each 1 us fall, hold, 1 us return, 45 us."""
    dips = [(55e-6, 1.2, 2e-6), (104e-6, 2.6, 20e-6), (171e-6, 0.0, 2e-6)]
    points = [(0, 0), (5e-6, TOP)]
    for start, level, hold in dips:
        points += [(start, TOP), (start + 1e-6, level), (start + 1e-6 + hold, level), (start + 2e-6 + hold, TOP)]
    stop = dips[-1][0] + 2e-6 + dips[-1][2] + 45e-6
    points.append((stop, TOP))
    time = np.arange(0, stop + STEP / 2, STEP)
    rail = pwl(time, points)
    nrst, npfw = [30e-6], [30e-6]
    for start, level, hold in dips:
        window = (time >= start) & (time <= start + 2e-6 + hold)
        down = level_times(time[window], rail[window], 2.5, "down")
        begin = down[0] if down else start + 1e-6
        back = level_times(time[window], rail[window], 2.96, "up")[0]
        warn = level_times(time[window], rail[window], 2.91, "up")[0]
        nrst.append(begin + (4.5e-6 if late and level == 1.2 else 1.5e-6))
        if two_rises and level == 1.2:
            nrst += [back + 5e-6, back + 7e-6]
        nrst.append(back + 20e-6)
        npfw += [begin + 1.0e-6, warn]
    write_name = "brownout_late.txt" if late else "brownout_two_rises.txt" if two_rises else "brownout_good.txt"
    write(write_name, {"time": time, "v(src)": rail, "v(pin)": rail, "v(nrst)": switched(time, rail, nrst),
                       "v(npfw)": switched(time, rail, npfw)})


def thresh(toggle=False):
    """Bench thresh's phases with the window cut at 2.667 V: nRST and good at 2.75 V down and 2.83 V up,
    NPFW at 2.89 V and 2.91 V; nRST released 20 us after good rises."""
    time = np.arange(0, 760e-6, STEP)
    rail = pwl(time, [(0, 0), (5e-6, 3.3), (55e-6, 3.3), (56.5e-6, 3.0), (389.5e-6, 2.667), (389.75e-6, 2.617),
                      (399.75e-6, 2.617), (400e-6, 2.667), (733e-6, 3.0), (760e-6, 3.0)])
    falls = {level: level_times(time, rail, level, "down")[0] for level in (2.75, 2.89)}
    rises = {level: level_times(time, rail, level, "up") for level in (2.83, 2.91)}
    good = switched(time, rail, [rises[2.83][0], falls[2.75], rises[2.83][1]])
    nrst = switched(time, rail, [rises[2.83][0] + 20e-6, falls[2.75], rises[2.83][1] + 20e-6])
    npfw_moments = [rises[2.91][0], falls[2.89], rises[2.91][1]]
    if toggle:
        npfw_moments[1:1] = [rises[2.91][0] + 3e-6, rises[2.91][0] + 6e-6]
    write("thresh_edges_toggle.txt" if toggle else "thresh_edges_good.txt",
          {"time": time, "v(src)": rail, "v(pin)": rail, "v(nrst)": nrst, "v(npfw)": switched(time, rail, npfw_moments),
           "v(x1.good)": good})


if __name__ == "__main__":
    brownout()
    brownout(late=True)
    brownout(two_rises=True)
    thresh()
    thresh(toggle=True)
