#!/usr/bin/env python3
"""Small SG13G2 GDS cases for layout/layout_rules.py, written with gdstk into a given folder.

Usage: python3 tests/cases/make_rule_cases.py OUTDIR

Every case holds Activ and some metal, so that both rules find their layers: the LU.b cases a Metal1
strip, the metal cases a ptap. Each pass and fail case is written twice, the offending shape first
('_first') and last ('_last') in its cell. The npn13G2 case copies the kit's cell, so it needs PDK_ROOT;
the tests write it apart from the others.
"""

import os
import sys
from pathlib import Path

import gdstk

# GDS layer, datatype (libs.tech/klayout/tech/sg13g2.lyp)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
THICK_OXIDE = (44, 0)
TEXT = (63, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def box(layer, x1, y1, x2, y2):
    return gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1])


def ptap(x, y, size=1.0):
    """Substrate tie: Activ under pSD, outside NWell."""
    return [box(ACTIV, x, y, x + size, y + size), box(PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]


def write(folder, name, shapes, offending=(), order=None):
    """One cell named after the file; offending shapes go first or last as order says."""
    shapes, offending = list(shapes), list(offending)
    placed = offending + shapes if order == "first" else shapes + offending
    stem = name if order is None else f"{name}_{order}"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(stem)
    cell.add(*placed)
    path = folder / f"{stem}.gds"
    library.write_gds(path)
    return path


# LU.b

def latchup_shapes(reach):
    """A tie strip at x 0 to 1 and a thick-oxide N+ strip from x 3 to 1 + reach, its far end 'reach' um from the tie.

    Decoys that the rule must not count: P+ in an NWell 2 um past the N+ strip (no tie), an NWell tie,
    Activ under nSD:block and N+ under PWell:block, all over 20 um from the tie.
    """
    far = 1.0 + reach
    tie = [box(ACTIV, 0, 0, 1, 10), box(PSD, -0.2, -0.2, 1.2, 10.2)]
    n_plus = [box(ACTIV, 3, 4, far, 6), box(THICK_OXIDE, 2.5, 3.5, far + 0.5, 6.5)]
    decoys = [
        box(NWELL, far + 1.5, -1, far + 9, 11),
        box(ACTIV, far + 2, 4, far + 3, 6), box(PSD, far + 1.8, 3.8, far + 3.2, 6.2),
        box(ACTIV, far + 6, 4, far + 7, 6),
        box(ACTIV, 60, 4, 62, 6), box(NSD_BLOCK, 59.5, 3.5, 62.5, 6.5),
        box(ACTIV, 70, 4, 72, 6), box(PWELL_BLOCK, 69, 3, 73, 7),
        box(METAL1, 0.1, 0.1, 0.9, 9.9),
    ]
    return tie + decoys, n_plus


def latchup_cases(folder):
    shapes, n_plus = latchup_shapes(15.0)
    for order in ("first", "last"):
        write(folder, "lu_pass", shapes, n_plus, order)
    shapes, n_plus = latchup_shapes(25.0)
    for order in ("first", "last"):
        write(folder, "lu_fail", shapes, n_plus, order)
    # only ties and a metal strip: no N+ area at all
    write(folder, "lu_no_nplus", ptap(0, 0) + [box(METAL1, 0, 0, 1, 1)])
    # N+ with no tie anywhere
    write(folder, "lu_no_tie", [box(ACTIV, 0, 0, 2, 2), box(METAL1, 0, 0, 1, 1)])


def npn_case(folder):
    """The kit's npn13G2 cell alone, from libs.ref/sg13g2_pr/gds/sg13g2_pr.gds under PDK_ROOT."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
    source = gdstk.read_gds(kit)
    npn = next(cell for cell in source.cells if cell.name == "npn13G2")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(*npn.dependencies(True))
    top = library.new_cell("lu_npn")
    top.add(gdstk.Reference(npn))
    library.add(npn)
    path = folder / "lu_npn.gds"
    library.write_gds(path)
    return path


# wide-metal spacing

# space beside a 12 um line in the pass case, by layer
WIDE_SPACES = {METAL1: 0.65, METAL2: 0.62, METAL3: 0.66, METAL4: 0.68, METAL5: 0.70}

# the tightest space of the pass case: 0.23 beside a 0.5 Metal1 line over 4 um (Metal2 to Metal5 would need 0.24)
SPACING_PASS_TIGHTEST = [box(METAL1, 0.5, 0.73, 4.5, 0.89)]


def spacing_pass_shapes():
    """Every wide-metal rule just met, and near misses that the rules leave alone, less the tightest space."""
    return ptap(-20, -20) + [
        box(METAL1, 0, 0, 5, 0.5),
        # M1.e: 0.18 over a run of only 0.9 um
        box(METAL1, 0, 2, 5, 2.5), box(METAL1, 2, 2.68, 2.9, 2.84),
        # M2.e: a 0.35 line is not wide on Metal2, so 0.21 beside it stands
        box(METAL2, 0, 0, 5, 0.35), box(METAL2, 0, 0.56, 5, 0.76),
        # M3.e: 0.25 between two wide lines
        box(METAL3, 0, 0, 5, 0.5), box(METAL3, 0, 0.75, 5, 1.25),
        # M4.e: exactly 0.24 beside a 0.5 line
        box(METAL4, 0, 0, 5, 0.5), box(METAL4, 0, 0.74, 5, 0.9),
        # M1.f: 0.3 beside a 12 um line over a run of only 9 um
        box(METAL1, 10, 20, 22, 32), box(METAL1, 22.3, 20, 23.3, 29),
    ] + [
        # .f: a 12 um line with a neighbour over 12 um, a space apart that differs by layer
        shape for layer, space in WIDE_SPACES.items()
        for shape in (box(layer, 10, 0, 22, 12), box(layer, 22 + space, 0, 23 + space, 12))
    ] + [
        # TM2.bR: 5.5 beside a 6 um line over 55 um
        box(TOPMETAL2, 0, 0, 6, 60), box(TOPMETAL2, 11.5, 0, 13.5, 55),
        # TM2.bR: 3 beside a 6 um line inside IND, where it is not checked
        box(TOPMETAL2, 30, 0, 36, 60), box(TOPMETAL2, 39, 0, 41, 55), box(IND, 28, -2, 43, 62),
    ]


# rule, offending shapes with the space they leave
SPACING_FAILS = {
    "M1.e": ([box(METAL1, 0, 4, 5, 4.5), box(METAL1, 0.5, 4.7, 4.5, 4.86)], 0.20),
    "M3.e": ([box(METAL3, 0, 4, 5, 4.5), box(METAL3, 0, 4.73, 5, 5.23)], 0.23),
    "M1.f": ([box(METAL1, 40, 0, 52, 12), box(METAL1, 52.5, 0, 53.5, 12)], 0.50),
    "TM2.bR": ([box(TOPMETAL2, 60, 0, 66, 60), box(TOPMETAL2, 70, 0, 72, 55)], 4.00),
}


def spacing_cases(folder):
    for order in ("first", "last"):
        write(folder, "space_pass", spacing_pass_shapes(), SPACING_PASS_TIGHTEST, order)
        for rule, (offending, _) in SPACING_FAILS.items():
            write(folder, f"space_fail_{rule.replace('.', '_')}", spacing_pass_shapes() + SPACING_PASS_TIGHTEST,
                  offending, order)


# files that cannot be checked

def broken_cases(folder):
    good = write(folder, "whole", ptap(0, 0) + [box(METAL1, 0, 0, 1, 1)])
    data = good.read_bytes()
    (folder / "garbled.gds").write_bytes(data[: len(data) // 2] + b"\xff\x13" * 40)
    (folder / "text.gds").write_text("this is not a layout\n")
    write(folder, "no_layers", [box(TEXT, 0, 0, 1, 1), box((235, 0), 0, 0, 5, 5)])
    write(folder, "no_metal", ptap(0, 0))
    gdstk.Library(unit=1e-6, precision=1e-9).write_gds(folder / "no_cell.gds")


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    latchup_cases(folder)
    spacing_cases(folder)
    broken_cases(folder)
    return folder


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 tests/cases/make_rule_cases.py OUTDIR", file=sys.stderr)
        sys.exit(2)
    npn_case(write_cases(sys.argv[1]))
