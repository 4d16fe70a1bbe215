import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_bench  # noqa: E402
import model_fit as fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# the string of ip/rail_div.sp: 216, 7, 119, 6 and 1 units from VDD down
UNITS = dict(zip(fit.SEGMENTS, (216, 7, 119, 6, 1)))


def table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# fits on known curves

def test_polyfit_returns_the_coefficients_of_a_known_polynomial():
    temps = np.arange(-40, 126, 5.0)
    known = [1.0442, 3e-6, -2.2e-7, 1.1e-9]
    coefficients, residual = fit.polyfit(temps, fit.polyval(known, temps, 27.0), 3, 27.0)
    assert coefficients == pytest.approx(known, rel=1e-6, abs=1e-15)
    assert residual < 1e-12


def bandgap_tables(known, slope=1e-4, corner=27.0):
    hot = np.linspace(corner, 125.0, 21)
    cold = np.linspace(corner, -40.0, 15)
    sweeps = [{"temp-sweep": side, "v(vbg)": fit.polyval(known, side, 27.0)} for side in (hot, cold)]
    rails = [np.arange(2.75, 3.01, 0.05), np.arange(2.75, 2.54, -0.05)]
    at_corner = fit.polyval(known, [corner], 27.0)[0]
    rail_sweeps = [{"v-sweep": rail, "v(vbg)": at_corner + slope * (rail - 2.75)} for rail in rails]
    time = np.linspace(0, 160e-6, 1601)
    pin = np.interp(time, [0, 5e-6, 130e-6, 160e-6], [0, 1.5, 2.75, 2.75])
    final = fit.polyval(known, [corner], 27.0)[0]
    ramp = {"time": time, "v(pin)": pin, "v(vbg)": np.where(pin > 1.66, final, 0.0),
            "v(bgok)": np.where(pin > 2.25, pin, 0.0)}
    return ramp, rail_sweeps, sweeps


def test_bandgap_fit_returns_a_known_polynomial_and_rail_terms():
    known = [1.0442, 3e-6, -2.2e-7, 1.1e-9]
    params, residual = fit.fit_bandgap(*bandgap_tables(known), 2.75, 27.0)
    assert [params[f"vbg{power}"] for power in range(4)] == pytest.approx(known, rel=1e-6, abs=1e-15)
    assert params["vbg_rail"] == pytest.approx(1e-4, rel=1e-6)
    assert params["bg_on"] == pytest.approx(1.66, abs=2e-3)
    assert params["bgok_rail"] == pytest.approx(2.25, abs=2e-3)
    assert residual < 1e-9


def test_bandgap_fit_refuses_a_dead_reference_and_a_short_sweep():
    ramp, rails, sweeps = bandgap_tables([1.0442, 0, 0, 0])
    dead = [dict(sweep, **{"v(vbg)": sweep["v(vbg)"] * 0.01}) for sweep in sweeps]
    with pytest.raises(fit.FitError, match="not running"):
        fit.fit_bandgap(ramp, rails, dead, 2.75, 27.0)
    with pytest.raises(fit.FitError, match="not -40 to 125"):
        fit.fit_bandgap(ramp, rails, [sweeps[0]], 2.75, 27.0)


def test_timer_fit_returns_a_known_time_constant_and_thresholds():
    time = np.linspace(0, 60e-6, 6001)
    rail = np.full_like(time, 3.3)
    run = np.where(time > 10e-6, 3.3, 0.0)
    tau = 19e-6
    cap = np.where(time > 10e-6, 3.3 * (1 - np.exp(-(time - 10e-6) / tau)), 0.0)
    full = np.where(cap > 0.6 * 3.3, 3.3, 0.0)
    forced = np.interp(time, [0, 10e-6, 32e-6, 54e-6, 60e-6], [0, 0, 3.3, 0, 0])
    rising = time < 32e-6
    forced_full = np.where(rising, np.where(forced > 1.9, 3.3, 0.0), np.where(forced > 1.3, 3.3, 0.0))
    waves = {"time": time, "v(pin)": rail, "v(run)": run, "v(xtimer.cap)": cap, "v(xtimer.full)": full,
             "v(xforced.cap)": forced, "v(xforced.full)": forced_full}
    found = fit.fit_timer(waves, 3.3, 5e-12)
    assert found["r_timer"] * found["c_timer"] == pytest.approx(tau, rel=1e-3)
    assert found["k_high"] == pytest.approx(0.6, abs=2e-3)
    assert found["k_low"] == pytest.approx(1.3 / 3.3, abs=2e-3)
    assert found["delay"] == pytest.approx(-tau * math.log(0.4), rel=2e-3)


def test_comparator_fit_returns_a_known_offset_polynomial():
    known = [-1.25e-3, -1e-6, 2e-9]
    ramps = {temp: (fit.polyval(known, [temp], 27.0)[0], 0.27e-6) for temp in (-40.0, 27.0, 125.0)}
    found = fit.fit_comparator(ramps, 27.0, 0.0, 27.0, 2.75, 1e5)
    assert [found["vos0"], found["vos1"], found["vos2"]] == pytest.approx(known, rel=1e-9, abs=1e-15)
    assert found["tau_comp"] == pytest.approx(0.27e-6 / math.log(2))
    assert found["vwidth"] == pytest.approx(2.75 / 2e5)
    moved = fit.fit_comparator(ramps, 27.0, -380.0, 27.0, 2.75, 1e5)
    assert moved["vos0"] - found["vos0"] == pytest.approx(380.0 * 0.105 * found["tau_comp"])
    with pytest.raises(fit.FitError, match="three temperatures"):
        fit.fit_comparator({27.0: ramps[27.0]}, 27.0, 0.0, 27.0, 2.75, 1e5)


def test_divider_ratios_follow_the_string_in_each_switch_state():
    ratios = fit.divider_ratios(UNITS)
    assert ratios["ratio_fall"] == pytest.approx(132 / 348)
    assert ratios["ratio_rise"] == pytest.approx(126 / 342)
    assert ratios["ratio_pfw"] == pytest.approx(126 / 349)
    assert ratios["ratio_pfw_rise"] == pytest.approx(125 / 348)
    # the four thresholds in the order that ip/rail_div.py gives them
    vfall, vrise, vpfw, vpfw_rise = (1.0435 / ratios[name] for name in fit.RATIOS)
    assert vfall < vrise < vpfw < vpfw_rise


def test_divider_fit_returns_a_known_string():
    found = fit.fit_divider(fit.divider_ratios(UNITS))
    assert sum(found.values()) == pytest.approx(1.0)
    assert found == pytest.approx({name: units / 349 for name, units in UNITS.items()}, rel=1e-9)
    # a string that is not the product's: every segment moves, and the ratios come back
    other = dict(zip(fit.SEGMENTS, (0.55, 0.03, 0.38, 0.03, 0.01)))
    assert fit.divider_ratios(fit.fit_divider(fit.divider_ratios(other))) == pytest.approx(fit.divider_ratios(other))


def test_divider_fit_refuses_a_string_that_cannot_be():
    ratios = fit.divider_ratios(UNITS)
    with pytest.raises(fit.FitError, match="warning tap"):
        fit.fit_divider(dict(ratios, ratio_pfw=ratios["ratio_fall"] + 0.01))
    with pytest.raises(fit.FitError, match="warning tap"):
        fit.fit_divider(dict(ratios, ratio_pfw_rise=ratios["ratio_pfw"] + 1e-4))
    # a rising ratio so low that the foot would take more than the whole stretch from tapw to footw
    with pytest.raises(fit.FitError, match="segments s_middle = -"):
        fit.fit_divider(dict(ratios, ratio_rise=0.02))


def mr_waves(tau=150e-9, low=0.41, high=0.59, rail=3.3, step=1e-9):
    """mr_in as the bench's deck drives it: NMR slowly down and up, then a step down and up; the filter
    node a first-order lag of NMR, mr_ok a Schmitt on it with no delay of its own."""
    time = np.arange(0, 90e-6, step)
    nmr = np.interp(time, [0, 5e-6, 10e-6, 40e-6, 45e-6, 75e-6, 80e-6, 80.01e-6, 85e-6, 85.01e-6, 90e-6],
                    [0, rail, rail, 0, 0, rail, rail, 0, 0, rail, rail])
    supply = np.interp(time, [0, 5e-6], [0, rail])
    filt, ok = np.zeros_like(time), np.zeros_like(time)
    state = 0.0
    for index in range(1, len(time)):
        filt[index] = filt[index - 1] + (nmr[index] - filt[index - 1]) * step / tau
        share = filt[index] / rail
        state = 1.0 if share > high else 0.0 if share < low else state
        ok[index] = state * supply[index]
    return {"time": time, "v(pin)": supply, "v(nmr)": nmr, "v(xmr.filt)": filt, "v(mr_ok)": ok}


def test_manual_reset_fit_returns_known_thresholds_filter_and_pull_ups():
    found = fit.fit_mr(mr_waves(), {"i_keep": 0.46e-6, "i_both": 45e-6}, 0.0)
    assert found["k_mr_low"] == pytest.approx(0.41, abs=2e-3)
    assert found["k_mr_high"] == pytest.approx(0.59, abs=2e-3)
    assert found["tau_mr"] == pytest.approx(150e-9, rel=0.05)
    assert found["i_keep"] == pytest.approx(0.46e-6)
    assert found["i_strong"] == pytest.approx(45e-6 - 0.46e-6)
    assert found["press"] == pytest.approx(150e-9 * math.log(1 / 0.41), rel=0.05)
    assert found["release"] == pytest.approx(-150e-9 * math.log(1 - 0.59), rel=0.05)
    # mr_ok's own delay is taken out of the filter's time constant
    delayed = fit.fit_mr(mr_waves(), {"i_keep": 0.46e-6, "i_both": 45e-6}, 20e-9)
    assert found["tau_mr"] - delayed["tau_mr"] == pytest.approx(20e-9 * math.log(2) / math.log(1 / 0.41), rel=0.02)


def test_manual_reset_fit_refuses_wrong_results():
    with pytest.raises(fit.FitError, match="not 0 < keeper < both"):
        fit.fit_mr(mr_waves(), {"i_keep": -0.46e-6, "i_both": 45e-6}, 0.0)
    with pytest.raises(fit.FitError, match="i_both"):
        fit.fit_mr(mr_waves(), {"i_keep": 0.46e-6}, 0.0)
    stuck = dict(mr_waves(), **{"v(mr_ok)": np.interp(np.arange(0, 90e-6, 1e-9), [0, 5e-6], [0, 3.3])})
    with pytest.raises(fit.FitError, match="did not follow"):
        fit.fit_mr(stuck, {"i_keep": 0.46e-6, "i_both": 45e-6}, 0.0)


# garbled or missing block results

def test_missing_or_garbled_block_results_fail(tmp_path):
    with pytest.raises(fit.FitError, match="no block result"):
        fit.read_table(tmp_path / "absent.txt")
    cases = (("garbled_wave.txt", "not numeric"), ("ragged_wave.txt", "another width"),
             ("short_wave.txt", "fewer than"))
    for case, cause in cases:
        with pytest.raises(fit.FitError, match=cause):
            fit.read_table(CASES / case)
    path = table(tmp_path / "nan.txt", ["time", "v(vbg)"], [[0, 1e-6], [1.04, float("nan")]])
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.read_table(path)
    path = table(tmp_path / "short.txt", ["time", "v(vbg)"], [[0, 1e-6], [1.04, 1.04]])
    with pytest.raises(fit.FitError, match="lacks v\\(bgok\\)"):
        fit.read_table(path, ("time", "v(bgok)"))


def test_missing_or_implausible_figures_fail():
    with pytest.raises(fit.FitError, match="ratio_rise, ratio_pfw, ratio_pfw_rise"):
        fit.fit_divider(fit.read_figures("ratio_fall = 3.793e-01\n"))
    with pytest.raises(fit.FitError, match="not 0 < rise < fall < 1"):
        fit.fit_divider({"ratio_fall": 0.3684, "ratio_rise": 0.3793, "ratio_pfw": 0.361, "ratio_pfw_rise": 0.3592})
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_figures("ratio_fall = 0.37x\n")


# parameter files

def test_defaults_of_the_model_pass_their_own_ranges(tmp_path):
    declared = fit.declarations()
    assert len(declared) > 25 and "vbg0" in declared and "i_sw" in declared
    for name in fit.SEGMENTS + ("tau_tapw", "i_sww", "i_keep", "i_strong", "tau_mr", "k_mr_low", "k_mr_high"):
        assert name in declared
    # the defaults are the product's string
    shares = {name: declared[name][0] for name in fit.SEGMENTS}
    assert shares == pytest.approx({name: units / 349 for name, units in UNITS.items()}, rel=1e-4)
    params = {name: value[0] for name, value in declared.items()}
    path = tmp_path / "typical.params"
    fit.write_params(path, params, "typical")
    assert fit.read_params(path) == pytest.approx(params)


@pytest.mark.parametrize("change, cause", [
    (lambda text: text.replace("vbg0 = ", "vbg_zero = "), "not a parameter"),
    (lambda text: re.sub(r"(?m)^r_out = .*\n", "", text), "lacks r_out"),
    (lambda text: re.sub(r"(?m)^s_foot = .*$", "s_foot = 1.5", text), "outside its range"),
    (lambda text: re.sub(r"(?m)^i_sww = .*$", "i_sww = -1e-6", text), "outside its range"),
    (lambda text: re.sub(r"(?m)^tau_tapw = .*\n", "", text), "lacks tau_tapw"),
    (lambda text: re.sub(r"(?m)^r_dump = .*$", "r_dump = fast", text), "not a number"),
    (lambda text: text + "vbg1 = 0\n", "given twice"),
    (lambda text: text + "what is this\n", "not 'name = number'"),
])
def test_a_wrong_parameter_file_fails(tmp_path, change, cause):
    path = tmp_path / "typical.params"
    fit.write_params(path, {name: value[0] for name, value in fit.declarations().items()}, "typical")
    path.write_text(change(path.read_text()))
    with pytest.raises(fit.FitError, match=cause):
        fit.read_params(path)
    assert fit.main(["check", str(path)]) == 1


def test_model_ports_are_the_tops():
    top = re.search(r"(?im)^\.subckt\s+tinyrailwatch\s+(.*)$", (ROOT / "ip" / "tinyrailwatch.sp").read_text())
    module = re.search(r"(?m)^module\s+tinyrailwatch\s*\(([^)]*)\)", fit.VA.read_text())
    assert module[1].replace(",", " ").split() == top[1].split() == ["VDD", "VSS", "NRST", "NMR", "NPFW"]


def test_model_is_continuous_and_its_header_names_every_state():
    text = fit.VA.read_text()
    code = re.sub(r"//.*", "", text)
    for event in ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing", "@"):
        assert not re.search(rf"\b{event}\b" if event != "@" else "@", code), event
    header = "".join(line for line in text.splitlines(True) if line.startswith("//"))
    states = re.search(r"(?m)^\s*electrical\s+(tap\b.*);", code)[1].replace(",", " ").split()
    assert {"tap", "tapw", "good", "warn", "filt", "mr_ok", "cap", "done", "drive", "drivew"} <= set(states)
    for state in states + ["NMR", "NPFW", "NRST", "run", "bgok"]:
        assert re.search(rf"(?m)^//\s+{state}\s+[:=]", header), state


def test_model_decks_wire_the_five_ports():
    for deck in (model_bench.MODEL_SENSE, model_bench.FALL):
        assert "xnmr nmr 0 nmr_open" in deck and "xloadw pin 0 npfw nrst_load" in deck and "v(npfw)" in deck
    assert "n1 pin 0 nrst trw" not in model_bench.MODEL_SENSE
    assert "n1 pin 0 nrst nmr npfw trw" in model_bench.MODEL_SENSE
    for deck in (model_bench.SENSE, model_bench.COMPARATOR):
        for line in deck.splitlines():
            if re.search(r"\brst_logic$", line):
                assert len(line.split()) == 14, line
            if re.search(r"\brail_div$", line):
                assert len(line.split()) == 8, line


def test_model_card_carries_every_parameter():
    params = {name: value[0] for name, value in fit.declarations().items()}
    card = fit.model_card("trw", params)
    assert card.startswith(".model trw tinyrailwatch")
    assert set(re.findall(r"(\w+)=", card)) == set(params)


# the comparison

def fall_waves(vfall, scale=1.0, vpfw=2.89):
    """A monitor released on a cold ramp whose nPFW falls at vpfw and nRST at vfall on the slow fall of
    bench ramp."""
    time = np.arange(0, 1.2e-3, 0.1e-6)
    source = np.interp(time, [0, 500e-6, 600e-6, 601.5e-6, 1051.5e-6], [0, 3.3, 3.3, 3.0, 2.55])
    waves = {"time": time, "v(src)": source, "v(pin)": scale * source}
    for out, level, released in (("v(nrst)", vfall, 460e-6), ("v(npfw)", vpfw, 445e-6)):
        crossed = np.nonzero((time > 600e-6) & (source <= level))[0][0]
        waves[out] = scale * np.where((time > released) & (np.arange(len(time)) < crossed), source, 0.0)
    return waves


def test_falling_threshold_of_a_known_monitor():
    assert fit.falling_threshold(fall_waves(2.75)) == pytest.approx(2.75, abs=1e-3)
    assert fit.falling_threshold(fall_waves(2.75, vpfw=2.893), "v(npfw)") == pytest.approx(2.893, abs=1e-3)
    quiet = fall_waves(2.75)
    quiet["v(npfw)"] = np.zeros_like(quiet["time"])
    with pytest.raises(fit.FitError, match="v\\(npfw\\) was not released"):
        fit.falling_threshold(quiet, "v(npfw)")
    waves = fall_waves(2.75)
    waves["v(nrst)"] = np.zeros_like(waves["time"])
    with pytest.raises(fit.FitError, match="not released"):
        fit.falling_threshold(waves)


def test_comparison_catches_a_sign_or_a_factor_of_two():
    transistors = fit.falling_threshold(fall_waves(2.743))
    assert fit.compare(fit.falling_threshold(fall_waves(2.748)), transistors) == pytest.approx(5.0, abs=0.3)
    assert fit.compare(-transistors, transistors) > 5000
    assert fit.compare(fit.falling_threshold(fall_waves(2.743, scale=2.0)), transistors) > 2000
    assert fit.compare(transistors / 2, transistors) > 1000
    with pytest.raises(fit.FitError):
        fit.compare(float("nan"), transistors)
    warning = fit.falling_threshold(fall_waves(2.743, vpfw=2.886), "v(npfw)")
    assert fit.compare(fit.falling_threshold(fall_waves(2.743, vpfw=2.889), "v(npfw)"), warning) == pytest.approx(
        3.0, abs=0.3)
    # the warning read where the reset is: off by the lead, 140 mV
    assert fit.compare(fit.falling_threshold(fall_waves(2.746, vpfw=2.886)), warning) > 100
    with pytest.raises(fit.FitError, match="npfw"):
        fit.compare(None, warning, "v(npfw) falling threshold")


def test_edges_of_both_outputs_on_a_slow_fall():
    waves = fall_waves(2.75, vpfw=2.89)
    for out, level in (("v(nrst)", 2.75), ("v(npfw)", 2.89)):
        found = fit.edge(waves, out)
        assert found["vfall"] == pytest.approx(level, abs=2e-3)
        assert found["slope"] == pytest.approx(-1e3, rel=1e-3)
        assert abs(found["droop"]) < 1e-3


# the bench's own arithmetic

@pytest.mark.parametrize("corner", [-40.0, 27.0, 125.0])
def test_temperature_sweeps_land_on_both_ends(corner):
    sweeps = model_bench.temperature_sweeps(corner)
    for side, end in (("hot", 125.0), ("cold", -40.0)):
        step = sweeps[f"{side}_step"]
        assert abs(step) <= 5.0
        points = corner + step * np.arange(0, 100)
        reached = points[np.abs(points - end) < 1e-9 * (1 + abs(end))]
        assert len(reached) == 1 or corner == end
        assert abs(sweeps[f"{side}_end"] - end) <= abs(0.1 * step) + 1e-12


def test_fall_times_follow_bench_ramp():
    times = model_bench.fall_times(3.3)
    assert times["t_top"] == pytest.approx(500e-6)
    assert times["t_hold"] == pytest.approx(600e-6)
    assert times["t_three"] - times["t_hold"] == pytest.approx(0.3 / 2e5)
    assert times["t_low"] - times["t_three"] == pytest.approx(0.45e-3)


def test_decks_leave_no_placeholder():
    common = {"includes": "", "options": "", "wrdata": "", "bias": ""}
    deck = model_bench.fill(model_bench.SENSE, vbg=1.044, **model_bench.sense_times(3.3, 2.75, 2.89), **common)
    assert "@" not in deck
    with pytest.raises(KeyError):
        model_bench.fill(model_bench.SENSE, vbg=1.044, **common)
    deck = model_bench.fill(model_bench.MR, **common)
    assert "@" not in deck and "i_keep" in deck and "i_both" in deck
    deck = model_bench.fill(model_bench.DIVIDER, rail_ref=2.75, rail_rise=2.83, rail_pfw=2.89, rail_pfw_rise=2.91,
                            **common)
    assert "@" not in deck
    assert all(f"meas dc {name}" in deck for name in fit.RATIOS)


def sense_rail(times):
    words = [float(word) for word in re.fullmatch(r"pwl\((.*)\)", times["rail"])[1].split()]
    return np.array(words[0::2]), np.array(words[1::2])


@pytest.mark.parametrize("vdd", [3.0, 3.3, 3.6])
def test_sense_rail_is_slow_through_both_thresholds(vdd):
    times = model_bench.sense_times(vdd, 2.75, 2.89)
    corners, levels = sense_rail(times)
    assert np.all(np.diff(corners) > 0) and np.all(np.diff(levels[2:]) <= 0)
    assert times["t_slow"] == pytest.approx(corners[3]) and times["t_stop"] == pytest.approx(corners[-1])
    samples = np.arange(corners[3], corners[-1], 0.1e-6)
    rail = np.interp(samples, corners, levels)
    slope = np.gradient(rail, samples)
    for threshold in (2.89, 2.75):
        before = (rail > threshold) & (rail < threshold + 0.025)
        assert before.any() and np.allclose(slope[before], -model_bench.SLOW, rtol=1e-3)
        # 20 us of steady fall before each edge
        assert np.ptp(samples[before]) >= 20e-6
    assert levels[-1] == pytest.approx(2.71)
    assert corners[-1] - corners[3] < 120e-6


def test_sense_rail_has_one_slow_stretch_where_the_thresholds_are_close():
    corners, levels = sense_rail(model_bench.sense_times(3.3, 2.75, 2.79))
    assert len(corners) == 5
    assert (levels[3] - levels[4]) / (corners[4] - corners[3]) == pytest.approx(model_bench.SLOW)


def test_grid_puts_points_through_both_falls():
    text = model_bench.grid([110e-6, 250e-6])
    words = re.search(r"(?s)pwl\((.*)\)", text)[1].replace("+", " ").split()
    points = np.array([float(word) for word in words[0::2]])
    assert not any(float(word) for word in words[1::2])
    assert np.all(np.diff(points) > 0)
    for fall in (110e-6, 250e-6):
        near = points[(points > fall - 30e-9) & (points < fall + 10e-9)]
        assert len(near) > 700 and np.max(np.diff(near)) <= 50e-12 * 1.01
