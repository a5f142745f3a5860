#!/usr/bin/env python3
"""Draw one GDS layout, or several side by side, as a PNG with a scale bar."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, name, colour and KLayout fill pattern, drawn bottom first in
# colours close to the kit's sg13g2.lyp; implants and markers are left out
LAYERS = [
    (31, 0, "NWell", "#268c6b", 1),
    (1, 0, "Activ", "#00d000", 5),
    (5, 0, "GatPoly", "#bf4026", 5),
    (8, 0, "Metal1", "#39bfff", 9),
    (10, 0, "Metal2", "#8080a0", 9),
    (30, 0, "Metal3", "#d80000", 9),
    (50, 0, "Metal4", "#93e837", 9),
    (67, 0, "Metal5", "#c8b400", 10),
    (36, 0, "MIM", "#268c6b", 1),
    (126, 0, "TopMetal1", "#ff9d00", 1),
]


def scale_bar_um(width_um):
    """A round length near a fifth of the width."""
    for length in (1, 2, 5, 10, 20, 50, 100, 200, 500):
        if length >= width_um / 5:
            return length
    return 1000


# space between blocks drawn side by side
GAP_UM = 5.0


def side_by_side(files):
    """One layout holding the top cell of each file, left to right, bottoms aligned."""
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("blocks")
    x = 0.0
    for path in files:
        source = db.Layout()
        source.read(str(path))
        cells = source.top_cells()
        if len(cells) != 1:
            raise ValueError(f"{path}: {len(cells)} top cells, expected one")
        copy = combined.create_cell(cells[0].name)
        copy.copy_tree(cells[0])
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return combined


def plot(files, png, pixels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if len(files) == 1:
        index = view.load_layout(str(files[0]), False)
    else:
        index = view.show_layout(side_by_side(files), False)
    view.max_hier()

    # KLayout's own styles for the rest, without pin shapes and the outline,
    # which would hatch over a whole macro
    layers = view.begin_layers()
    while not layers.at_end():
        if layers.current().source_datatype in (2, 4):
            view.delete_layer(layers)
        else:
            layers.next()
    for layer, datatype, name, colour, pattern in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)

    box = view.cellview(index).cell.dbbox()
    length = scale_bar_um(box.width())
    y = box.bottom - 0.04 * box.height()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, y)
    ruler.p2 = db.DPoint(box.left + length, y)
    ruler.fmt = f"{length} um"
    ruler.style = lay.Annotation.StyleRuler
    view.insert_annotation(ruler)

    margin = 0.08 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    height = int(pixels * (box.height() + 2 * margin) / (box.width() + 2 * margin))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), pixels, height, 1, 1, 0, db.DBox(), False)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, nargs="+", help="GDS files, drawn left to right")
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=1200, help="image width")
    args = parser.parse_args(argv)
    for path in args.gds:
        if not path.is_file():
            print(f"layout_plot: no such file: {path}", file=sys.stderr)
            return 1
    try:
        plot(args.gds, args.png, args.pixels)
    except (RuntimeError, ValueError) as error:
        print(f"layout_plot: {error}", file=sys.stderr)
        return 1
    print(f"layout_plot: wrote {args.png} ({args.png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
