#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of IHP SG13G2 layouts, measured apart from the kit's deck.

Usage: python3 layout/layout_rules.py build/layout/bg_core.gds [more.gds ...]

Prints 'name = number' figures in um for each file, then one verdict line. Exit 0 when both rules
hold in every file, 1 on a violation (with its places), 2 when a file is missing, unreadable, has no
top cell or lacks the layers the rules read.

Layer definitions, from the kit's SG13G2 Layout Rules (section 4.2 and table 7.2.2, Latch-up)
and its KLayout DRC deck (common derivations, the latch-up rules, the NAct and PAct layers):
  PWell        = NOT (NWell OR PWell:block) OR PWell:drawing
  nSD          = NOT (pSD OR nSD:block) OR nSD:drawing
  N+ area      = Activ AND nSD AND PWell
  tie          = (Activ AND pSD AND PWell) NOT nSD:drawing
ThickGateOx plays no part, so sg13_hv devices count like the others. The npn13G2's emitter and
base sit on Activ:mask and under nSD:block, so only its collector strip is N+ area, and its own
pSD ring on Activ is a tie.
"""

import sys
import traceback
from pathlib import Path

try:
    import klayout.db as db
    import numpy as np
except ImportError as missing:
    # a missing module means no check ran: exit 2, never 1 (a violation) nor 0
    print(f"ERROR {missing}; the check needs the klayout and numpy packages")
    print("VERDICT ERROR: no file could be checked")
    sys.exit(2)

# GDS layer, datatype (libs.tech/klayout/tech/sg13g2.lyp)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LU_B_LIMIT = 20.0

# name, layer, line wider than (um), parallel run above (um), least space (um); main_rules.md 5.16, 5.17, 5.25
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# spaces are looked for up to this multiple of each limit
SEARCH_FACTOR = 4.0
# most places listed per rule
PLACES_SHOWN = 20
# most points the LU.b search visits in one file
VISIT_LIMIT = 20_000_000

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    """The file cannot be checked: missing, unreadable, no top cell or no layer the rules read."""


def microns(value):
    """A length in um as printed, without a minus sign on zero."""
    return f"{round(value, 3) + 0.0:.3f}"


class Report:
    """Figures, places and notes of one file, and whether it broke a rule."""

    def __init__(self, prefix):
        self.prefix = prefix
        self.lines = []
        self.violations = 0

    def figure(self, name, value):
        self.lines.append(f"{self.prefix}{name} = {microns(value)}")

    def note(self, text):
        self.lines.append(f"# {self.prefix}{text}")

    def place(self, rule, box, unit, text):
        self.lines.append(f"{self.prefix}{rule} place ({microns(box.left * unit)}, {microns(box.bottom * unit)}) to "
                          f"({microns(box.right * unit)}, {microns(box.top * unit)}) um: {text}")


# reading

def read_layout(path):
    """The layout and its top cell; LayoutError when the file is not a readable GDS with one top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no file {path}")
    try:
        with path.open("rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS stream (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({str(error).split(' in Layout.read')[0]})") from None
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == path.stem]
        if len(named) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells ({', '.join(cell.name for cell in tops)}) "
                              f"and none named {path.stem}")
        tops = named
    return layout, tops[0]


def flat(layout, top, layer):
    """Merged shapes of one layer from the whole hierarchy under top."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# LU.b

def segments(region):
    """Every edge of the region, holes too, as rows x1 y1 x2 y2 in database units."""
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for polygon in region.each() for edge in polygon.each_edge()]
    return np.array(rows, dtype=float).reshape(-1, 4)


def distances(points, edges):
    """Distance in database units from each point to the nearest of the edges."""
    start, step = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length = np.maximum((step ** 2).sum(axis=1), 1e-12)
    found = np.empty(len(points))
    rows = max(1, 2_000_000 // len(edges))
    for first in range(0, len(points), rows):
        chunk = points[first:first + rows, None, :]
        share = np.clip(((chunk - start) * step).sum(axis=2) / length, 0.0, 1.0)
        gap = chunk - (start + share[..., None] * step)
        found[first:first + rows] = np.sqrt((gap ** 2).sum(axis=2).min(axis=1))
    return found


def trapezoids(region):
    """The region cut into trapezoids with level top and bottom: rows y_bottom y_top x_bottom_left x_bottom_right
    x_top_left x_top_right, and the index of the region's polygon that each comes from."""
    rows, owners = [], []
    for index, polygon in enumerate(region.each()):
        for piece in polygon.decompose_trapezoids():
            points = [(point.x, point.y) for point in piece.each_point()]
            bottom = min(y for _, y in points)
            top = max(y for _, y in points)
            low = [x for x, y in points if y == bottom]
            high = [x for x, y in points if y == top]
            rows.append((bottom, top, min(low), max(low), min(high), max(high)))
            owners.append(index)
    return np.array(rows, dtype=float), np.array(owners)


def halves(pieces):
    """Each trapezoid cut into four: its halves in height, each halved at its middle."""
    bottom, top, bottom_left, bottom_right, top_left, top_right = pieces.T
    middle = (bottom + top) / 2
    left, right = (bottom_left + top_left) / 2, (bottom_right + top_right) / 2
    bottom_middle = (bottom_left + bottom_right) / 2
    middle_middle = (left + right) / 2
    top_middle = (top_left + top_right) / 2
    return np.concatenate([
        np.column_stack([bottom, middle, bottom_left, bottom_middle, left, middle_middle]),
        np.column_stack([bottom, middle, bottom_middle, bottom_right, middle_middle, right]),
        np.column_stack([middle, top, left, middle_middle, top_left, top_middle]),
        np.column_stack([middle, top, middle_middle, right, top_middle, top_right]),
    ])


def farthest(n_plus, ties, limit):
    """Per polygon of n_plus, the farthest point found from every tie and its distance, all in database units.

    Branch and bound: a trapezoid whose centre lies d from the ties holds no point farther than d plus its
    reach from the centre to a corner. The overall farthest point is found to half a database unit; a polygon
    farther than limit anywhere shows a point beyond limit.
    """
    edges = segments(ties)
    pieces, owners = trapezoids(n_plus)
    count = n_plus.count()
    reach = np.full(count, -1.0)
    where = np.zeros((count, 2))

    def offer(points, owner):
        found = distances(points, edges)
        order = np.lexsort((found, owner))
        # farthest point of each polygon among these
        last = order[np.r_[owner[order][1:] != owner[order][:-1], True]]
        better = last[found[last] > reach[owner[last]]]
        reach[owner[better]] = found[better]
        where[owner[better]] = points[better]
        return found

    hulls = [(index, point) for index, polygon in enumerate(n_plus.each()) for point in polygon.each_point_hull()]
    offer(np.array([(point.x, point.y) for _, point in hulls], dtype=float), np.array([index for index, _ in hulls]))
    visited = 0
    while len(pieces):
        bottom, top, bottom_left, bottom_right, top_left, top_right = pieces.T
        centre = np.column_stack([(bottom_left + bottom_right + top_left + top_right) / 4, (bottom + top) / 2])
        corner_sets = [(bottom_left, bottom), (bottom_right, bottom), (top_left, top), (top_right, top)]
        radius = np.max([np.hypot(x - centre[:, 0], y - centre[:, 1]) for x, y in corner_sets], axis=0)
        found = offer(centre, owners)
        visited += len(pieces)
        if visited > VISIT_LIMIT:
            raise LayoutError(f"LU.b search passed {VISIT_LIMIT} points without settling")
        best = reach.max()
        # a polygon already beyond limit only matters for the overall farthest point
        bar = np.where(reach > limit, best, min(limit, best))[owners]
        keep = (found + radius > bar + 0.5) & (radius > 0.25)
        pieces, owners = halves(pieces[keep]), np.tile(owners[keep], 4)
    return reach, where


def check_latchup(layout, top, report):
    unit = layout.dbu
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nsd = flat(layout, top, NSD)
    extent = db.Region(top.bbox())
    pwell = (extent - (flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK))) + flat(layout, top, PWELL)
    n_implant = (extent - (psd + flat(layout, top, NSD_BLOCK))) + nsd
    n_plus = (activ & n_implant & pwell).merged()
    ties = ((activ & psd & pwell) - nsd).merged()
    if n_plus.is_empty():
        report.note("LU.b: no N+ area outside NWell, nothing to tie")
        return
    polygons = list(n_plus.each())
    limit = LU_B_LIMIT / unit
    if ties.is_empty():
        report.lines.append(f"{report.prefix}LU.b.distance_um = inf")
        report.note("LU.b: N+ area outside NWell but no substrate tie at all")
        places = [(polygon.bbox(), "N+ area with no substrate tie") for polygon in polygons]
    else:
        reach, where = farthest(n_plus, ties, limit)
        worst = int(np.argmax(reach))
        report.figure("LU.b.distance_um", reach[worst] * unit)
        report.figure("LU.b.margin_um", LU_B_LIMIT - reach[worst] * unit)
        report.note(f"LU.b: farthest point ({microns(where[worst][0] * unit)}, {microns(where[worst][1] * unit)}) um")
        places = [(polygons[index].bbox(), f"N+ area, its point ({microns(where[index][0] * unit)}, "
                   f"{microns(where[index][1] * unit)}) um lies {microns(reach[index] * unit)} um from a substrate tie")
                  for index in np.argsort(-reach) if reach[index] > limit]
    report.violations += len(places)
    for box, text in places[:PLACES_SHOWN]:
        report.place("LU.b", box, unit, text)
    if len(places) > PLACES_SHOWN:
        report.note(f"LU.b: {len(places) - PLACES_SHOWN} more places")


# wide-metal spacing

def wide_spaces(metal, wide, space, run):
    """Edge pairs between the metal and its wide part closer than space over a run above run (database units)."""
    return metal.separation_check(wide, space, False, db.Metrics.Euclidian, None, run + 1, None, False)


def check_spacing(layout, top, report):
    unit = layout.dbu
    metals = {name: flat(layout, top, layer) for name, layer in METALS.items()}
    inductors = flat(layout, top, IND)
    for rule, name, width, run, least in SPACING_RULES:
        metal = metals[name]
        if metal.is_empty():
            report.note(f"{rule}: no {name} shapes")
            continue
        # TM2.bR is not checked within IND (main_rules.md 5.25, 5_25_topmetal2.drc)
        lines = metal - inductors if rule == "TM2.bR" else metal
        half = round(width / 2 / unit)
        wide = lines.sized(-half).sized(half) & lines
        search = round(SEARCH_FACTOR * least / unit)
        if wide.is_empty():
            report.note(f"{rule}: no {name} line wider than {width:g} um")
            continue
        pairs = wide_spaces(metal, wide, search, round(run / unit))
        if pairs.is_empty():
            report.note(f"{rule}: no space under {SEARCH_FACTOR * least:g} um beside a {name} line wider than "
                        f"{width:g} um over a run above {run:g} um")
            continue
        smallest = min(pair.distance() for pair in pairs.each()) * unit
        report.figure(f"{rule}.space_um", smallest)
        report.figure(f"{rule}.margin_um", smallest - least)
        # places from a second check at the limit itself, so that they span only the short part
        bad = []
        for pair in wide_spaces(metal, wide, round(least / unit), round(run / unit)).each():
            # facing edges of two wide lines come twice, once from either side
            if all(pair.bbox() != seen.bbox() for seen in bad):
                bad.append(pair)
        report.violations += len(bad)
        for pair in bad[:PLACES_SHOWN]:
            report.place(rule, pair.bbox(), unit, f"space {microns(pair.distance() * unit)} um, least {least:g} um")
        if len(bad) > PLACES_SHOWN:
            report.note(f"{rule}: {len(bad) - PLACES_SHOWN} more places")


# one file

def check_file(path, prefix):
    layout, top = read_layout(path)
    absent = []
    if flat(layout, top, ACTIV).is_empty():
        absent.append("Activ 1/0")
    if all(flat(layout, top, layer).is_empty() for layer in METALS.values()):
        absent.append("Metal1 to Metal5 and TopMetal2")
    if absent:
        raise LayoutError(f"{path}: no shapes on {' nor on '.join(absent)} under top cell {top.name}")
    report = Report(prefix)
    report.note(f"file {path}, top cell {top.name}, database unit {layout.dbu:g} um")
    check_latchup(layout, top, report)
    check_spacing(layout, top, report)
    return report


def prefixes(paths):
    """Name prefix per file: its stem, or its path where two stems are the same."""
    stems = [Path(path).stem for path in paths]
    return [f"{stem}/" if stems.count(stem) == 1 else f"{path}/" for stem, path in zip(stems, paths)]


def main(arguments):
    if not arguments or any(argument.startswith("-") for argument in arguments):
        print("usage: python3 layout/layout_rules.py LAYOUT.gds [more.gds ...]", file=sys.stderr)
        return 2
    errors, failed, violations = 0, 0, 0
    for path, prefix in zip(arguments, prefixes(arguments)):
        try:
            report = check_file(path, prefix)
        except LayoutError as error:
            errors += 1
            print(f"ERROR {error}")
            continue
        except Exception as error:  # noqa: BLE001
            # a crash is never a pass nor a rule violation
            traceback.print_exc()
            errors += 1
            print(f"ERROR {path}: the check crashed ({type(error).__name__}: {error})")
            continue
        print("\n".join(report.lines))
        if report.violations:
            failed += 1
            violations += report.violations
    total = len(arguments)
    if errors:
        print(f"VERDICT ERROR: {errors} of {total} files could not be checked")
        return 2
    if failed:
        noun = "violation" if violations == 1 else "violations"
        print(f"VERDICT FAIL: {violations} {noun} in {failed} of {total} files")
        return 1
    print(f"VERDICT PASS: LU.b and wide-metal spacing hold in {total} of {total} files")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
