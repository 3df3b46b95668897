# ==============================================================================
# ribstrand/views/picture.py  PNG of a built GDS drawn by KLayout
# ==============================================================================

import argparse
import sys
from pathlib import Path
from typing import Optional, Tuple

import klayout.lay as lay

from ribstrand import kit
from ribstrand.checks.gds import CheckError, read_top, reader_warnings_to_stderr

# ------------------------------------------------------------------------------
# Display
# ------------------------------------------------------------------------------

LONG_SIDE   = 2000     # pixels along the cell's longer side, unless told
SHORT_LEAST = 64       # pixels, however slender the cell
FIT_MARGIN  = 1.1      # room around the cell that the view's zoom to fit leaves
LEAST       = 16       # pixels, the least side asked for

# Layers drawn, by their names in the kit's layer properties; the implants, contacts,
# vias and the PCells' own texts are left out, since at a few pixels a micrometre they
# only cover the wells, diffusions and metals under them.
SHOWN = ("NWell.drawing", "Activ.drawing", "GatPoly.drawing", "PolyRes.drawing",
         "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
         "Metal5.drawing", "TopMetal1.drawing", "TopMetal2.drawing", "Metal3.text",
         "Metal4.text")

# Three samples a pixel smooth the hatching of the fills, which at one sample breaks up
# into noise along the narrow rows.
SETTINGS = {
    "background-color":    "#000000",
    "grid-visible":        "false",
    "bitmap-oversampling": "3",
}


def layer_properties() -> Path:
    path = kit.pdk_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise kit.KitError(f"no layer properties file at {path}")
    return path


def _show_only(view, names) -> int:
    """Hide every layer whose name is not listed; the count of listed layers found."""
    found = 0
    entries = view.begin_layers()
    while not entries.at_end():
        entry = entries.current()
        shown = entry.name in names
        entry.visible = shown
        found += shown
        entries.next()
    return found


def _shown_with_shapes(view) -> int:
    """Layers shown that hold a shape anywhere under the top cell."""
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    count = 0
    entries = view.begin_layers()
    while not entries.at_end():
        entry = entries.current()
        index = entry.layer_index()
        if entry.visible and index >= 0 and not top.bbox_per_layer(index).empty():
            count += 1
        entries.next()
    return count


def size_for(box, width: Optional[int], height: Optional[int]) -> Tuple[int, int]:
    """Pixels of the picture; a side not given follows the cell's aspect, with room for the fit."""
    if width is not None and height is not None:
        return width, height
    if width is None and height is None:
        if box.width() >= box.height():
            width = LONG_SIDE
        else:
            height = LONG_SIDE
    if height is None:
        return width, max(SHORT_LEAST, round(width * box.height() / box.width() * FIT_MARGIN))
    return max(SHORT_LEAST, round(height * box.width() / box.height() * FIT_MARGIN)), height


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def draw(gds, png, width: Optional[int] = None, height: Optional[int] = None) -> Tuple[Path, int, int]:
    """Draw the GDS's top cell to a PNG; CheckError or KitError when it cannot."""
    for side in (width, height):
        if side is not None and side < LEAST:
            raise CheckError(f"a side of {side} pixels is too small, the least is {LEAST}")

    # The view reads without complaint what the checks' reader refuses, so that reader goes first.
    layout, top = read_top(gds)
    if top.bbox().empty():
        raise CheckError(f"{gds}: top cell {top.name} holds no shapes")
    width, height = size_for(top.dbbox(), width, height)
    properties = layer_properties()
    png = Path(png)
    if not png.parent.is_dir():
        raise CheckError(f"{png}: no folder {png.parent}")

    view = lay.LayoutView()
    for name, value in SETTINGS.items():
        view.set_config(name, value)
    view.load_layout(str(gds), False)
    view.load_layer_props(str(properties))
    if _show_only(view, SHOWN) == 0:
        raise kit.KitError(f"{properties} names none of the layers to show")
    if _shown_with_shapes(view) == 0:
        raise CheckError(f"{gds}: top cell {top.name} holds no shapes on the layers shown")
    view.max_hier()
    view.zoom_fit()

    # A file left by an earlier run must not pass for this one's.
    if png.exists():
        png.unlink()
    try:
        view.save_image(str(png), width, height)
    except RuntimeError as error:
        raise CheckError(f"{png}: KLayout wrote no picture ({str(error).splitlines()[0]})") from None
    if not png.is_file() or png.stat().st_size == 0:
        raise CheckError(f"{png}: KLayout wrote no picture")
    return png, width, height


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ribstrand.views.picture",
                                     description="Draw a built GDS with KLayout and write a PNG")
    parser.add_argument("gds", help="built GDS with one top cell")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, help="pixels; from the cell's aspect unless told")
    parser.add_argument("--height", type=int, help="pixels; from the cell's aspect unless told")
    args = parser.parse_args(argv)
    try:
        with reader_warnings_to_stderr():
            png, width, height = draw(args.gds, args.png, args.width, args.height)
    except (CheckError, kit.KitError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"wrote {png} ({width} x {height}) from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
