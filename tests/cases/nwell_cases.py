# NWell clearance cases for floorplan_check.py

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_GATE_OX = (44, 0)


def well_pair(box, space):
    """Draws two 2 um NWell boxes side by side, each with an N+ tap."""
    right = 2.0 + space
    box(NWELL, 0.0, 0.0, 2.0, 2.0)
    box(NWELL, right, 0.0, right + 2.0, 2.0)

    # Tap each well, because the check refuses a layout without Activ
    box(ACTIV, 0.5, 0.5, 1.5, 1.5)
    box(ACTIV, right + 0.5, 0.5, right + 1.5, 1.5)


def tie_beside_well(box, space, thick):
    """Draws an NWell box and a P+ substrate tie to its right."""
    box(NWELL, 0.0, 0.0, 2.0, 2.0)
    left = 2.0 + space
    box(ACTIV, left, 0.5, left + 0.5, 1.5)
    box(PSD, left - 0.1, 0.4, left + 0.6, 1.6)
    if thick:
        box(THICK_GATE_OX, -0.5, -0.5, left + 1.0, 2.5)


def draw_space_good(box):
    well_pair(box, 1.800)


def draw_space_short(box):
    well_pair(box, 1.795)


def draw_tie_good(box):
    tie_beside_well(box, 0.620, True)


def draw_tie_short(box):
    tie_beside_well(box, 0.615, True)


def draw_tie_thin(box):
    tie_beside_well(box, 0.615, False)


def draw_garbled(box):
    box(METAL1, 0.0, 0.0, 2.0, 0.5)


def draw_merged(box):
    # Bridge the 0.5 um gap with a box that touches both wells
    well_pair(box, 0.5)
    box(NWELL, 2.0, 0.0, 2.5, 1.0)


CASES = {
    "space_good": draw_space_good,
    "space_short": draw_space_short,
    "tie_good": draw_tie_good,
    "tie_short": draw_tie_short,
    "tie_thin": draw_tie_thin,
    "garbled": draw_garbled,
    "merged": draw_merged,
}


def write_case(folder, name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    # Add one box in um on a layer given as (layer, datatype)
    def box(layer, left, bottom, right, top_edge):
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))

    draw(box)
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    print(f"nwell_cases: wrote {path}")


def main(arguments):
    if len(arguments) != 1:
        print("usage: nwell_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        write_case(folder, name, draw)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
