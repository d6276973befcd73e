# Well-tie deck cases

import importlib.util
import os
import re
import sys

import klayout.db as db

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import well_arrays  # noqa: E402

# Borrow the device-class cases' MOS, diode and tap drawers
_spec = importlib.util.spec_from_file_location(
    "device_class_cases", os.path.join(ROOT, "tests", "cases", "device_class", "draw_cases.py"))
devices = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(devices)
LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "label": (8, 25),
    "psd": (14, 0),
    "nwell": (31, 0),
    "nbulay": (32, 0),
    "substrate": (40, 0),
    "thick_oxide": (44, 0),
    "text": (63, 0),
    "boundary": (189, 4),
    "salblock": (28, 0),
    "extblock": (111, 0),
    "polyres": (128, 0),
}

# Cases that only the harness judges, each a copy of the clean TAP-INV_X1-TAP array
HARNESS_CASES = (
    "missing_deck", "missing_supplies", "garbled_supplies", "supply_twice", "no_supply",
    "missing_top", "deck_error", "deck_unfinished", "deck_no_report", "report_garbled",
    "report_missing_category", "report_undeclared_category", "report_no_box", "klayout_status",
    "stand_in_clean", "missing_top_quiet_deck", "top_prefix",
)


def read_waiver_layer():
    numbers = {}
    with open(os.path.join(ROOT, "decks", "template.tcl")) as handle:
        for line in handle:
            match = re.match(r"set template\((waiver_layer|waiver_datatype)\)\s+(\d+)", line)
            if match:
                numbers[match.group(1)] = int(match.group(2))
    return numbers["waiver_layer"], numbers["waiver_datatype"]


LAYERS["waiver"] = read_waiver_layer()


def index(layout, layer):
    return layout.layer(*LAYERS[layer])


def load(layout, name, rename=None):
    source = db.Layout()
    source.read(os.path.join(ROOT, "build", "gds", f"{name}.gds"))
    cell = layout.create_cell(rename or name)
    cell.copy_tree(source.cell(name))
    return cell


def draw(cell, layer, x1, y1, x2, y2):
    cell.shapes(index(cell.layout(), layer)).insert(db.DBox(x1, y1, x2, y2))


def text(cell, layer, name, x, y):
    cell.shapes(index(cell.layout(), layer)).insert(db.DText(name, x, y))


def clear(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    shapes = cell.shapes(index(layout, layer))
    kept = db.Region(shapes) - db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(kept)


def place_rows(layout, cells, labels=True, dropped=()):
    """Places the cells as scripts/well_arrays.py does, then removes every
    top-level label, or those named in dropped: a name, which drops every
    label of that name, or (name, x, y), which drops the one at that point."""
    top = well_arrays.place_rows(layout, cells)
    for layer_index in layout.layer_indexes():
        shapes = top.shapes(layer_index)
        for shape in list(shapes.each()):
            if not shape.is_text():
                continue
            text = shape.dtext
            placed = (text.string, round(text.x, 3), round(text.y, 3))
            if not labels or text.string in dropped or placed in dropped:
                shapes.erase(shape)
    return top


def tap_row(layout, middle):
    tap = load(layout, "TAP")
    return [tap, load(layout, middle), tap]


# Planted faults beside their clean twins
def tap_inv_tap(layout):
    place_rows(layout, tap_row(layout, "INV_X1"))


def floating_well(layout):
    # Remove TAP's ntap1
    row = tap_row(layout, "INV_X1")
    clear(row[0], "activ", 0.0, 3.0, 0.96, 6.72)
    place_rows(layout, row)


def floating_substrate(layout):
    # Remove TAP's ptap1
    row = tap_row(layout, "BUF_X2")
    clear(row[0], "activ", 0.0, 0.0, 0.96, 2.94)
    place_rows(layout, row)


def floating_substrate_twin(layout):
    place_rows(layout, tap_row(layout, "BUF_X2"))


def waiver_misplaced(layout):
    # Draw a waiver over BUF_X3's band
    row = tap_row(layout, "BUF_X3")
    draw(row[1], "waiver", 1.0, 3.5, 2.0, 4.5)
    place_rows(layout, row)


def waiver_misplaced_twin(layout):
    place_rows(layout, tap_row(layout, "BUF_X3"))


def waiver_not_body_drive(layout):
    # Cut the Metal1 link from TP's source to the island's ntap1
    row = tap_row(layout, "BUFBD_X2")
    clear(row[1], "metal1", 1.40, 4.25, 4.40, 4.55)
    place_rows(layout, row)


def tap_bufbd_tap(layout):
    place_rows(layout, tap_row(layout, "BUFBD_X2"))


# NWell tied to a rail below its P+ diffusion
def lift_rail(tap):
    # Lift a TAP's rail clear of its ntap1, leaving the ntap1's Metal1 apart
    clear(tap, "metal1", 0.0, 6.27, 0.96, 6.94)
    draw(tap, "metal1", 0.0, 6.70, 0.96, 6.94)
    draw(tap, "metal1", 0.26, 6.27, 0.70, 6.555)


def label_lifted(top, name):
    # Label the ntap1 Metal1 of every placed cell called name VLO
    for instance in top.each_inst():
        if instance.cell.name == name:
            placed = instance.dcplx_trans * db.DPoint(0.48, 6.40)
            text(top, "label", "VLO", placed.x, placed.y)


def wrong_rail(layout):
    row = tap_row(layout, "INV_X1")
    lift_rail(row[0])
    label_lifted(place_rows(layout, row), "TAP")


def wrong_rail_two_rails(layout):
    # Tie the band to VLO through the left TAP and to VDD through the right one
    row = tap_row(layout, "INV_X1")
    row[0] = load(layout, "TAP", rename="TAP_VLO")
    lift_rail(row[0])
    label_lifted(place_rows(layout, row), "TAP_VLO")


def wrong_rail_port(layout):
    # Add a VHI supply on a Metal1 stub beside TAP-INV_X1-TAP
    top = place_rows(layout, tap_row(layout, "INV_X1"))
    draw(top, "metal1", 6.0, 1.0, 7.0, 2.0)
    text(top, "label", "VHI", 6.5, 1.5)


# Waivers out of place
def waiver_renamed_cell(layout):
    tap = load(layout, "TAP")
    place_rows(layout, [tap, load(layout, "BUFBD_X2", rename="BUFBD_X2_COPY"), tap])


def waiver_in_top(layout):
    # Copy the island's waiver into the top cell
    top = place_rows(layout, tap_row(layout, "BUFBD_X2"))
    draw(top, "waiver", 0.96 + 3.78, 0.9, 0.96 + 9.39, 3.14)


def waiver_off_island(layout):
    # Add a waiver over BUFBD_X2's tied band
    row = tap_row(layout, "BUFBD_X2")
    draw(row[1], "waiver", 5.0, 5.5, 6.0, 6.5)
    place_rows(layout, row)


def waiver_touching_island(layout):
    # Move the waiver to sit on the island's top edge, sharing only that edge
    row = tap_row(layout, "BUFBD_X2")
    clear(row[1], "waiver", 0.0, 0.0, 13.44, 6.72)
    draw(row[1], "waiver", 3.78, 3.14, 9.39, 3.50)
    place_rows(layout, row)


# Band cut inside a cell
def cut_buf(layout):
    # Cut BUF_X2's band between its first two gates, clear of both neighbours' overhang
    cell = load(layout, "BUF_X2")
    clear(cell, "nwell", 1.38, 2.0, 1.66, 7.5)
    clear(cell, "activ", 1.38, 2.0, 1.66, 7.5)
    return cell


def band_cut_tap_cell_end(layout):
    place_rows(layout, [load(layout, "TAP"), cut_buf(layout), load(layout, "INV_X1")])


def band_cut_end_cell_tap(layout):
    place_rows(layout, [load(layout, "INV_X1"), cut_buf(layout), load(layout, "TAP")])


def band_cut_tap_cell_tap(layout):
    tap = load(layout, "TAP")
    place_rows(layout, [tap, cut_buf(layout), tap])


# Taps that the kit extracts as tap devices
def labelled_ntap(layout):
    # Label TAP's ntap1 so that the kit extracts it as a tap device
    row = tap_row(layout, "INV_X1")
    text(row[0], "text", "well", 0.48, 6.42)
    place_rows(layout, row)


def labelled_ptap(layout):
    # Mark and label TAP's ptap1 so that the kit extracts it as a tap device
    row = tap_row(layout, "INV_X1")
    draw(row[0], "substrate", 0.16, 0.16, 0.80, 0.57)
    text(row[0], "text", "sub!", 0.48, 0.36)
    place_rows(layout, row)


# Top-level labels
def no_top_labels(layout):
    place_rows(layout, tap_row(layout, "INV_X1"), labels=False)


def no_vss_label(layout):
    place_rows(layout, tap_row(layout, "INV_X1"), dropped=("VSS",))


def dropped_pin(layout):
    # Drop the label of A of the upper row's INV_X1
    place_rows(layout, tap_row(layout, "INV_X1"), dropped=(("A", 1.44, 2.94),))


def pin_wired(layout):
    # Drop the upper INV_X1's A label and wire its pin in the top cell instead
    top = place_rows(layout, tap_row(layout, "INV_X1"), dropped=(("A", 1.44, 2.94),))
    draw(top, "metal1", 0.96 + 0.37, 2.375, 0.96 + 0.59, 3.505)


def label_off_conductor(layout):
    # Add a top-level label over no metal
    top = place_rows(layout, tap_row(layout, "INV_X1"))
    text(top, "label", "STRAY", 0.48, 4.0)


def pin_in_array_member(layout):
    # Place INV_X1 as one array instance of two and label only the first member's pins
    tap = load(layout, "TAP")
    inverter = load(layout, "INV_X1")
    top = layout.create_cell(well_arrays.TOP)
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(0.0, 0.0)))
    top.insert(db.DCellInstArray(inverter.cell_index(), db.DTrans(0.96, 0.0),
                                 db.DVector(1.92, 0.0), db.DVector(0.0, 0.0), 2, 1))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(4.80, 0.0)))
    for name, x, y in (("VDD", 0.48, 6.72), ("VSS", 0.48, 0.0), ("A_2", 1.44, 2.94), ("Y_2", 2.40, 2.94)):
        text(top, "label", name, x, y)


# Isolated PWell
def isolated_pwell_cell(layout, tied):
    """Draws a cell with an NWell ring over nBuLay, tied to VDD, around a PWell hole."""
    cell = layout.create_cell("ISO_PWELL")
    draw(cell, "boundary", 0.0, 0.0, 6.0, 6.72)
    draw(cell, "metal1", 0.0, 6.5, 6.0, 6.94)
    draw(cell, "metal1", 0.0, -0.22, 6.0, 0.22)
    text(cell, "label", "VDD", 3.0, 6.72)
    text(cell, "label", "VSS", 3.0, 0.0)

    # Draw the ring and tie it to VDD
    for box in ((1.5, 0.9, 5.5, 1.9), (1.5, 4.5, 5.5, 5.5), (1.5, 1.9, 2.5, 4.5), (4.5, 1.9, 5.5, 4.5)):
        draw(cell, "nwell", *box)
    draw(cell, "nbulay", 1.5, 0.9, 5.5, 5.5)
    draw(cell, "activ", 2.0, 4.8, 2.6, 5.2)
    draw(cell, "cont", 2.22, 4.92, 2.38, 5.08)
    draw(cell, "metal1", 2.1, 4.8, 2.5, 6.94)

    # Tie the hole to VSS through a ptap1
    if tied:
        draw(cell, "activ", 3.2, 2.8, 3.8, 3.4)
        draw(cell, "psd", 3.1, 2.7, 3.9, 3.5)
        draw(cell, "cont", 3.42, 3.02, 3.58, 3.18)
        draw(cell, "metal1", 3.3, 0.0, 3.7, 3.4)
    return cell


def isolated_pwell(tied):
    def case(layout):
        place_rows(layout, tap_row(layout, "INV_X1") + [isolated_pwell_cell(layout, tied)])
    return case


# Regions merged across placed cells and reports of two top cells of one GDS
def merged_band(layout):
    # Abut three tapless cells, so that each row's band and the substrate float across all three
    place_rows(layout, [load(layout, "BUF_X2"), load(layout, "INV_X1"), load(layout, "BUF_X3")])


def two_tops(layout):
    # Write the tapped row as TAPPED and INV_X1 alone, untapped, as BARE, both top cells
    row = tap_row(layout, "INV_X1")
    layout.rename_cell(place_rows(layout, row).cell_index(), "TAPPED")
    layout.rename_cell(place_rows(layout, [row[1]]).cell_index(), "BARE")


# The kit's heat-source marker: HeatRes over a resistor body
def rppd_cell(layout, resistor=True, island=False):
    """Draws an rppd, as the kit's LVS rules derive one, under a HeatRes polygon
    and the text that Magic writes on it; without its resistor only the HeatRes
    shapes are left, and island draws an untied NWell under the resistor."""
    cell = layout.create_cell("RPPD_CELL")
    if resistor:
        draw(cell, "poly", 0.0, 0.0, 4.0, 0.5)
        draw(cell, "psd", -0.2, -0.2, 4.2, 0.7)
        for layer in ("polyres", "extblock", "salblock"):
            draw(cell, layer, 1.0, -0.2, 3.0, 0.7)
    if island:
        draw(cell, "nwell", -0.5, -0.7, 4.5, 1.2)
    draw(cell, "waiver", 1.0, 0.0, 3.0, 0.5)
    text(cell, "waiver", "rppd", 2.0, 0.25)
    return cell


def heat_marker(resistor, island):
    def case(layout):
        top = place_rows(layout, tap_row(layout, "INV_X1"))
        top.insert(db.DCellInstArray(rppd_cell(layout, resistor, island).cell_index(), db.DTrans(8.0, 1.0)))
    return case


# A library run whose cells abut, which the decks refuse, and one whose cells stand 1 nm apart
def library_touching(layout):
    row = tap_row(layout, "INV_X1")
    layout.rename_cell(place_rows(layout, row[:2]).cell_index(), "FLANK_LIBRARY")


def library_apart(layout):
    # Place TAP, then INV_X1 with 1 nm between their bounding boxes, and lift their labels
    tap = load(layout, "TAP")
    inverter = load(layout, "INV_X1")
    top = layout.create_cell("FLANK_LIBRARY")
    x = 0.0
    for cell in (tap, inverter):
        box = cell.dbbox()
        transform = db.DCplxTrans(1.0, 0.0, False, x - box.left, 0.0)
        top.insert(db.DCellInstArray(cell.cell_index(), transform))
        well_arrays.lift_labels(layout, top, cell, transform)
        x += box.width() + 0.001


# NWells that ntap1 devices tie to VCORE, holding a P+ anode whose net reaches 3.3 V
def wrong_rail_anode(kind):
    """Draws, in a WELL_ARRAY of its own, an NWell tied to VCORE holding a thin PMOS on VCORE and
    either a dpantenna on the port P (kind dpantenna) or a thin PMOS whose diffusion an hv NMOS
    outside the well joins to VDD (kind channel)."""
    def case(layout):
        cell = layout.create_cell(well_arrays.TOP)
        devices.tied_nwell(cell, (0.5, 0.5, 7.5, 4.5), ((1.0, "VCORE"),))
        devices.mos(cell, 3.0, 1.0, "p", gate="VCORE", left="VCORE", right="VCORE")
        if kind == "dpantenna":
            devices.antenna_diode(cell, 5.5, 1.0, "p", "P")
            devices.spare_pads(cell, ["VDD"])
        else:
            devices.mos(cell, 5.0, 2.6, "p", gate="VCORE", right="VCORE")
            devices.mos(cell, 9.0, 1.0, "n", 0.6, 1.0, True, gate="VDD", right="VDD")
            devices.draw(cell, "metal1", 5.1, 2.7, 5.4, 5.0)
            devices.draw(cell, "metal1", 5.1, 4.7, 9.4, 5.0)
            devices.draw(cell, "metal1", 9.1, 1.35, 9.4, 5.0)
        devices.plain_tap(cell, 12.0, 1.0, "p", "VSS")
    return case


# Body drive of a waived island
def body_drive_cell(layout, variant):
    """Draws a stand-in BUFBD_X2: MP in a waived island, TP in a tied band.

    Variants: clean, nmos (TP an NMOS out of the band), other_gate (TP's gate
    apart from MP's) and tp_on_vdd (TP's drain on VDD instead of MP's drain).
    """
    cell = layout.create_cell("BUFBD_X2")
    draw(cell, "boundary", 0.0, 0.0, 12.0, 8.0)
    draw(cell, "thick_oxide", -0.3, -0.3, 12.3, 8.3)

    # Draw the rails
    draw(cell, "metal1", 0.0, -0.22, 12.0, 0.22)
    draw(cell, "metal1", 0.0, 7.78, 12.0, 8.22)
    text(cell, "label", "VSS", 6.0, 0.0)
    text(cell, "label", "VDD", 6.0, 8.0)

    # Tie the substrate to VSS
    draw(cell, "activ", 1.0, 0.3, 1.6, 0.9)
    draw(cell, "psd", 0.9, 0.2, 1.7, 1.0)
    draw(cell, "cont", 1.22, 0.52, 1.38, 0.68)
    draw(cell, "metal1", 1.1, 0.0, 1.5, 0.9)

    # Draw the band and tie it to VDD
    band_bottom = 6.95 if variant == "nmos" else 5.0
    draw(cell, "nwell", 0.0, band_bottom, 12.0, 8.5)
    draw(cell, "activ", 1.0, 7.0, 1.6, 7.5)
    draw(cell, "cont", 1.22, 7.17, 1.38, 7.33)
    draw(cell, "metal1", 1.1, 7.0, 1.5, 8.0)

    # Draw the waived island with its ntap1
    draw(cell, "nwell", 2.0, 1.5, 10.0, 3.5)
    draw(cell, "waiver", 2.0, 1.5, 10.0, 3.5)
    draw(cell, "activ", 2.5, 2.2, 3.0, 2.8)
    draw(cell, "cont", 2.67, 2.42, 2.83, 2.58)

    # Draw MP, its drain left and its source right
    draw(cell, "activ", 6.0, 2.0, 8.0, 3.0)
    draw(cell, "psd", 5.9, 1.9, 8.1, 3.1)
    draw(cell, "poly", 6.75, 1.7, 7.25, 4.2)
    draw(cell, "cont", 6.22, 2.42, 6.38, 2.58)
    draw(cell, "cont", 7.62, 2.42, 7.78, 2.58)
    draw(cell, "metal1", 7.55, 2.3, 7.85, 8.0)

    # Draw TP, its source left and its drain right
    draw(cell, "activ", 3.0, 5.8, 5.0, 6.8)
    if variant != "nmos":
        draw(cell, "psd", 2.9, 5.7, 5.1, 6.9)
    draw(cell, "poly", 3.75, 4.0, 4.25, 7.1)
    draw(cell, "cont", 3.2, 6.22, 3.36, 6.38)
    draw(cell, "cont", 4.64, 6.22, 4.8, 6.38)

    # Join the gates unless TP has a gate net of its own
    if variant != "other_gate":
        draw(cell, "poly", 3.75, 4.0, 7.25, 4.2)

    # Link TP's source to the island's ntap1
    draw(cell, "metal1", 2.6, 2.3, 2.9, 6.5)
    draw(cell, "metal1", 2.6, 6.1, 3.44, 6.5)

    # Join MP's drain to TP's drain, or TP's drain to VDD
    draw(cell, "metal1", 6.12, 2.3, 6.44, 4.7)
    text(cell, "label", "Y", 6.28, 3.5)
    if variant == "tp_on_vdd":
        draw(cell, "metal1", 4.56, 6.1, 4.88, 8.0)
    else:
        draw(cell, "metal1", 4.56, 4.5, 6.44, 4.7)
        draw(cell, "metal1", 4.56, 4.5, 4.88, 6.5)
    return cell


def body_drive(variant):
    def case(layout):
        place_rows(layout, [body_drive_cell(layout, variant)])
    return case


CASES = {
    "floating_well": floating_well,
    "floating_well_twin": tap_inv_tap,
    "floating_substrate": floating_substrate,
    "floating_substrate_twin": floating_substrate_twin,
    "waiver_misplaced": waiver_misplaced,
    "waiver_misplaced_twin": waiver_misplaced_twin,
    "waiver_not_body_drive": waiver_not_body_drive,
    "waiver_not_body_drive_twin": tap_bufbd_tap,
    "band_cut_tap_cell_end": band_cut_tap_cell_end,
    "band_cut_end_cell_tap": band_cut_end_cell_tap,
    "band_cut_tap_cell_tap": band_cut_tap_cell_tap,
    "waiver_renamed_cell": waiver_renamed_cell,
    "waiver_in_top": waiver_in_top,
    "waiver_off_island": waiver_off_island,
    "waiver_touching_island": waiver_touching_island,
    "body_drive_clean": body_drive("clean"),
    "body_drive_nmos": body_drive("nmos"),
    "body_drive_other_gate": body_drive("other_gate"),
    "body_drive_tp_on_vdd": body_drive("tp_on_vdd"),
    "labelled_ntap": labelled_ntap,
    "labelled_ptap": labelled_ptap,
    "no_top_labels": no_top_labels,
    "no_vss_label": no_vss_label,
    "dropped_pin": dropped_pin,
    "pin_wired": pin_wired,
    "label_off_conductor": label_off_conductor,
    "pin_in_array_member": pin_in_array_member,
    "isolated_pwell": isolated_pwell(False),
    "isolated_pwell_tied": isolated_pwell(True),
    "wrong_rail": wrong_rail,
    "wrong_rail_equal": wrong_rail,
    "wrong_rail_supply_highest": wrong_rail,
    "wrong_rail_port": wrong_rail_port,
    "wrong_rail_two_rails": wrong_rail_two_rails,
    "wrong_rail_two_rails_swapped": wrong_rail_two_rails,
    "wrong_rail_dpantenna": wrong_rail_anode("dpantenna"),
    "wrong_rail_channel": wrong_rail_anode("channel"),
    "merged_band": merged_band,
    "two_tops": two_tops,
    "heat_resistor": heat_marker(True, False),
    "heat_no_resistor": heat_marker(False, False),
    "heat_over_island": heat_marker(True, True),
    "library_touching": library_touching,
    "library_apart": library_apart,
}
CASES.update({name: tap_inv_tap for name in HARNESS_CASES})


def main(arguments):
    if len(arguments) != 1:
        print("usage: draw_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for name, case in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        case(layout)
        layout.write(os.path.join(folder, f"{name}.gds"))

    # Write a text file in place of a GDS
    with open(os.path.join(folder, "garbled_gds.gds"), "w") as handle:
        handle.write("not a GDS file\n")

    # Write a TAP beside a second top cell for the array builder
    layout = db.Layout()
    layout.dbu = 0.001
    load(layout, "TAP")
    layout.create_cell("STRAY")
    layout.write(os.path.join(folder, "two_top_cells.gds"))
    print(f"draw_cases: wrote {len(CASES) + 2} cases into {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
