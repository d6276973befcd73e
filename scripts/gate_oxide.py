# ThickGateOx over PMOS gates, clean against patched

"""Compares the ThickGateOx that covers each PMOS gate of one cell in two GDS
files, the clean build and a patched one.

    python gate_oxide.py CLEAN.gds PATCHED.gds CELL

A PMOS gate is GatPoly over Activ inside NWell. For each gate of the clean
file the script prints the gate's area and the area of it under ThickGateOx in
both files. The kit's LVS rules call a gate thin-oxide wherever ThickGateOx
does not cover it, so a fault that means to make a thin-oxide PMOS must change
that cover.
Exit status 0 means the cover of at least one PMOS gate changed, 1 that none
did, 2 that a file, the cell or a PMOS gate is missing.
"""

import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
THICK_GATE_OX = (44, 0)


def fail(message):
    print(f"gate_oxide: cannot compare: {message}", file=sys.stderr)
    sys.exit(2)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def read_gates(path, name):
    """Returns the PMOS gates of a cell and the ThickGateOx region, in um."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    if not layout.has_cell(name):
        fail(f"{path} has no cell {name}")
    cell = layout.cell(name)
    gates = (region(layout, cell, ACTIV) & region(layout, cell, GATPOLY) & region(layout, cell, NWELL)).merged()
    oxide = region(layout, cell, THICK_GATE_OX).merged()
    scale = layout.dbu * layout.dbu
    return [(polygon.bbox().to_dtype(layout.dbu), polygon.area() * scale,
             (db.Region(polygon) & oxide).area() * scale) for polygon in gates.each()]


def main(argv):
    if len(argv) != 4:
        fail("usage: gate_oxide.py CLEAN.gds PATCHED.gds CELL")
    clean_path, patched_path, name = argv[1:]
    clean = read_gates(clean_path, name)
    patched = {str(box): covered for box, _area, covered in read_gates(patched_path, name)}
    if not clean:
        fail(f"{clean_path} has no PMOS gate in {name}")

    # Compare each clean gate's cover with the same gate in the patched file
    changed = 0
    for box, area, covered in clean:
        patched_cover = patched.get(str(box))
        if patched_cover is None:
            fail(f"the PMOS gate at {box} of {clean_path} is not in {patched_path}")
        print(f"gate_oxide: PMOS gate at {box}, {area:.4f} um2: ThickGateOx covers {covered:.4f} um2 "
              f"in the clean file and {patched_cover:.4f} um2 in the patched one")
        if abs(patched_cover - covered) > 1e-6:
            changed += 1
    if changed == 0:
        print(f"gate_oxide: the ThickGateOx over the {len(clean)} PMOS gates of {name} did not change")
        return 1
    print(f"gate_oxide: the ThickGateOx over {changed} of {len(clean)} PMOS gates of {name} changed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
