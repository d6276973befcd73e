# Pictures of a layout

"""Draws a GDS file into a PNG with the kit's KLayout layer colours.

    python pictures.py LAYOUT.gds LAYERS.lyp OUT.png [WIDTH]
    python pictures.py --cells LAYOUT.gds LAYERS.lyp OUT_DIR [WIDTH]

The first form draws the layout's one top cell. The second draws every top
cell of the layout into OUT_DIR/CELL.png, as the release folder's cell
pictures. Each picture keeps the layout's aspect ratio at WIDTH pixels
(1600 by default). A picture that KLayout writes empty, or all in the
background colour, fails the run.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

BACKGROUND = "#ffffff"


def fail(message):
    print(f"pictures: {message}", file=sys.stderr)
    sys.exit(1)


def colours(path):
    """Counts the colours of a PNG, sampled every few pixels."""
    picture = lay.PixelBuffer.read_png(path)
    step = max(1, min(picture.width(), picture.height()) // 100)
    return len({picture.pixel(x, y) for y in range(0, picture.height(), step) for x in range(0, picture.width(), step)})


def draw(layout_path, layers_path, out_path, width, cell=None):
    """Draws one cell of a layout, its only top cell unless named, into a PNG."""
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    try:
        index = view.load_layout(layout_path, True)
    except Exception as error:
        fail(f"cannot read {layout_path}: {error}")
    layout = view.cellview(index).layout()
    if cell is None:
        if len(layout.top_cells()) != 1:
            fail(f"{layout_path} has no single top cell")
    else:
        if not layout.has_cell(cell):
            fail(f"{layout_path} has no cell {cell}")
        view.cellview(index).cell_name = cell
    view.load_layer_props(layers_path)
    view.max_hier()

    # Draw the cell with a margin of a twentieth of its size, at its aspect ratio
    drawn = layout.cell(cell) if cell is not None else layout.top_cell()
    bounds = drawn.dbbox()
    if bounds.empty():
        fail(f"{drawn.name} of {layout_path} is empty")
    box = bounds.enlarged(bounds.width() / 20, bounds.height() / 20)
    view.zoom_box(box)
    height = max(1, round(width * box.height() / box.width()))
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    view.save_image(out_path, width, height)
    if not os.path.isfile(out_path) or os.path.getsize(out_path) == 0:
        fail(f"KLayout wrote no {out_path}")
    if colours(out_path) < 2:
        fail(f"{out_path} is blank")
    print(f"pictures: wrote {out_path} ({width} x {height})")


def main(arguments):
    cells = bool(arguments) and arguments[0] == "--cells"
    if cells:
        arguments = arguments[1:]
    if len(arguments) not in (3, 4):
        fail("usage: pictures.py [--cells] LAYOUT.gds LAYERS.lyp OUT.png|OUT_DIR [WIDTH]")
    layout_path, layers_path, out_path = arguments[:3]
    width = int(arguments[3]) if len(arguments) == 4 else 1600
    for path in (layout_path, layers_path):
        if not os.path.isfile(path):
            fail(f"no file {path}")
    if not cells:
        draw(layout_path, layers_path, out_path, width)
        return
    layout = db.Layout()
    layout.read(layout_path)
    names = sorted(cell.name for cell in layout.top_cells())
    if not names:
        fail(f"{layout_path} has no top cell")
    for name in names:
        draw(layout_path, layers_path, os.path.join(out_path, f"{name}.png"), width, name)


if __name__ == "__main__":
    main(sys.argv[1:])
