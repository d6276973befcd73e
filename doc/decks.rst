The FLANK decks
===============

The FLANK decks find faults in a 3.3 V cell library that the kit's
``run_drc.py`` and LVS deck let through. Each deck is a KLayout DSL script in
``decks/``, and the harness ``decks/flank.tcl`` runs it on one layout, reads
the report and prints its verdict. The first deck is the well-tie deck,
``decks/well_tie.lvs``. It tells BUFBD_X2's deliberate body drive, in which
TP's source drives MP's NWell island, apart from a well that has lost its
tie.

Running a deck
--------------

You run a deck on one GDS and one top cell with a supplies file:

.. code-block:: sh

   tclsh decks/flank.tcl decks/well_tie.lvs build/decks/arrays/INV_X1.tap_cell_tap.gds \
       WELL_ARRAY decks/supplies/flank.tcl

The harness checks its inputs, runs ``klayout -b -r`` on the deck and reads
the report database with tDOM (Debian package ``tdom``). It prints its
progress, the deck's time and one line for each marker, with the category,
the placed cell under the marker and the marker's centre in um:

.. code-block:: text

   flank: floating_well in INV_X1 at (1.920, 5.090) NWell on net $9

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
       the report lacks, or an item that the harness cannot read.

A deck declares its categories in its header, one ``# category NAME
description`` line each, and prints ``flank: finished`` as its last line.
The harness never passes a run that lacks either. The report and KLayout's
log are kept in ``build/decks/reports/``, named after the GDS, so you can open
the report in KLayout's marker browser.

The supplies file
-----------------

A supplies file names each supply net of a library and its voltage, one
``supply NAME VOLTS`` line each. Blank lines and lines that start with ``#``
are skipped, and any other line stops the run. FLANK's own file,
``decks/supplies/flank.tcl``, holds the rated 3.3 V, never the 3.6 V of the ff
corner:

.. code-block:: tcl

   supply VDD 3.3
   supply VSS 0

A deck finds the supply nets by top-level labels only, which are texts in the
top cell itself on a metal's text layer (8/25 for Metal1, 10/25 for Metal2
and so on up to TopMetal2). A supply with no such label stops the run.

The well-tie deck
-----------------

The deck pulls the kit's LVS rule files in where they lie in
``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/`` with
``# %include`` and copies none of them. It reads the layout flat, derives the
kit's layers, makes the kit's connections and extracts the kit's devices.
Nets are joined by metal, contacts and diffusion only, never through a
device. The kit extracts an ntap1 or ptap1 as a plain connection, except
under a ``well`` or ``sub!`` label, where it makes a tap device with TIE and
WELL terminals. The deck counts both forms as a tie.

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
       ptap1, one marker for each net.
   * - ``waiver_misplaced``
     - A waiver shape drawn in a cell not named BUFBD_X2, judged on the cell
       tree before flattening, or a flattened waiver shape that overlaps no
       NWell island. An island is an NWell region that reaches no supply.
   * - ``waiver_not_body_drive``
     - A waived island that is not driven as BUFBD_X2's pull-up drives it.
       The island must hold a PMOS (MP) whose bulk is the island's net, and a
       second PMOS (TP) must have its gate on MP's gate net, one source or
       drain on the island's net and the other on MP's drain, which is a
       source or drain net of MP that is not a supply.

A waiver covers an island only where the two overlap, and a waiver that
shares no more than an edge with an island covers nothing. A marker of a
waiver drawn in the wrong cell gives its place in that cell's own
coordinates, and every other marker in the top cell's.

A cut from TP's source to the island's ntap1 leaves the island with no drive
and gives ``waiver_not_body_drive``. A waiver never hides a floating well that
lies outside BUFBD_X2, because that waiver is misplaced.

Before it judges, the deck checks the labels. Flattening loses the names of
nets inside placed cells, so every pin of every placed cell, and of every member of an arrayed
instance, must carry a top-level label or be wired by metal drawn in the top cell, as the pins of the
routed block are. A pin with neither stops the run and is named. A layout
whose labels are missing is therefore never read as a floating well.

The waiver layer
----------------

The waiver marker is HeatRes (52/0). The deck reads the GDS layer and
datatype from ``template(waiver_layer)`` and ``template(waiver_datatype)`` in
``decks/template.tcl`` and from no other place. Magic writes the layer from a
``HEATRES`` mask hint, and no rule of the kit's DRC or LVS decks reads it.
The layout rules define HeatRes as the heat-source marker of resistors, so a
thermal tool that reads HeatRes must skip FLANK's cells.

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
is ``WELL_ARRAY``, and the builder copies each placed cell's labels into it,
supplies under their own names and other pins as ``NAME_N``, where N counts
the placed cells from 1 (``A_2`` is A of the second cell).

``make decks`` builds the arrays and runs the well-tie deck on every array of
every row cell and on the routed block (``6_final.gds``, top cell
``flank_block``), one run per core. FLANK's own cells must give no finding,
and ``make test`` runs the same stage and prints its time.

Proofs
------

Two planted faults in ``signoff/flank.toml`` prove the deck. Each is a patch
in ``tests/faults/`` that ``signoff run`` applies to a copy of the project.
Its command rebuilds the GDS and runs the deck on one array, and the command
must fail and print the category.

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

The kit's LVS in ``signoff run`` also fails on the cut link, because the
island no longer matches the schematic. That failure does not prove the deck,
so the fault's command runs the deck itself.

``tests/test_well_tie.tcl`` holds a planted case and a clean twin for each
category, the arrays with a band cut inside a cell, the waiver cases and
every way in which the harness must refuse to judge.

What the deck does not judge
----------------------------

The deck judges whether each well and the substrate reach a supply, and where
the waiver stands. It does not judge these:

* how far a tie is from the diffusion that it protects, which the kit's LU.a
  rule judges in the routed block;
* whether an ntap1 is wired to the highest supply of the P+ diffusion in its
  well (``wrong_rail``), which needs the net voltages of the device-class
  deck and is listed in ``signoff/pending``;
* the resistance of a tie, or whether an island's standby voltage is safe,
  which belong to the BUFBD study;
* any layout that it cannot flatten with its labels, which it refuses rather
  than judges.

Time
----

The well-tie deck is fast beside the kit's DRC. On
``BUFBD_X2.tap_cell_tap.gds``, five runs each of the harness and of
``run_drc.py`` (``--no_density --mp=2 --density_thr=1``), taken in turn on two
cores on 2026-12-20, gave a median wall-time ratio of 0.063 (deck over kit
DRC), and 0.032 in CPU time.
