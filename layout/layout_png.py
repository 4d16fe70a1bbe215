"""Render build/layout/BLOCK.gds into doc/BLOCK_layout.png with the kit's layer colours.

$PYTHON_EXE layout/layout_png.py BLOCK [--width PIXELS]
Uses KLayout's LayoutView (klayout.lay) and the kit's sg13g2.lyp. Fails when the GDS, the
layer file or the klayout module is missing, or when the PNG is not written or not under
200 kB.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LAYER_FILE = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
LIMIT = 200_000
# marker, text and implant layers that only clutter a picture
HIDDEN = {(63, 0), (51, 0), (26, 0), (111, 0), (40, 0), (14, 0), (28, 0), (44, 0)}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("block")
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args(arguments)
    try:
        import klayout.lay as lay
    except ImportError as error:
        print(f"layout_png.py: no klayout module ({error}); run it with $PYTHON_EXE",
              file=sys.stderr)
        return 1
    gds = ROOT / "build" / "layout" / f"{options.block}.gds"
    output = ROOT / "doc" / f"{options.block}_layout.png"
    for path in (gds, LAYER_FILE):
        if not path.exists():
            print(f"layout_png.py: missing {path}", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_FILE))
    cell_view = view.active_cellview()
    layout = cell_view.layout()
    tops = [cell for cell in layout.top_cells() if cell.name == options.block]
    if len(tops) != 1:
        print(f"layout_png.py: {gds} has no top cell {options.block}", file=sys.stderr)
        return 1
    cell_view.cell = tops[0]
    view.max_hier()
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN or node.source_datatype == 25:
            node.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = tops[0].dbbox()
    height = max(1, round(options.width * box.height() / box.width()))
    output.parent.mkdir(parents=True, exist_ok=True)
    # line width 0, oversampling 1, default resolution, the cell's box, in colour
    view.save_image_with_options(str(output), options.width, height, 0, 1, 0, box, False)
    if not output.exists():
        print(f"layout_png.py: {output} not written", file=sys.stderr)
        return 1
    size = output.stat().st_size
    if size >= LIMIT:
        print(f"layout_png.py: {output} is {size} bytes, over {LIMIT}; use a smaller --width",
              file=sys.stderr)
        return 1
    print(f"{output}: {options.width} x {height} px, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
