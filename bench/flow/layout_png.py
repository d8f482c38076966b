"""A PNG of the routed logic, from the flow's final GDS, drawn by KLayout.

    $PYTHON_EXE bench/flow/layout_png.py GDS PNG

GDS is the flow's 6_final.gds (bench/flow/run.sh runs this on it in its own folder), PNG the
picture written. `make flow` copies the bench's picture to doc/plots/logic_layout.png, and the
document that shows it names the run. Drawn: the routing, M2 (pale: mostly the cells' pins and
short hops) to M6; the cells' own layers and M1 are left out, so that the wires read; the power
straps are the wide M5 and M6 stripes. Each layer's colour is set here, as asap7's GDS numbers
its layers.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 640
MAX_BYTES = 150_000

# (name, GDS layer/datatype, colour, KLayout dither pattern: 0 solid, 1 hollow, 5 and 9 hatched)
LAYERS = [
    ("M2", (20, 0), 0xc6d4ea, 0),
    ("M3", (30, 0), 0xd9534f, 0),
    ("M4", (40, 0), 0x3fa34d, 0),
    ("M5", (50, 0), 0xe39a2d, 0),
    ("M6", (60, 0), 0x6a3d9a, 0),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cv = view.load_layout(gds, False)
    layout = view.cellview(cv).layout()
    view.clear_layers()                       # none of KLayout's default layer list
    for name, (layer, datatype), colour, dither in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(cv).cell.dbbox()
    height_px = int(round(WIDTH_PX * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH_PX, height_px, 0, 0, 0, db.DBox(), False)
    size = os.path.getsize(png)
    print(f"layout_png: {png} {WIDTH_PX} x {height_px} px, {size} bytes, "
          f"block {box.width():.2f} x {box.height():.2f} um, {layout.layers()} layers in the GDS")
    if size > MAX_BYTES:
        print(f"layout_png: {size} bytes, over {MAX_BYTES}")
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
