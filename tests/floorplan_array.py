# BUFBD_X2 floorplan abutment array

"""Lays the floorplan beside itself, INV_X1 and TAP in three rows, mirrored
across VSS and VDD, for the kit's DRC to judge the cells as they abut.

    python floorplan_array.py OUT.gds FLOORPLAN.gds INV_X1.gds TAP.gds

Exit status 0 means the array was written; anything else fails.
"""

import sys

import klayout.db as db

BOUNDARY = (189, 4)
NEEDED = ("BUFBD_FLOORPLAN", "INV_X1", "TAP")
SEQUENCE = ("TAP", "BUFBD_FLOORPLAN", "BUFBD_FLOORPLAN", "INV_X1", "TAP")


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise SystemExit(f"floorplan_array: cannot read {path}: {error}")
    return layout


def array(out_path, floorplan_path, inverter_path, tap_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for path in (floorplan_path, inverter_path, tap_path):
        source = read(path)
        source_top = source.top_cell()
        if source_top is None:
            raise SystemExit(f"floorplan_array: {path} has no single top cell")
        target = layout.create_cell(source_top.name)
        target.copy_tree(source_top)
        cells[source_top.name] = target
    for name in NEEDED:
        if name not in cells:
            raise SystemExit(f"floorplan_array: no cell {name} among the inputs")

    # Take each cell's size from its abutment box, which every row cell must have
    boundary_layer = layout.layer(*BOUNDARY)
    sizes = {}
    for name in NEEDED:
        boundary = cells[name].dbbox_per_layer(boundary_layer)
        if boundary.empty():
            raise SystemExit(f"floorplan_array: {name} has no prBoundary (189/4)")
        sizes[name] = (boundary.width(), boundary.height())
    heights = {round(height, 3) for _, height in sizes.values()}
    if len(heights) != 1:
        raise SystemExit(f"floorplan_array: the cells differ in height: {sorted(heights)}")
    height = heights.pop()

    top = layout.create_cell("FLOORPLAN_ARRAY")

    # Place three rows: as drawn, mirrored across VSS, mirrored across VDD
    for mirror, offset in ((False, 0.0), (True, 0.0), (True, 2 * height)):
        x = 0.0
        for position, name in enumerate(SEQUENCE):
            width = sizes[name][0]
            # Flip the second floorplan in x so that two islands face each other
            if position == 2:
                transform = db.DCplxTrans(1.0, 180.0, not mirror, x + width, offset)
            else:
                transform = db.DCplxTrans(1.0, 0.0, mirror, x, offset)
            top.insert(db.DCellInstArray(cells[name].cell_index(), transform))
            x += width
    layout.write(out_path)
    print(f"floorplan_array: wrote {out_path}, {top.child_instances()} instances, "
          f"{x:.3f} um by {3 * height:.3f} um")
    return 0


def main(arguments):
    if len(arguments) == 4:
        return array(*arguments)
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
