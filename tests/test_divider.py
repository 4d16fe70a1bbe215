"""Bench divider's design ratios against the unit counts of ip/rail_div.sp."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "ip"))
import rail_div  # noqa: E402


def counts_in_netlist():
    """Units from VDD to tap, tap to tapw, tapw to foot, foot to footw and footw to VSS."""
    chain = [line.split()[1:3] for line in (ROOT / "ip" / "rail_div.sp").read_text().splitlines()
             if re.match(r"xr\d+ ", line)]
    nodes = [chain[0][0]] + [pair[1] for pair in chain]
    marks = [nodes.index(name) for name in ("tap", "tapw", "foot", "footw")] + [len(nodes) - 1]
    return [b - a for a, b in zip([0] + marks[:-1], marks)]


def design_ratios_in_bench():
    text = (ROOT / "benches" / "divider.sp").read_text()
    return {name: float(value) for name, value in re.findall(r"abs\(ratio_(\w+)/([0-9.]+) - 1\)", text)}


def test_the_netlist_is_the_generator_output():
    counts = counts_in_netlist()
    assert sum(counts) == 349
    assert (ROOT / "ip" / "rail_div.sp").read_text() == rail_div.netlist(*counts, 1.0435)


def test_bench_design_ratios_follow_the_unit_counts():
    levels = rail_div.thresholds(*counts_in_netlist(), vbg=1.0)
    found = design_ratios_in_bench()
    assert set(found) == {"fall", "rise", "pfw", "pfw_rise"}
    for name, ratio in found.items():
        key = "vfall" if name == "fall" else "vrise" if name == "rise" else "v" + name
        assert ratio == pytest.approx(1.0 / levels[key], rel=1e-7)
