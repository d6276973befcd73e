# Library run builder

"""Writes one GDS that places every cell of a library apart, for a one-run deck check.

    python library_run.py OUT.gds SOURCE... [--segment=NAME=CELL,CELL,...]...
        [--fixed=CELL,CELL,...]

Each SOURCE is a GDS file, whose top cells are all placed, GDS:CELL,CELL,...,
whose named cells are placed, --read=GDS, whose cells are read for the
segments and none placed, or --as=NAME=GDS:CELL, whose cell is placed under
the name NAME. An --as source is read apart from the others, so many of them
can come from files that share cell names: a subcell that the library already
holds under its name with the same content is shared, and one whose content
differs is kept as NAME$N, unless --fixed names it, because a deck reads that
name; then the builder stops. Each --segment writes a new cell NAME that abuts
the named cells, which the sources must hold, left to right on their abutment
boxes (prBoundary), with their labels lifted into it, and places it like any
other cell. The top cell of OUT.gds is FLANK_LIBRARY, which
the decks take as a library of cells each judged as if alone: it places every
cell once, unrotated, in rows, with GAP um between the cells' bounding boxes,
and copies each placed cell's own labels to the top cell under their own names,
as scripts/well_arrays.py does for its arrays. No other cell of the sources is
kept. OUT.txt beside it lists, one line each, the placed cell and its origin in
um: "CELL X Y".
Exit status 0 means the library was written; anything else fails.
"""

import os
import re
import sys

import klayout.db as db

import well_arrays

TOP = "FLANK_LIBRARY"
GAP = 10.0
ROW_WIDTH = 400.0


def parse_arguments(arguments):
    """Returns a list of (path, cell names or None) from the SOURCE arguments,
    a list of (name, cell names) from the --segment arguments, a list of
    (name, path, cell) from the --as arguments and the set of fixed names."""
    sources = []
    segments = []
    renamed = []
    fixed = set()
    for argument in arguments:
        if argument.startswith("--fixed="):
            fixed |= {name for name in argument[len("--fixed="):].split(",") if name}
            continue
        if argument.startswith("--as="):
            match = re.fullmatch(r"--as=([^=]+)=(.+):([^:,]+)", argument)
            if not match:
                raise SystemExit(f"library_run: cannot read {argument}; expected --as=NAME=GDS:CELL")
            if not os.path.isfile(match.group(2)):
                raise SystemExit(f"library_run: cannot read {match.group(2)}")
            renamed.append(match.groups())
            continue
        if argument.startswith("--segment="):
            name, equals, cells = argument[len("--segment="):].partition("=")
            members = [cell for cell in cells.split(",") if cell]
            if not name or not equals or not members:
                raise SystemExit(f"library_run: cannot read {argument}; expected --segment=NAME=CELL,CELL,...")
            segments.append((name, members))
            continue
        if argument.startswith("--read="):
            path = argument[len("--read="):]
            if not os.path.isfile(path):
                raise SystemExit(f"library_run: cannot read {path}")
            sources.append((path, []))
            continue
        if argument.startswith("-"):
            raise SystemExit(f"library_run: unknown option {argument}")
        path, colon, names = argument.partition(":")
        if not os.path.isfile(path):
            raise SystemExit(f"library_run: cannot read {path}")
        cells = [name for name in names.split(",") if name] if colon else None
        if colon and not cells:
            raise SystemExit(f"library_run: {argument} names no cell after the colon")
        sources.append((path, cells))
    return sources, segments, renamed, fixed


def read_source(path, dbu):
    """Reads a GDS into a layout of its own, which must have the database unit dbu."""
    source = db.Layout()
    try:
        source.read(path)
    except Exception as error:
        raise SystemExit(f"library_run: cannot read {path}: {error}")
    if abs(source.dbu - dbu) > 1e-12:
        raise SystemExit(f"library_run: {path} has a database unit of {source.dbu} um, not {dbu} um")
    return source


def read_sources(layout, sources):
    """Reads every source into the layout; returns the cells to place, in order."""
    owner = {}
    placed = []
    for path, names in sources:
        source = read_source(path, layout.dbu)

        # Refuse a cell name that two sources define, which a merged read would join
        for cell in source.each_cell():
            if cell.name in owner and owner[cell.name] != path:
                raise SystemExit(f"library_run: cell {cell.name} is in both {owner[cell.name]} and {path}")
            if cell.name == TOP:
                raise SystemExit(f"library_run: {path} has a cell named {TOP}")
            owner[cell.name] = path
        wanted = names if names is not None else sorted(cell.name for cell in source.top_cells())
        for name in wanted:
            if not source.has_cell(name):
                raise SystemExit(f"library_run: {path} has no cell {name}")
            if name in placed:
                raise SystemExit(f"library_run: cell {name} is given twice")
            placed.append(name)
        try:
            layout.read(path)
        except Exception as error:
            raise SystemExit(f"library_run: cannot read {path}: {error}")
    return [layout.cell(name) for name in placed]


def cell_content(cell, names):
    """Describes a cell's own shapes and its instances, each child by the
    name that names gives its index, as a hashable tuple."""
    layout = cell.layout()
    shapes = []
    for index in layout.layer_indexes():
        own = sorted(str(shape) for shape in cell.shapes(index).each())
        if own:
            shapes.append((str(layout.get_info(index)), tuple(own)))
    instances = sorted((names[instance.cell_index], str(instance.cell_inst.cplx_trans), instance.na, instance.nb,
                        str(instance.a), str(instance.b)) for instance in cell.each_inst())
    return tuple(sorted(shapes)), tuple(instances)


def copy_as(layout, name, path, cell_name, fixed, shared):
    """Copies a cell of a GDS and its subcells into the layout, the cell
    itself as name; returns the new cell. shared maps the original name and
    the content of each cell of the layout to its name there, so that an
    equal subcell is shared."""
    if layout.has_cell(name) or name == TOP:
        raise SystemExit(f"library_run: --as names {name}, which is already a cell of the library")
    source = read_source(path, layout.dbu)
    if not source.has_cell(cell_name):
        raise SystemExit(f"library_run: {path} has no cell {cell_name}")
    top = source.cell(cell_name)

    # Copy the subcells bottom up, sharing those that the library holds with the same content
    names = {}
    called = set(top.called_cells())
    for index in source.each_cell_bottom_up():
        if index not in called:
            continue
        child = source.cell(index)
        content = cell_content(child, names)
        if (child.name, content) in shared:
            names[index] = shared[(child.name, content)]
            continue
        if layout.has_cell(child.name) and child.name in fixed:
            raise SystemExit(f"library_run: {name} holds a cell {child.name} that differs from the one of the same "
                             f"name already in the library, and {child.name} is fixed")
        if child.name == TOP:
            raise SystemExit(f"library_run: {path} has a cell named {TOP}")
        target = layout.create_cell(child.name)
        copy_content(layout, target, child, names)
        names[index] = target.name
        shared[(child.name, content)] = target.name
    target = layout.create_cell(name)
    copy_content(layout, target, top, names)
    return target


def copy_content(layout, target, cell, names):
    """Copies a cell's own shapes and its instances, each of the child that names gives."""
    target.copy_shapes(cell)
    for instance in cell.each_inst():
        placed = instance.cell_inst.dup()
        placed.cell_index = layout.cell(names[instance.cell_index]).cell_index()
        target.insert(placed)


def build_segment(layout, name, members):
    """Abuts the member cells left to right on their abutment boxes in a new
    cell, with their labels lifted into it; returns the new cell."""
    if layout.has_cell(name):
        raise SystemExit(f"library_run: segment {name} has the name of a cell of the sources")
    segment = layout.create_cell(name)
    x = 0.0
    for member in members:
        if not layout.has_cell(member):
            raise SystemExit(f"library_run: segment {name} names {member}, which no source holds")
        cell = layout.cell(member)
        transform = db.DCplxTrans(1.0, 0.0, False, x, 0.0)
        segment.insert(db.DCellInstArray(cell.cell_index(), transform))
        well_arrays.lift_labels(layout, segment, cell, transform)
        x += well_arrays.cell_width(layout, cell)
    return segment


def place_apart(layout, cells):
    """Places the cells in rows GAP um apart in a new top cell, with their labels
    lifted; returns a list of (cell name, x, y) origins."""
    top = layout.create_cell(TOP)
    origins = []
    x = 0.0
    y = 0.0
    row_height = 0.0
    for cell in cells:
        box = cell.dbbox()
        if box.empty():
            raise SystemExit(f"library_run: cell {cell.name} is empty")

        # Start a new row when this one is full
        if x > 0.0 and x + box.width() > ROW_WIDTH:
            x = 0.0
            y += row_height + GAP
            row_height = 0.0
        transform = db.DCplxTrans(1.0, 0.0, False, x - box.left, y - box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), transform))
        well_arrays.lift_labels(layout, top, cell, transform)
        origins.append((cell.name, x - box.left, y - box.bottom))
        x += box.width() + GAP
        row_height = max(row_height, box.height())
    return top, origins


def main(arguments):
    if len(arguments) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    out = arguments[0]
    layout = db.Layout()
    layout.dbu = 0.001
    sources, segments, renamed, fixed = parse_arguments(arguments[1:])
    cells = read_sources(layout, sources)
    cells += [build_segment(layout, name, members) for name, members in segments]
    names = {cell.cell_index(): cell.name for cell in layout.each_cell()}
    shared = {(name, cell_content(layout.cell(index), names)): name for index, name in names.items()}
    cells += [copy_as(layout, name, path, cell_name, fixed, shared) for name, path, cell_name in renamed]
    if not cells:
        raise SystemExit("library_run: the sources and segments place no cell")
    top, origins = place_apart(layout, cells)

    # Keep only the top cell and what it places
    kept = set(top.called_cells()) | {top.cell_index()}
    for cell in list(layout.top_cells()):
        if cell.cell_index() not in kept:
            layout.prune_cell(cell.cell_index(), -1)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    with open(os.path.splitext(out)[0] + ".txt", "w") as handle:
        handle.write("# Cells placed by scripts/library_run.py: CELL X Y, the origin in um\n")
        for name, x, y in origins:
            handle.write(f"{name} {x:.3f} {y:.3f}\n")
    print(f"library_run: placed {len(origins)} cells in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
