"""Prints the column's pitch and the x of the column's and the control driver's
ports, from their GDS, as shell assignments for the controller's pin placement.

    python3 tools/block_ports.py COLUMN.gds CONTROL_DRIVER.gds
"""

import sys

import klayout.db as db

COLUMN_PORTS = ("din", "dout", "rst_n", "pre_n", "we_en", "sa_iso", "sae")
DRIVER_PORTS = ("pre_n_in", "read_in", "sa_iso_in", "we_en_in")


def read(path, name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"block_ports: {path} has no cell {name}")
    return layout, cell


def label_x(layout, cell, names, path):
    found = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string in names:
                found[shape.text.string] = shape.text.trans.disp.x * layout.dbu
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"block_ports: no label for {' '.join(missing)} in {path}")
    return found


def main(column_path, driver_path):
    layout, column = read(column_path, "ebers_column")
    cell = layout.cell("ebers_bitcell")
    if cell is None:
        sys.exit(f"block_ports: {column_path} has no ebers_bitcell")
    column_x = label_x(layout, column, COLUMN_PORTS, column_path)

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
        sys.exit(f"block_ports: no wordline in the cell of {column_path}")

    layout, driver = read(driver_path, "ebers_control_driver")
    driver_x = label_x(layout, driver, DRIVER_PORTS, driver_path)

    print(f"EBERS_COLUMN_PITCH={pitch:.3f}")
    for name in COLUMN_PORTS:
        print(f"EBERS_{name.upper()}_X={column_x[name]:.3f}")
    for name in DRIVER_PORTS:
        print(f"EBERS_DRIVER_{name.upper()}_X={driver_x[name]:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
