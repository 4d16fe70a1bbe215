"""layout/extracted.py: the rhigh bodies leave the netlist, every wire's capacitance stays."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import extracted  # noqa: E402

CASE = ROOT / "tests" / "cases" / "rhigh_bodies.spice"


def case_lines():
    return extracted.join_lines(CASE.read_text())


def test_floating_bodies_and_their_capacitors_go():
    output, note = extracted.without_bodies(case_lines())
    nets = {word for line in output if not line.startswith("*") for word in line.split()}
    assert not {"b1", "b2"} & nets
    kept = [line.split()[0] for line in output if line.startswith("C")]
    assert kept == ["C0", "C1", "C2", "C7"]
    assert [line for line in output if line.startswith("X")] == [
        line for line in case_lines() if line.startswith("X")]
    assert "2 body nets of 3 rhigh units" in note
    assert "kept to VSS 6.6 fF, kept between nets 0.5 fF, dropped with the bodies 7.5 fF" in note


def test_a_body_on_a_device_terminal_stays():
    output, _ = extracted.without_bodies(case_lines())
    assert "C7 b3 VSS 3.6e-15" in output and "Rfloat2 b3 0 1e15" in output


def test_no_body_nets_fails():
    lines = [line for line in case_lines() if not line.startswith(("Rfloat0", "Rfloat1"))]
    with pytest.raises(extracted.Unplaced, match="no floating body nets"):
        extracted.without_bodies(lines)


def test_a_line_it_cannot_place_fails():
    lines = case_lines()
    lines.insert(-1, "L0 n1 tap 1n")
    with pytest.raises(extracted.Unplaced, match="neither instance, capacitor"):
        extracted.without_bodies(lines)
    lines = case_lines()
    lines.insert(-1, "C9 n1 VSS 2x")
    with pytest.raises(extracted.Unplaced, match="capacitor not of the form"):
        extracted.without_bodies(lines)


def test_more_floating_nets_than_units_fails():
    lines = case_lines()
    lines.insert(-1, "Rfloat3 b4 0 1e15")
    extracted.without_bodies(lines)
    lines.insert(-1, "Rfloat4 b5 0 1e15")
    with pytest.raises(extracted.Unplaced, match="4 floating nets but 3 rhigh"):
        extracted.without_bodies(lines)
