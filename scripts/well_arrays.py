# Abutment arrays for the well-tie deck

"""Writes, for each row cell, the arrays in which the well-tie deck judges it.

    python well_arrays.py OUT_DIR TAP END CELL.gds...

TAP names the tap cell and END the cell that closes a row without a tap
(INV_X1); both must be among the GDS files. Each cell C gets six arrays in
OUT_DIR: TAP-C-TAP, TAP-C-END and END-C-TAP, each as drawn and with every
cell flipped in x, and each with a second row mirrored across VSS below the
first. The top cell of each is WELL_ARRAY. Every placed cell's own labels are
copied to the top cell under their own names, so that the decks still find
each net after flattening and a supplies file's domain lines apply by pin
name. scripts/library_run.py shares the label lifting.
Exit status 0 means every array was written; anything else fails.
"""

import os
import sys

import klayout.db as db

BOUNDARY = (189, 4)
TOP = "WELL_ARRAY"
SEQUENCES = {
    "tap_cell_tap": ("tap", "cell", "tap"),
    "tap_cell_end": ("tap", "cell", "end"),
    "end_cell_tap": ("end", "cell", "tap"),
}


def read_cells(layout, paths):
    cells = {}
    for path in paths:
        source = db.Layout()
        try:
            source.read(path)
        except Exception as error:
            raise SystemExit(f"well_arrays: cannot read {path}: {error}")
        tops = source.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"well_arrays: {path} has no single top cell ({len(tops)} top cells)")
        source_top = tops[0]
        if source_top.name in cells or source_top.name == TOP:
            raise SystemExit(f"well_arrays: cell {source_top.name} is given twice or named {TOP}")
        target = layout.create_cell(source_top.name)
        target.copy_tree(source_top)
        cells[source_top.name] = target
    return cells


def cell_width(layout, cell):
    boundary = cell.dbbox_per_layer(layout.layer(*BOUNDARY))
    if boundary.empty():
        raise SystemExit(f"well_arrays: {cell.name} has no prBoundary (189/4)")
    return boundary.width()


def cell_labels(layout, cell):
    labels = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.append((index, shape.text))
    return labels


def lift_labels(layout, top, cell, transform):
    """Copies the cell's own labels, placed by transform, to the top cell under their own names."""
    for index, text in cell_labels(layout, cell):
        top.shapes(index).insert(text.transformed(transform.to_itrans(layout.dbu)))


def placement(x, width, flipped, mirrored):
    # Flip about the cell's own vertical centre line, mirror across VSS at y = 0
    if flipped:
        return db.DCplxTrans(1.0, 180.0, not mirrored, x + width, 0.0)
    return db.DCplxTrans(1.0, 0.0, mirrored, x, 0.0)


def place_rows(layout, cells, flipped=False):
    """Places the cells in a row as drawn and again mirrored across VSS in a new
    top cell, with every placed cell's labels copied to it; returns the top cell."""
    top = layout.create_cell(TOP)
    for mirrored in (False, True):
        x = 0.0
        for cell in cells:
            width = cell_width(layout, cell)
            transform = placement(x, width, flipped, mirrored)
            top.insert(db.DCellInstArray(cell.cell_index(), transform))
            lift_labels(layout, top, cell, transform)
            x += width
    return top


def write_array(path, sources, names, flipped):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_cells(layout, sorted({sources[name] for name in names}))
    place_rows(layout, [cells[name] for name in names], flipped)
    layout.write(path)


def main(arguments):
    if len(arguments) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    out_dir, tap, end = arguments[0], arguments[1], arguments[2]
    paths = arguments[3:]

    # Name the cells once to check the tap and end cells are given
    layout = db.Layout()
    cells = read_cells(layout, paths)
    sources = dict(zip(cells, paths))
    for role, name in (("tap", tap), ("end", end)):
        if name not in cells:
            raise SystemExit(f"well_arrays: no {role} cell {name} among the inputs")
    os.makedirs(out_dir, exist_ok=True)

    # Write six arrays for each cell
    count = 0
    for cell in sorted(cells):
        for label, roles in SEQUENCES.items():
            names = [{"tap": tap, "end": end, "cell": cell}[role] for role in roles]
            for flipped in (False, True):
                path = os.path.join(out_dir, f"{cell}.{label}{'.flipped' if flipped else ''}.gds")
                write_array(path, sources, names, flipped)
                count += 1
    print(f"well_arrays: wrote {count} arrays of {len(cells)} cells into {out_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
