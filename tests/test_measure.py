import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def monitor(time, rail, vfall, vrise, delay, step):
    """An ideal monitor: good with hysteresis, nRST released 'delay' after good rises and low at once when it falls."""
    good = np.zeros_like(time)
    nrst = np.zeros_like(time)
    state, since = False, None
    for index, volts in enumerate(rail):
        if not state and volts >= vrise:
            state, since = True, time[index]
        elif state and volts <= vfall:
            state, since = False, None
        good[index] = volts if state else 0.0
        nrst[index] = volts if state and time[index] - since >= delay else 0.0
    return good, nrst


def write(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp_waves(vfall=2.75, vrise=2.83, delay=20e-6, settle=3e-6, vce=0.71, vpfw=2.89, vpfw_rise=2.91):
    step = 0.1e-6
    time = np.arange(0, 1.5e-3, step)
    source = pwl(time, [(0, 0), (5e-6, 3.3), (105e-6, 3.3), (108e-6, 3.0), (558e-6, 2.55), (558.25e-6, 2.5),
                        (658.25e-6, 2.5), (658.5e-6, 2.55), (1108.5e-6, 3.0), (1111.5e-6, 3.3), (1.5e-3, 3.3)])
    good, nrst = monitor(time, source, vfall, vrise, delay, step)
    npfw = monitor(time, source, vpfw, vpfw_rise, 0.0, step)[1]
    passes = np.interp(2.6, source[:60], time[:60])
    vbg = np.where(time < passes + settle, 0.9, 1.09)
    return {"time": time, "v(src)": source, "v(pin)": source, "v(nrst)": nrst, "v(npfw)": npfw, "v(x1.good)": good,
            "v(x1.vbg)": vbg, "v(x1.va)": np.full_like(time, 0.65), "v(x1.xcore.e2)": np.full_like(time, vce),
            "v(x1.xcore.e3)": np.full_like(time, 0.6)}


def figures(pairs):
    found = {}
    for name, value in pairs:
        found.setdefault(name, []).append(value)
    return found


def test_ramp_known_thresholds(tmp_path):
    found = figures(measure.ramp(measure.read_waves(write(tmp_path / "wave.txt", ramp_waves()))))
    assert found["vfall_v"] == [pytest.approx(2.75, abs=2e-3)]
    assert found["vrise_v"] == [pytest.approx(2.83, abs=2e-3)]
    assert found["hyst_mv"] == [pytest.approx(80, abs=3)]
    assert found["nrst_low_max_v"] == [pytest.approx(0.0, abs=1e-9)]
    assert found["delay_us"] == [pytest.approx(20, abs=0.3), pytest.approx(20, abs=0.3)]
    assert found["bg_settle_us"] == [pytest.approx(3, abs=0.2)]
    assert found["vce_max_v"] == [pytest.approx(0.71, abs=1e-6)]


def thresh_waves(vfall=2.75, vrise=2.83, delay=20e-6, vpfw=2.89, vpfw_rise=2.91):
    step = 0.1e-6
    time = np.arange(0, 1.0e-3, step)
    source = pwl(time, [(0, 0), (5e-6, 3.3), (55e-6, 3.3), (56.5e-6, 3.0), (506.5e-6, 2.55), (506.75e-6, 2.5),
                        (516.75e-6, 2.5), (517e-6, 2.55), (967e-6, 3.0), (1.0e-3, 3.0)])
    good, nrst = monitor(time, source, vfall, vrise, delay, step)
    npfw = monitor(time, source, vpfw, vpfw_rise, 0.0, step)[1]
    return {"time": time, "v(src)": source, "v(pin)": source, "v(nrst)": nrst, "v(npfw)": npfw, "v(x1.good)": good}


def test_thresh_known_thresholds_in_both_orders(tmp_path):
    found = figures(measure.thresh(measure.read_waves(write(tmp_path / "wave.txt", thresh_waves()))))
    assert found == {"vfall_v": [pytest.approx(2.75, abs=2e-3)], "vrise_v": [pytest.approx(2.83, abs=2e-3)],
                     "hyst_mv": [pytest.approx(80, abs=3)], "vpfw_v": [pytest.approx(2.89, abs=2e-3)],
                     "vpfw_rise_v": [pytest.approx(2.91, abs=2e-3)], "pfw_hyst_mv": [pytest.approx(20, abs=3)],
                     "pfw_lead_mv": [pytest.approx(140, abs=3)], "nrst_edges": [0], "npfw_edges": [0]}
    wider = figures(measure.thresh(thresh_waves(vfall=2.70, vrise=2.90)))
    assert wider["vfall_v"] == [pytest.approx(2.70, abs=2e-3)]
    assert wider["hyst_mv"] == [pytest.approx(200, abs=3)]


def test_thresh_prints_nothing_when_nrst_is_not_released_before_the_fall():
    found = figures(measure.thresh(thresh_waves(delay=60e-6)))
    assert "vfall_v" not in found and "hyst_mv" not in found
    assert found["vrise_v"] == [pytest.approx(2.83, abs=2e-3)]


def test_thresh_needs_the_comparator_output():
    waves = thresh_waves()
    del waves["v(x1.good)"]
    with pytest.raises(measure.MeasureError):
        measure.thresh(waves)


def test_ramp_sees_a_higher_threshold_and_longer_delay():
    waves = ramp_waves(vfall=2.70, vrise=2.90, delay=35e-6)
    found = figures(measure.ramp(waves))
    assert found["vfall_v"][0] == pytest.approx(2.70, abs=2e-3)
    assert found["hyst_mv"][0] == pytest.approx(200, abs=3)
    assert found["delay_us"][1] == pytest.approx(35, abs=0.3)


def test_ramp_takes_the_highest_collector_in_either_order():
    waves = ramp_waves(vce=0.9)
    waves["v(x1.xcore.e3)"] = np.full_like(waves["time"], 0.8)
    assert figures(measure.ramp(waves))["vce_max_v"] == [pytest.approx(0.9)]
    waves["v(x1.xcore.e2)"], waves["v(x1.xcore.e3)"] = waves["v(x1.xcore.e3)"], waves["v(x1.xcore.e2)"]
    assert figures(measure.ramp(waves))["vce_max_v"] == [pytest.approx(0.9)]


def test_ramp_early_release_raises_the_low_figure():
    waves = ramp_waves()
    early = (waves["v(src)"] > 2.0) & (waves["time"] < 4.5e-6)
    waves["v(nrst)"] = np.where(early, 1.5, waves["v(nrst)"])
    assert figures(measure.ramp(waves))["nrst_low_max_v"] == [pytest.approx(1.5)]


def test_ramp_prints_no_threshold_when_nrst_never_released():
    waves = ramp_waves()
    waves["v(nrst)"] = np.zeros_like(waves["time"])
    found = figures(measure.ramp(waves))
    assert "vfall_v" not in found and "hyst_mv" not in found and "nrst_low_max_v" not in found


def test_drop_response_and_silence_when_not_released(tmp_path):
    time = np.arange(0, 130e-6, 0.05e-6)
    source = pwl(time, [(0, 0), (5e-6, 3.3), (105e-6, 3.3), (106e-6, 2.5), (130e-6, 2.5)])
    nrst = np.where((time > 30e-6) & (time < 106.8e-6), source, 0.0)
    waves = {"time": time, "v(src)": source, "v(pin)": source, "v(nrst)": nrst}
    assert figures(measure.drop(waves))["response_us"] == [pytest.approx(1.8, abs=0.06)]
    waves["v(nrst)"] = np.where((time > 30e-6) & (time < 108.4e-6), source, 0.0)
    assert figures(measure.drop(waves))["response_us"] == [pytest.approx(3.4, abs=0.06)]
    waves["v(nrst)"] = np.zeros_like(time)
    assert measure.drop(waves) == []


def test_drop_core_dip():
    time = np.arange(0, 130e-6, 0.05e-6)
    source = pwl(time, [(0, 0), (5e-6, 3.3), (105e-6, 3.3), (106e-6, 2.5), (130e-6, 2.5)])
    across = np.where((time > 105.5e-6) & (time < 107e-6), 0.03, 0.054)
    waves = {"time": time, "v(src)": source, "v(pin)": source, "v(nrst)": source,
             "v(x1.vb)": across + 0.6, "v(x1.xcore.e2)": np.full_like(time, 0.6)}
    assert figures(measure.drop(waves))["core_dip_pct"] == [pytest.approx(100 * (1 - 0.03 / 0.054), abs=0.1)]


def test_idd_mean_of_the_last_window():
    time = np.linspace(0, 200e-6, 2001)
    current = np.where(time < 180e-6, -50e-6, -10e-6)
    waves = {"time": time, "v(pin)": np.full_like(time, 3.3), "v(nrst)": np.full_like(time, 3.3), "i(vsrc)": current}
    assert figures(measure.idd(waves))["idd_ua"] == [pytest.approx(10, abs=0.2)]
    waves["i(vsrc)"] = current * 2
    assert figures(measure.idd(waves))["idd_ua"] == [pytest.approx(20, abs=0.4)]
    waves["v(nrst)"] = np.zeros_like(time)
    assert measure.idd(waves) == []


def cycle_waves(delay=20e-6, vfall=2.75, vrise=2.83, vdd=3.3):
    time = np.arange(0, 1.9e-3, 0.1e-6)
    slope = 1e3
    points = [(0, 0), (100e-6, vdd), (250e-6, vdd), (251e-6, 2.5), (271e-6, 2.5), (272e-6, vdd), (372e-6, vdd)]
    bottom = 372e-6 + (vdd - 2.6) / slope
    points += [(bottom, 2.6), (bottom + 20e-6, 2.6), (bottom + 20e-6 + (vdd - 2.6) / slope, vdd), (1.9e-3, vdd)]
    source = pwl(time, points)
    _, nrst = monitor(time, source, vfall, vrise, delay, 0.1e-6)
    return {"time": time, "v(src)": source, "v(pin)": source, "v(nrst)": nrst}


def test_cycle_all_six_on_a_working_monitor():
    assert dict(measure.cycle(cycle_waves()))["checks_met"] == 6


def test_cycle_counts_a_slow_release():
    # 70 us misses the 60 us checkpoints after fast edges; the 1 V/ms rise gives it 190 us
    found = dict(measure.cycle(cycle_waves(delay=70e-6)))
    assert (found["check2"], found["check4"]) == (0, 0)
    assert found["check6"] == 1 and found["checks_met"] == 4


def test_cycle_counts_a_threshold_above_the_slow_fall_floor():
    found = dict(measure.cycle(cycle_waves(vfall=2.55, vrise=2.83)))
    assert found["check5"] == 0 and found["checks_met"] == 5


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(tmp_path / "absent.txt")
    assert measure.main(["ramp", str(tmp_path / "absent.txt")]) == 1


@pytest.mark.parametrize("case", ["garbled_wave.txt", "short_wave.txt", "ragged_wave.txt"])
def test_garbled_files_fail(case):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(CASES / case)


def test_missing_vector_fails():
    waves = ramp_waves()
    del waves["v(x1.good)"]
    with pytest.raises(measure.MeasureError):
        measure.ramp(waves)


def test_unknown_bench_is_refused():
    assert measure.main(["nokit"]) == 2


def test_crossing_directions():
    time = np.linspace(0, 1, 101)
    signal = np.sin(2 * np.pi * time)
    assert measure.crossing(time, signal, 0.5, "up") == pytest.approx(1 / 12, abs=2e-3)
    assert measure.crossing(time, signal, 0.5, "down") == pytest.approx(5 / 12, abs=2e-3)
    assert measure.crossing(time, signal, 2.0, "up") is None


def test_step_share_of_the_rail():
    time = np.arange(0, 210e-6, 0.1e-6)
    source = pwl(time, [(0, 0), (5e-6, 3.0), (105e-6, 3.0), (106e-6, 3.6), (156e-6, 3.6), (157e-6, 3.0), (210e-6, 3.0)])
    nrst = np.where(time > 30e-6, source, 0.0)
    waves = {"time": time, "v(src)": source, "v(pin)": source, "v(nrst)": nrst.copy()}
    assert figures(measure.step(waves))["step_nrst_share"] == [pytest.approx(1.0)]
    waves["v(nrst)"] = np.where((time > 120e-6) & (time < 130e-6), 0.0, nrst)
    assert figures(measure.step(waves))["step_nrst_share"] == [pytest.approx(0.0)]
    waves["v(nrst)"] = np.zeros_like(time)
    assert measure.step(waves) == []


def dip_waves(resets):
    """Dips at 105 us and 185 us; 'resets' maps a dip to (nRST low time after the dip, or a runt depth)."""
    time = np.arange(0, 265e-6, 0.05e-6)
    points = [(0, 0), (5e-6, 3.3)]
    for start in (105e-6, 185e-6):
        points += [(start, 3.3), (start + 0.1e-6, 2.6), (start + 0.6e-6, 2.6), (start + 0.7e-6, 3.3)]
    points.append((265e-6, 3.3))
    source = pwl(time, points)
    nrst = np.where(time > 30e-6, source, 0.0)
    for start, (kind, amount) in zip((105e-6, 185e-6), resets):
        inside = (time > start + 0.2e-6) & (time < start + 0.7e-6 + (amount if kind == "low" else 0.1e-6))
        nrst = np.where(inside, 0.0 if kind == "low" else amount * source, nrst)
    return {"time": time, "v(src)": source, "v(pin)": source, "v(nrst)": nrst}


def test_dip_delays_in_both_orders_and_runts():
    found = figures(measure.dip(dip_waves([("low", 12e-6), ("low", 30e-6)])))
    assert found["dip_delay_us"] == [pytest.approx(12, abs=0.1), pytest.approx(30, abs=0.1)]
    assert found["dip_runts"] == [0]
    found = figures(measure.dip(dip_waves([("low", 30e-6), ("low", 12e-6)])))
    assert found["dip_delay_us"] == [pytest.approx(30, abs=0.1), pytest.approx(12, abs=0.1)]
    found = figures(measure.dip(dip_waves([("runt", 0.5), ("low", 20e-6)])))
    assert found["dip_runts"] == [1]
    assert found["dip_delay_us"] == [pytest.approx(20, abs=0.1)]
    assert found["dip_stuck"] == [0]


def test_dip_reset_never_released_counts_as_stuck():
    found = figures(measure.dip(dip_waves([("low", 100e-6), ("low", 20e-6)])))
    assert found["dip_stuck"] == [1]
    assert "dip_delay_us" not in found
    assert found["dip_runts"] == [0]


def test_ramp_known_warning():
    found = figures(measure.ramp(ramp_waves(vpfw=2.90, vpfw_rise=2.93)))
    assert found["vpfw_v"] == [pytest.approx(2.90, abs=2e-3)]
    assert found["vpfw_rise_v"] == [pytest.approx(2.93, abs=2e-3)]
    assert found["pfw_hyst_mv"] == [pytest.approx(30, abs=3)]
    assert found["pfw_lead_mv"] == [pytest.approx(150, abs=3)]
    assert found["npfw_low_max_v"] == [pytest.approx(0.0, abs=1e-9)]


def test_thresh_known_warning():
    found = figures(measure.thresh(thresh_waves(vpfw=2.88, vpfw_rise=2.90)))
    assert found["vpfw_v"] == [pytest.approx(2.88, abs=2e-3)]
    assert found["pfw_lead_mv"] == [pytest.approx(130, abs=3)]


def test_early_warning_release_raises_the_low_figure():
    waves = ramp_waves()
    cold = (waves["time"] < 105e-6) & (waves["v(pin)"] >= 2.0)
    waves["v(npfw)"] = np.where(cold, waves["v(pin)"], waves["v(npfw)"])
    found = figures(measure.ramp(waves))
    assert found["npfw_low_max_v"][0] > 1.9


def test_thresh_needs_the_warning_output():
    waves = thresh_waves()
    del waves["v(npfw)"]
    with pytest.raises(measure.MeasureError):
        measure.thresh(waves)


def mr_waves(hold_release=60e-6, response=0.2e-6, delay=20e-6, glitch_dip=None, current=14.6e-6, extra=0.46e-6):
    """An ideal monitor under bench mr's NMR sequence, with the given nRST timing."""
    time = np.arange(0, 195e-6, 0.01e-6)
    rail = pwl(time, [(0, 0), (5e-6, 3.3), (195e-6, 3.3)])
    low = ((time < 40e-6) | ((time >= 90e-6) & (time < 90.05e-6)) | ((time >= 125e-6) & (time < 140e-6)))
    nmr = np.where(low, 0.0, rail)
    high = (time >= hold_release) & (time < 125e-6 + response) | (time >= 140e-6 + delay)
    nrst = np.where(high, rail, 0.0)
    if glitch_dip is not None:
        nrst = np.where((time >= 90.1e-6) & (time < 90.2e-6), glitch_dip, nrst)
    draw = np.where((time >= 125e-6) & (time < 140e-6), current + extra, current)
    return {"time": time, "v(pin)": rail, "v(nrst)": nrst, "v(nmr)": nmr, "i(vmeas)": draw}


def test_mr_known_figures():
    found = figures(measure.mr(mr_waves()))
    assert found["mr_hold_us"] == [pytest.approx(20, abs=0.1)]
    assert found["mr_hold_nrst_max_v"] == [pytest.approx(0.0, abs=1e-9)]
    assert found["mr_glitch_runts"] == [0]
    assert found["mr_response_us"] == [pytest.approx(0.2, abs=0.02)]
    assert found["mr_delay_us"] == [pytest.approx(20, abs=0.1)]
    assert found["mr_idd_ua"] == [pytest.approx(0.46, abs=0.01)]


def test_mr_counts_an_edge_after_the_short_pulse():
    assert figures(measure.mr(mr_waves(glitch_dip=2.5)))["mr_glitch_runts"] == [1]
    assert figures(measure.mr(mr_waves(glitch_dip=0.0)))["mr_glitch_runts"] == [1]


def test_mr_hold_not_printed_when_nrst_rose_during_the_hold():
    found = figures(measure.mr(mr_waves(hold_release=30e-6)))
    assert "mr_hold_us" not in found
    assert found["mr_hold_nrst_max_v"][0] > 3.0


def test_mr_no_response_when_nrst_stays_released():
    found = figures(measure.mr(mr_waves(response=20e-6)))
    assert "mr_response_us" not in found and "mr_delay_us" not in found


def test_mr_turned_probe_fails():
    with pytest.raises(measure.MeasureError):
        measure.mr(mr_waves(current=-14.6e-6, extra=-0.46e-6))


# output edges and brown-outs, on the waves that tests/cases/make_wave_cases.py writes


def case(name):
    return measure.read_waves(CASES / name)


def test_thresh_edges_on_the_cut_window():
    found = figures(measure.thresh(case("thresh_edges_good.txt")))
    assert found["nrst_edges"] == [0] and found["npfw_edges"] == [0]
    assert found["vfall_v"] == [pytest.approx(2.75, abs=2e-3)]
    assert found["vpfw_rise_v"] == [pytest.approx(2.91, abs=2e-3)]


def test_thresh_two_rises_on_the_cold_ramp_are_an_edge_fault():
    found = figures(measure.thresh(case("thresh_edges_toggle.txt")))
    assert found["npfw_edges"] == [2]
    assert found["nrst_edges"] == [0]


def test_thresh_output_never_released_misses_its_rises():
    waves = thresh_waves()
    waves["v(nrst)"] = np.zeros_like(waves["time"])
    assert figures(measure.thresh(waves))["nrst_edges"] == [3]


def test_edges_read_across_a_rail_under_the_reading_floor():
    time = np.linspace(0, 10e-6, 101)
    rail = pwl(time, [(0, 3.3), (2e-6, 3.3), (3e-6, 0.5), (5e-6, 0.5), (6e-6, 3.3), (10e-6, 3.3)])
    output = np.where(time < 2.5e-6, rail, np.where(time > 8e-6, rail, 0.0))
    assert measure.edges(time, rail, output) == (1, 1)
    # following the rail down and up again, with no reset, is no edge at all
    assert measure.edges(time, rail, rail.copy()) == (0, 0)


def test_brownout_known_figures():
    assert measure.main(["brownout", str(CASES / "brownout_good.txt")]) == 0
    found = figures(measure.brownout(case("brownout_good.txt")))
    assert found["brown_resp_us"] == [pytest.approx(1.5, abs=0.05)]
    assert found["brown_pfw_us"] == [pytest.approx(1.0, abs=0.05)]
    # one release a return, the dropout's too
    assert found["brown_delay_us"] == [pytest.approx(20, abs=0.05)] * 3
    assert found["nrst_edges_brown"] == [0] and found["npfw_edges_brown"] == [0]


def test_brownout_reset_after_the_return_fails_brown_resp():
    # low 4.5 us after the rail passed 2.5 V, inside 5 us, but after the rail climbed back (review X1)
    found = figures(measure.brownout(case("brownout_late.txt")))
    assert found["brown_resp_us"] == [measure.MISS_US]
    assert found["brown_resp_us"][0] > 5
    # nRST was still high as the rail passed 2.96 V: a release of 0 us
    assert found["brown_delay_us"][0] == 0.0
    assert found["brown_pfw_us"] == [pytest.approx(1.0, abs=0.05)]


def test_brownout_two_rises_are_an_edge_fault():
    found = figures(measure.brownout(case("brownout_two_rises.txt")))
    assert found["nrst_edges_brown"] == [2]
    assert found["npfw_edges_brown"] == [0]
    assert found["brown_delay_us"][0] == pytest.approx(5, abs=0.05)


def test_brownout_release_missing_before_the_next_fall():
    waves = case("brownout_good.txt")
    time = waves["time"]
    # nRST stays low from the 2.6 V dip to the end: that dip's release and the dropout's never come
    waves["v(nrst)"] = np.where(time > 104e-6, 0.0, waves["v(nrst)"])
    found = figures(measure.brownout(waves))
    assert found["brown_delay_us"][1:] == [measure.MISS_US] * 2
    assert found["nrst_edges_brown"] == [3]
    # a dip that starts with nRST not released has no response to judge, and misses
    waves["v(nrst)"] = np.where(time > 60e-6, 0.0, waves["v(nrst)"])
    assert figures(measure.brownout(waves))["brown_resp_us"] == [measure.MISS_US]


def test_brownout_output_that_never_falls_misses():
    waves = case("brownout_good.txt")
    waves["v(npfw)"] = np.where(waves["time"] > 30e-6, waves["v(pin)"], waves["v(npfw)"])
    found = figures(measure.brownout(waves))
    assert found["brown_pfw_us"] == [measure.MISS_US]
    # following the rail through every dip: no fall and no rise in any of the three
    assert found["npfw_edges_brown"] == [6]


def test_brownout_dropout_is_judged_by_release_and_edges_only():
    waves = case("brownout_good.txt")
    # the rail held at the top and both outputs released through the first two dips: the dropout alone
    steady = (waves["time"] > 30e-6) & (waves["time"] < 160e-6)
    for name in ("v(src)", "v(pin)", "v(nrst)", "v(npfw)"):
        waves[name] = np.where(steady, 3.3, waves[name])
    found = figures(measure.brownout(waves))
    assert "brown_resp_us" not in found and "brown_pfw_us" not in found
    assert found["brown_delay_us"] == [pytest.approx(20, abs=0.05)]
    assert found["nrst_edges_brown"] == [0] and found["npfw_edges_brown"] == [0]


def test_brownout_needs_a_dip():
    waves = case("brownout_good.txt")
    waves["v(src)"] = np.where(waves["time"] > 5e-6, 3.3, waves["v(src)"])
    with pytest.raises(measure.MeasureError):
        measure.brownout(waves)
    del waves["v(npfw)"]
    with pytest.raises(measure.MeasureError):
        measure.brownout(waves)
