"""Tests of the datasheet's reading of recorded results."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402

ROW = {"name": "vfall", "min": 2.65, "max": 2.85, "figure": "ramp.vfall_v"}


def test_typical_takes_tt_at_27_c_on_the_slow_ramp():
    entries = [("slow temp=27 tramp=0.0005", 2.70), ("tt temp=-40 tramp=0.0005", 2.71),
               ("tt temp=27 tramp=5e-06", 2.72), ("tt temp=27 tramp=0.0005", 2.74)]
    assert datasheet.typical(entries) == 2.74
    assert datasheet.typical(list(reversed(entries))) == 2.74


def test_typical_of_a_row_without_conditions_is_its_tt_value():
    assert datasheet.typical([("fast", 1.0), ("tt", 2.0), ("slow", 3.0)]) == 2.0
    assert datasheet.typical([("fast", 1.0)]) is None


def test_status_catches_a_value_past_either_limit():
    assert datasheet.status(ROW, [("tt", 2.70), ("slow", 2.80)]) == "met"
    assert datasheet.status(ROW, [("tt", 2.70), ("slow", 2.86)]) == "missed"
    assert datasheet.status(ROW, [("tt", 2.64), ("slow", 2.80)]) == "missed"
    assert datasheet.status(ROW, []) == "not measured"
    assert datasheet.status(dict(ROW, stretch=True), [("tt", 2.9)]) == "missed (stretch)"


def test_limit_text():
    assert datasheet.limit_text(ROW) == "2.65 to 2.85"
    assert datasheet.limit_text({"max": 30}) == "at most 30"
    assert datasheet.limit_text({"min": 50}) == "at least 50"


def test_missing_and_garbled_results_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nvfall,tt,abc,V,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_sweeps(tmp_path)
    (tmp_path / "wave.txt").write_text(" time v(pin)\n 0 1\n 1 x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_columns(tmp_path / "wave.txt", ["time", "v(pin)"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_columns(tmp_path / "wave.txt", ["time", "v(nrst)"])


def write_samples(run, corner, values, text="vfall_v = {value}\nvrise_v = 2.84\n"):
    for index, value in enumerate(values, 1):
        folder = run / "spec" / "thresh" / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text.format(value=value))


def test_samples_are_read_at_every_corner(tmp_path):
    for corner, values in (("tt", [2.74, 2.75]), ("slow", [2.76, 2.71, 2.79]), ("fast", [2.70, 2.73])):
        write_samples(tmp_path, corner, values)
    samples = datasheet.read_samples(tmp_path)
    assert sorted(samples["slow"]) == [2.71, 2.76, 2.79]
    assert sorted(samples["fast"]) == [2.70, 2.73]


def test_a_missing_corner_or_a_garbled_sample_fails(tmp_path):
    write_samples(tmp_path / "a", "tt", [2.74, 2.75])
    write_samples(tmp_path / "a", "slow", [2.74, 2.75])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_samples(tmp_path / "a")
    for corner in ("tt", "slow"):
        write_samples(tmp_path / "b", corner, [2.74, 2.75])
    write_samples(tmp_path / "b", "fast", [2.74, 2.75], text="vfall_v = {value}x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_samples(tmp_path / "b")
    for corner in ("tt", "slow"):
        write_samples(tmp_path / "c", corner, [2.74, 2.75])
    write_samples(tmp_path / "c", "fast", [2.74, 2.75], text="vrise_v = 2.84\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_samples(tmp_path / "c")


def test_the_layout_section_takes_the_drawn_leaves_from_the_makefile():
    drawn = datasheet.make_variable("DRAWN")
    assert {"bg_core", "bg_amp"} <= set(drawn) and len(drawn) == len(set(drawn))
