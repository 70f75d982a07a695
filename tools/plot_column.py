"""Draws a tall GDS cell to a PNG, cut into slices set side by side, in the PDK's
KLayout layer colours.

    python3 tools/plot_column.py LAYOUT.gds OUT.png [--cell NAME] [--slices N]
        [--scale PIXELS_PER_UM]
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawing layers shown, by GDS layer/datatype: n-well, diffusion and tap, poly,
# contacts, li1, mcon, met1, via, met2, via2, met3
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
    (68, 20), (68, 44), (69, 20), (69, 44), (70, 20),
}

GAP_UM = 1.0


def sliced_layout(path, cell_name, slices):
    """A layout whose top cell holds the cell cut into SLICES pieces, top first,
    placed left to right."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"plot_column: {path} has no cell {cell_name}")
    box = cell.bbox()
    step = (box.height() + slices - 1) // slices
    gap = int(round(GAP_UM / layout.dbu))
    top = layout.create_cell("plot_top")
    for index in range(slices):
        upper = box.top - index * step
        piece = db.Box(box.left, max(box.bottom, upper - step), box.right, upper)
        clipped = layout.clip(cell.cell_index(), piece)
        shift = db.Trans(index * (box.width() + gap) - box.left, -upper)
        top.insert(db.CellInstArray(clipped, shift))
    return layout, top


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="ebers_column")
    parser.add_argument("--slices", type=int, default=4)
    parser.add_argument("--scale", type=float, default=24.0, help="pixels per um")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_column: no layout {args.gds}")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"plot_column: no layer properties {properties}")

    layout, top = sliced_layout(args.gds, args.cell, max(1, args.slices))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.cellview(index).cell = top
    view.load_layer_props(properties)
    view.max_hier()

    shown = 0
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        shown += node.visible
        layer.next()
    if shown == 0:
        sys.exit("plot_column: none of the drawing layers is in the layer properties")

    box = top.dbbox()
    view.zoom_box(box)
    width = max(1, int(round(box.width() * args.scale)))
    height = max(1, int(round(box.height() * args.scale)))
    view.save_image(args.png, width, height)
    print(f"{args.png}: {args.cell} in {args.slices} slices, "
          f"{box.width():.1f} x {box.height():.1f} um, {width} x {height} pixels")


if __name__ == "__main__":
    main()
