#!/usr/bin/env python3
# ----------------------------------------------------------------------
# slice_picture.py   PNG of the slice layout from its GDS, for the datasheet
# ----------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom first, with their fill colours: wells, diffusion
# and poly for the devices, the four wiring metals, and the capacitor's
# Metal5, MIM and TopMetal1 see-through on top.
LAYERS = [
    ("NWell",     31, 0, 0xc8e6c9, 0),
    ("Activ",      1, 0, 0x66bb6a, 0),
    ("GatPoly",    5, 0, 0xe53935, 0),
    ("Metal1",     8, 0, 0x42a5f5, 40),
    ("Metal2",    10, 0, 0xab47bc, 40),
    ("Metal3",    30, 0, 0xffa726, 40),
    ("Metal4",    50, 0, 0x8d6e63, 40),
    ("Metal5",    67, 0, 0x26c6da, 55),
    ("MIM",       36, 0, 0x37474f, 60),
    ("TopMetal1", 126, 0, 0xffee58, 60),
]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Render a cell of a GDS to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="pixel_slice")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    options = parser.parse_args(arguments)

    path = pathlib.Path(options.gds)
    if not path.is_file():
        print(f"slice picture: FAIL GDS missing: {path}")
        return 1
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(options.cell)
    if cell is None:
        print(f"slice picture: FAIL {path} has no cell {options.cell}")
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(path), True)
    view.select_cell(cell.cell_index(), index)
    view.clear_layers()
    for name, number, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = cell.dbbox()
    height = round(options.width * box.height() / box.width())
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image_with_options(options.png, options.width, height, 1, 1, 0,
                                 box.enlarged(2.0, 2.0), False)
    print(f"slice picture: {options.png}, {options.width} x {height} pixels of "
          f"{box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
