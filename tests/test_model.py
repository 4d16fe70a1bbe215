import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_bench  # noqa: E402
import model_fit as fit  # noqa: E402

CASES = Path(__file__).parent / "cases"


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
    with pytest.raises(fit.FitError, match="ratio_rise"):
        fit.fit_divider(fit.read_figures("ratio_fall = 3.795e-01\n"))
    with pytest.raises(fit.FitError, match="not 0 < rise < fall < 1"):
        fit.fit_divider({"ratio_fall": 0.3681, "ratio_rise": 0.3795})
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_figures("ratio_fall = 0.37x\n")


# parameter files

def test_defaults_of_the_model_pass_their_own_ranges(tmp_path):
    declared = fit.declarations()
    assert len(declared) > 25 and "vbg0" in declared and "i_sw" in declared
    params = {name: value[0] for name, value in declared.items()}
    path = tmp_path / "typical.params"
    fit.write_params(path, params, "typical")
    assert fit.read_params(path) == pytest.approx(params)


@pytest.mark.parametrize("change, cause", [
    (lambda text: text.replace("vbg0 = ", "vbg_zero = "), "not a parameter"),
    (lambda text: re.sub(r"(?m)^r_out = .*\n", "", text), "lacks r_out"),
    (lambda text: re.sub(r"(?m)^ratio_fall = .*$", "ratio_fall = 1.5", text), "outside its range"),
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


def test_model_card_carries_every_parameter():
    params = {name: value[0] for name, value in fit.declarations().items()}
    card = fit.model_card("trw", params)
    assert card.startswith(".model trw tinyrailwatch")
    assert set(re.findall(r"(\w+)=", card)) == set(params)


# the comparison

def fall_waves(vfall, scale=1.0):
    """A monitor released on a cold ramp whose nRST falls at vfall on the slow fall of bench ramp."""
    time = np.arange(0, 1.2e-3, 0.1e-6)
    source = np.interp(time, [0, 500e-6, 600e-6, 601.5e-6, 1051.5e-6], [0, 3.3, 3.3, 3.0, 2.55])
    crossed = np.nonzero((time > 600e-6) & (source <= vfall))[0][0]
    nrst = np.where((time > 460e-6) & (np.arange(len(time)) < crossed), source, 0.0)
    return {"time": time, "v(src)": source, "v(pin)": scale * source, "v(nrst)": scale * nrst}


def test_falling_threshold_of_a_known_monitor():
    assert fit.falling_threshold(fall_waves(2.75)) == pytest.approx(2.75, abs=1e-3)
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
    deck = model_bench.fill(model_bench.SENSE, vbg=1.044, **model_bench.sense_times(3.3, 2.75), **common)
    assert "@" not in deck
    with pytest.raises(KeyError):
        model_bench.fill(model_bench.SENSE, vbg=1.044, **common)
