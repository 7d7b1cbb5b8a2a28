#!/usr/bin/env python3
"""Layout picture from the GDS"""

import argparse
import os
import pathlib
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hagstone.layout.tech import LABELS, LAYERS, PINS  # noqa: E402

GDS = "build/gds/gilbert.gds"
OUT = "doc/layout.png"
WIDTH = 1600

# colour and KLayout dither pattern of each drawn layer, bottom to top
STYLE = (
    ("nwell", 0x9a9a9a, 3),
    ("diff", 0x1f9a1f, 5),
    ("tap", 0x7a5a00, 12),
    ("poly", 0xd42020, 9),
    ("poly_res", 0xff8000, 1),
    ("li", 0x9a50e0, 2),
    ("met1", 0x2060ff, 4),
    ("met2", 0xd020c0, 8),
    ("met3", 0x00a0a0, 13),
    ("met4", 0xb07000, 5),
    ("capm", 0x303030, 14),
)
LABEL_COLOUR = 0x000000
BACKGROUND = "#ffffff"

# share of the cell's width and height left blank on each side
MARGIN = 0.02


class RenderError(Exception):
    pass


def read(path):
    """The layout in a GDS file and its one top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RenderError(f"no GDS at {path}")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        reason = str(error).splitlines()[0].split(", in file:")[0].removesuffix(" in Layout.read")
        raise RenderError(f"can't read {path}: {reason}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RenderError(f"{path} must hold exactly one top cell, it holds {len(tops)} ({names})")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RenderError(f"top cell {top.name} of {path} has no area to draw")
    return layout, top


def entry(layer, colour, dither, width=1):
    """One entry of the view's layer list."""
    properties = lay.LayerProperties()
    properties.source = f"{layer[0]}/{layer[1]}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    properties.width = width
    return properties


def view_of(layout, top):
    """An off-screen view of the top cell with every level drawn."""
    view = lay.LayoutView()
    for name, value in (
        ("background-color", BACKGROUND),
        ("grid-visible", "false"),
        ("inst-visible", "false"),
        ("text-visible", "true"),
        ("text-font", "0"),
        ("text-color", f"#{LABEL_COLOUR:06x}"),
        ("drawing-workers", "1"),
        ("bitmap-oversampling", "1"),
    ):
        view.set_config(name, value)
    index = view.show_layout(layout, False)
    view.set_active_cellview_index(index)
    view.active_cellview().cell = top

    # fix the layer list, drawn layers then pins and labels on top
    view.clear_layers()
    for name, colour, dither in STYLE:
        view.insert_layer(view.end_layers(), entry(LAYERS[name], colour, dither, 2 if name == "poly_res" else 1))
    for name, colour, _ in STYLE:
        if name in PINS:
            view.insert_layer(view.end_layers(), entry(PINS[name], colour, 1, 2))
    for name in LABELS:
        view.insert_layer(view.end_layers(), entry(LABELS[name], LABEL_COLOUR, 1))

    view.max_hier()
    return view


def render(gds, out, width):
    """Draw the GDS's top cell to a PNG; the picture's and the cell's sizes."""
    out = pathlib.Path(out)
    if out.is_file():
        out.unlink()
    if width < 16:
        raise RenderError(f"width {width} px is too small for a picture")
    layout, top = read(gds)
    box = top.dbbox()
    target = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    height = max(1, round(width * target.height() / target.width()))

    # draw to a temporary name next to the output, then rename
    view = view_of(layout, top)
    pixels = view.get_pixels_with_options(width, height, 1, 1, 0.0, target)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=out.name + ".", suffix=".part", dir=out.parent)
    os.close(handle)
    try:
        pixels.write_png(temporary)
        if os.path.getsize(temporary) == 0:
            raise RenderError(f"KLayout wrote an empty picture for {gds}")
        os.replace(temporary, out)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return (width, height), (box.width(), box.height()), top.name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS to a PNG with KLayout.")
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--width", type=int, default=WIDTH, help="picture width in pixels")
    arguments = parser.parse_args(argv)
    try:
        (width, height), (cell_width, cell_height), name = render(arguments.gds, arguments.out, arguments.width)
    except RenderError as error:
        print(f"render_layout: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.out}: {width} x {height} px, cell {name} {cell_width:.2f} x {cell_height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
