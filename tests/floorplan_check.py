# NWell clearances that the kit's DRC deck does not check

"""Checks NW.b1 and NW.f1 of the SG13G2 Layout Rules (section 5.1) on a GDS.

The kit's KLayout deck has no NW.b1 (1.80 um of PWell between NWell regions
on different nets) and no NW.f1 (0.62 um from NWell to a substrate tie inside
ThickGateOx). Every NWell polygon of a FLANK row layout that does not touch
another is on a net of its own (the row's band, or an island), so NW.b1 is
judged between separate NWell polygons.

    python floorplan_check.py check GDS TOP
    python floorplan_check.py array OUT.gds FLOORPLAN.gds INV_X1.gds TAP.gds

Exit status 0 means the check ran and found nothing; anything else fails.
"""

import sys

import klayout.db as db

NWELL = (31, 0)
ACTIV = (1, 0)
PSD = (14, 0)
THICK_GATE_OX = (44, 0)
NW_B1 = 1.80
NW_F1 = 0.62


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise SystemExit(f"floorplan_check: cannot read {path}: {error}")
    return layout


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def check(path, top_name):
    layout = read(path)
    top = layout.cell(top_name)
    if top is None:
        raise SystemExit(f"floorplan_check: {path} has no cell {top_name}")
    nwell = region(layout, top, NWELL)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    thick = region(layout, top, THICK_GATE_OX)
    if nwell.is_empty() or activ.is_empty():
        raise SystemExit(f"floorplan_check: {top_name} has no NWell or no Activ")

    # Judge the space between separate NWell polygons
    dbu = layout.dbu
    b1 = nwell.isolated_check(int(round(NW_B1 / dbu)))
    # Judge substrate ties: P+ Activ outside NWell, inside ThickGateOx
    ties = (activ & psd & thick) - nwell
    f1 = ties.separation_check(nwell, int(round(NW_F1 / dbu)))

    for name, pairs, limit in (("NW.b1", b1, NW_B1), ("NW.f1", f1, NW_F1)):
        for pair in pairs.each():
            box = pair.bbox()
            print(f"{name}: {pair.distance() * dbu:.3f} um < {limit:.2f} um near "
                  f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})")
    print(f"floorplan_check: {top_name}: NW.b1 {b1.count()}, NW.f1 {f1.count()}, "
          f"{nwell.count()} NWell polygons, {ties.count()} substrate ties")
    return b1.count() + f1.count()


def array(out_path, floorplan_path, inverter_path, tap_path):
    """Lays the floorplan beside itself, INV_X1 and TAP, mirrored across both rails."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for path in (floorplan_path, inverter_path, tap_path):
        source = read(path)
        source_top = source.top_cell()
        target = layout.create_cell(source_top.name)
        target.copy_tree(source_top)
        cells[source_top.name] = target
    needed = ("BUFBD_FLOORPLAN", "INV_X1", "TAP")
    for name in needed:
        if name not in cells:
            raise SystemExit(f"floorplan_check: no cell {name} among the inputs")
    # Take each cell's size from its abutment box, which every row cell must have
    boundary_layer = layout.layer(189, 4)
    sizes = {}
    for name in needed:
        boundary = cells[name].dbbox_per_layer(boundary_layer)
        if boundary.empty():
            raise SystemExit(f"floorplan_check: {name} has no prBoundary (189/4)")
        sizes[name] = (boundary.width(), boundary.height())
    heights = {round(height, 3) for _, height in sizes.values()}
    if len(heights) != 1:
        raise SystemExit(f"floorplan_check: the cells differ in height: {sorted(heights)}")
    height = heights.pop()

    top = layout.create_cell("FLOORPLAN_ARRAY")
    sequence = ("TAP", "BUFBD_FLOORPLAN", "BUFBD_FLOORPLAN", "INV_X1", "TAP")

    # Place three rows: as drawn, mirrored across VSS, mirrored across VDD
    for mirror, offset in ((False, 0.0), (True, 0.0), (True, 2 * height)):
        x = 0.0
        for position, name in enumerate(sequence):
            width = sizes[name][0]
            # Flip the second floorplan in x so that two islands face each other
            if position == 2:
                transform = db.DCplxTrans(1.0, 180.0, not mirror, x + width, offset)
            else:
                transform = db.DCplxTrans(1.0, 0.0, mirror, x, offset)
            top.insert(db.DCellInstArray(cells[name].cell_index(), transform))
            x += width
    layout.write(out_path)
    print(f"floorplan_check: wrote {out_path}")
    return 0


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "check":
        return 1 if check(arguments[1], arguments[2]) else 0
    if len(arguments) == 5 and arguments[0] == "array":
        return array(*arguments[1:])
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
