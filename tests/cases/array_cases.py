# Abutment array builder cases

import os
import sys

import klayout.db as db

BOUNDARY = (189, 4)
NWELL = (31, 0)

# Name each case's three cells as width, height and whether it has a boundary
CASES = {
    "good": {"BUFBD_FLOORPLAN": (10.08, 6.72, True), "INV_X1": (1.92, 6.72, True),
             "TAP": (0.96, 6.72, True)},
    "no_boundary": {"BUFBD_FLOORPLAN": (10.08, 6.72, True), "INV_X1": (1.92, 6.72, True),
                    "TAP": (0.96, 6.72, False)},
    "tall": {"BUFBD_FLOORPLAN": (10.08, 6.72, True), "INV_X1": (1.92, 6.725, True),
             "TAP": (0.96, 6.72, True)},
    "wrong_name": {"BUFBD_FLOORPLAN": (10.08, 6.72, True), "INV_X2": (1.92, 6.72, True),
                   "TAP": (0.96, 6.72, True)},
}


def write_cell(path, name, width, height, boundary):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*NWELL)).insert(db.DBox(0.0, 3.0, width, height))
    if boundary:
        cell.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(0.0, 0.0, width, height))
    layout.write(path)


def main(arguments):
    if len(arguments) != 1:
        print("usage: array_cases.py FOLDER", file=sys.stderr)
        return 2
    for case, cells in CASES.items():
        folder = os.path.join(arguments[0], case)
        os.makedirs(folder, exist_ok=True)
        for name, (width, height, boundary) in cells.items():
            write_cell(os.path.join(folder, f"{name}.gds"), name, width, height, boundary)
        print(f"array_cases: wrote {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
