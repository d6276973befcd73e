# HBT headroom deck cases

import os
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_label": (8, 25),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "nwell": (31, 0),
    "substrate": (40, 0),
    "thick_oxide": (44, 0),
    "text": (63, 0),
    "boundary": (189, 4),
}

# Kit cell offsets in um: the npn13G2 cell's own strips and substrate ring
#   Its base strip runs along y -1.26 to -1.02 and its collector strip along
#   1.01 to 1.25, both about x -0.95 to 0.95; its emitter is reached on the
#   Metal2 strap from x -0.925 to 0.925 and y -0.785 to 0.77. The substrate
#   ring's Activ runs from 0.5 um inside to its outer edge at x -3.15 to 3.15
#   and y -3.13 to 3.58, without contacts.
RING_OUTER = (-3.15, -3.13, 3.15, 3.58)
RING_WIDTH = 0.5
BASE_STRIP = (-1.26, -1.02)
COLLECTOR_STRIP = (1.01, 1.25)
EMITTER_STRAP = (-0.925, -0.785, 0.925, 0.77)

# Rails of the BiNMOS buffer
VSS_RAIL = (-4.60, -4.16)
VDD_RAIL = (6.00, 6.44)


def draw(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(cell, name, x, y):
    cell.shapes(cell.layout().layer(*LAYERS["metal1_label"])).insert(db.DText(name, x, y))


def via1(cell, x, y):
    """Draws a Via1 centred on (x, y) with a Metal1 and a Metal2 pad over it."""
    draw(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    draw(cell, "metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    draw(cell, "metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def pad(cell, name, x, y):
    """Draws a Metal1 pad centred on (x, y), labelled if a name is given."""
    draw(cell, "metal1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if name:
        label(cell, name, x, y)


def kit_cell(layout, name):
    """Copies a device cell of the kit's sg13g2_pr library into the layout, once."""
    if layout.has_cell(name):
        return layout.cell(name)
    library = db.Layout()
    library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
    source = library.cell(name)
    if source is None:
        raise SystemExit(f"draw_cases: sg13g2_pr.gds has no cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(source)
    return cell


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def hv_mos(cell, kind, x0, y0, width, length):
    """Draws a one-finger thick-oxide MOS with its Activ's lower left corner at (x0, y0).

    The gate runs up and down by the Gat.c end cap, and each diffusion has a
    column of contacts under a Metal1 strip. Returns the gate's x edges and the
    left x of the source-side and drain-side strips.
    """
    gate_left = x0 + 0.34
    gate_right = gate_left + length
    right_strip = gate_right + 0.11
    x1 = right_strip + 0.23
    y1 = y0 + width
    draw(cell, "activ", x0, y0, x1, y1)
    draw(cell, "poly", gate_left, y0 - 0.18, gate_right, y1 + 0.18)
    count = int((width - 0.14 + 0.18) / 0.34 + 1e-9)
    for strip in (x0 + 0.07, right_strip):
        for number in range(count):
            bottom = y0 + 0.07 + number * 0.34
            draw(cell, "cont", strip, bottom, strip + 0.16, bottom + 0.16)
        draw(cell, "metal1", strip, y0 + 0.02, strip + 0.16, y0 + 0.07 + count * 0.34 - 0.18 + 0.05)
    if kind == "p":
        draw(cell, "psd", x0 - 0.18, y0 - 0.40, x1 + 0.18, y1 + 0.40)
    return (gate_left, gate_right), x0 + 0.07, right_strip


def ntap(cell, x0, y0, x1, y1):
    """Draws an N+ well tie with a column or row of contacts under Metal1."""
    draw(cell, "activ", x0, y0, x1, y1)
    if x1 - x0 < y1 - y0:
        count = int((y1 - y0 - 0.14 + 0.18) / 0.34 + 1e-9)
        for number in range(count):
            bottom = y0 + 0.07 + number * 0.34
            draw(cell, "cont", x0 + 0.07, bottom, x0 + 0.23, bottom + 0.16)
        draw(cell, "metal1", x0 + 0.07, y0 + 0.02, x0 + 0.23, y1 - 0.02)
    else:
        count = int((x1 - x0 - 0.14 + 0.18) / 0.34 + 1e-9)
        for number in range(count):
            left = x0 + 0.07 + number * 0.34
            draw(cell, "cont", left, y0 + 0.07, left + 0.16, y0 + 0.23)
        draw(cell, "metal1", x0 + 0.02, y0 + 0.07, x1 - 0.02, y0 + 0.23)


def ring_contacts(cell, x, y):
    """Contacts the bottom side of an npn13G2 substrate ring placed at (x, y); returns the Metal1's y range."""
    x1, y1, x2, _ = RING_OUTER
    bottom = y + y1 + 0.17
    left = x + x1 + 0.60
    while left + 0.16 <= x + x2 - 0.60:
        draw(cell, "cont", left, bottom, left + 0.16, bottom + 0.16)
        left += 0.40
    draw(cell, "metal1", x + x1 + 0.55, bottom - 0.05, x + x2 - 0.55, bottom + 0.21)
    return bottom - 0.05, bottom + 0.21


def boundary(cell):
    """Draws the abutment box over everything, so that every marker is charged to the case."""
    box = cell.dbbox().enlarged(0.2, 0.2)
    draw(cell, "boundary", box.left, box.bottom, box.right, box.top)


# The paper's BiNMOS buffer: body-driven pull-up, npn13G2 output, NMOS pull-down
def binmos(turned=False):
    def case(layout):
        cell = layout.create_cell("BINMOS")
        place(cell, kit_cell(layout, "npn13G2"), 0.0, 0.0)

        # Draw the rails and wire the npn's substrate ring to VSS
        draw(cell, "metal1", -3.40, VSS_RAIL[0], 12.60, VSS_RAIL[1])
        draw(cell, "metal1", -3.40, VDD_RAIL[0], 12.60, VDD_RAIL[1])
        ring_bottom, _ = ring_contacts(cell, 0.0, 0.0)
        draw(cell, "metal1", -0.60, VSS_RAIL[1], 0.60, ring_bottom)
        label(cell, "VSS", 0.0, sum(VSS_RAIL) / 2)
        label(cell, "VDD", 0.0, sum(VDD_RAIL) / 2)

        # Draw TP in an NWell on VDD, its tie above it
        tp_gate, tp_drain, tp_source = hv_mos(cell, "p", 5.12, 2.00, 2.00, 0.50)
        ntap(cell, 5.12, 4.90, 6.30, 5.20)
        draw(cell, "metal1", 5.14, 4.97, 5.40, VDD_RAIL[0])
        draw(cell, "nwell", 4.50, 1.38, 6.92, 5.82)

        # Draw MP in its own NWell island, NW.b1 from TP's, and the island's tie left of MP
        island_left = 6.92 + 1.90
        ntap(cell, island_left + 0.62, 2.50, island_left + 0.92, 3.50)
        mp_x = island_left + 1.18
        mp_gate, mp_drain, mp_source = hv_mos(cell, "p", mp_x, 2.00, 2.00, 0.50)
        draw(cell, "nwell", island_left, 1.38, mp_x + 1.18 + 0.62, 4.62)

        # Draw MN under MP, gate under gate
        mn_x = (mp_gate[0] + mp_gate[1]) / 2 - 0.34 - 0.30
        mn_gate, mn_source, mn_drain = hv_mos(cell, "n", mn_x, -2.20, 2.00, 0.60)

        # Cover the MOS with ThickGateOx, TGO.b clear of the npn's ring
        draw(cell, "thick_oxide", 4.20, -2.80, mp_x + 1.18 + 0.95, 5.90)

        # Join the three gates on poly and contact them for A
        draw(cell, "poly", mp_gate[0], -0.20, mp_gate[1], 2.00)
        draw(cell, "poly", tp_gate[0], 4.50, mp_gate[1], 4.70)
        draw(cell, "poly", tp_gate[0], 4.18, tp_gate[1], 4.70)
        draw(cell, "poly", mp_gate[0], 4.18, mp_gate[1], 4.70)
        a_x = (mp_gate[0] + mp_gate[1]) / 2
        draw(cell, "cont", a_x - 0.08, 0.72, a_x + 0.08, 0.88)
        draw(cell, "metal1", a_x - 0.15, 0.65, a_x + 0.15, 0.95)
        label(cell, "A", a_x, 0.80)

        # Tie MN's source to VSS and MP's source to VDD
        draw(cell, "metal1", mn_source, VSS_RAIL[1], mn_source + 0.16, -2.18)
        draw(cell, "metal1", mp_source, 2.02, mp_source + 0.16, VDD_RAIL[0])

        # Link TP's source to the island's tie
        draw(cell, "metal1", tp_source, 2.92, island_left + 0.85, 3.08)

        # Take the npn's base out through its ring and up to MP's drain
        draw(cell, "metal1", 0.90, BASE_STRIP[0], 10.10 - 0.44, BASE_STRIP[1])
        draw(cell, "metal1", 9.50, BASE_STRIP[0], 9.66, 1.91)
        draw(cell, "metal1", 9.50, 1.75, mp_drain + 0.16, 1.91)
        draw(cell, "metal1", mp_drain, 1.75, mp_drain + 0.16, 2.10)

        # Join the output: TP's drain, MN's drain and one npn terminal on Metal2
        y_pad = 0.0
        draw(cell, "metal1", tp_drain, y_pad, tp_drain + 0.16, 2.10)
        via1(cell, tp_drain + 0.08, y_pad)
        draw(cell, "metal1", mn_drain, -0.30, mn_drain + 0.16, y_pad)
        via1(cell, mn_drain + 0.08, y_pad)
        draw(cell, "metal2", tp_drain, y_pad - 0.145, mn_drain + 0.16, y_pad + 0.145)
        label(cell, "Y", tp_drain + 0.08, 1.00)
        if not turned:
            # Collector up to VDD, emitter strap out to Y
            draw(cell, "metal1", -0.15, COLLECTOR_STRIP[1] - 0.05, 0.15, VDD_RAIL[0])
            draw(cell, "metal2", EMITTER_STRAP[2] - 0.10, y_pad - 0.145, tp_drain + 0.16, y_pad + 0.145)
        else:
            # Collector out to Y, emitter strap out to the left and up to VDD
            draw(cell, "metal1", 0.80, COLLECTOR_STRIP[0], tp_drain + 0.16, COLLECTOR_STRIP[1])
            draw(cell, "metal2", -3.40, y_pad - 0.145, EMITTER_STRAP[0] + 0.10, y_pad + 0.145)
            via1(cell, -3.255, y_pad)
            draw(cell, "metal1", -3.40, y_pad, -3.11, VDD_RAIL[0])
        boundary(cell)
    return case


# One npn13G2 at (x, y) with its collector, base and emitter on labelled pads
#   The collector runs up through the ring, the base out to the right and the
#   emitter strap out to the left on Metal2; the ring is contacted and wired
#   to a pad below. A terminal given None or "" is left on its own unlabelled
#   pad, and a ring given None is left uncontacted, as the kit draws it.
def wired_npn(cell, x, y, collector, base, emitter, ring="VSS"):
    place(cell, kit_cell(cell.layout(), "npn13G2"), x, y)
    draw(cell, "metal1", x - 0.15, y + COLLECTOR_STRIP[1] - 0.05, x + 0.15, y + 4.30)
    pad(cell, collector, x, y + 4.30)
    draw(cell, "metal1", x + 0.90, y + BASE_STRIP[0], x + 3.80, y + BASE_STRIP[1])
    pad(cell, base, x + 3.80, y - 1.14)
    draw(cell, "metal2", x - 3.80, y - 0.145, x + EMITTER_STRAP[0] + 0.10, y + 0.145)
    via1(cell, x - 3.80, y)
    pad(cell, emitter, x - 3.80, y)
    if ring is not None:
        ring_bottom, _ = ring_contacts(cell, x, y)
        draw(cell, "metal1", x - 0.25, y - 4.20, x + 0.25, ring_bottom)
        pad(cell, ring, x, y - 4.20)


def spare_pads(cell, names, x, y):
    """Draws a labelled Metal1 pad for each supply that no terminal carries."""
    for number, name in enumerate(names):
        pad(cell, name, x + 0.8 * number, y)


# The npn with its collector on V3 and its emitter on VSS, and one with its collector on V1
def npn_pair(first):
    def case(layout):
        cell = layout.create_cell("HBT_CASE")
        wires = {"high": ("V3", "BH", "VSS"), "low": ("V1", "BL", "VSS")}
        order = ("high", "low") if first == "high" else ("low", "high")
        for number, name in enumerate(order):
            wired_npn(cell, 10.0 * number, 0.0, *wires[name])
        boundary(cell)
    return case


# An emitter follower: the emitter's net reaches a voltage only through the npn
def follower(layout):
    cell = layout.create_cell("HBT_CASE")
    wired_npn(cell, 0.0, 0.0, "VDD", "A", None)
    boundary(cell)


# An npn whose collector, base and emitter reach no supply or port
def unwired(layout):
    cell = layout.create_cell("HBT_CASE")
    wired_npn(cell, 0.0, 0.0, None, None, None, ring=None)
    spare_pads(cell, ["VDD", "VSS"], -3.0, 6.0)
    boundary(cell)


# The kit's npn13G2V alone, with the supplies on pads beside it
def npn13g2v(layout):
    cell = layout.create_cell("HBT_CASE")
    place(cell, kit_cell(layout, "npn13G2V"), 0.0, 0.0)
    spare_pads(cell, ["VDD", "VSS"], 0.0, -2.0)
    boundary(cell)


# A thick-oxide NMOS between VSS and a VDD gate, with no npn
def no_npn(layout):
    cell = layout.create_cell("HBT_CASE")
    gate, source, drain = hv_mos(cell, "n", 0.0, 0.0, 1.0, 0.60)
    draw(cell, "poly", gate[0], 1.18, gate[1], 1.55)
    x = (gate[0] + gate[1]) / 2
    draw(cell, "cont", x - 0.08, 1.32, x + 0.08, 1.48)
    draw(cell, "metal1", x - 0.15, 1.25, x + 0.15, 1.55)
    label(cell, "VDD", x, 1.40)
    for strip in (source, drain):
        draw(cell, "metal1", strip, -0.60, strip + 0.16, 0.10)
    draw(cell, "metal1", source, -0.60, drain + 0.16, -0.40)
    label(cell, "VSS", source + 0.08, -0.50)
    draw(cell, "thick_oxide", -0.40, -0.40, 1.68, 1.95)
    boundary(cell)


def thin_nmos(cell, x, y, gate, diffusion):
    """Draws a thin-oxide NMOS with its gate and both diffusions on labelled Metal1."""
    gate_edges, source, drain = hv_mos(cell, "n", x, y, 1.0, 0.60)
    draw(cell, "poly", gate_edges[0], y + 1.18, gate_edges[1], y + 1.55)
    middle = (gate_edges[0] + gate_edges[1]) / 2
    draw(cell, "cont", middle - 0.08, y + 1.32, middle + 0.08, y + 1.48)
    draw(cell, "metal1", middle - 0.15, y + 1.25, middle + 0.15, y + 1.55)
    label(cell, gate, middle, y + 1.40)
    for strip in (source, drain):
        draw(cell, "metal1", strip, y - 0.60, strip + 0.16, y + 0.10)
    draw(cell, "metal1", source, y - 0.60, drain + 0.16, y - 0.40)
    label(cell, diffusion, source + 0.08, y - 0.50)


def ptap1(cell, x, y, name):
    """Draws a ptap1 device, P+ Activ under the substrate marker and its sub! text, with a labelled contact."""
    draw(cell, "activ", x, y, x + 0.6, y + 0.6)
    draw(cell, "psd", x - 0.1, y - 0.1, x + 0.7, y + 0.7)
    draw(cell, "substrate", x - 0.2, y - 0.2, x + 0.8, y + 0.8)
    cell.shapes(cell.layout().layer(*LAYERS["text"])).insert(db.DText("sub!", x + 0.3, y + 0.45))
    draw(cell, "cont", x + 0.22, y + 0.22, x + 0.38, y + 0.38)
    draw(cell, "metal1", x + 0.15, y + 0.15, x + 0.45, y + 0.45)
    label(cell, name, x + 0.3, y + 0.3)


# A substrate that a ptap1 ties to VSS, under a thin NMOS on 1.2 V nets and a bipolar transistor
#   The npn's substrate terminal, or the pnpMPA's collector, is on the
#   substrate, and its other terminals reach 3.3 V, so the substrate stays at
#   0 V only when the bipolar terminal counts as a well terminal.
def held_substrate(kind):
    def case(layout):
        cell = layout.create_cell("HBT_CASE")
        if kind == "npn":
            wired_npn(cell, 0.0, 0.0, "VDD", "P", "VSS", ring="")
        else:
            place(cell, kit_cell(layout, "pnpMPA"), 0.0, 0.0)
            label(cell, "VDD", 0.0, 0.0)
            label(cell, "P", -0.915, 0.0)
        thin_nmos(cell, 6.0, -3.0, "VCORE", "VSS")
        ptap1(cell, 9.0, -3.0, "VSS")
        boundary(cell)
    return case


CASES = {
    "binmos": binmos(),
    "binmos_turned": binmos(turned=True),
    "pair_high_first": npn_pair("high"),
    "pair_low_first": npn_pair("low"),
    "follower": follower,
    "unwired": unwired,
    "npn13g2v": npn13g2v,
    "no_npn": no_npn,
    "held_substrate_npn": held_substrate("npn"),
    "held_substrate_pnp": held_substrate("pnp"),
}


def main(arguments):
    if len(arguments) < 1:
        print("usage: draw_cases.py FOLDER [CASE...]", file=sys.stderr)
        return 2
    folder = arguments[0]
    names = arguments[1:] or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        print(f"draw_cases: no case {', '.join(unknown)}; the cases are {', '.join(CASES)}", file=sys.stderr)
        return 2
    if not os.environ.get("PDK_ROOT"):
        print("draw_cases: PDK_ROOT is not set", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        CASES[name](layout)
        layout.write(os.path.join(folder, f"{name}.gds"))
        print(f"draw_cases: wrote {name}.gds")
    print(f"draw_cases: wrote {len(names)} cases into {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
