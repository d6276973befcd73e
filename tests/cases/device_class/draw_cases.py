# Device-class deck cases

import os
import sys

import klayout.db as db

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))
TOP = "DEVICE_CASE"
LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "label": (8, 25),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "res": (24, 0),
    "salblock": (28, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "mim": (36, 0),
    "thick_oxide": (44, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "substrate": (40, 0),
    "nbulay": (32, 0),
    "text": (63, 0),
    "diode": (99, 31),
    "extblock": (111, 0),
    "topmetal1": (126, 0),
    "topmetal1_label": (126, 25),
    "polyres": (128, 0),
    "vmim": (129, 0),
    "boundary": (189, 4),
}

# Source and drain reach 0.5 um past the gate on either side
REACH = 0.5


def draw(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def text(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DText(name, x, y))


def contact(cell, x, y, label=None):
    """Draws a contact centred on (x, y) under a Metal1 pad, labelled if a name is given."""
    draw(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    draw(cell, "metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if label:
        text(cell, "label", label, x, y)


def mos(cell, x, y, kind="n", length=0.13, width=0.5, thick=False, gate=None, left=None, right=None):
    """Draws a MOS with its Activ's lower left corner at (x, y).

    The gate runs up to a contact pad above the Activ; left and right are the
    diffusions, each under a contact pad. Each pad takes the label given for it.
    Returns the centre of the gate pad.
    """
    right_edge = x + 2 * REACH + length
    gate_x = x + REACH + length / 2
    pad_y = y + width + 0.4
    draw(cell, "activ", x, y, right_edge, y + width)
    draw(cell, "poly", x + REACH, y - 0.18, x + REACH + length, pad_y)
    draw(cell, "poly", gate_x - 0.2, pad_y - 0.2, gate_x + 0.2, pad_y + 0.2)
    contact(cell, gate_x, pad_y, gate)
    contact(cell, x + 0.25, y + width / 2, left)
    contact(cell, right_edge - 0.25, y + width / 2, right)
    if kind == "p":
        draw(cell, "psd", x - 0.2, y - 0.3, right_edge + 0.2, y + width + 0.3)
        draw(cell, "nwell", x - 0.6, y - 0.6, right_edge + 0.6, pad_y + 0.6)
    if thick:
        draw(cell, "thick_oxide", x - 0.3, y - 0.4, right_edge + 0.3, pad_y + 0.4)
    return gate_x, pad_y


def spare_pads(cell, names):
    """Draws a labelled Metal1 pad for each supply that no terminal carries."""
    for number, name in enumerate(names):
        draw(cell, "metal1", 0.2 + 0.8 * number, 6.0, 0.7 + 0.8 * number, 6.5)
        text(cell, "label", name, 0.45 + 0.8 * number, 6.25)


def via_stack(cell, x, y, top):
    """Stacks vias and metal pads from Metal1 up to the given metal at (x, y)."""
    steps = (("via1", "metal2"), ("via2", "metal3"), ("via3", "metal4"), ("via4", "metal5"))
    for via, metal in steps:
        draw(cell, via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        draw(cell, metal, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        if metal == top:
            return


# Case A: INV_X1 with a grounded-gate thin-oxide NMOS on A
def case_a(layout):
    source = db.Layout()
    source.read(os.path.join(ROOT, "build", "gds", "INV_X1.gds"))
    cell = layout.create_cell("CASE_A")
    cell.copy_tree(source.cell("INV_X1"))

    # Widen the boundary and the rails
    cell.shapes(layout.layer(*LAYERS["boundary"])).clear()
    draw(cell, "boundary", 0.0, 0.0, 4.80, 6.72)
    draw(cell, "metal1", 1.92, -0.22, 4.80, 0.22)
    draw(cell, "metal1", 1.92, 6.50, 4.80, 6.94)

    # Draw the clamp clear of the inverter's NWell and ThickGateOx
    draw(cell, "activ", 2.70, 1.00, 3.83, 1.50)
    draw(cell, "poly", 3.20, 0.40, 3.33, 1.68)
    draw(cell, "poly", 3.17, 0.40, 3.53, 0.76)

    # Tie the source and the gate to VSS
    draw(cell, "cont", 2.87, 1.17, 3.03, 1.33)
    draw(cell, "metal1", 2.79, 0.22, 3.11, 1.40)
    draw(cell, "cont", 3.27, 0.50, 3.43, 0.66)
    draw(cell, "metal1", 3.20, 0.22, 3.50, 0.73)

    # Take the drain over Metal2 to A, across the Y strap
    draw(cell, "cont", 3.50, 1.17, 3.66, 1.33)
    draw(cell, "metal1", 3.43, 1.10, 3.73, 3.40)
    draw(cell, "via1", 3.485, 3.105, 3.675, 3.295)
    draw(cell, "via1", 0.385, 3.105, 0.575, 3.295)
    draw(cell, "metal2", 0.31, 3.05, 3.73, 3.35)

    # Tie the substrate to VSS beside the clamp
    draw(cell, "activ", 4.05, 0.35, 4.35, 0.75)
    draw(cell, "psd", 3.95, 0.25, 4.45, 0.85)
    draw(cell, "cont", 4.12, 0.47, 4.28, 0.63)
    draw(cell, "metal1", 4.05, 0.22, 4.35, 0.75)


def inv_x1(layout):
    source = db.Layout()
    source.read(os.path.join(ROOT, "build", "gds", "INV_X1.gds"))
    layout.create_cell("INV_X1").copy_tree(source.cell("INV_X1"))


def inv_x1_thin_pmos(layout):
    # Cut the ThickGateOx away over INV_X1's PMOS Activ
    inv_x1(layout)
    cell = layout.cell("INV_X1")
    oxide = cell.shapes(layout.layer(*LAYERS["thick_oxide"]))
    activ = db.Region(cell.shapes(layout.layer(*LAYERS["activ"])))
    nwell = db.Region(cell.shapes(layout.layer(*LAYERS["nwell"])))
    kept = db.Region(oxide) - (activ & nwell).sized(200)
    oxide.clear()
    oxide.insert(kept)


# One thin-oxide NMOS between supplies
def gate_over(gate, diffusion, spares=()):
    def case(layout):
        cell = layout.create_cell(TOP)
        mos(cell, 1.0, 1.0, gate=gate, left=diffusion, right=diffusion)
        spare_pads(cell, spares)
    return case


# Thick-oxide MOS of a given length between VDD and VSS
def hv_mos(kind, length):
    def case(layout):
        cell = layout.create_cell(TOP)
        if kind == "n":
            mos(cell, 1.0, 1.0, "n", length, 1.0, True, gate="VDD", left="VSS", right="VSS")
        else:
            mos(cell, 1.0, 1.0, "p", length, 1.0, True, gate="VSS", left="VDD", right="VDD")
    return case


# Thin-oxide NMOS with each terminal on its own supply
def terminals_on(gate, left, right):
    def case(layout):
        cell = layout.create_cell(TOP)
        mos(cell, 1.0, 1.0, gate=gate, left=left, right=right)
        spare_pads(cell, ["V0"])
    return case


# A resistor or a diode between VDD and a thin-oxide gate
def carry_resistor(kind):
    def case(layout):
        cell = layout.create_cell(TOP)
        mos(cell, 1.0, 1.0, left="VSS", right="VSS")

        # Run the gate up into the resistor body and on to a VDD pad
        draw(cell, "poly", 1.2, 1.8, 1.93, 5.0)
        draw(cell, "polyres", 1.2, 3.0, 1.93, 4.0)
        draw(cell, "extblock", 1.2, 3.0, 1.93, 4.0)
        if kind == "rppd":
            draw(cell, "psd", 1.2, 3.0, 1.93, 4.0)
            draw(cell, "salblock", 1.2, 3.0, 1.93, 4.0)
        else:
            draw(cell, "res", 1.2, 3.0, 1.93, 4.0)
        contact(cell, 1.565, 4.6, "VDD")
    return case


def carry_dpantenna(layout):
    cell = layout.create_cell(TOP)
    gate_x, gate_y = mos(cell, 1.0, 1.0, left="VSS", right="VSS")

    # Draw the diode in an NWell tied to VDD
    draw(cell, "nwell", 2.6, 0.4, 4.6, 2.6)
    draw(cell, "activ", 3.0, 0.8, 3.6, 1.4)
    draw(cell, "psd", 2.9, 0.7, 3.7, 1.5)
    draw(cell, "diode", 2.95, 0.75, 3.65, 1.45)
    contact(cell, 3.3, 1.1)
    draw(cell, "activ", 3.9, 1.8, 4.3, 2.2)
    contact(cell, 4.1, 2.0, "VDD")

    # Join the anode to the gate
    draw(cell, "metal1", gate_x - 0.15, gate_y - 0.15, 3.45, gate_y + 0.15)
    draw(cell, "metal1", 3.15, 0.95, 3.45, gate_y + 0.15)


# A gate and a capacitor that stand between VDD and a thin-oxide gate
def block_gate(layout):
    cell = layout.create_cell(TOP)
    gate_x, gate_y = mos(cell, 1.0, 1.0, left="VSS", right="VSS")
    other_x, other_y = mos(cell, 3.0, 1.0, "n", 0.6, 0.5, True, left="VDD", right="VDD")
    draw(cell, "metal1", gate_x - 0.15, gate_y - 0.15, other_x + 0.15, other_y + 0.15)


def block_cmim(layout):
    cell = layout.create_cell(TOP)
    gate_x, gate_y = mos(cell, 1.0, 1.0, left="VSS", right="VSS")

    # Take the gate up to the bottom plate; the top plate is VDD
    via_stack(cell, gate_x, gate_y, "metal5")
    draw(cell, "metal5", gate_x - 0.3, gate_y - 0.3, 7.0, 7.0)
    draw(cell, "mim", 3.0, 3.0, 6.5, 6.5)
    draw(cell, "vmim", 4.25, 4.25, 5.25, 5.25)
    draw(cell, "topmetal1", 3.2, 3.2, 6.3, 6.3)
    text(cell, "topmetal1_label", "VDD", 4.75, 4.75)


# The kit's tap devices and plain taps
def ptap1(cell, x, y, label):
    """Draws a ptap1 device, P+ Activ under the substrate marker and its sub! text, with its lower left corner at (x, y)."""
    draw(cell, "activ", x, y, x + 0.6, y + 0.6)
    draw(cell, "psd", x - 0.1, y - 0.1, x + 0.7, y + 0.7)
    draw(cell, "substrate", x - 0.2, y - 0.2, x + 0.8, y + 0.8)
    text(cell, "text", "sub!", x + 0.3, y + 0.45)
    contact(cell, x + 0.3, y + 0.3, label)


def plain_tap(cell, x, y, kind, label=None):
    """Draws a plain ptap or ntap, P+ or N+ Activ under a contact, with its lower left corner at (x, y)."""
    draw(cell, "activ", x, y, x + 0.6, y + 0.6)
    if kind == "p":
        draw(cell, "psd", x - 0.1, y - 0.1, x + 0.7, y + 0.7)
    contact(cell, x + 0.3, y + 0.3, label)


def antenna_diode(cell, x, y, kind, label):
    """Draws a dantenna (N+ in the substrate) or a dpantenna (P+ in an NWell) under the diode marker."""
    draw(cell, "activ", x, y, x + 0.6, y + 0.6)
    if kind == "p":
        draw(cell, "psd", x - 0.1, y - 0.1, x + 0.7, y + 0.7)
    draw(cell, "diode", x - 0.05, y - 0.05, x + 0.65, y + 0.65)
    contact(cell, x + 0.3, y + 0.3, label)


def tied_nwell(cell, box, ties):
    """Draws an NWell marked for ntap1 devices by its well text, with an N+ tie for each (x, label) of ties."""
    x1, y1, x2, y2 = box
    draw(cell, "nwell", x1, y1, x2, y2)
    text(cell, "text", "well", (x1 + x2) / 2, y2 - 0.3)
    for x, label in ties:
        plain_tap(cell, x, y2 - 1.2, "n", label)


# A substrate that a ptap1 ties to VSS, joined to the port P by a dantenna, under a thin NMOS on 1.2 V nets
def held_substrate(layout):
    cell = layout.create_cell(TOP)
    mos(cell, 1.0, 1.0, gate="VCORE", left="VSS", right="VSS")
    ptap1(cell, 4.0, 1.0, "VSS")
    antenna_diode(cell, 5.5, 1.0, "n", "P")
    spare_pads(cell, ["VDD"])


# The same NMOS in a PWell island that a dantenna joins to P and a plain ptap ties to no supply
def diode_island(layout):
    cell = layout.create_cell(TOP)

    # Draw the NWell ring over nBuLay, tied to VDD
    for box in ((0.5, 0.5, 9.5, 1.5), (0.5, 4.5, 9.5, 5.5), (0.5, 1.5, 1.5, 4.5), (8.5, 1.5, 9.5, 4.5)):
        draw(cell, "nwell", *box)
    draw(cell, "nbulay", 0.5, 0.5, 9.5, 5.5)
    plain_tap(cell, 2.0, 4.7, "n", "VDD")

    # Draw the NMOS, the diode and the plain ptap inside the island
    mos(cell, 2.0, 2.0, gate="VCORE", left="VSS", right="VSS")
    antenna_diode(cell, 4.5, 2.0, "n", "P")
    plain_tap(cell, 6.0, 2.0, "p")


# A substrate tied to VSS by a ptap1 and joined by a plain ptap to net X, which an hv NMOS drives from P
def shorted_substrate(layout):
    cell = layout.create_cell(TOP)
    mos(cell, 1.0, 1.0, "n", 0.6, 1.0, True, gate="VDD", left="P")
    gate_x, gate_y = mos(cell, 4.0, 1.0, left="VSS", right="VSS")
    plain_tap(cell, 6.5, 1.0, "p")
    ptap1(cell, 8.0, 1.0, "VSS")

    # Join the hv NMOS's right diffusion, the thin gate and the plain ptap on X
    draw(cell, "metal1", 2.2, 1.35, 2.5, 3.3)
    draw(cell, "metal1", 2.2, 3.0, 6.95, 3.3)
    draw(cell, "metal1", gate_x - 0.15, gate_y - 0.15, gate_x + 0.15, 3.3)
    draw(cell, "metal1", 6.65, 1.15, 6.95, 3.3)
    spare_pads(cell, ["VCORE"])


# A thin PMOS on 1.2 V nets in an NWell that ntap1 devices tie to VCORE and VDD, the ties in the given order
def two_ties(labels):
    def case(layout):
        cell = layout.create_cell(TOP)
        tied_nwell(cell, (0.5, 0.5, 7.5, 4.5), ((1.0, labels[0]), (6.0, labels[1])))
        mos(cell, 3.0, 1.0, "p", gate="VCORE", left="VCORE", right="VCORE")
        plain_tap(cell, 8.5, 1.0, "p", "VSS")
    return case


# A thin-oxide gate on the port P
def port_gate(layout):
    cell = layout.create_cell(TOP)
    mos(cell, 1.0, 1.0, gate="P", left="VSS", right="VSS")
    spare_pads(cell, ["VDD", "VCORE"])


def unlabelled(layout):
    cell = layout.create_cell(TOP)
    mos(cell, 1.0, 1.0)


CASES = {
    "case_a": case_a,
    "inv_x1": inv_x1,
    "inv_x1_thin_pmos": inv_x1_thin_pmos,
    "span_gate_high": gate_over("VDD", "VSS"),
    "span_gate_low": gate_over("VSS", "VDD"),
    "hv_nmos_0595": hv_mos("n", 0.595),
    "hv_nmos_0600": hv_mos("n", 0.600),
    "hv_pmos_0495": hv_mos("p", 0.495),
    "hv_pmos_0500": hv_mos("p", 0.500),
    "largest_gate_source": terminals_on("V1", "V3", "V2"),
    "largest_gate_drain": terminals_on("V1", "V2", "V3"),
    "largest_gate_bulk": terminals_on("V3", "V2", "V1"),
    "carry_rppd": carry_resistor("rppd"),
    "carry_rsil": carry_resistor("rsil"),
    "carry_dpantenna": carry_dpantenna,
    "block_gate": block_gate,
    "block_cmim": block_cmim,
    "port_gate": port_gate,
    "held_substrate": held_substrate,
    "diode_island": diode_island,
    "shorted_substrate": shorted_substrate,
    "two_ties": two_ties(("VCORE", "VDD")),
    "two_ties_swapped": two_ties(("VDD", "VCORE")),
    "supply_absent": port_gate,
    "supplies_refused": port_gate,
    "no_supply_label": unlabelled,
}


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
        print(f"draw_cases: wrote {name}.gds")
    print(f"draw_cases: wrote {len(CASES)} cases into {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
