# Abutment array builder cases

import os
import sys

import klayout.db as db

BOUNDARY = (189, 4)
NWELL = (31, 0)

# List each case's files as file, cell, width, height and whether it has a boundary
GOOD = [("CELLA", "CELLA", 1.92, 6.72, True),
        ("TAP", "TAP", 0.96, 6.72, True),
        ("FILL", "FILL", 0.48, 6.72, True)]
CASES = {
    "good": GOOD,
    "no_boundary": [GOOD[0], ("TAP", "TAP", 0.96, 6.72, False), GOOD[2]],
    "tall": [("CELLA", "CELLA", 1.92, 6.725, True)] + GOOD[1:],
    "no_tap": [GOOD[0], ("TAP", "TAPX", 0.96, 6.72, True), GOOD[2]],
    "odd_tap": [GOOD[0], ("TAP", "TAP", 0.72, 6.72, True), GOOD[2]],
    "no_logic": GOOD[1:],
    "twice": GOOD + [("CELLB", "CELLA", 1.92, 6.72, True)],
    "missing": GOOD,
    "garbled": GOOD[1:] + [("CELLA", None, 0, 0, False)],
}


def write_cell(path, name, width, height, boundary):
    # Write a text file in place of a GDS for a cell with no name
    if name is None:
        with open(path, "w") as handle:
            handle.write("not a GDS file\n")
        return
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
    for case, files in CASES.items():
        folder = os.path.join(arguments[0], case)
        os.makedirs(folder, exist_ok=True)
        for file_name, cell, width, height, boundary in files:
            write_cell(os.path.join(folder, f"{file_name}.gds"), cell, width, height, boundary)
        print(f"array_cases: wrote {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
