The FLANK decks
===============

The FLANK decks find faults in a 3.3 V cell library that the kit's
``run_drc.py`` and LVS deck let through. Each deck is a KLayout DSL script in
``decks/``, and the harness ``decks/flank.tcl`` runs it on one layout, reads
the report and prints its verdict. Four decks are built. The well-tie deck,
``decks/well_tie.lvs``, tells BUFBD_X2's deliberate body drive, in which TP's
source drives MP's NWell island, apart from a well that has lost its tie or
is tied to the wrong rail. The device-class deck, ``decks/device_class.lvs``,
finds a thin-oxide gate on a 3.3 V net from the layout alone, which neither
the kit's DRC (it sees ThickGateOx only as a layer) nor its LVS (it only
matches devices) can do. Both share the net voltages of
``decks/net_voltages.rb``. The template deck, ``decks/template.drc``, holds
every row cell to the row template of ``doc/template.rst``, alone and
abutted, so that a band edge 5 nm off its line, a pin off its track or a
rail off its width is found before a block places the cell. The HBT headroom
deck, ``decks/hbt_headroom.lvs``, finds an npn13G2 whose collector and
emitter can be further apart than its breakdown with the base open, which
neither the kit's DRC nor its LVS measures.

Running a deck
--------------

You run a deck on one GDS and one top cell with a supplies file:

.. code-block:: sh

   tclsh decks/flank.tcl decks/well_tie.lvs build/decks/arrays/INV_X1.tap_cell_tap.gds \
       WELL_ARRAY decks/supplies/flank.tcl

The harness checks its inputs, runs ``klayout -b -r`` on the deck and reads
the report database with tDOM (Debian package ``tdom``). It prints its
progress, the deck's time and one line for each marker, with the category,
the placed cell that the marker is charged to and the marker's centre in um:

.. code-block:: text

   flank: floating_well in INV_X1 at (1.920, 5.090) NWell on net $9

A deck judges only the top cell and the cells that it places, never another
cell of the same file. When the top cell has an abutment box (prBoundary,
189/4) of its own, it is one cell judged alone, and every marker is charged to
it. Otherwise each marker is charged to the cells that the top cell places
directly: a marker of one device to the cell whose abutment box (or bounding
box, for a cell without one) holds the device, and a region merged across
placed cells, such as a band that floats across three abutted cells, to every
placed cell whose own shapes on the region's layer overlap it, one line for
each. The substrate, which no cell draws, is charged to every placed cell
whose box it overlaps. A library run (below) charges its placed cells as if
each were a top cell of its own, so a marker in an abutment array placed
there names the array and the cell, as in ``floating_well in
INV_X1.tap_cell_end/INV_X1``.

The exit status gives the verdict.

.. list-table::
   :header-rows: 1
   :widths: 10 60

   * - Status
     - Meaning
   * - 0
     - The deck ran to its end, wrote its report, and every category that it
       declares is present in the report and empty.
   * - 1
     - The deck found something. Each marker is printed.
   * - 2
     - The run cannot be judged. The line ``flank: cannot judge:`` names the
       cause: a missing or unreadable GDS, deck or supplies file, a garbled
       supplies line (with its line number), a missing top cell, an error
       line or a non-zero status from KLayout, a deck that did not print its
       finish line, a missing or unreadable report, a declared category that
       the report lacks, an item that the harness cannot read, or a report
       that does not list the supplies file's domain lines.

A deck declares its categories in its header, one ``# category NAME
description`` line each, and prints ``flank: finished`` as its last line.
The harness never passes a run that lacks either. A header line ``# reads
domain lines`` says that the deck applies the supplies file's domain lines,
``# reads template`` that it needs a row template, and ``# reads limits``
that it needs a limits file. You give either file before the deck:

.. code-block:: sh

   tclsh decks/flank.tcl -template decks/template.tcl decks/template.drc \
       build/gds/INV_X1.gds INV_X1 decks/supplies/flank.tcl

The harness evaluates the template file in a safe Tcl interpreter, so a value
computed with ``expr`` (``height``) arrives as its number, and passes every
value to the deck as ``-rd template_NAME=VALUE``. No value is typed into a
deck. The harness refuses a template that does not evaluate, one that sets no
value, a value that is no number, a deck that reads a template run without
one, and a template given to a deck that reads none. It passes each value as
a plain decimal number, so ``0.`` reaches the deck as ``0.0``, and it refuses
``Inf`` and ``NaN``. The deck itself refuses
a value that it needs and the template lacks, and a length off the GDS
database grid. A limits file (``-limits decks/hbt_headroom.tcl``) is read the
same way, with ``set limit(NAME) VALUE`` lines passed as ``-rd
limit_NAME=VALUE``, and the harness also refuses a limit at or below 0. In
both kinds of file a value set twice is refused, so a second line can never
quietly override the first. The report and KLayout's
log are kept in ``build/decks/reports/``, named after the GDS, the top cell
and the deck, so two runs on one GDS with different top cells never share a
report, and you can open the report in KLayout's marker browser. The device-class deck's
log also lists the spans of every MOS.

The supplies file
-----------------

A supplies file names each supply net of a library and its voltage, one
``supply NAME VOLTS`` line each. Blank lines and lines that start with ``#``
are skipped. FLANK's own file, ``decks/supplies/flank.tcl``, holds the rated
3.3 V, never the 3.6 V of the ff corner:

.. code-block:: tcl

   supply VDD 3.3
   supply VSS 0

A ``domain PORT SUPPLY REASON`` line puts one port that is not a supply into
the domain of one supply, so that it ranges from the lowest supply to that
supply instead of the library's full range. The reason is required and must
come from that library's own documentation or Liberty. A library of 1.2 V
core-side pins beside 3.3 V pads needs such lines, for example:

.. code-block:: tcl

   domain c2p vdd core-side input, a 1.2 V signal (quote the library's document here)

FLANK's own file has no domain line. The harness prints every domain line,
and the deck writes them into the report's description, where the harness
requires the same lines as the file gives. A domain line applies by the
label's name. One whose port the layout lacks changes nothing, and the deck's
log names it.

The harness refuses a garbled line (with its line number), a supply named
twice, a file with no supply, a domain whose supply is not named in the file,
a domain on a supply and a port given two domains.

A deck finds the supply nets by top-level labels only, which are texts in the
top cell itself on a metal's text layer (8/25 for Metal1, 10/25 for Metal2
and so on up to TopMetal2). A supply with no such label stops the run.

Net voltages
------------

The three LVS decks include ``decks/net_voltages.rb``. It pulls the kit's LVS rule
files in where they lie in
``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/`` with
``# %include`` and copies none of them. It reads the layout flat, derives the
kit's layers, makes the kit's connections and extracts the kit's devices.
Nets are joined by metal, contacts and diffusion only. The kit extracts an
ntap1 or ptap1 as a plain connection, except under a ``well`` or ``sub!``
label, where it makes a tap device with TIE and WELL terminals.

Each net then gets its lowest and highest reachable voltage, its range. These
nets have a voltage of their own:

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Net
     - Range
   * - a supply net, found by its top-level label
     - the supply's voltage
   * - a port, which is any other top-level label
     - from the lowest to the highest supply (0 to 3.3 V in FLANK), or from
       the lowest supply to its domain supply when a domain line names it
   * - a pure well net that an ntap1 or ptap1 device ties to a supply
     - from the lowest to the highest supply that its tap devices reach
   * - an NWell that reaches no ntap1
     - the highest supply
   * - the substrate or a PWell that reaches no ptap1
     - the lowest supply

A port keeps its full range whatever supplies it also reaches through
devices, so a grounded-gate thin-oxide NMOS on an input never pins the input
to 0 V. The well rules judge a tapless cell alone as it sits in a tapped row.

A well or the substrate that a tap device ties to a supply is held by that
tie, because a junction into a tied well carries no DC current that could
move it: a pad's diode to the substrate clamps the pad, it does not lift the
substrate to the pad's 3.3 V. Only a pure well net is held, one on which every
terminal is a MOS bulk, a diode's or tap device's terminal, a resistor's or
an npn's substrate terminal, or a pnpMPA's collector (the substrate). A
pnpMPA's base is no well terminal: where the cell's own NWell tie is a tap
device, the kit extracts the base on the tie's contact side, not on the well,
and a well that carries a base stays free, which can only widen a range. A plain tap in the same well can join it to wiring that
also carries MOS sources, drains or gates, and such a net stays free, so a
driven net that a plain tap shorts to the substrate is still judged by what
drives it. FLANK's own cells carry no tap device (their ties are plain ntap
and ptap Activ, which the kit extracts as wiring), so the rule changes none of
their verdicts. The deck's log gives the count of held nets.
Every other net takes the lowest and highest voltage of the nets with a
voltage of their own that it reaches through these device terminals, and
never passes a voltage on through such a net:

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Devices
     - Terminals that pass a voltage
   * - MOS (sg13_lv, sg13_hv and the rf MOS)
     - source and drain, never gate or bulk
   * - resistors (rsil, rppd, rhigh, the metal resistors) and inductors
     - both ends, never the substrate terminal
   * - diodes (dantenna, dpantenna, the ESD diodes and clamps, schottky_nbl1,
       isolbox) and the tap devices
     - every terminal
   * - bipolar transistors (npn13G2, npn13G2l, npn13G2v, pnpMPA)
     - every terminal: the collector and emitter as a MOS channel does, the
       base and the substrate through their junctions as diodes do
   * - capacitors (cap_cmim, rfcmim, sg13_hv_svaricap)
     - none

A device class that the file does not know stops the run, so a new kit
device is never passed over in silence. A net that is on a device terminal
and reaches no voltage has no range, and the device-class deck reports it.
In INV_X1 alone, A and Y are ports from 0 to 3.3 V, VSS is 0 V, VDD and the
untied NWell band are 3.3 V and the untied substrate is 0 V.

Before it judges, the file checks the labels. Flattening loses the names of
nets inside placed cells, so every pin of every placed cell, and of every
member of an arrayed instance, must carry a top-level label or be wired by
metal drawn in the top cell, as the pins of the routed block are. A pin with
neither stops the run and is named, and so does a supply with no top-level
label or a cell with no supply label at all. A layout whose labels are
missing is therefore never read as a floating well or an unranged net.

The well-tie deck
-----------------

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - Category
     - Finding
   * - ``floating_well``
     - An NWell region, merged across cells, whose net is not a supply net
       and is tied to none through a tap device, and which overlaps no waiver
       shape.
   * - ``floating_substrate``
     - A substrate or isolated PWell net that reaches no supply through a
       ptap1, one marker for each net and placed cell.
   * - ``waiver_misplaced``
     - A waiver polygon drawn in a cell not named BUFBD_X2, judged on the
       top cell's tree before flattening, or a flattened waiver polygon that
       overlaps no NWell island. An island is an NWell region that reaches
       no supply. Texts on the waiver layer are never judged, and neither is
       the kit's heat-source marker (see "The waiver layer").
   * - ``waiver_not_body_drive``
     - A waived island that is not driven as BUFBD_X2's pull-up drives it.
       The island must hold a PMOS (MP) whose bulk is the island's net, and a
       second PMOS (TP) must have its gate on MP's gate net, one source or
       drain on the island's net and the other on MP's drain, which is a
       source or drain net of MP that is not a supply.
   * - ``wrong_rail``
     - An NWell region that an ntap1 ties to a supply, where that supply
       (the lowest, if there are several) is below the highest voltage of a
       P+ anode net inside the region: a MOS source or drain, a dpantenna or
       the anode of an ESD diode (diodevdd, idiodevdd). A held well takes no
       range from its junctions, so the anodes are read instead. The kit's
       LVS passes an ntap1 wired to the wrong rail.

A waiver covers an island only where the two overlap, and a waiver that
shares no more than an edge with an island covers nothing. Every marker
gives its place in the top cell's coordinates; a waiver drawn in the wrong
cell gives one marker for each placement of that cell, and its text names
the cell that draws it.

A cut from TP's source to the island's ntap1 leaves the island with no drive
and gives ``waiver_not_body_drive``. A waiver never hides a floating well that
lies outside BUFBD_X2, because that waiver is misplaced.

BUFBD_X2's island reaches 0 V through TP and the output while MP's source
sits at VDD, which is the forward bias that the body drive wants. An island
is tied to no supply, so ``wrong_rail`` never judges it. A waived island is
left to ``waiver_not_body_drive``, and an island without a waiver is a
``floating_well``. The clean TAP, BUFBD_X2, TAP array is the clean twin of
the ``wrong_rail`` tests.

The device-class deck
---------------------

The deck judges every MOS by its largest span from gate to source, drain or
bulk. A span between two nets is the largest difference between any voltage
of one and any of the other, so a gate on a 0 to 3.3 V port has a 3.3 V span
to a source on either rail.

.. list-table::
   :header-rows: 1
   :widths: 18 40 32

   * - Category
     - Finding
     - Limit and its source
   * - ``lv_overstress``
     - a thin-oxide MOS (sg13_lv_nmos, sg13_lv_pmos, rfnmos, rfpmos) whose
       largest span exceeds the limit
     - 1.65 V, the largest VGS of the thin-oxide MOS (process specification,
       sections 2.1 to 2.3)
   * - ``hv_short_channel``
     - a thick-oxide MOS shorter than its rated length whose largest span
       exceeds 1.65 V
     - 0.60 um for sg13_hv_nmos and rfnmoshv, 0.50 um for sg13_hv_pmos and
       rfpmoshv, the lengths rated for VGS to 3.3 V (process specification,
       sections 2.4 and 2.5)
   * - ``unranged_net``
     - a net on a device terminal that reaches no voltage
     - none

A span exactly at 1.65 V and a length exactly at its rating pass. The kit's
LVS rules call a MOS thin-oxide wherever ThickGateOx does not cover its gate.
A MOS with a terminal on a net that has no range gets no span, and only the
``unranged_net`` marker of that net reports it.
Each marker names the device, the net and range of each terminal, and the
largest span with its terminal:

.. code-block:: text

   flank: lv_overstress in INV_X1 at (0.980, 4.560) sg13_lv_pmos $2: G on A (0 to 3.3 V),
   S on VDD (3.3 V), D on Y (0 to 3.3 V), B on $6 (3.3 V); largest span 3.3 V from G to S, above 1.65 V

The deck's log lists every MOS with its three spans, such as
``device_class: sg13_hv_pmos $2 in INV_X1 at (0.980, 4.560): spans G-S 3.3,
G-D 3.3, G-B 3.3 V`` for INV_X1's clean PMOS, with the cell that a marker of
the device would be charged to, so that you can check a run by hand.

The template deck
-----------------

The template deck judges each placed cell. A top cell with an abutment box of
its own (``prBoundary``, GDS 189/4) is judged alone, and any other top cell,
such as an abutment array's ``WELL_ARRAY``, has every cell that it places
judged. Every category but ``jog`` reads only the placed cell's own shapes,
with its subcells, in the cell's own coordinates, and a cell placed many times
is judged once and charged to every placement. A neighbour's band overhangs
into a cell and would hide a raised edge on the merged layer, which is why
the deck never judges ``nwell_line`` there.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Category
     - Finding
     - Values read
   * - ``height``
     - an abutment box that is not exactly the row height
     - ``height``
   * - ``width``
     - an abutment box that is no whole number of sites wide
     - ``site_width``
   * - ``rail``
     - Metal1 that leaves part of the rail box uncovered (the cell's width,
       ``rail_width`` high, centred on the bottom edge for VSS and the top
       edge for VDD), a rail whose Metal1 at either side edge is not exactly
       that height, or a rail that runs past a side edge
     - ``rail_width``
   * - ``pin_track``
     - a signal pin (a Metal1 pin shape that crosses neither rail's edge)
       that is no rectangle, whose centre lies on no inner site edge or off
       the Metal1 track grid, that is narrower than ``pin_width``, or that
       spans fewer than ``pin_tracks`` tracks with ``pin_end`` beyond the
       first and last
     - ``site_width``, ``pin_x_offset``, ``track_pitch``, ``pin_width``,
       ``pin_tracks``, ``pin_end``
   * - ``nwell_line``
     - over either side overhang (from the side edge to ``nwell_overhang``
       beyond it), NWell that is not exactly the band from the NWell line to
       one overhang above the top edge, or a band that does not cover the
       top overhang from one side overhang to the other
     - ``nwell_line``, ``nwell_overhang``
   * - ``psd_line``
     - a pSD shape at a side edge that reaches above the pSD line and whose
       lower edge is not on it
     - ``psd_line``
   * - ``thkox_cover``
     - ThickGateOx that leaves part of the abutment box, grown by
       ``thkox_overhang``, uncovered; judged only where
       ``thick_oxide_row`` is 1
     - ``thick_oxide_row``, ``thkox_overhang``
   * - ``jog``
     - a step in the lower edge of the merged NWell or pSD where two placed
       cells abut
     - ``nwell_overhang``, ``vss_margin``, ``vdd_margin``

Inside a cell the band may be notched, as BUFBD_X2's is over its island, and
nothing but ``jog`` looks there. A pSD shape that lies wholly below the line
at a side edge, such as a ptap1 implant, is not judged by ``psd_line``.

``jog`` reads the merged layers of the whole top cell. Two placed cells abut
where one's right edge is the other's left edge over some height. Around
each abutment the deck takes every vertical edge of the merged layer within
``nwell_overhang`` of it for NWell and on it for pSD, between the keep-out
strips of the two rails (``vss_margin`` above VSS and ``vdd_margin`` below
VDD). A neighbour's overhang moves a step in the NWell band up to one overhang
away from the abutment, which is why the NWell window is that wide. A step
counts when no layer lies below it on either side, below in the placed
cells' own sense, so it is a step of the lower edge. The pSD band ends lower
under an ntap1 (TAP and BUFBD_X2), so its upper edge steps there on purpose,
and that step has pSD below it on both sides. A ``jog`` marker is charged to
both cells of every abutment whose window holds the step, because a lowered
band moves the step into the neighbour's box.

A marker's centre is in the top cell's coordinates, and its text gives the
edge and the offset in the placed cell's own coordinates, and a ``jog``'s x
in the coordinates of the array that holds the abutment:

.. code-block:: text

   flank: nwell_line in INV_X1 at (0.700, 2.942) NWell lower edge at the left side edge at y = 2.945 um,
   +0.005 um off the NWell line at 2.940 um
   flank: jog in INV_X1 at (1.480, 2.942) NWell lower edge steps 0.005 um at x = 1.480 um
   where TAP and INV_X1 at x = 0.960 um abut

The deck reads the supplies file that the harness passes to every deck, and
uses none of it. It does not judge these:

* the rail's name, label or net, which LVS judges;
* NWell beyond the overhangs, the pSD band's upper edge, and a pSD band
  that stops short of a side edge, which leaves no edge at the side to judge;
* pins on a layer other than Metal1;
* the routed block, whose top cell places cells with routing over them; the
  arrays and the cells alone are the deck's targets.

The HBT headroom deck
---------------------

An npn13G2 on a 3.3 V supply can see more than its breakdown voltage from
collector to emitter, and neither the kit's DRC nor its LVS measures that.
The deck reads the npn13G2 devices that the kit's LVS rules extract and the
net voltages above. An npn13G2 passes a voltage between its collector and
emitter, as a MOS channel does, and its base junctions pass one as diodes
do, so an emitter follower's output takes the range of its collector and
base. For each npn13G2 the deck takes the larger of the collector's highest
voltage less the emitter's lowest (C-E) and the emitter's highest less the
collector's lowest (E-C).

.. list-table::
   :header-rows: 1
   :widths: 18 40 32

   * - Category
     - Finding
     - Limit and its source
   * - ``vce_headroom``
     - an npn13G2 whose span exceeds the limit
     - 1.4 V, the minimum NPN13G2_BVCEO (process specification, section 3.1),
       ``limit(vce)`` in ``decks/hbt_headroom.tcl``
   * - ``unranged_net``
     - the collector or emitter net of an npn13G2 that reaches no voltage
     - none

You run it with its limits file:

.. code-block:: sh

   tclsh decks/flank.tcl -limits decks/hbt_headroom.tcl decks/hbt_headroom.lvs \
       build/decks/hbt/binmos.gds BINMOS tests/cases/hbt/supplies/binmos.tcl

A span exactly at the limit passes. The deck checks the limit before it
extracts anything and stops (exit status 2) on a missing, non-numeric or
non-positive value. Each marker names the device, the net and range of the
collector and the emitter, the span and which terminal is the higher:

.. code-block:: text

   flank: vce_headroom in BINMOS at (0.000, 0.000) npn13G2 $4: C on VDD (3.3 V),
   E on Y (0 to 3.3 V); span 3.3 V with C above E, above the 1.4 V limit

The deck's log lists every npn13G2 with both spans, such as
``hbt_headroom: npn13G2 $4 in BINMOS at (0.000, 0.000): C on VDD (1.2 V), E
on Y (0 to 1.2 V); spans C-E 1.2 V, E-C 0 V``, and always ends with the
count judged, ``hbt_headroom: 1 npn13G2 judged against 1.4 V``, which is 0
on a layout without one. npn13G2l, npn13G2v and pnpMPA are counted and each
is named in the log as not judged, with the reason: section 3.2 of the
process specification gives npn13G2l figures of its own, npn13G2v has a
minimum BVCEO of 2.2 V (section 3.3), and the specification gives no
breakdown figure for pnpMPA.

The BiNMOS case
~~~~~~~~~~~~~~~

The deck is proved on the BiNMOS buffer of "Low-Voltage, Low-Power BiCMOS
Digital Circuits" (Rofail, its Fig. 1(b)), drawn by
``tests/cases/hbt/draw_cases.py``. Its
pull-up is the body-driven one of BUFBD_X2: MP (sg13_hv_pmos, 2 um by
0.5 um) drives Q1's base from VDD and sits in an NWell island of its own,
which TP (the same size, in an NWell on VDD) links to the output Y. Q1 is the
kit's own ``npn13G2`` cell of
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds``, placed as a
subcell with its collector on VDD and its emitter on Y, and MN (sg13_hv_nmos,
2 um by 0.6 um) pulls Y down. The three gates are A. The kit's cell has an
uncontacted substrate ring, so the case contacts the ring's bottom side and
wires it to VSS; without that, the device's substrate terminal reaches no
supply. The kit's LVS rules extract exactly one npn13G2 from the case, with
C on VDD, B on MP's drain, E on Y and S on VSS, and ``tests/test_hbt_headroom.tcl``
checks that on every run.

The kit's ``run_drc.py`` (``--no_density --mp=1``) ran on the case once, on
2026-12-21, and found no violation in its main or its extra rules. Run with
the density rules as well, it found these, all of them chip-level fill rules
that any small layout breaks and that a block's filler satisfies:

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Rule
     - Reason
   * - AFil.g, GFil.g
     - minimum global Activ (35 %) and GatPoly (15 %) density
   * - M1.j, M2.j, M3.j, M4.j, M5.j
     - minimum global density of Metal1 to Metal5 (35 %); the case draws no
       Metal3 to Metal5 at all
   * - TM1.c, TM2.c
     - minimum global TopMetal1 and TopMetal2 density (25 %)

``make decks`` judges the case with VDD at 1.2 V
(``tests/cases/hbt/supplies/binmos.tcl``), where it must be clean, and the
planted fault ``npn_headroom`` moves that supply to 3.3 V. The tests judge
it at 3.3 V and at 1.45 V, just past the limit, where it must give
``vce_headroom``, and at 1.40 V and 1.2 V, where it must not, each span
checked against the one worked out by hand from the supplies. The other
cases are the BiNMOS buffer with Q1 turned round (emitter on VDD, collector
on Y), two npn13G2 with spans of 3.3 V and 1.2 V in both orders of
placement, an emitter follower whose emitter reaches a voltage only through
Q1, an npn13G2 with no wiring, the kit's npn13G2V alone and a layout
without an npn13G2.

The waiver layer
----------------

The waiver marker is HeatRes (52/0). The deck reads the GDS layer and
datatype from ``template(waiver_layer)`` and ``template(waiver_datatype)`` in
``decks/template.tcl`` and from no other place. Magic writes the layer from a
``HEATRES`` mask hint, and no rule of the kit's DRC or LVS decks reads it.
The layout rules define HeatRes as the heat-source marker of resistors, so a
thermal tool that reads HeatRes must skip FLANK's cells.

HeatRes is also the kit's own marker. The kit's Magic technology writes it
over every resistor body (its cifout has ``layer HEATRES nres,pres,xres``)
with a text on it, and the clamp cells inside sg13g2_IOPadAnalog carry it.
The well-tie deck judges only the polygons of the waiver layer. A polygon
that overlaps a resistor body, as the kit's LVS rules derive one (an rppd,
rsil or rhigh body, or a metal resistor), is the kit's heat-source marker:
it neither waives an island nor counts as ``waiver_misplaced``, so an NWell
island under a resistor's HeatRes still gives ``floating_well``. The deck's
log gives the count of each kind. A waiver polygon that touches a heat
marker merges with it and is taken for one; no FLANK cell draws a resistor.

Abutment arrays
---------------

A row cell is tapless, so the well-tie deck judges each row cell in arrays
built from the cells' GDS by ``scripts/well_arrays.py``. Each cell C gets six
arrays in ``build/decks/arrays/``:

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Array
     - Row
   * - ``C.tap_cell_tap``
     - TAP, C, TAP
   * - ``C.tap_cell_end``
     - TAP, C, INV_X1
   * - ``C.end_cell_tap``
     - INV_X1, C, TAP
   * - ``C.*.flipped``
     - the same row with every cell flipped in x

Every array has a second row mirrored across VSS below the first. With a TAP
at each end, both halves of a band that is cut inside C are still tied, so the
arrays with a TAP at one end only find that cut. The top cell of every array
is ``WELL_ARRAY``, and the builder copies each placed cell's own labels into
it under their own names. Two placed INV_X1 cells give two nets labelled
``A``; the decks keep them apart, because they join nets by shapes only, and
a supplies file's domain lines apply to each by its pin name.

``make decks`` builds the arrays and judges 303 targets for the fifteen
cells: the well-tie, device-class and template decks on every array of every
row cell, the device-class and template decks on every cell alone, the
well-tie and device-class decks on the routed block (``6_final.gds``, top
cell ``flank_block``), and the HBT headroom deck on the BiNMOS case. It
places the arrays in one library GDS and the arrays with every cell alone in
a second (``build/decks/libraries/``), each array under its file's name, so
the well-tie deck judges the first in one run, the device-class and template
decks the second in one run each, the block takes one run per deck and the
BiNMOS case one, six runs in all, one per core. The stage prints one verdict line per target from the markers charged
to it, and fails on any marker, on a run that cannot be judged and on a marker
that falls to no target. FLANK's own cells must give no finding, and ``make
test`` runs the same stage and prints its time. ``scripts/decks.sh -only
ARRAY`` judges one array and each cell that it names in the same way, three
runs, which is what the proofs run.

Library runs
------------

You judge a whole library in one KLayout run per deck, not one per cell.
``scripts/library_run.py`` writes one GDS that places every cell apart, 10 um
between bounding boxes, in rows under the top cell ``FLANK_LIBRARY``, lifts
each placed cell's own labels as the arrays do, and lists each cell's origin
in a text file beside the GDS:

.. code-block:: sh

   $PYTHON_EXE scripts/library_run.py build/decks/stdcell.gds \
       $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
   tclsh decks/flank.tcl decks/well_tie.lvs build/decks/stdcell.gds \
       FLANK_LIBRARY decks/supplies/sg13g2_stdcell.tcl

A source given as a GDS places every top cell of that file; ``GDS:CELL,CELL``
places the named cells only, and ``--read=GDS`` reads the file's cells
without placing any. ``--segment=NAME=CELL,CELL,...`` abuts the named cells
left to right on their abutment boxes in a new cell NAME, lifts their labels
into it and places it like any other cell, which is how the kit findings
judge a pad between its neighbours. ``--as=NAME=GDS:CELL`` places one cell
of a file under the name NAME, which is how ``make decks`` places each
abutment array (every one has the top cell ``WELL_ARRAY``) and how the deck
tests place their cases. Such a file is read apart from the others: a
subcell that the library already holds under its name with the same shapes
and placements is shared, and one that differs is kept as ``NAME$1``,
``NAME$2`` and so on. ``--fixed=CELL,...`` names cells that a deck reads by
name (``BUFBD_X2``, whose waiver the well-tie deck accepts), which the
builder never renames; it stops instead. The builder refuses a source that
it cannot read, a cell that the file lacks, a cell given twice and a cell
name that two plain sources define, because a merged read would join the two
cells, a segment that names a cell no source holds or that takes the name of
one, an ``--as`` name that the library already holds and a fixed cell with
two contents.

A library run must give every cell the verdict that it gets alone. Cells
placed apart share no metal and no NWell, but the kit's LVS rules derive the
PWell from the whole chip's extent, so every cell would share one substrate
and one cell's ptap1 would tie them all. The LVS decks therefore take a top
cell named ``FLANK_LIBRARY`` as a library run: they cut the PWell to each
placed cell's bounding box, which is the PWell that the cell has in a run on
it alone, and refuse the run when two placed cells touch or overlap. A
tapless cell among tapped ones keeps its ``floating_substrate``. The
template deck needs no such step, because it judges each placed cell on its
own shapes and finds no abutment between cells placed apart.

Every deck treats each placed cell of a library run as the top cell of a run
on it alone. A placed cell with an abutment box of its own is charged with
every marker on it. One without (an abutment array, a segment or a test case
drawn as an array) is a group: a marker on one of its own placed cells is
charged to ``GROUP/CELL``, and one on none of them to the group, so that you
find each target's verdict, and each array member's, by the name before the
slash. The LVS decks also require a label or wiring on every pin of a
group's cells, with the group's own wiring as top-level wiring, and the
template deck judges a group's cells and the abutments between them only.

``decks/supplies/sg13g2_stdcell.tcl`` gives the kit's standard cells their
1.2 V core supply, and ``decks/supplies/sg13g2_io.tcl`` gives the IO pads
iovdd at 3.3 V and vdd at 1.2 V, with domain lines that put ``c2p``,
``c2p_en`` and ``p2c`` in the vdd domain.

``tests/test_library_run.tcl`` is the one test that judges targets both
ways. For each deck it builds libraries of at most twelve targets and runs
each target alone as well: for the well-tie deck TAP, INV_X1 (no ptap1 of its
own among tapped cells), the array ``INV_X1.tap_cell_tap.flipped``, the
cases ``waiver_misplaced`` and ``waiver_not_body_drive``, the case
``wrong_rail`` with its own supplies file, and sg13g2_IOPadOut4mA and
sg13g2_IOPadAnalog (whose clamps carry HeatRes) with the IO supplies file;
for the device-class deck INV_X1's array, the kit's sg13g2_inv_1, the cases
``hv_nmos_0595`` and ``block_gate`` and sg13g2_IOPadOut4mA; and for the
template deck INV_X1's array, sg13g2_inv_1 and the cases ``inv_band_up``,
``width_over`` and ``rail_vss_narrow``. Between them they fire every category
that a deck test fires, which the test requires. For every target, the
markers charged to it in the library run, turned back into the form of a run
alone (``GROUP/CELL`` read as CELL, a renamed ``CELL$1`` as CELL), must equal
those of its run alone, with the same category, cell and text (unnamed nets
such as ``$60`` read as ``$``) and the same place less the target's origin,
within 1.5 nm because the harness prints centres to 1 nm. The test also
requires INV_X1's ``floating_substrate`` in both runs, no
``waiver_misplaced`` on either pad, the domain line of ``c2p`` applied in the
IO library run, and the builder's refusals and its sharing of an equal
subcell.

The deck tests judge their cases the same way: ``tests/test_well_tie.tcl``,
``tests/test_template_deck.tcl`` and ``tests/test_device_class.tcl`` place
every case whose expected result is a set of markers in one library GDS (the
device-class test one for each supplies file) and judge it in one run. Each
case's markers are turned back into the form of its run alone and judged
against its own expectations, and a run that cannot be judged fails every case
in it. A case keeps its own run, and the test prints why, when it takes
another supplies file or template, is drawn on another database grid, is
about the top cell itself (two top cells of one GDS, a library run), holds a
BUFBD_X2 of its own, or reads the whole run's log. A refusal runs alone, and
one that the harness makes never starts KLayout.

``make kit-findings`` runs the decks on the kit's own libraries this way
and writes ``doc/kit_findings.rst``; ``make test`` runs the same script with
``-check`` and fails when a run cannot be judged or when the counts differ
from that page. That page says how each library is judged and what each
kind of finding means.

Proofs
------

Seven planted faults in ``signoff/flank.toml`` prove the decks. Each is a
patch in ``tests/faults/`` that ``signoff run`` applies to a copy of the
project. Its build and command rebuild the GDS and run the deck on one array
or cell, and the command must fail and print the category.

.. list-table::
   :header-rows: 1
   :widths: 18 40 30

   * - Fault
     - Patch
     - Caught by
   * - ``ntap_removed``
     - deletes TAP's ntap1
     - ``floating_well`` on ``INV_X1.tap_cell_tap``
   * - ``body_link_cut``
     - cuts the Metal1 from TP's source to the ntap1 of MP's island in
       BUFBD_X2
     - ``waiver_not_body_drive`` on ``BUFBD_X2.tap_cell_tap``
   * - ``hv_pmos_to_lv``
     - draws INV_X1's PMOS with Magic's pfet, pdiff and pdc instead of the hv
       types, and ends the THKOX mask-hint cover 0.3 um below the NWell line
     - ``lv_overstress`` on INV_X1 alone
   * - ``nwell_edge_up``
     - draws INV_X1's NWell band with its lower edge 5 nm above the line
     - ``nwell_line`` on INV_X1 alone and on ``INV_X1.tap_cell_tap``
   * - ``nwell_edge_down``
     - draws INV_X1's NWell band with its lower edge 5 nm below the line
     - ``nwell_line`` on INV_X1 alone and on ``INV_X1.tap_cell_tap``
   * - ``tap_nwell_edge_up``
     - draws TAP's NWell band with its lower edge 5 nm above the line
     - ``nwell_line`` on TAP alone and on ``INV_X1.tap_cell_tap``
   * - ``npn_headroom``
     - moves the BiNMOS case's VDD from 1.2 V to 3.3 V
     - ``vce_headroom`` on the BiNMOS case

The three NWell faults run ``scripts/decks.sh -only INV_X1.tap_cell_tap``,
so each is judged on the cell alone and in the array, and the array run also
gives ``jog`` at both abutments. The faults check of ``signoff run`` on
2026-12-20 printed the ``nwell_line`` markers of both runs for each fault.

The kit's DRC catches both INV_X1 faults by itself. INV_X1 places its
devices exactly NW.c1 and NW.d1 (0.62 um) from the line, so a band 5 nm
higher no longer encloses the PMOS by NW.c1 and one 5 nm lower comes too
close to the NMOS. Runs of ``signoff run signoff/flank.toml --only
drc,abutment`` on patched copies on 2026-12-20 gave these verdicts:

.. list-table::
   :header-rows: 1
   :widths: 22 34 34

   * - Patched copy
     - drc
     - abutment
   * - ``nwell_edge_up``
     - fails, INV_X1 NW.c1 (1 marker)
     - fails, NW.c1 (19 markers)
   * - ``nwell_edge_down``
     - fails, INV_X1 NW.d1 (1 marker)
     - fails, NW.d1 (26 markers)
   * - ``tap_nwell_edge_up``
     - passes
     - passes

TAP holds no Activ near the line, so nothing in the kit's rules measures its
band edge, and only the template deck finds the raised band. That is the
case for which the deck is needed, and ``tap_nwell_edge_up`` proves it. A
TAP band 5 nm lower failed the kit's drc check in the same runs, because
``signoff run`` judges each cell between TAP cells and TAP's band then came
too close to the NMOS of INV_X1 and BUF_X2 (NW.d1).

The kit's LVS in ``signoff run`` also fails on the cut link, because the
island no longer matches the schematic. That failure does not prove the deck,
so the fault's command runs the deck itself.

Magic has no drawable ThickGateOx and grows it around hv diffusion and from
the cell's THKOX mask hint. A patch that only changes the device types leaves
ThickGateOx over the gate, so the kit's rules still extract sg13_hv_pmos and
the deck finds nothing. A run of such a patch on 2026-12-20 showed exactly
that. The build of ``hv_pmos_to_lv`` therefore keeps the clean GDS and runs
``scripts/gate_oxide.py`` on the clean and the patched INV_X1, which fails
unless the ThickGateOx over a PMOS gate changed (from 1.0 um2 to 0 in that
run).

``tests/test_well_tie.tcl`` holds a planted case and a clean twin for each
category, the arrays with a band cut inside a cell, the waiver cases, the
``wrong_rail`` cases (a rail 10 mV low and one equal to VDD, the highest P+
net being a supply and then a port, a band tied to two rails in both
orders of the supplies file, and an NWell that an ntap1 ties to 1.2 V holding
a dpantenna on a 3.3 V port or a PMOS diffusion that an hv NMOS joins to
3.3 V) and every way in which the harness must refuse
to judge. It also holds a band and a substrate merged across three abutted
tapless cells, which must be charged to all three; two top cells of one GDS
judged side by side, one clean and one floating, each under its own report;
HeatRes and its text over an rppd (clean), the same HeatRes with the
resistor removed (``waiver_misplaced``) and an untied NWell under the
resistor's HeatRes (``floating_well``); and two library runs, one whose
cells abut, which the decks refuse, and one whose TAP and INV_X1 stand 1 nm
apart, where INV_X1 keeps its ``floating_substrate``.

``tests/test_device_class.tcl`` holds case A, a grounded-gate sg13_lv NMOS
on INV_X1's input drawn in layout and schematic, which the kit's LVS matches
and the deck flags. It also holds spans just under and over 1.65 V, hv
lengths just under and at their ratings, the largest span found from gate to
source, to drain and to bulk, resistors and a diode that carry a supply's
voltage and a gate and a capacitor that do not, INV_X1 alone with every span
compared with a hand calculation, a port with and without a domain line, the
refusals of garbled or incomplete supplies, and the cases of
``scripts/gate_oxide.py``. The held wells have cases of their own, drawn
with the kit's tap devices and judged on 1.2 and 3.3 V supplies: a
substrate that a ptap1 ties to VSS and a dantenna joins to a 3.3 V port,
under a thin NMOS on 1.2 V nets (clean, its bulk held at 0 V); the same NMOS
in a PWell island that the dantenna reaches and no tap device ties
(``lv_overstress``, its bulk 0 to 3.3 V); a substrate that a ptap1 ties to
VSS and a plain ptap joins to the net of a thin gate that an hv NMOS drives
from the port (``lv_overstress``, the net stays free); and a thin PMOS on
1.2 V nets in an NWell that ntap1 devices tie to 1.2 and 3.3 V, the ties in
both orders (``lv_overstress``, its bulk held at 1.2 to 3.3 V).

``tests/test_template_deck.tcl`` draws a clean row cell and, for each
category, cases 5 nm past its limit in both senses or on both sides. The
height and width are 5 nm over and under, each rail is 5 nm narrow, wide, off
centre up and down and short of each side edge, and a pin is 5 nm off its
site edge and track each way, 5 nm narrower than ``pin_width`` (and exactly
at it), on the side edge, short of ``pin_end`` at each end or no rectangle.
The NWell and pSD lower edges are 5 nm above and below their lines on both
sides and on one side only, and the cover is 5 nm short at each edge. Clean
twins hold a notched band, a ptap1 implant at a side edge and a short cover
in a template with ``thick_oxide_row`` 0. The array cases place INV_X1 with
its band raised and lowered 5 nm between two TAP cells, also with a second
row mirrored across VSS, and a pair whose pSD lines differ, in both orders.
The refusals of the harness and of the deck are tried as well, apart from
the deck's own checks of its settings and of the GDS, which the harness makes
first.

What the deck does not judge
----------------------------

The well-tie deck judges whether each well and the substrate reach a supply,
whether a tied well's rail is high enough, and where the waiver stands. The
device-class and HBT headroom decks judge DC voltage ranges. None of them
judges these:

* how far a tie is from the diffusion that it protects, which the kit's LU.a
  rule judges in the routed block;
* the resistance of a tie, or whether an island's standby voltage is safe,
  which belong to the BUFBD study;
* a gate voltage that only a transient reaches (overshoot, coupling or a
  bootstrapped node), because the ranges come from DC paths;
* the voltage that a stack of devices divides, because every net in a path
  takes the full range of what it reaches;
* the headroom of npn13G2l, npn13G2v and pnpMPA, which the HBT headroom deck
  counts and names but does not judge;
* an npn13G2's base-emitter or collector-base reverse voltage (BVEBO, BVCBO),
  which the HBT headroom deck does not judge either;
* the ff corner's 3.6 V, because the supplies keep the rated 3.3 V;
* any layout that they cannot flatten with its labels, which they refuse
  rather than judge.

Time
----

Every deck stage and deck test judges the targets that can share a GDS in one
KLayout run per deck, because KLayout's start alone takes about 2.5 s of CPU
time, more than a deck needs on a small array. The stages' times in 2-core
runs of ``.ci/run`` on a clean clone with an empty HOME were these. The first
column is from the slower of two machines of the project's kind, the other
two from this one:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16

   * - Stage
     - Slower machine, 2b995d1
     - 2b995d1
     - 1ea130d
   * - unit tests
     - 1,097 s
     - 472 s
     - 422 s
   * - of which the deck tests (well-tie, library run, template, device-class, deck stage)
     - 270, 256, 207, 190 s, none
     - not printed
     - 103, 108, 32, 55, 8 s
   * - arrays (the kit's DRC on the row array)
     - 132 s
     - 82 s
     - 43 s
   * - decks (202 targets)
     - 796 s
     - 452 s
     - 28 s
   * - the three together
     - 2,025 s
     - 1,006 s
     - 493 s

The plan gives the three stages 8 minutes on the slower machine, which took
2.0 times as long as this one, so they must come under 4 minutes here; at
493 s they do not, and ``signoff/pending`` keeps ``plan:budget:decks``. Of
the 422 s of unit tests, 117 s are tests without a deck. The rest is mostly
runs that cannot share a GDS: 32 KLayout runs in the well-tie test (seven
cases with a BUFBD_X2 of their own, six with their own supplies file, three
about the top cell, the stand-in deck and fourteen refusals that KLayout
makes) and 24 in the library-run test, five of them on the kit's IO pads.

The HBT headroom deck and the five release-2 cells joined the stages on
2026-12-21. In the 2-core run of ``.ci/run`` on commit 63c9487, with the
BiNMOS case and ten cells, the decks stage judged 203 targets in 24 s, the
arrays took 42 s and the unit tests 590 s. In that of commit f6d2a60, with
the three new cells, it judged 263 targets in 30 s, the arrays took 48 s and
the unit tests 609 s, of which the HBT deck's test took 57 s. In that of
commit f508fe2, with OAI21_X1 and AOI22_X1 as well, it judged 303 targets in
36 s, the arrays took 59 s and the unit tests 719 s. The deck tests
that did not change took about a quarter longer on that day than in the run
of 1ea130d (the well-tie test 134 s against 103 s, the library-run test 137 s
against 108 s), so this machine was slower that day.

The decks are fast beside the kit's DRC. On
``BUFBD_X2.tap_cell_tap.gds``, five runs each of the harness and of
``run_drc.py`` (``--no_density --mp=2 --density_thr=1``), taken in turn on two
cores on 2026-12-20, gave these median ratios (deck over kit DRC). The LVS
decks were timed after the net voltages were added, and the template deck
after its tests had been written:

.. list-table::
   :header-rows: 1
   :widths: 20 15 15

   * - Deck
     - Wall time
     - CPU time
   * - well-tie
     - 0.059
     - 0.031
   * - device-class
     - 0.073
     - 0.032
   * - template
     - 0.038
     - 0.020

A library run costs one KLayout start for the whole library. Each deck's
library run of all 84 cells of sg13g2_stdcell (``scripts/library_run.py``,
supplies ``decks/supplies/sg13g2_stdcell.tcl``) was timed against the kit's
``run_drc.py`` on the same GDS and top cell (``--no_density --mp=1
--density_thr=1``, main and extra rules), five runs each after one warm-up,
taken in turn on one core, on 2026-12-20 with the decks of the commit that
adds ``scripts/library_run.py``. The median ratios (deck over kit DRC) are:

.. list-table::
   :header-rows: 1
   :widths: 20 15 15

   * - Deck
     - Wall time
     - CPU time
   * - well-tie
     - 0.081
     - 0.081
   * - device-class
     - 0.130
     - 0.130
   * - template
     - 0.040
     - 0.036

The HBT headroom deck was timed on the BiNMOS case (``binmos.gds``, supplies
``tests/cases/hbt/supplies/binmos.tcl``) against ``run_drc.py`` on the same
GDS (``--no_density --mp=2 --density_thr=1``), five runs each after one
warm-up, taken in turn on two cores on 2026-12-21 with the decks of the
commit that adds the deck. The median ratios (deck over kit DRC) were 0.072
of the wall time and 0.037 of the CPU time.

Every ratio is below the plan's 0.25. The template deck ran with FLANK's own
template, against which every kit cell has findings (1,381 markers); the
kit's own template for sg13g2_stdcell comes with the kit findings. The kit's
DRC ran to its end each time and reported one ``pSD.k`` marker (minimum pSD
area) on a 0.62 um by 0.36 um piece of pSD at one cell's edge, so its exit
status was 1.
