"""layout/bodies.py: floating resistor bodies folded onto their units' ends."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import bodies  # noqa: E402

CASE = (Path(__file__).parent / "cases" / "bodies_three_units.spice").read_text().splitlines()


def folded(lines):
    found = {}
    for line in lines:
        match = bodies.CAP.match(line)
        if match and match.group(1).startswith("Cbody"):
            found[match.group(2)] = float(match.group(4))
    return found


def test_each_body_goes_to_its_own_unit_and_the_capacitance_stays():
    lines, count, before, after = bodies.fold(CASE)
    assert count == 3
    assert after == pytest.approx(before, rel=1e-9, abs=0) and before == pytest.approx(1.075e-14, rel=1e-9, abs=0)
    assert not any(line.startswith("Rfloat") or set(line.split()) & {"fa", "fb", "fc"} for line in lines
                   if not line.startswith("*"))
    # fb couples to both ends of X0 through the passing net a, yet takes X1 once fa has X0:
    # fa 3.2 fF (half of fa-fb) to a and m1, fb 3.5 fF to m1 and m2, fc 3.05 fF to m2 and VSS
    found = folded(lines)
    expected = {"a": 1.6e-15, "m1": 1.6e-15 + 1.75e-15, "m2": 1.75e-15 + 1.525e-15, "VSS": 1.525e-15}
    assert found.keys() == expected.keys()
    for net, value in expected.items():
        assert found[net] == pytest.approx(value, rel=1e-9, abs=0), net
    assert lines[-1].startswith(".ends")


def test_a_body_with_two_units_left_is_an_error():
    # fa couples to m2 as well: fa and fb each have X0 and X1 left, and neither is sure
    with pytest.raises(bodies.BodyError, match="not one"):
        bodies.fold(CASE + ["Cw11 fa m2 1e-17"])


def test_a_body_more_than_the_resistors_is_an_error():
    with pytest.raises(bodies.BodyError):
        bodies.fold(CASE + ["Rfloat3 fd 0 1e15", "Cw12 fd VSS 1e-15"])
