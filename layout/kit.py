"""Layout helpers shared by the drawn blocks of tinyrailwatch (IHP SG13G2).

Layer numbers from the kit's sg13g2.lyp, kit PCells made through KLayout one at a time,
the kit's npn13G2 cell, and small gdstk helpers for boxes, vias, tracks, taps, the VSS rail,
labels, the strips and gate heads of MOS units, and writing a block's GDS. The helpers that
draw take the cell first. Coordinates are in um.
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
CELLS = BUILD / "cells"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT_PATH = KIT / "libs.tech" / "klayout"
PRIMITIVES_GDS = KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"

# layer, datatype (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "SalBlock": (28, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}

# metal stack, bottom up, and the cut below each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}

# cut size, cut space, and metal enclosure of a cut (SG13G2 layout rules, Cnt/V1..V4)
CUT_SIZE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19}
CUT_SPACE = {"Cont": 0.18, "Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22}
CUT_ENCLOSURE = 0.06   # metal past every cut edge, on all four sides


def snap(value, grid=0.005):
    """Round a coordinate to the 5 nm grid."""
    return round(round(value / grid) * grid, 4)


def layer(name):
    """(layer, datatype) of a kit layer name."""
    return LAYERS[name]


def box(cell, name, x0, y0, x1, y1):
    """Draw a rectangle on a named layer; returns it."""
    lay, dt = LAYERS[name]
    rect = gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                           (snap(max(x0, x1)), snap(max(y0, y1))), layer=lay, datatype=dt)
    cell.add(rect)
    return rect


def wire(cell, name, points, width):
    """Draw a Manhattan path of one width through points on a named layer, as rectangles."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment not Manhattan: {(xa, ya)} to {(xb, yb)}")
        box(cell, name, min(xa, xb) - half, min(ya, yb) - half,
            max(xa, xb) + half, max(ya, yb) + half)


def cut_array(cell, cut, x0, y0, x1, y1):
    """Fill the box (x0, y0, x1, y1) with as many cuts of one kind as fit, centred."""
    size, space = CUT_SIZE[cut], CUT_SPACE[cut]
    count_x = max(1, int((x1 - x0 + space) // (size + space)))
    count_y = max(1, int((y1 - y0 + space) // (size + space)))
    span_x = count_x * size + (count_x - 1) * space
    span_y = count_y * size + (count_y - 1) * space
    start_x = snap((x0 + x1 - span_x) / 2)
    start_y = snap((y0 + y1 - span_y) / 2)
    for i in range(count_x):
        for j in range(count_y):
            xa = start_x + i * (size + space)
            ya = start_y + j * (size + space)
            box(cell, cut, xa, ya, xa + size, ya + size)


def via_stack(cell, x, y, bottom, top, width=0.5, height=0.5):
    """Vias and metal pads from metal `bottom` up to metal `top`, centred on (x, y).

    The pad is width x height on every metal; the cuts fill it less the enclosure."""
    low, high = METALS.index(bottom), METALS.index(top)
    x0, y0, x1, y1 = x - width / 2, y - height / 2, x + width / 2, y + height / 2
    for index in range(low, high + 1):
        box(cell, METALS[index], x0, y0, x1, y1)
        if index > low:
            cut_array(cell, CUTS[METALS[index]], x0 + CUT_ENCLOSURE, y0 + CUT_ENCLOSURE,
                      x1 - CUT_ENCLOSURE, y1 - CUT_ENCLOSURE)


def via1(cell, x, y, pads=False):
    """One Via1 cut centred on (x, y); with pads, a Metal1 pad 0.4 x 0.5 and a Metal2 pad
    0.5 x 0.5 round it, else the metals are drawn apart."""
    if pads:
        box(cell, "Metal1", x - 0.2, y - 0.25, x + 0.2, y + 0.25)
        box(cell, "Metal2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    cut_array(cell, "Via1", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def track(cell, x0, x1, y, width=0.5):
    """A horizontal Metal2 track from x0 to x1 at y."""
    box(cell, "Metal2", x0, y - width / 2, x1, y + width / 2)


# MOS units: a kit nmosHV/pmosHV PCell with ng=1 placed at (x, y), its Activ from x to
# x + length + 0.68 and from y to y + width, the gate from x + 0.34 to x + 0.34 + length
def strip(x, length, side):
    """Metal1 source/drain strip (x0, x1) of a MOS unit at x: 'left' or 'right'."""
    extent = length + 0.68
    return (x + 0.07, x + 0.23) if side == "left" else (x + extent - 0.23, x + extent - 0.07)


def strip_centre(x, length, side):
    """The x of the middle of a MOS unit's strip on one side."""
    return sum(strip(x, length, side)) / 2


def sides(index, count):
    """(source, drain) sides of unit index of a row of count: mirrored in the right half."""
    return ("right", "left") if index >= count // 2 else ("left", "right")


def gate_head(cell, x, y, length, width, side="top", pad=None):
    """Poly head, contacts and a Metal1 pad above (top) or below (bottom) a MOS unit's gate.

    Returns the pad's (y0, y1); pad (x0, x1) narrows the contacts and the Metal1."""
    g0, g1 = x + 0.34, x + 0.34 + length
    if side == "top":
        poly, cont, metal = (y + width, y + width + 0.9), (y + width + 0.45, y + width + 0.8), \
            (y + width + 0.4, y + width + 0.85)
    else:
        poly, cont, metal = (y - 0.9, y), (y - 0.8, y - 0.45), (y - 0.85, y - 0.4)
    box(cell, "GatPoly", g0, poly[0], g1, poly[1])
    p0, p1 = pad or (g0, g1)
    cut_array(cell, "Cont", p0 + 0.1, cont[0], p1 - 0.1, cont[1])
    box(cell, "Metal1", p0, metal[0], p1, metal[1])
    return metal


def strip_to_track(cell, x, length, side, y):
    """A Metal1 pad on a MOS unit's strip and a Via1 up to the Metal2 track at y; returns the
    strip's x."""
    xc = strip_centre(x, length, side)
    box(cell, "Metal1", xc - 0.2, y - 0.25, xc + 0.2, y + 0.25)
    via1(cell, xc, y)
    return xc


def substrate_tie(cell, x0, y0, x1, y1, contacts=None):
    """A ptap: Activ in pSD with contacts and Metal1 over the box.

    contacts, a box (x0, y0, x1, y1), limits the contacts to part of it, so that ties
    which overlap do not draw contacts twice."""
    box(cell, "Activ", x0, y0, x1, y1)
    box(cell, "pSD", x0 - 0.07, y0 - 0.07, x1 + 0.07, y1 + 0.07)
    box(cell, "Metal1", x0, y0, x1, y1)
    cx0, cy0, cx1, cy1 = contacts or (x0, y0, x1, y1)
    cut_array(cell, "Cont", cx0 + 0.07, cy0 + 0.07, cx1 - 0.07, cy1 - 0.07)


def vss_rail(cell, x0, y0, x1, y1):
    """A VSS rail: a substrate tie over the box with Metal2 over it, joined by Via1 cuts."""
    substrate_tie(cell, x0, y0, x1, y1)
    box(cell, "Metal2", x0, y0, x1, y1)
    cut_array(cell, "Via1", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)


def well_tie(cell, x0, y0, x1, y1):
    """An ntap: Activ (n+, no pSD) with contacts and Metal1; the NWell is drawn apart."""
    box(cell, "Activ", x0, y0, x1, y1)
    box(cell, "Metal1", x0, y0, x1, y1)
    cut_array(cell, "Cont", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)


def label(cell, name, text, x, y):
    """A text label on a named layer."""
    lay, dt = LAYERS[name]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=dt))


def pin_label(cell, metal, text, x0, y0, x1, y1):
    """A port: a pin box on the metal's pin layer, with the name on its text and pin layers.

    The kit's LVS reads names from the text layer (datatype 25); the box lies on drawn metal."""
    box(cell, metal + ".pin", x0, y0, x1, y1)
    label(cell, metal + ".text", text, (x0 + x1) / 2, (y0 + y1) / 2)
    label(cell, metal + ".pin", text, (x0 + x1) / 2, (y0 + y1) / 2)


PCELL_SCRIPT = """\
import pya
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("kit PCell library SG13_dev not found")
layout = pya.Layout()
layout.technology_name = "sg13g2"
parameters = {parameters!r}
variant = layout.create_cell({device!r}, "SG13_dev", parameters)
if variant is None:
    raise SystemExit("no PCell {device}")
top = layout.create_cell({name!r})
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.write({output!r})
"""


def pcell(device, name, **parameters):
    """Make one kit PCell (SG13_dev) through KLayout into build/layout/cells/NAME.gds.

    Parameters are strings as KLayout's PCell takes them ('2u'). Returns the GDS path.
    The run is skipped when the GDS exists and its script is unchanged."""
    CELLS.mkdir(parents=True, exist_ok=True)
    output = CELLS / f"{name}.gds"
    script = CELLS / f"{name}.py"
    text = PCELL_SCRIPT.format(device=device, name=name, parameters=parameters,
                               output=str(output))
    if output.exists() and script.exists() and script.read_text() == text:
        return output
    script.write_text(text)
    output.unlink(missing_ok=True)
    # the kit's PCell library writes its preprocessed modules under fixed names in the temp
    # folder and deletes them after: each KLayout run gets a temp folder of its own, so that
    # two drawings made at once (two planted faults, say) cannot take each other's files
    with tempfile.TemporaryDirectory(prefix="pcell-") as private:
        environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=private)
        result = subprocess.run(["klayout", "-zz", "-r", str(script)], env=environment,
                                capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not output.exists():
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError(f"KLayout failed to make {device} {name}")
    return output


def read_cell(path, name=None):
    """Read a GDS and return its top cell (or the named cell) with its dependencies."""
    library = gdstk.read_gds(str(path))
    if name is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise RuntimeError(f"{path}: {len(tops)} top cells")
        return tops[0], library
    for cell in library.cells:
        if cell.name == name:
            return cell, library
    raise RuntimeError(f"{path}: no cell {name}")


def npn13g2():
    """The kit's npn13G2 cell from sg13g2_pr.gds, with its sub-cells."""
    return read_cell(PRIMITIVES_GDS, "npn13G2")


def add_to_library(library, cell):
    """Add a cell and the cells it references to a gdstk library, once each; returns it."""
    names = {one.name for one in library.cells}
    for one in [cell, *cell.dependencies(True)]:
        if one.name not in names:
            library.add(one)
            names.add(one.name)
    return cell


def pcell_unit(library, device, name, **parameters):
    """One kit PCell made through KLayout, read and added to the library; returns its cell."""
    return add_to_library(library, read_cell(pcell(device, name, **parameters))[0])


def shapes(cell, name):
    """Bounding boxes ((x0, y0), (x1, y1)) of a cell's polygons on a named layer, flattened."""
    lay, dt = LAYERS[name]
    flat = cell.copy(cell.name + "_flat").flatten()
    return [polygon.bounding_box() for polygon in flat.polygons
            if polygon.layer == lay and polygon.datatype == dt]


def top_via(cell, x, y):
    """One TopVia1 from a Metal5 pad up to a TopMetal1 pad, centred on (x, y).

    TopVia1 is 0.42 um; Metal5 encloses it by 0.1 um and TopMetal1 (1.64 um at least) by more."""
    box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, "Metal5", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    box(cell, "TopMetal1", x - 0.9, y - 0.9, x + 0.9, y + 0.9)


def place(top, cell, x, y, rotation=0, x_reflection=False):
    """Place a cell by reference at (x, y); returns the reference."""
    reference = gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation,
                                x_reflection=x_reflection)
    top.add(reference)
    return reference


def write_block(cell, library):
    """Add a block's top cell to its library, write build/layout/NAME.gds (NAME the cell's
    name) and print the block's size; returns the GDS path."""
    library.add(cell)
    BUILD.mkdir(parents=True, exist_ok=True)
    output = BUILD / f"{cell.name}.gds"
    library.write_gds(str(output))
    x_min, y_min = cell.bounding_box()[0]
    x_max, y_max = cell.bounding_box()[1]
    print(f"{output}: {x_max - x_min:.1f} x {y_max - y_min:.1f} um")
    return output


# resistor layers (sg13g2.lyp): PolyRes, the body's poly, becomes GatPoly in a dummy;
# the HeatRes marker and the Metal1 pins go
POLY_RES = (128, 0)
RESISTOR_MARKERS = {(52, 0), LAYERS["Metal1.pin"]}


def dummy_of(cell, name):
    """A copy of a flat kit resistor whose body is plain GatPoly: the same poly mask, but no
    resistor for the LVS, which reads it as wiring."""
    copy = gdstk.Cell(name)
    for polygon in cell.polygons:
        key = (polygon.layer, polygon.datatype)
        if key in RESISTOR_MARKERS:
            continue
        polygon = polygon.copy()
        if key == POLY_RES:
            polygon.layer, polygon.datatype = LAYERS["GatPoly"]
        copy.add(polygon)
    return copy
