"""Prints the column's pitch and the x of its bottom ports, from its GDS, as
shell assignments for the controller's pin placement.

    python3 tools/column_ports.py build/layout/ebers_column.gds
"""

import sys

import klayout.db as db

PORTS = ("din", "dout", "rst_n", "pre_n", "we_en", "sa_iso", "sae")


def main(path):
    layout = db.Layout()
    layout.read(path)
    column = layout.cell("ebers_column")
    cell = layout.cell("ebers_bitcell")
    if column is None or cell is None:
        sys.exit(f"column_ports: {path} has no ebers_column or ebers_bitcell")

    found = {}
    for index in layout.layer_indexes():
        for shape in column.shapes(index).each():
            if shape.is_text() and shape.text.string in PORTS:
                found[shape.text.string] = shape.text.trans.disp.x * layout.dbu
    missing = [name for name in PORTS if name not in found]
    if missing:
        sys.exit(f"column_ports: no label for {' '.join(missing)} in {path}")

    # The wordline crosses the whole cell, so its met1 gives the pitch
    pitch = None
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string == "wl":
                point = shape.text.trans.disp
                for wire in cell.shapes(layout.layer(68, 20)).each():
                    if wire.bbox().contains(point):
                        pitch = wire.dbbox().width()
    if pitch is None:
        sys.exit(f"column_ports: no wordline in the cell of {path}")

    print(f"EBERS_COLUMN_PITCH={pitch:.3f}")
    for name in PORTS:
        print(f"EBERS_{name.upper()}_X={found[name]:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
