#!/usr/bin/env python3
"""Draw a GDS layout as a PNG with a scale bar."""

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


def plot(gds, png, pixels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), False)
    view.max_hier()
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
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=1200, help="image width")
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"layout_plot: no such file: {args.gds}", file=sys.stderr)
        return 1
    plot(args.gds, args.png, args.pixels)
    print(f"layout_plot: wrote {args.png} ({args.png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
