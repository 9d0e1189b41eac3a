#!/usr/bin/env python3
"""Writes the PNGs of the drawn cell, of a corner of the array with a tap row, and of the sense columns under the array's corner, from build/layout."""
import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from rf_array import column_transform  # noqa: E402

SENSE_COLUMNS = 3

# Drawing order, bottom to top, with fill colour and dither pattern
STYLE = [
    ((64, 20), 0xc8e6c9, 1, "nwell"),
    ((78, 44), 0xfff59d, 9, "hvtp"),
    ((125, 44), 0xb3e5fc, 9, "lvtn"),
    ((65, 20), 0x43a047, 0, "diff"),
    ((65, 44), 0x1b5e20, 0, "tap"),
    ((66, 20), 0xe53935, 0, "poly"),
    ((95, 20), 0x9e9e9e, 12, "npc"),
    ((66, 44), 0x000000, 0, "licon"),
    ((67, 20), 0x8e24aa, 5, "li1"),
    ((67, 44), 0x4a148c, 0, "mcon"),
    ((68, 20), 0x1e88e5, 6, "met1"),
    ((68, 44), 0x0d47a1, 0, "via"),
    ((69, 20), 0xfb8c00, 1, "met2"),
    ((69, 44), 0x6d4c41, 0, "via2"),
    ((70, 20), 0x00897b, 8, "met3"),
]


def view(gds):
    layout_view = lay.LayoutView()
    layout_view.load_layout(str(gds), True)
    layout_view.max_hier()
    for (layer, datatype), colour, dither, name in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.transparent = False
        layout_view.insert_layer(layout_view.end_layers(), node)
    layout_view.set_config("background-color", "#ffffff")
    layout_view.set_config("grid-visible", "false")
    layout_view.set_config("text-visible", "false")
    return layout_view


def sense_corner(array_gds, sense_gds, out):
    """The array with its first sense columns abutted under its bottom edge, mirrored as the array's columns are."""
    layout = db.Layout()
    layout.read(str(array_gds))
    layout.read(str(sense_gds))
    sense = layout.cell("rf_sense")
    top = layout.create_cell("rf_sense_corner")
    top.insert(db.DCellInstArray(layout.cell("rf_array").cell_index(), db.DTrans()))
    height = sense.dbbox().height()
    for column in range(SENSE_COLUMNS):
        top.insert(db.DCellInstArray(sense.cell_index(), column_transform(column, -height)))
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            cell.delete()
    layout.write(str(out))
    return height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=pathlib.Path, default=ROOT / "build" / "layout" / "rf_array.gds")
    parser.add_argument("--sense", type=pathlib.Path, default=ROOT / "build" / "layout" / "rf_sense.gds")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args()
    layout_view = view(args.gds)

    # One cell, row 15 at column 0, just above the bottom tap row
    layout_view.zoom_box(db.DBox(-0.6, 0.8, 7.0, 3.3))
    layout_view.save_image(str(args.out / "layout_cell.png"), 900, 300)

    # Four columns, the bottom tap row and four rows above it
    layout_view.zoom_box(db.DBox(-0.5, -0.3, 26.3, 8.6))
    layout_view.save_image(str(args.out / "layout_corner.png"), 1200, 400)

    # The sense columns under the array's bottom tap row and its two lowest rows
    corner = args.sense.with_name("rf_sense_corner.gds")
    height = sense_corner(args.gds, args.sense, corner)
    layout_view = view(corner)
    layout_view.zoom_box(db.DBox(-0.4, -height - 0.4, SENSE_COLUMNS * 6.455 + 0.4, 4.9))
    layout_view.save_image(str(args.out / "layout_sense.png"), 640, 1000)


if __name__ == "__main__":
    main()
