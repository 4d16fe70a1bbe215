import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "layout_rules.py"
sys.path.insert(0, str(Path(__file__).parent / "cases"))
import make_rule_cases  # noqa: E402

FIGURE = re.compile(r"^(\S+) = (\S+)$")
ORDERS = ["first", "last"]


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return make_rule_cases.write_cases(tmp_path_factory.mktemp("rule_cases"))


def run(*paths):
    """Exit code, figures by name and the printed lines of one run of the script."""
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, timeout=60)
    lines = done.stdout.splitlines()
    figures = {}
    for line in lines:
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    assert lines, done.stderr
    return done.returncode, figures, lines


def places(lines, rule):
    return [line for line in lines if f"{rule} place " in line]


# LU.b

@pytest.mark.parametrize("order", ORDERS)
def test_tie_15_um_away_passes(cases, order):
    code, figures, lines = run(cases / f"lu_pass_{order}.gds")
    stem = f"lu_pass_{order}"
    assert code == 0, lines
    assert figures[f"{stem}/LU.b.distance_um"] == pytest.approx(15.0, abs=0.002)
    assert figures[f"{stem}/LU.b.margin_um"] == pytest.approx(5.0, abs=0.002)
    assert not places(lines, "LU.b")
    assert lines[-1].startswith("VERDICT PASS")


@pytest.mark.parametrize("order", ORDERS)
def test_tie_25_um_away_fails(cases, order):
    code, figures, lines = run(cases / f"lu_fail_{order}.gds")
    stem = f"lu_fail_{order}"
    assert code == 1, lines
    assert figures[f"{stem}/LU.b.distance_um"] == pytest.approx(25.0, abs=0.002)
    assert figures[f"{stem}/LU.b.margin_um"] == pytest.approx(-5.0, abs=0.002)
    found = places(lines, "LU.b")
    assert len(found) == 1
    assert "(3.000, 4.000) to (26.000, 6.000) um" in found[0]
    assert "25.000 um from a substrate tie" in found[0]
    assert lines[-1].startswith("VERDICT FAIL")


def test_no_n_plus_area_passes_without_figure(cases):
    code, figures, lines = run(cases / "lu_no_nplus.gds")
    assert code == 0, lines
    assert not [name for name in figures if "LU.b" in name]
    assert not places(lines, "LU.b")
    assert any("no N+ area outside NWell" in line for line in lines)


def test_no_tie_at_all_fails(cases):
    code, figures, lines = run(cases / "lu_no_tie.gds")
    assert code == 1, lines
    assert figures["lu_no_tie/LU.b.distance_um"] == float("inf")
    assert len(places(lines, "LU.b")) == 1


def test_kit_npn13G2_ties_its_own_collector(tmp_path):
    # collector strip y 0.98 to 1.28, x -0.925 to 0.925; its pSD Activ ring's inner edge at x +-2.65, y 3.08
    code, figures, lines = run(make_rule_cases.npn_case(tmp_path))
    assert code == 0, lines
    assert figures["lu_npn/LU.b.distance_um"] == pytest.approx(2.1, abs=0.002)


# wide-metal spacing

# a 0.35 um Metal2 line is not wide, so M2.e sees only the 0.62 beside the 12 um line;
# the 3 um TopMetal2 space lies inside IND
PASS_SPACES = {"M1.e": 0.23, "M1.f": 0.65, "M2.e": 0.62, "M2.f": 0.62, "M3.e": 0.25, "M3.f": 0.66,
               "M4.e": 0.24, "M4.f": 0.68, "M5.e": 0.70, "M5.f": 0.70, "TM2.bR": 5.5}


@pytest.mark.parametrize("order", ORDERS)
def test_wide_metal_spaces_just_met_pass(cases, order):
    code, figures, lines = run(cases / f"space_pass_{order}.gds")
    stem = f"space_pass_{order}"
    assert code == 0, lines
    for rule, space in PASS_SPACES.items():
        assert figures[f"{stem}/{rule}.space_um"] == pytest.approx(space, abs=0.0005), rule
    assert figures[f"{stem}/M1.e.margin_um"] == pytest.approx(0.01, abs=0.0005)
    assert figures[f"{stem}/M4.e.margin_um"] == pytest.approx(0.0, abs=0.0005)
    assert figures[f"{stem}/TM2.bR.margin_um"] == pytest.approx(0.5, abs=0.0005)
    assert not [line for line in lines if " place " in line]
    assert lines[-1].startswith("VERDICT PASS")


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rule", list(make_rule_cases.SPACING_FAILS))
def test_wide_metal_space_too_small_fails(cases, rule, order):
    stem = f"space_fail_{rule.replace('.', '_')}_{order}"
    code, figures, lines = run(cases / f"{stem}.gds")
    space = make_rule_cases.SPACING_FAILS[rule][1]
    least = {"M1.e": 0.22, "M3.e": 0.24, "M1.f": 0.6, "TM2.bR": 5.0}[rule]
    assert code == 1, lines
    assert figures[f"{stem}/{rule}.space_um"] == pytest.approx(space, abs=0.0005)
    assert figures[f"{stem}/{rule}.margin_um"] == pytest.approx(space - least, abs=0.0005)
    found = [line for line in lines if " place " in line]
    assert len(found) == 1 and f"/{rule} place " in found[0], found
    assert f"space {space:.3f} um" in found[0]
    assert lines[-1].startswith("VERDICT FAIL: 1 violation in 1 of 1 files")


# files that cannot be checked

BROKEN = {
    "missing": "no file ",
    "garbled": ": unreadable GDS (",
    "text": ": not a GDS stream",
    "no_layers": ": no shapes on Activ 1/0 nor on Metal1 to Metal5 and TopMetal2",
    "no_metal": ": no shapes on Metal1 to Metal5 and TopMetal2",
    "no_cell": ": no top cell",
}


@pytest.mark.parametrize("name", list(BROKEN))
def test_unreadable_or_empty_file_exits_2(cases, name):
    code, figures, lines = run(cases / f"{name}.gds")
    assert code == 2, lines
    assert not figures
    errors = [line for line in lines if line.startswith("ERROR ")]
    assert len(errors) == 1 and BROKEN[name] in errors[0], lines
    assert lines[-1] == "VERDICT ERROR: 1 of 1 files could not be checked"


def test_several_files_named_apart(cases):
    code, figures, lines = run(cases / "lu_pass_first.gds", cases / "space_fail_M1_e_last.gds")
    assert code == 1, lines
    assert figures["lu_pass_first/LU.b.distance_um"] == pytest.approx(15.0, abs=0.002)
    assert figures["space_fail_M1_e_last/M1.e.space_um"] == pytest.approx(0.20, abs=0.0005)
    assert lines[-1] == "VERDICT FAIL: 1 violation in 1 of 2 files"


def test_one_unreadable_file_among_good_ones_exits_2(cases):
    code, figures, lines = run(cases / "lu_pass_first.gds", cases / "garbled.gds")
    assert code == 2, lines
    assert "lu_pass_first/LU.b.distance_um" in figures
    assert lines[-1] == "VERDICT ERROR: 1 of 2 files could not be checked"
