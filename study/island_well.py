# Island NWell of a body-driven cell

"""Measures the NWell island that the waiver marker covers in one cell of a
GDS file, for the island's diode to the substrate.

    python island_well.py CELL.gds CELL

The island is the merged NWell polygon under the HeatRes waiver polygon. The
script prints its area and perimeter as "island_area_um2 = X" and
"island_perimeter_um = Y". It fails when the file, the cell or the layers are
missing, or when the waiver covers no NWell polygon or more than one.
"""

import sys

import klayout.db as db

NWELL = (31, 0)
HEAT_RES = (52, 0)


def fail(message):
    print(f"island_well: error: {message}", file=sys.stderr)
    sys.exit(1)


def region(layout, cell, layer, name):
    index = layout.find_layer(*layer)
    if index is None:
        fail(f"the file has no {name} layer {layer[0]}/{layer[1]}")
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def main(arguments):
    if len(arguments) != 2:
        fail("usage: island_well.py CELL.gds CELL")
    path, name = arguments

    # Read the cell
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        fail(f"{path} holds no cell {name}")
    print(f"island_well: reading {name} from {path}")

    # Find the NWell polygons under the waiver
    wells = region(layout, cell, NWELL, "NWell")
    waivers = region(layout, cell, HEAT_RES, "HeatRes")
    if waivers.is_empty():
        fail(f"{name} has no HeatRes waiver polygon")
    islands = wells.interacting(waivers)
    count = islands.count()
    if count != 1:
        fail(f"the HeatRes waiver of {name} covers {count} NWell polygons, expected one island")

    # Print the island's size in um
    unit = layout.dbu
    area = islands.area() * unit * unit
    perimeter = islands.perimeter() * unit
    print(f"island_area_um2 = {area:.6g}")
    print(f"island_perimeter_um = {perimeter:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
