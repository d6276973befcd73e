# Island well cases

"""Draws the GDS cases of study/island_well.py into a folder, one file per case,
each with a top cell named CELL unless the case names another.

    python draw_cases.py FOLDER
"""

import os
import sys

import klayout.db as db

NWELL = (31, 0)
HEAT_RES = (52, 0)
CELL = "CELL"

# Each case: NWell polygons and HeatRes boxes in um
#   A polygon is a list of corners; a box is (left, bottom, right, top).
CASES = {
    "rectangle": {
        "nwell": [[(0, 0), (3, 0), (3, 2), (0, 2)], [(0, 4), (6, 4), (6, 7), (0, 7)]],
        "waiver": [(0, 0, 3, 2)],
    },
    "l_shape": {
        "nwell": [[(0, 0), (3, 0), (3, 2), (1, 2), (1, 3), (0, 3)], [(0, 5), (6, 5), (6, 7), (0, 7)]],
        "waiver": [(0, 0, 3, 2)],
    },
    "no_waiver": {
        "nwell": [[(0, 0), (3, 0), (3, 2), (0, 2)]],
        "waiver": [],
    },
    "waiver_off_well": {
        "nwell": [[(0, 0), (3, 0), (3, 2), (0, 2)]],
        "waiver": [(5, 0, 6, 1)],
    },
    "bufbd_no_waiver": {
        "cell": "BUFBD_X2",
        "nwell": [[(0, 0), (3, 0), (3, 2), (0, 2)]],
        "waiver": [],
    },
    "two_islands": {
        "nwell": [[(0, 0), (3, 0), (3, 2), (0, 2)], [(4, 0), (6, 0), (6, 2), (4, 2)]],
        "waiver": [(0, 0, 6, 2)],
    },
}


def draw(folder, name, case):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case.get("cell", CELL))
    nwell = layout.layer(*NWELL)
    heat_res = layout.layer(*HEAT_RES)
    for corners in case["nwell"]:
        points = [db.Point(round(x / layout.dbu), round(y / layout.dbu)) for x, y in corners]
        cell.shapes(nwell).insert(db.Polygon(points))
    for left, bottom, right, top in case["waiver"]:
        cell.shapes(heat_res).insert(db.Box(*(round(value / layout.dbu) for value in (left, bottom, right, top))))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    print(f"draw_cases: wrote {path}")


def main(arguments):
    if len(arguments) != 1:
        print("usage: draw_cases.py FOLDER", file=sys.stderr)
        sys.exit(2)
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for name, case in CASES.items():
        draw(folder, name, case)


if __name__ == "__main__":
    main(sys.argv[1:])
