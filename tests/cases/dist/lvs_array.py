# Row of every cell for the kit's LVS

"""Writes a row of every cell between TAP cells and its reference netlist.

    python lvs_array.py OUT_DIR CDL TAP CELL.gds...

The row abuts TAP, then each other cell, then TAP, on their abutment boxes
under the top cell LVS_ROW, with a VDD and a VSS label on the first TAP.
OUT_DIR/row.gds holds the layout and OUT_DIR/row.cdl the CDL given, with a
subcircuit LVS_ROW that calls each cell by the ports of its .SUBCKT line,
every pin but VDD and VSS on a net of its own.
Exit status 0 means both were written; anything else fails.
"""

import os
import re
import sys

import klayout.db as db

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import well_arrays  # noqa: E402

TOP = "LVS_ROW"
LABEL = (8, 25)


def main(arguments):
    if len(arguments) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    out_dir, cdl, tap = arguments[0], arguments[1], arguments[2]
    with open(cdl) as handle:
        text = handle.read()
    ports = {match.group(1): match.group(2).split() for match in re.finditer(r"^\.SUBCKT\s+(\S+)\s+(.*)$", text, re.M | re.I)}

    # Abut the cells in one row
    layout = db.Layout()
    layout.dbu = 0.001
    cells = well_arrays.read_cells(layout, arguments[3:])
    if tap not in cells:
        raise SystemExit(f"lvs_array: no tap cell {tap} among the inputs")
    order = [tap] + sorted(name for name in cells if name != tap) + [tap]
    top = layout.create_cell(TOP)
    x = 0.0
    for name in order:
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DCplxTrans(1.0, 0.0, False, x, 0.0)))
        x += well_arrays.cell_width(layout, cells[name])
    height = cells[tap].dbbox_per_layer(layout.layer(*well_arrays.BOUNDARY)).height()
    top.shapes(layout.layer(*LABEL)).insert(db.DText("VDD", 0.48, height))
    top.shapes(layout.layer(*LABEL)).insert(db.DText("VSS", 0.48, 0.0))
    os.makedirs(out_dir, exist_ok=True)
    layout.write(os.path.join(out_dir, "row.gds"))

    # Call each cell in the reference netlist
    lines = [text.rstrip("\n"), "", f".SUBCKT {TOP} VDD VSS"]
    for number, name in enumerate(order):
        if name not in ports:
            raise SystemExit(f"lvs_array: {cdl} has no subcircuit {name}")
        nets = [port if port in ("VDD", "VSS") else f"{port}_{number}" for port in ports[name]]
        lines.append(f"X{number} {' '.join(nets)} {name}")
    lines += [".ENDS", ""]
    with open(os.path.join(out_dir, "row.cdl"), "w") as handle:
        handle.write("\n".join(lines))
    print(f"lvs_array: wrote a row of {len(order)} cells into {out_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
