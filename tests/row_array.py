# Row cell abutment array

"""Lays every row cell between TAP cells in five rows, mirrored across VSS
and VDD, for the kit's DRC to judge the cells as they abut.

    python row_array.py OUT.gds TAP FILL CELL.gds...

TAP and FILL name the tap and filler cells among the GDS files. OUT.txt
beside the GDS gives each row's band, from its lowest to its highest y. Each other
cell is placed after a TAP as drawn, then after a TAP flipped in x. The row
mirrored across VDD above the first starts one TAP width to the right,
filled with FILL cells, so that its TAP cells sit corner to corner with
those of the first row and each side of each cell meets a TAP diagonally
across VDD. Two more rows share the next VDD rail, the upper one shifted by
SHIFT_SITES filler widths, so that a notched band meets another notch
partly overlapping it across VDD.
Exit status 0 means the array was written; anything else fails.
"""

import os
import sys

import klayout.db as db

BOUNDARY = (189, 4)

# Shift of the fifth row in filler widths
#   At 20 sites two BUFBD_X2 of the first, 24-site drawing broke NBL.b in the
#   kit's generated nBuLay.
SHIFT_SITES = 20


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise SystemExit(f"row_array: cannot read {path}: {error}")
    return layout


def load_cells(layout, paths):
    cells = {}
    for path in paths:
        source = read(path)
        source_top = source.top_cell()
        if source_top is None:
            raise SystemExit(f"row_array: {path} has no single top cell")
        if source_top.name in cells:
            raise SystemExit(f"row_array: cell {source_top.name} is given twice")
        target = layout.create_cell(source_top.name)
        target.copy_tree(source_top)
        cells[source_top.name] = target
    return cells


def cell_sizes(layout, cells):
    boundary_layer = layout.layer(*BOUNDARY)
    sizes = {}
    for name, cell in cells.items():
        boundary = cell.dbbox_per_layer(boundary_layer)
        if boundary.empty():
            raise SystemExit(f"row_array: {name} has no prBoundary (189/4)")
        sizes[name] = (round(boundary.width(), 3), round(boundary.height(), 3))
    heights = {height for _, height in sizes.values()}
    if len(heights) != 1:
        raise SystemExit(f"row_array: the cells differ in height: {sorted(heights)}")
    return sizes, heights.pop()


def row_sequence(tap, logic):
    sequence = []
    for name in logic:
        sequence += [(tap, False), (name, False), (tap, False), (name, True)]
    sequence.append((tap, False))
    return sequence


def array(out_path, tap, fill, paths):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = load_cells(layout, paths)
    for name in (tap, fill):
        if name not in cells:
            raise SystemExit(f"row_array: no cell {name} among the inputs")
    sizes, height = cell_sizes(layout, cells)

    # Fill one TAP width with FILL cells for the shifted row
    fills = sizes[tap][0] / sizes[fill][0]
    if abs(fills - round(fills)) > 1e-6:
        raise SystemExit(f"row_array: {tap} is no whole number of {fill} cells wide")
    logic = sorted(name for name in cells if name not in (tap, fill))
    if not logic:
        raise SystemExit("row_array: no cell to place between the TAP cells")
    sequence = row_sequence(tap, logic)
    shifted = [(fill, False)] * round(fills) + sequence
    far = [(fill, False)] * SHIFT_SITES + sequence

    # Place five rows, each pair sharing a rail: the first as drawn, then
    # mirrored across VSS, mirrored across VDD and shifted, as drawn on top of
    # that, and mirrored across the next VDD with the far shift
    top = layout.create_cell("ROW_ARRAY")
    widest = 0.0
    bands = []
    for row, mirror, offset in ((sequence, False, 0.0), (sequence, True, 0.0),
                                (shifted, True, 2 * height), (sequence, False, 2 * height),
                                (far, True, 4 * height)):
        bands.append((offset - height, offset) if mirror else (offset, offset + height))
        x = 0.0
        for name, flipped in row:
            width = sizes[name][0]
            if flipped:
                transform = db.DCplxTrans(1.0, 180.0, not mirror, x + width, offset)
            else:
                transform = db.DCplxTrans(1.0, 0.0, mirror, x, offset)
            top.insert(db.DCellInstArray(cells[name].cell_index(), transform))
            x += width
        widest = max(widest, x)
    layout.write(out_path)

    # List each row's band, where the DRC script counts the markers of that row
    with open(os.path.splitext(out_path)[0] + ".txt", "w") as handle:
        handle.write("# Rows written by tests/row_array.py: ROW Y_LOW Y_HIGH in um\n")
        for number, (low, high) in enumerate(bands, 1):
            handle.write(f"{number} {low:.3f} {high:.3f}\n")
    print(f"row_array: wrote {out_path}, {top.child_instances()} instances, "
          f"{widest:.3f} um by {5 * height:.3f} um")
    return 0


def main(arguments):
    if len(arguments) >= 4:
        return array(arguments[0], arguments[1], arguments[2], arguments[3:])
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
