Row template
============

FLANK's cells form rows of their own. Every device in them is a thick-oxide
sg13_hv_nmos or sg13_hv_pmos, so that each gate may see the full 3.3 V supply,
and the rows never abut sg13g2_stdcell. This page gives the rules that every
row cell keeps, so that you can draw a new cell that abuts all the others and
routes in a block.

Every value below is read from ``decks/template.tcl``. The drawing procedures
(``scripts/draw.tcl``), the build script and the template deck read the same
file, and the table is written from it by ``scripts/template_doc.tcl``, so a
value is changed in that file and nowhere else. After such a change, run
``tclsh scripts/template_doc.tcl decks/template.tcl doc/template_values.rst``
and ``make mag``.

.. include:: template_values.rst

Outline of a cell
-----------------

A cell is a whole number of 0.48 um sites wide and 16 Metal1 tracks high. Its
origin is the lower left corner of its abutment box (``FIXED_BBOX`` in the
.mag, ``prBoundary`` in the GDS). VSS runs along the bottom edge and VDD along
the top edge, each a Metal1 rail centred on the edge. OpenROAD flips every
other row, so two rows share each rail.

The NWell band starts at ``nwell_line`` and runs past the top edge and past
both side edges by ``nwell_overhang``. Abutted cells and the row above
therefore merge into one band. Inside a cell the band may be notched upward,
as BUFBD_X2 does over its island, but at both side edges its lower edge lies
on the line. No other NWell is allowed in a row cell except the island of
BUFBD_X2.

Magic has no drawable ThickGateOx or pSD layer. It grows both around
diffusion when it writes the GDS. Each cell therefore carries two mask hints,
which Magic adds to what it grows:

* ``MASKHINTS_THKOX`` covers the whole cell and ``thkox_overhang`` beyond
  each edge, so that no ThickGateOx edge crosses a device (TGO rules, SG13G2
  Layout Rules section 5.7) and the cover of a row is one rectangle.
* ``MASKHINTS_PSD`` covers the band from ``psd_line`` up to ``psd_top_gap``
  below the top edge. TAP stops it 0.03 um below its ntap1 (pSD.d1).

The pSD band ends short of the top edge because of the row mirrored across
VDD. When the band still overhung the edge by 0.07 um, a TAP in one row and a
TAP in the other row that met corner to corner left two pSD pieces joined by
a neck 0.14 um wide. The abutment check of ``signoff run`` found it, with
``Min. pSD width = 0.31`` (pSD.a) in FILL and in BUFBD_X2 beside a TAP, once
BUFBD_X2 had joined the library and changed the sample of cells that the
check lays above and below. With ``psd_top_gap`` on both sides of the rail,
the bands of the two rows keep pSD.b between them wherever they meet.

MOS diffusion keeps ``vss_margin`` from the bottom edge, ``vdd_margin`` from
the top edge and ``side_margin`` from each side. A PMOS gate ``vdd_margin``
from the top edge gets pSD from Magic up to the end of the band and no
further. The strips along the rails
are where TAP puts its ties, and the margins keep every cell clean against a
TAP in the row above or below. Diffusion contacts keep ``contact_margin`` from
the edges, so that their Metal1 clears the rails.

Signal pins are vertical Metal1 strips ``pin_width`` wide, centred on a site
edge (x = k times 0.48 um, with k from 1 to the number of sites less 1), so
that a Metal2 track runs over each pin. The centre of each pin lies on the
0.42 um Metal1 track grid, and each pin spans at least three Metal1 tracks.

Channel lengths are 0.60 um for NMOS and 0.50 um for PMOS. The process
specification (SG13G2 Process Specification, sections 2.4 and 2.5) rates
VGS up to 3.3 V for these lengths. The shorter minimums of the layout rules
(Gat.a3, 0.45 um, and Gat.a4, 0.40 um) are not used.

Drawing a cell with the least wiring
------------------------------------

A cell's own wiring adds to every delay it has, and a capacitance on an input
counts once for each input that a driver feeds. INV_X1 is drawn to keep its
wiring low, and ``scripts/draw.tcl`` holds the procedures that it uses, so
that you can draw every new cell the same way:

* Place the NMOS and the PMOS against the NWell line, NW.d1 and NW.c1
  (0.62 um) from it, with ``flank::against_line``, so that the drains meet
  across the shortest gap and the gates join over the least field.
* Join the gates with poly no wider than it needs. ``flank::poly_wire``
  draws Gat.a (0.13 um). Gat.a3 and Gat.a4 bind only the gate over Activ.
  Where a contact pad meets a gate's end cap, draw the joining poly wide
  enough that no neck narrower than Gat.a and no notch narrower than Gat.b
  is left (INV_X1's column runs from MN's left gate edge to 0.13 um past
  MP's).
* Put only the cuts that a strip needs. ``flank::cuts`` gives the span of
  a row of cuts at one end of an Activ, for the ``spans`` of
  ``flank::mos_chain``. INV_X1 has two cuts on each strip, at the far end
  of each source and at the near end of each drain. Two cuts of 17 ohm each
  (SG13G2 Process Specification, section 2.14) put 8.5 ohm in series with a
  terminal, which the extraction does not show and which is small beside a
  channel that carries under 0.6 mA. Sections 2.4 and 2.5 give 560 uA/um
  for the NMOS at 0.45 um and 240 uA/um for the PMOS at 0.40 um, and
  INV_X1's channels are 1 um and 2 um wide and 0.60 um and 0.50 um long.
  The specification's limit of 0.3 mA per contact (section 2.15) is a limit
  on the average current. At FO4 and 100 MHz a drain's average current is
  about C VDD f = 27 fF x 3.3 V x 100 MHz = 9 uA.
* Draw each signal pin with ``flank::track_pin``. It spans ``pin_tracks``
  tracks and runs ``pin_end`` past the first and last, so that a Via1 on
  either end keeps V1.c1, and no further.
* Keep an input pin away from the output. INV_X1's A pin stands on the first
  site edge and its Y pin on the third. The coupling between them fell from
  0.34 fF to 0.09 fF, and the Miller effect makes it count about twice.

``doc/characterization.rst`` describes the FO4 bench that measures the
result. This table gives INV_X1 before the repair (commit e2ebec4) and after
it. The area and wiring come from ``signoff run signoff/flank.toml`` (figures
``INV_X1.area_um2`` and ``INV_X1.wiring_fF``), and the FO4 delays from
``signoff sim signoff/flank.toml inv_fo4``, all at tt on 2026-12-20:

.. list-table::
   :header-rows: 1

   * - INV_X1
     - Area
     - Wiring
     - FO4, extracted
     - FO4, devices only
     - Ratio
   * - before
     - 12.90 um\ :sup:`2`
     - 1.872 fF
     - 217.95 ps
     - 173.10 ps
     - 1.259
   * - after
     - 12.90 um\ :sup:`2`
     - 1.029 fF
     - 194.89 ps
     - 173.10 ps
     - 1.126

The wiring on A fell from 0.81 fF to 0.58 fF towards the rails and from
0.34 fF to 0.09 fF towards Y, and the wiring on Y towards the rails from
0.54 fF to 0.19 fF. Of the 0.58 fF on A, 0.14 fF is the extraction's charge
for the gate area, which ``doc/characterization.rst`` explains.

BUF_X2, BUF_X3 and BUFBD_X2 are not redrawn, and no FO4 bench judges them.
BUF_X2 and BUF_X3 already place their devices against the NWell line and
give some strips two cuts, but their pins are drawn by hand, most of them
1.26 um long. BUFBD_X2 keeps MN and N1 against the VSS rail.

DigiBnd
-------

The cells are drawn outside DigiBnd, so the analog NWell rules of section 5.1
apply in full (NW.c1, NW.d1, NW.e1 and NW.f1 at 0.62 um), not the halved
values of section 8.1. There are three reasons.

* The relaxed rules are meant for IHP's digital libraries, whose wells sit at
  1.2 V. FLANK's wells sit at 3.3 V, and BUFBD_X2 forward-biases its island on
  purpose, so the wider clearances are the ones whose reason applies.
* DigiBnd must enclose the complete layout of the digital components (section
  8.1). A FLANK cell inside DigiBnd would force the marker over every block
  that places it.
* With the notched band of BUFBD_X2 the full rules fit the 16 tracks that
  the plan expected (see the floorplan below).

Taps and latch-up
-----------------

The row cells are tapless. ``TAP`` holds an ntap1 to VDD under the VDD rail
and a ptap1 to VSS under the VSS rail. No P+Activ in NWell may lie more than
``tap_distance`` from an ntap1 (LU.a, section 7.2). A block places TAP
cells with OpenROAD's ``tapcell`` at ``tapcell_distance``, which keeps every
P+Activ within ``tap_distance`` of an ntap1 in its own row. ``doc/block.rst``
derives that distance. BUFBD_X2 alone carries its own
ntap1 to VDD in its band, because its band holds PMOS bodies on two nets, and
its own ptap1 to VSS between MP's island and its NMOS. That ptap1 collects the
holes that MP's forward-biased source-island junction injects into the PWell
on each rising edge, before they reach the NMOS sources.

BUFBD_X2
--------

BUFBD_X2 is the widest row cell, 28 sites, because MP's NWell island needs
room on every side. MP (four 1.0 um fingers) sits in an island of its own,
0.90 um above the VSS edge (``island_to_edge``), so that the island of a
BUFBD_X2 mirrored across VSS keeps NW.b1 (1.80 um). The band is notched over
the island and keeps 1.80 um from it on three sides (``island_to_band``). The
island also keeps 2.32 um from each side edge (``island_to_side``), because
the band of a neighbouring cell overhangs into the cell by
``nwell_overhang``.

TP and the band's own ntap1 sit in the band left of the notch, MN sits by VSS
below them, and the first stage, N1 under P1, sits right of the notch. One
poly line over MP carries the first stage's output to the gates of MP, MN and
TP, and Metal1 joins TP's source to the island's ntap1.

A
ptap1 to VSS stands on each side of the island, 0.62 um or more from it
(NW.f1), between the island and MN and between the island and N1. These ties
take up holes that MP's forward-biased source-island junction injects into
the PWell on each rising edge. The island keeps only 0.90 um from the VSS
edge, too little for a tie below it, so a cell mirrored across VSS has its
NMOS 1.23 um below the island with no tie between them. The nearest ties
there are the two ptap1 and the TAP cells of the row. The current that
reaches the substrate belongs to the study's run with the pnpMPA card, which
is not built yet.

MP's fingers are 1.0 um wide so that the notch stays shallow. The kit's DRC
generates nBuLay 1.0 um inside every NWell that is at least 3.0 um wide
(SG13G2 Layout Rules, section 4.2), and NBL.b keeps pieces of it on one net
1.50 um apart. When a BUFBD_X2 and another BUFBD_X2 in the row mirrored
across VDD have their notches side by side, the bands of the two rows merge
into a step, and the nBuLay must pass through the height that both notched
bands share. With two 2.0 um fingers the notch began 5.94 um above VSS, that
height was 1.56 um, and the nBuLay broke into two pieces 0.71 um apart.
``signoff run`` found this in its abutment array with the 24-site drawing on
2026-12-19. The notch now begins 4.94 um above VSS and the shared height is
3.56 um. A sweep of 240 placements of two BUFBD_X2 across VDD, offsets from
-14.4 um to 13.9 um in 0.48 um steps in all four flips, run on 2026-12-19
with a KLayout script outside the project and the derivation of section 4.2,
found 18 placements that break NBL.b with the 24-site drawing and none with
the 28-site one.

The row height of 16 tracks was set with a floorplan of this output stage
before the cell was drawn. The kit's deck judged NW.b1 and NW.f1 on that
floorplan and on an abutment array of it (its NWell log showed
``Executing rule NW.b1``), and a 20-site variant with the island 1.51 um from
a neighbour's band failed with NW.b1. The drawn cell has replaced the
floorplan, and ``signoff run`` and ``make arrays`` judge it.

Waiver marker
-------------

A waived NWell island carries a marker on the kit's HeatRes layer, GDS layer
52, datatype 0 (``waiver_layer`` and ``waiver_datatype``). Magic writes that
layer from a ``MASKHINTS_HEATRES`` hint, which ``flank::waiver`` in
``scripts/draw.tcl`` draws. The kit's DRC and LVS decks define the layer in
their layer tables, and none of their rules reads it, so the marker changes
no result of the kit's decks. The kit intends the layer for heat sources of
resistors, and FLANK places no resistor.

Only BUFBD_X2 carries the marker, and exactly over MP's island.
``tests/test_waiver.tcl`` checks this on the GDS of every cell.

Row arrays
----------

``make arrays`` (``tests/row_array_drc.sh``) lays every row cell in an array
of five rows (``tests/row_array.py``) and runs the kit's ``run_drc.py`` with
its main and extra rules, density off. Each cell is placed after a TAP as
drawn and after another TAP flipped in x. The second row is mirrored across
VSS. The third row is mirrored across VDD and shifted right by one TAP width,
so that its TAP cells meet those of the first row corner to corner and each
side of each cell meets a TAP diagonally across VDD. The fourth and fifth
rows share the next VDD rail, and the fifth is shifted by 20 sites, so that
notched bands meet across VDD with a partial overlap. The check passes only
when the report holds no marker.

The abutment check of ``signoff run`` lays every pair of cells side by side
in every flip, but only a sample of cells above and below, so the array adds
the arrangements that broke pSD.a and NBL.b. A copy of the project with the
old pSD band (0.07 um above the top edge, ``vdd_margin`` 0.33 um) gave two
pSD.a markers in the three-row array of ``tests/row_array_drc.sh`` on
2026-12-19, and the committed template gives none. The 24-site BUFBD_X2 gave
two NBL.b markers in the five-row array on 2026-12-19, and the committed
cells give none.

Cells with more than one input
------------------------------

NAND2_X1, AOI21_X1, NOR2_X1, NOR3_X1, NAND4_X1, OAI21_X1 and AOI22_X1 are
drawn like INV_X1, with every device against the NWell line and every gate
column straight across the gap. A series stack
has no contact on its inner node, and its two gates stand Gat.b1 (0.25 um)
apart, which ``flank::mos_chain`` draws when a strip's span is ``none``.
Each input pin is centred on the NWell line's track, on its own site edge,
so that a Metal2 track runs over every pin.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - NMOS (um)
     - PMOS (um)
     - Pins on site edges
   * - NAND2_X1
     - 6
     - MNA, MNB 1.55 in series
     - MPA, MPB 2.00
     - A 1, Y 3, B 4
   * - AOI21_X1
     - 7
     - MNA1, MNA2 1.55 in series, MNB 1.00
     - MPA1, MPA2 2.60, MPB 2.60 in series with them
     - A1 1, A2 3, B 5, Y 6
   * - NOR2_X1
     - 6
     - MNA, MNB 1.00
     - MPA, MPB 2.60 in series
     - A 1, B 3, Y 5
   * - NOR3_X1
     - 8
     - MNA, MNB, MNC 1.00
     - MPA, MPB, MPC 2.60 in series
     - A 1, B 4, C 5, Y 7
   * - NAND4_X1
     - 9
     - MNA to MND 1.99 in series
     - MPA to MPD 2.00
     - A 1, B 3, C 5, D 7, Y 8
   * - OAI21_X1
     - 8
     - MNA1, MNA2 1.55, MNB 1.55 in series with them
     - MPA1, MPA2 2.60 in series, MPB 2.60
     - A1 1, A2 4, B 6, Y 7
   * - AOI22_X1
     - 9
     - MNA1, MNA2 and MNB1, MNB2 1.55, two stacks
     - MPA1, MPA2 2.60 in series with MPB1, MPB2 2.60
     - A1 1, A2 3, B1 5, Y 6, B2 7

The widths aim at INV_X1's drive in both directions, on the worst arc of
each cell. The stacks were first drawn at 1.99 um, the most that
``vss_margin`` allows below the NWell line, and NAND2_X1 then pulled down
1.27 times as fast as INV_X1 (``scripts/drive.tcl`` on the characteriser's
typical Liberty of 2026-12-20). At 1.55 um the stack is within 2 % of
INV_X1. AOI21_X1 pulls up through two PMOS in series, which would need about
4 um each, two fingers, to match INV_X1's 2.00 um. Five PMOS gates need
4.70 um of Activ (0.34 + 5 x 0.50 + 4 x 0.38 + 0.34 um), and seven sites leave
3.14 um between the side margins, so each PMOS is one finger as tall as
``vdd_margin`` allows (2.60 um). AOI21_X1 therefore rises at 0.65 of
INV_X1's drive, the most that its seven sites allow. Its B arc is slowest
with A1 low and A2 high, where MPA2 is off and MNA2 adds the stack's inner
node to Y.

The kit's sg13g2_stdcell_hv draws its NOR2, NOR3 and NAND4 in 7, 7 and 9
sites at L 0.45 um. FLANK's NOR2_X1 needs six. NOR3_X1 needs eight, because
its three NMOS side by side, each with INV_X1's 1.00 um and with a contact
strip between them, take 3.24 um of Activ (0.34 + 3 x 0.60 + 2 x 0.38 +
0.34 um) at the rated 0.60 um, and seven sites leave 3.14 um between the side
margins. NAND4_X1 fits the kit's nine. Its four NMOS in series take 3.83 um
(0.34 + 4 x 0.60 + 3 x 0.25 + 0.34 um) and its four PMOS in parallel 3.82 um.
In NOR3_X1 the PMOS row starts 0.28 um right of the NMOS row, because the
NMOS gates stand 0.98 um apart and the PMOS gates 0.75 um, and only that
offset lets each straight column cover both of its gates and keep Gat.b
(0.18 um) from the next. B's column then lies between two site edges, so its
contact sits 0.12 um left of the B pin, with the pads overlapping.

sg13g2_stdcell_hv draws o21ai_1 and a22oi_1 in 7 and 11 sites. AOI22_X1
fits in nine, two fewer: its NMOS stacks share the Y strip in the middle of
the row, and its PMOS middle node has three strips, joined by one link under
the VDD strip's cuts and one over the Y strip's. OAI21_X1 needs eight, one more than the kit's, because
the node that its three NMOS share needs two contacted strips, one on each
side of MNA1 and MNA2's VSS strip, and the four contacted strips with three
0.60 um gates take 3.24 um of Activ, as in NOR3_X1. The two strips meet in a
link over the VSS strip's cuts.

The series stacks are as wide as the margins allow, as in AOI21_X1, and one
finger each. NOR2_X1 rises at 0.66 of INV_X1's drive, NOR3_X1 at 0.44,
OAI21_X1 at 0.66 and AOI22_X1 at 0.65, and NAND4_X1 falls at 0.72
(``drive_values.rst``); each is as strong as INV_X1 in its other direction. Matching INV_X1 would take a second stack beside the
first, with the gates in the order A, B, B, A. Its outer gates cannot then be
joined on GatPoly without crossing the inner ones, which would need a Metal1
jumper across Y inside the cell, and NOR2_X1 would grow to eight sites and
NOR3_X1 to eleven.

Tie cells
---------

TIEHI and TIELO drive a constant from a device whose gate sits on a node of
the cell, never on a rail, so that a discharge on the supply does not reach
a gate oxide through the tie's output. In TIEHI, MN is diode-connected and
holds the gate of MP low, and MP drives Y from VDD. TIELO is the mirror
image, with MP diode-connected and MN driving Y to VSS. Both keep INV_X1's
widths and fit in four sites, with the poly contact of the tie node above
MN's drain (TIEHI) or below MP's drain (TIELO) and the Y pin on the third
site edge, clear of it. The block's flow ties its constant inputs with them
(``doc/block.rst``).

No device of a tie cell has the supply across its channel in the cell's one
state, so the leakage in the Liberty is the operating point's noise, within
1e-5 pW of zero and negative for TIELO at ss, rather than a figure of the
devices. ``tests/test_characterize.tcl`` bounds it by what the operating
point resolves, 1 fA times VDD, so a tie wired with a path from VDD to VSS
fails it. The extracted netlists hold no well or junction diode, so the
leakage of those is missing from every cell alike.

Cell areas and drive
--------------------

The table is written by ``scripts/drive.tcl`` from the committed typical
Liberty and LEF files:

.. code-block:: sh

   tclsh scripts/drive.tcl lib/flank_hv_tt_3p30V_25C.lib lef doc/drive_values.rst

A cell's drive resistance in one direction is the slope of its
``cell_rise`` or ``cell_fall`` table between its two largest loads, at an
input slew of 0.4 ns, on its slowest arc. The ratio is INV_X1's resistance
over the cell's, so 1.00 is INV_X1's drive and a lower number a weaker
cell. ``tests/test_drive.tcl`` compares the falling ratio of NAND2_X1 with
a second ngspice bench and checks that the file matches the committed
views.

.. include:: drive_values.rst

The kit's cells of the same function are far smaller, because they use
thin-oxide devices at 1.2 V. Their areas come from the kit's typical
Liberty, and FLANK's from ``signoff run signoff/flank.toml`` on 2026-12-20
(figures ``CELL.area_um2``), those of NOR2_X1, NOR3_X1, NAND4_X1, OAI21_X1
and AOI22_X1 from their LEF sizes in ``drive_values.rst``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Against the kit's cell
   * - INV_X1
     - 12.90
     - 2.37 times sg13g2_inv_1
   * - BUF_X2
     - 25.81
     - 2.84 times sg13g2_buf_2
   * - BUF_X3
     - 35.48
     - 3.91 times sg13g2_buf_2
   * - BUFBD_X2
     - 90.32
     - 9.96 times sg13g2_buf_2
   * - NAND2_X1
     - 19.35
     - 2.67 times sg13g2_nand2_1
   * - AOI21_X1
     - 22.58
     - 2.49 times sg13g2_a21oi_1
   * - NOR2_X1
     - 19.35
     - 2.67 times sg13g2_nor2_1
   * - NOR3_X1
     - 25.81
     - 2.84 times sg13g2_nor3_1
   * - NAND4_X1
     - 29.03
     - 2.67 times sg13g2_nand4_1
   * - OAI21_X1
     - 25.81
     - 2.84 times sg13g2_o21ai_1
   * - AOI22_X1
     - 29.03
     - 2.68 times sg13g2_a22oi_1
   * - TIEHI
     - 12.90
     - 1.78 times sg13g2_tiehi
   * - TIELO
     - 12.90
     - 1.78 times sg13g2_tielo

BUF_X3 has exactly 1.5 times every transistor width of BUFBD_X2, the paper's
equal-area rule for the devices, yet its cell takes 0.39 of BUFBD_X2's area
(35.48 against 90.32 um2). The island of BUFBD_X2 and its NW.b1 clearances
cost far more area than the 50 % of device width that BUF_X3 adds.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Use
   * - tt
     - tt
     - 3.3 V
     - 25 C
     - typical Liberty and every bench
   * - ss
     - ss
     - 3.0 V
     - 125 C
     - slow Liberty
   * - ff
     - ff
     - 3.6 V
     - -40 C
     - fast Liberty, a characterisation corner only

These are the supply corners of IHP's own 3.3 V IO library. The process
specification rates the hv gates to 3.3 V (sections 2.4 and 2.5), so the ff
corner at 3.6 V lies 9 % outside the rating. It is the IO library's own
characterisation corner, not a rating: FLANK characterises it as the IO
library does, and no FLANK check treats 3.6 V as a safe gate voltage. The decks keep the rated
3.3 V in their supplies files.

Each Liberty file holds its corner's temperature only. With slow input edges
a cell at ss and -40 C switches later than the slow Liberty gives, and a cell
at ff and 125 C earlier than the fast Liberty gives, so neither file bounds
the other end of the temperature range.
