# Template deck cases

import os
import sys

import klayout.db as db

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import well_arrays  # noqa: E402

LAYERS = {
    "boundary": (189, 4),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "label": (8, 25),
    "nwell": (31, 0),
    "psd": (14, 0),
    "thick_oxide": (44, 0),
}
VALUES = ("site_width", "track_pitch", "height", "rail_width", "pin_x_offset", "pin_width", "pin_tracks",
          "pin_end", "nwell_line", "nwell_overhang", "psd_line", "psd_top_gap", "thkox_overhang", "vdd_margin")
CELL = "ROW_CELL"
ARRAY = "ROW_ARRAY"
SITES = 4
STEP = 0.005

# Cases that judge a copy of the clean cell under another template or harness option
COPY_CASES = (
    "template_trailing_point", "template_no_nwell_line", "template_not_number", "thkox_overhang_removed",
    "thick_oxide_row_two", "length_off_grid", "no_template_option", "template_to_well_tie", "template_missing",
    "template_garbled", "template_pin_tracks_half", "template_rail_width_odd", "template_site_width_zero",
)


class Row:
    """Holds the shapes of a synthetic row cell in database units, each layer a list of
    boxes or polygons, drawn from the template with the cell's origin at its lower left corner.

    Pin A is as short as the template allows, spanning pin_tracks tracks with pin_end
    beyond the first and last; pin Y spans two tracks more, so that a small move leaves
    it spanning enough tracks.
    """

    def __init__(self, values, dbu=0.001, wider=0, taller=0, sites=SITES):
        self.dbu = dbu
        self.values = values
        self.step = self.units(STEP)
        self.site = self.units(values["site_width"])
        self.pitch = self.units(values["track_pitch"])
        width = sites * self.site + wider * self.step
        height = self.units(values["height"]) + taller * self.step
        half = self.units(values["rail_width"]) // 2
        overhang = self.units(values["nwell_overhang"])
        cover = self.units(values["thkox_overhang"])
        self.boundary = db.Box(0, 0, width, height)
        self.rails = {"VSS": db.Box(0, -half, width, half), "VDD": db.Box(0, height - half, width, height + half)}

        # Centre both pins on the track nearest the NWell line
        tracks = int(values["pin_tracks"])
        if tracks % 2 == 0:
            raise SystemExit(f"draw_cases: pin_tracks = {tracks}; a pin of an even number of tracks "
                             "cannot span exactly that many with its centre on a track")
        middle = round(values["nwell_line"] / values["track_pitch"]) * self.pitch
        end = self.units(values["pin_end"])
        self.pins = {}
        for name, site_edge, reach in (("A", 1, (tracks - 1) // 2), ("Y", 3, (tracks + 1) // 2)):
            x = self.units(values["pin_x_offset"]) + site_edge * self.site
            self.pins[name] = [self.centred(x, middle - reach * self.pitch - end, middle + reach * self.pitch + end)]

        self.nwell = [db.Box(-overhang, self.units(values["nwell_line"]), width + overhang, height + overhang)]
        self.psd = [db.Box(0, self.units(values["psd_line"]), width, height - self.units(values["psd_top_gap"]))]
        self.thick_oxide = [db.Box(-cover, -cover, width + cover, height + cover)]

    def units(self, length):
        count = round(length / self.dbu)
        if abs(count - length / self.dbu) > 1e-6:
            raise SystemExit(f"draw_cases: {length} um is off the {self.dbu} um database grid")
        return count

    def centred(self, x, bottom, top, width=None):
        width = self.units(self.values["pin_width"]) if width is None else width
        if width % 2:
            raise SystemExit(f"draw_cases: a pin {width} database units wide has no centre on the grid")
        return db.Box(x - width // 2, bottom, x + width // 2, top)

    def draw(self, layout, name):
        cell = layout.create_cell(name)

        # Draw the box, the layers and the rails with their pins and labels
        shapes = {layer: cell.shapes(layout.layer(*pair)) for layer, pair in LAYERS.items()}
        if self.boundary is not None:
            shapes["boundary"].insert(self.boundary)
        for layer in ("nwell", "psd", "thick_oxide"):
            shapes[layer].insert(db.Region(getattr(self, layer)).merged())
        for supply, rail in self.rails.items():
            shapes["metal1"].insert(rail)
            shapes["metal1_pin"].insert(rail)
            shapes["label"].insert(db.Text(supply, db.Trans(rail.center())))

        # Draw the signal pins and their labels
        for pin, boxes in self.pins.items():
            merged = db.Region(boxes).merged()
            shapes["metal1"].insert(merged)
            shapes["metal1_pin"].insert(merged)
            shapes["label"].insert(db.Text(pin, db.Trans(boxes[0].center())))
        return cell


def shifted(box, left=0, bottom=0, right=0, top=0):
    return db.Box(box.left + left, box.bottom + bottom, box.right + right, box.top + top)


def edit(part, key, **steps):
    """Returns a change that moves edges of one shape of a part by whole steps: a rail
    by its supply, the first box of a pin by its name, or a layer's shape by its index."""
    def change(row):
        shapes, index = (getattr(row, part)[key], 0) if part == "pins" else (getattr(row, part), key)
        shapes[index] = shifted(shapes[index], **{edge: count * row.step for edge, count in steps.items()})
    return change


def side_piece(layer, side, sense):
    """Returns a change that moves the lower edge of a band by one step over one side only:
    the NWell overhang beyond the side edge, or the first pSD site inside it."""
    def change(row):
        band = getattr(row, layer)[0]
        if layer == "nwell":
            split = row.boundary.left if side == "left" else row.boundary.right
        else:
            split = row.boundary.left + row.site if side == "left" else row.boundary.right - row.site
        pieces = [db.Box(band.left, band.bottom, split, band.top), db.Box(split, band.bottom, band.right, band.top)]
        moved = 0 if side == "left" else 1
        pieces[moved] = shifted(pieces[moved], bottom=sense * row.step)
        setattr(row, layer, pieces)
    return change


def pin_on_side_edge(row):
    row.pins["A"] = [box.moved(-row.site, 0) for box in row.pins["A"]]


def pin_narrowed(steps):
    def change(row):
        box = row.pins["A"][0]
        row.pins["A"] = [row.centred(box.center().x, box.bottom, box.top, box.width() - steps * row.step)]
    return change


def pin_not_rectangle(row):
    # Add a tab at the top of A, to the right and clear of Y
    box = row.pins["A"][0]
    width = row.units(row.values["pin_width"])
    row.pins["A"].append(db.Box(box.right, box.top - width, box.right + width, box.top))


def nwell_notch(row):
    # Notch the band upward a site clear of the overhang that a neighbour brings into the cell
    band = row.nwell[0]
    keep = row.units(row.values["nwell_overhang"]) + row.site
    notch = db.Box(keep, band.bottom, row.boundary.right - keep, band.bottom + 2 * row.pitch)
    row.nwell = list((db.Region(band) - db.Region(notch)).each())


def psd_ptap(row):
    # Draw a ptap1 implant as TAP's, but reaching the left side edge
    row.psd.append(db.Box(0, row.units(0.16), 2 * row.site, row.units(0.57)))


def psd_top_lowered(depth):
    """Returns a change that ends the pSD band lower at its top; depth is the drop in um,
    or None to end it between the rails' keep-out strips."""
    def change(row):
        band = row.psd[0]
        if depth is None:
            top = row.boundary.top - row.units(row.values["vdd_margin"]) - row.pitch
        else:
            top = band.top - row.units(depth)
        row.psd = [db.Box(band.left, band.bottom, band.right, top)]
    return change


def single(change=None, dbu=0.001, **size):
    """Returns a case that draws the row cell, with one change, as the top cell."""
    def case(layout, values):
        layout.dbu = dbu
        row = Row(values, dbu, **size)
        if change:
            change(row)
        row.draw(layout, CELL)
    return case


def boundary_not_box(row):
    # Cut one site by one track out of the box's upper right corner
    box = row.boundary
    corner_x, corner_y = box.right - row.site, box.top - row.pitch
    row.boundary = db.Polygon([db.Point(box.left, box.bottom), db.Point(box.right, box.bottom),
                               db.Point(box.right, corner_y), db.Point(corner_x, corner_y),
                               db.Point(corner_x, box.top), db.Point(box.left, box.top)])


def no_abutment_box(layout, values):
    row = Row(values)
    row.boundary = None
    row.draw(layout, CELL)


def placed_no_abutment_box(layout, values):
    # Place the row cell without its box beside a clean copy
    row = Row(values)
    clean = row.draw(layout, "CELL_A")
    width = row.boundary.width() * layout.dbu
    row.boundary = None
    place(layout, [clean, row.draw(layout, CELL)], 1, [width, width])


def empty_top(layout, values):
    # Draw a top cell that holds a Metal1 box and places nothing
    top = layout.create_cell("EMPTY_TOP")
    top.shapes(layout.layer(*LAYERS["metal1"])).insert(db.DBox(0.0, 0.0, 1.0, 1.0))


# Arrays
def place(layout, cells, rows, widths=None):
    """Places the cells side by side, and again mirrored across VSS for two rows, as
    scripts/well_arrays.py does; returns the top cell. widths gives each cell's width
    in um where its abutment box does not."""
    top = layout.create_cell(ARRAY)
    for mirrored in (False, True)[:rows]:
        x = 0.0
        for number, cell in enumerate(cells):
            width = widths[number] if widths else well_arrays.cell_width(layout, cell)
            top.insert(db.DCellInstArray(cell.cell_index(), well_arrays.placement(x, width, False, mirrored)))
            x += width
    return top


def load(layout, name):
    source = db.Layout()
    source.read(os.path.join(ROOT, "build", "gds", f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def move_band(cell, line, sense):
    """Moves the lower edge of a built cell's NWell band from the NWell line by one step."""
    layout = cell.layout()
    shapes = cell.shapes(layout.layer(*LAYERS["nwell"]))
    band = db.Region(shapes).merged()
    box = band.bbox()
    if box.bottom != line:
        raise SystemExit(f"draw_cases: the NWell of {cell.name} starts at {box.bottom * layout.dbu} um, "
                         f"not on the NWell line at {line * layout.dbu} um")
    step = round(STEP / layout.dbu)
    if sense > 0:
        band -= db.Region(db.Box(box.left, line, box.right, line + step))
    else:
        band += db.Region(db.Box(box.left, line - step, box.right, line))
    shapes.clear()
    shapes.insert(band.merged())


def inverter_band(sense, rows):
    def case(layout, values):
        tap = load(layout, "TAP")
        inverter = load(layout, "INV_X1")
        if sense:
            move_band(inverter, round(values["nwell_line"] / layout.dbu), sense)
        place(layout, [tap, inverter, tap], rows)
    return case


def tap_notch_tap(layout, values):
    row = Row(values, sites=2 * SITES)
    nwell_notch(row)
    tap = load(layout, "TAP")
    place(layout, [tap, row.draw(layout, CELL), tap], 2)


def pair(a_change, b_change, order):
    """Returns a case that places CELL_A, a row cell with one change, beside CELL_B, one
    with another; order "ab" puts CELL_A on the left and "ba" on the right."""
    def case(layout, values):
        cells = {}
        for name, change in (("CELL_A", a_change), ("CELL_B", b_change)):
            row = Row(values)
            if change:
                change(row)
            cells[name] = row.draw(layout, name)
        place(layout, [cells[name] for name in ("CELL_" + order[0].upper(), "CELL_" + order[1].upper())], 1)
    return case


CASES = {
    "clean": single(),
    "height_over": single(taller=1),
    "height_under": single(taller=-1),
    "width_over": single(wider=1),
    "width_under": single(wider=-1),
    "no_abutment_box": no_abutment_box,
    "boundary_not_box": single(boundary_not_box),
    "placed_no_abutment_box": placed_no_abutment_box,
    "empty_top": empty_top,

    # Rails
    "rail_vss_narrow": single(edit("rails", "VSS", top=-1)),
    "rail_vss_wide": single(edit("rails", "VSS", top=1)),
    "rail_vss_up": single(edit("rails", "VSS", bottom=1, top=1)),
    "rail_vss_down": single(edit("rails", "VSS", bottom=-1, top=-1)),
    "rail_vss_short_left": single(edit("rails", "VSS", left=1)),
    "rail_vss_short_right": single(edit("rails", "VSS", right=-1)),
    "rail_vdd_narrow": single(edit("rails", "VDD", bottom=1)),
    "rail_vdd_wide": single(edit("rails", "VDD", bottom=-1)),
    "rail_vdd_up": single(edit("rails", "VDD", bottom=1, top=1)),
    "rail_vdd_down": single(edit("rails", "VDD", bottom=-1, top=-1)),
    "rail_vdd_short_left": single(edit("rails", "VDD", left=1)),
    "rail_vdd_short_right": single(edit("rails", "VDD", right=-1)),

    # Signal pins; a pin one step narrower than pin_width needs a half-nanometre grid to keep its centre
    "pin_left": single(edit("pins", "A", left=-1, right=-1)),
    "pin_right": single(edit("pins", "A", left=1, right=1)),
    "pin_up": single(edit("pins", "Y", bottom=1, top=1)),
    "pin_down": single(edit("pins", "Y", bottom=-1, top=-1)),
    "pin_narrow": single(pin_narrowed(1), dbu=0.0005),
    "pin_width_exact": single(pin_narrowed(0), dbu=0.0005),
    "pin_on_side_edge": single(pin_on_side_edge),
    "pin_short_top": single(edit("pins", "A", top=-1)),
    "pin_short_bottom": single(edit("pins", "A", bottom=1)),
    "pin_not_rectangle": single(pin_not_rectangle),

    # NWell band
    "nwell_up": single(edit("nwell", 0, bottom=1)),
    "nwell_down": single(edit("nwell", 0, bottom=-1)),
    "nwell_left_up": single(side_piece("nwell", "left", 1)),
    "nwell_right_up": single(side_piece("nwell", "right", 1)),
    "nwell_short_left": single(edit("nwell", 0, left=1)),
    "nwell_short_right": single(edit("nwell", 0, right=-1)),
    "nwell_short_top": single(edit("nwell", 0, top=-1)),
    "nwell_notch": single(nwell_notch, sites=2 * SITES),

    # pSD band
    "psd_up": single(edit("psd", 0, bottom=1)),
    "psd_down": single(edit("psd", 0, bottom=-1)),
    "psd_left_up": single(side_piece("psd", "left", 1)),
    "psd_left_down": single(side_piece("psd", "left", -1)),
    "psd_right_up": single(side_piece("psd", "right", 1)),
    "psd_right_down": single(side_piece("psd", "right", -1)),
    "psd_ptap": single(psd_ptap),

    # ThickGateOx cover
    "thkox_short_left": single(edit("thick_oxide", 0, left=1)),
    "thkox_short_right": single(edit("thick_oxide", 0, right=-1)),
    "thkox_short_bottom": single(edit("thick_oxide", 0, bottom=1)),
    "thkox_short_top": single(edit("thick_oxide", 0, top=-1)),
    "thkox_row_zero": single(edit("thick_oxide", 0, left=1)),

    # Arrays of the built cells
    "tap_inv_tap": inverter_band(0, 2),
    "tap_notch_tap": tap_notch_tap,
    "inv_band_up": inverter_band(1, 1),
    "inv_band_down": inverter_band(-1, 1),
    "inv_band_down_blame": inverter_band(-1, 1),
    "inv_band_up_rows": inverter_band(1, 2),
    "inv_band_down_rows": inverter_band(-1, 2),

    # Synthetic pairs; TAP's pSD band ends 0.34 um lower than INV_X1's, below its ntap1
    "psd_pair_ab": pair(None, edit("psd", 0, bottom=1), "ab"),
    "psd_pair_ba": pair(None, edit("psd", 0, bottom=1), "ba"),
    "psd_top_step_tap": pair(None, psd_top_lowered(0.34), "ab"),
    "psd_top_step_window": pair(None, psd_top_lowered(None), "ba"),
}
CASES.update({name: single() for name in COPY_CASES})


def read_values(arguments):
    values = {}
    for argument in arguments:
        name, equals, text = argument.partition("=")
        if not equals:
            raise SystemExit(f"draw_cases: cannot read '{argument}'; expected NAME=VALUE")
        try:
            values[name] = float(text)
        except ValueError:
            raise SystemExit(f"draw_cases: {name} is '{text}', which is no number")
    missing = [name for name in VALUES if name not in values]
    if missing:
        raise SystemExit(f"draw_cases: no value for {', '.join(missing)}")
    return values


def main(arguments):
    if len(arguments) < 1:
        print("usage: draw_cases.py FOLDER NAME=VALUE...", file=sys.stderr)
        return 2
    folder = arguments[0]
    values = read_values(arguments[1:])
    os.makedirs(folder, exist_ok=True)
    for name, case in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        case(layout, values)
        layout.write(os.path.join(folder, f"{name}.gds"))
    print(f"draw_cases: wrote {len(CASES)} cases into {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
