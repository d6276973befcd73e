Routed block
============

The routed block shows that FLANK's row cells place, route and pass the kit's
DRC and LVS in a real layout. It is ``flank_block``, 32 lanes of eight stages,
built by OpenROAD-flow-scripts from ``$FLOW_HOME`` on a copy of the kit's
ihp-sg13g2 platform that carries FLANK's cells, site, tracks, power grid and
tap rule. ``signoff run`` judges its final database and GDS in the ``routed``
check.

Design
------

Each stage takes lane i from lane i XOR 2\ :sup:`k` of the stage before, so
every stage is a permutation of its inputs and its wires cross up to half the
block. Stage 5 also joins two lanes. Its NAND gates in the even lanes take
lanes i XOR 16 and i XOR 17, and those in the odd lanes hold B at 1 and so
invert. Every AOI21_X1 of stage 7 holds A2 at 1 and B at 0 and so inverts A1.
The eight stages together give the function below.

.. list-table:: Function of the block
   :header-rows: 1
   :widths: 30 70

   * - Output
     - Value
   * - ``y[i]``, i even
     - ``a[i ^ 24]``
   * - ``y[i]``, i odd
     - ``a[i ^ 24] & a[i ^ 25]``

.. list-table:: Cells of the block
   :header-rows: 1
   :widths: 20 15 65

   * - Cell
     - Count
     - Where
   * - INV_X1
     - 32
     - stages 1 and 3, even lanes
   * - NOR3_X1
     - 16
     - stage 1, odd lanes, its inputs on one net
   * - NOR2_X1
     - 8
     - stage 3, lanes 1, 5, 9 and so on, its inputs on one net
   * - OAI21_X1
     - 8
     - stage 3, lanes 3, 7, 11 and so on, its inputs on one net
   * - BUF_X2
     - 64
     - stages 2 and 8
   * - BUF_X3
     - 32
     - stage 4
   * - NAND2_X1
     - 16
     - stage 5, even lanes
   * - NAND4_X1
     - 16
     - stage 5, odd lanes, its inputs on one net
   * - BUFBD_X2
     - 32
     - stage 6
   * - AOI21_X1
     - 16
     - stage 7, even lanes
   * - AOI22_X1
     - 16
     - stage 7, odd lanes, its inputs on one net
   * - TIEHI
     - 16
     - the inputs held at 1 in stage 7
   * - TIELO
     - 16
     - the inputs held at 0 in stage 7
   * - TAP
     - 120
     - placed by ``tapcell``
   * - FILL
     - 1544
     - placed by the filler step

The RTL writes the held inputs as constants (``1'b1``, ``1'b0``) and
instantiates no tie cell. Elaboration ties every constant 1 to one TIEHI and
every constant 0 to one TIELO, and the flow's tie fan-out repair
(``repair_tie_fanout``, in the floorplan step) then gives each held input its
own tie cell beside it. The counts of TIEHI, TIELO, TAP and FILL are those
of the run of ``make block`` on 2026-12-21, read from its ``6_final.odb``.
A gate whose inputs share one net inverts as INV_X1 does, so the lanes that
use NOR2_X1, NOR3_X1, NAND4_X1, OAI21_X1 and AOI22_X1 keep the block's
function and need no tie cell.

The die is 161.28 um square and the core 120.96 um square, 18 rows of 252
sites. Both start on multiples of 3.36 um, which is a whole number of sites
(0.48 um) and of Metal1 tracks (0.42 um), so the routing tracks lie over the
pins of every cell. The logic cells, tie cells and TAP cells fill 66 % of the
core in that run (the flow's ``Design area 9651 um^2 66% utilization``), and
the block is placed at a density of 0.70.

The ports ``a[31:0]`` and ``y[31:0]`` are timed against a virtual clock of
10 ns in ``block/flank_block.sdc``. The inputs are driven by BUF_X2 and each
output carries 20 fF.

When a new row cell joins the library, add its instances to
``block/flank_block.v``, because signoff's ``routed`` check requires every row
cell in the block. TIEHI and TIELO enter through the constants of the RTL.

Building the block
------------------

Run ``make block``. ``make`` runs it too, after the release folder
(``make dist``), from which the block takes every view, so that the routed
block proves the folder that a user gets. It runs ``scripts/block.tcl all``,
which does three things.

1. It checks every view that the platform needs in
   ``build/dist/flank_hv/``: the LEF of each cell in ``cells/library.tcl`` on
   the site ``FlankHvSite``, each Liberty file holding every cell, and the
   kit's platform.
2. It elaborates ``block/flank_block.v`` with Yosys into a flat netlist,
   ``build/block/flank_block.v``. The RTL instantiates library cells only, so
   elaboration is its whole synthesis, and OpenROAD-flow-scripts takes the
   netlist as ``SYNTH_NETLIST_FILES``. Yosys ``hilomap`` maps the constants
   onto the tie cells that ``TIEHI_CELL_AND_PORT`` and
   ``TIELO_CELL_AND_PORT`` of ``block/platform/config.mk`` name (the options
   ``-tiehi`` and ``-tielo`` override them). Each must name a cell of the
   library whose output carries that constant, and after elaboration no cell
   pin or net may be left on a constant. Instance names from generate blocks
   (``\lane[3].u1``) are written plain (``lane_3_u1``), because netgen, which
   judges LVS, can merge escaped names.
3. It makes the platform in ``build/platform/`` with the release folder's
   own ``orfs/make_platform.tcl`` (``scripts/platform.tcl``), which copies
   the kit's platform and puts the folder's cells and its ``orfs/`` files
   over it, and runs OpenROAD-flow-scripts in ``build/block/``. The flow's
   full log goes to ``build/block/flow.log``, and its stage lines are
   printed as it runs.

The results that signoff reads are in
``build/block/results/ihp-sg13g2/flank_block/base/``:

.. list-table:: Results
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - ``6_final.odb``
     - the routed database, named by ``[routed]`` in ``signoff/flank.toml``
   * - ``6_final.gds``
     - the layout with FLANK's cells merged in, named by ``[routed]``

Run ``make pictures`` to draw the routed GDS, and every cell, with the kit's
layer colours into the release folder, ``build/dist/flank_hv/doc/flank_block.png``.

A bad configuration stops the build with one line that names the fault. For
example, a missing LEF gives ``no LEF of INV_X1 at
build/dist/flank_hv/lef/INV_X1.lef``, and
an instance of a cell that the library lacks gives ``flank_block instantiates
NAND3_X1, which is not a cell of the library``. An input left on x in the RTL
gives ``the pin u1.B is left on the constant 1'hx, which no tie cell drives``.
``tests/test_block.tcl`` runs each such case.

The platform overlay
--------------------

The kit's platform is copied whole, except the views of its own cells (the
folders ``cdl``, ``gds``, ``lib`` and ``verilog``, and every LEF but the
technology LEF). FLANK's files then replace or join it. The release folder
ships the same files in ``orfs/`` with the script that makes the platform,
so you make it for your own design with
``tclsh build/dist/flank_hv/orfs/make_platform.tcl DIR`` and point your
design's ``PLATFORM_DIR`` at DIR.

.. list-table:: What the overlay changes
   :header-rows: 1
   :widths: 30 70

   * - File in ``build/platform/``
     - Source
   * - ``config.mk``
     - ``orfs/config.mk`` (``block/platform/config.mk``): FLANK's LEF, Liberty and GDS, the site,
       the tap, filler and tie cells, 3.3 V supplies
   * - ``lef/flank_hv.lef``
     - the site and every cell, joined from the folder's ``lef/``
   * - ``lib/``, ``gds/``
     - the folder's Liberty files and ``flank_hv.gds``
   * - ``make_tracks.tcl``
     - ``block/platform/make_tracks.tcl``: horizontal tracks every 0.42 um and
       vertical tracks every 0.48 um on Metal1 to Metal5
   * - ``pdn.tcl``
     - ``block/platform/pdn.tcl``: Metal1 rails of the template's rail width,
       straps every 40.32 um on TopMetal1 and TopMetal2, and a core ring
   * - ``tapcell.tcl``
     - ``block/platform/tapcell.tcl``: the tap rule below
   * - ``template.tcl``
     - ``orfs/template.tcl``, a copy of ``decks/template.tcl``, which the
       three scripts above read

The technology LEF, the KLayout technology and layer files, the metal fill
rules, the extraction rules and the global routing settings stay the kit's.
The block's own ``config.mk`` turns off timing-driven placement and port
buffering, because both would remove or add buffers and the block must hold
the cells as the RTL instantiates them.

The tap rule
------------

No P+Activ in NWell may lie more than 20 um from an ntap1 (LU.a, SG13G2
Layout Rules, section 7.2). The block gives OpenROAD's ``tapcell`` the
distance ``tapcell_distance`` of ``decks/template.tcl``, 9.6 um.

``tapcell`` does not place a tap every ``-distance``. In OpenROAD's source
(``Tapcell::placeTapcells``), a row's own taps stand a pitch of twice the
distance apart, rounded down to a whole number of TAP widths. A row at the
top or bottom edge of the core gets the distance itself as its pitch. The
first tap of an unflipped row, or of an edge row, stands one distance from
the row's left end, and that of a flipped row one pitch from it. The run of
``make block`` on 2026-12-20 placed the taps exactly so: at 9.6, 28.8, 48.0
and so on up to 105.6 um from the left end in unflipped rows, at 19.2, 38.4
and so on up to 115.2 um in flipped rows, and every 9.6 um from 9.6 to
115.2 um in the bottom and top rows (read from the routed DEF).

The kit's deck checks LU.a by growing every ntap1 inside NWell in 0.1 um
steps up to 20 um. Each step grows a shape by the same amount in x and y, so
the distance that LU.a measures is the larger of the x and y distances along
the well. The distance follows from these facts.

* TAP is 0.96 um wide, and its ntap1 spans x = 0.19 to 0.77 um.
* P+Activ can come as close as ``side_margin`` (0.11 um) to a cell's edge.
* An unflipped row and the flipped row above it share their VDD rail, and
  their NWell bands merge into one band 7.56 um high. In that band the taps
  of the two rows alternate every 9.6 um, starting 9.6 um from the left end.
* Across the band the y distance stays below 7.56 um, so the x distance
  decides. Over BUFBD_X2's island the band is notched, but it stays whole
  between the notch and the VDD rail, so the growth passes above the notch.
* MP's P+Activ lies in BUFBD_X2's own island, next to the island's own
  ntap1, and is not served by the row's taps.

.. list-table:: Largest distance from P+Activ to an ntap1 at a distance of 9.6 um
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - With the row pair's taps
     - With the row's own taps alone
   * - left end of a row
     - 9.6 + 0.19 - 0.11 = 9.68 um
     - 19.2 + 0.19 - 0.11 = 19.28 um (flipped row)
   * - between two taps
     - (9.6 - 0.58) / 2 = 4.51 um
     - (19.2 - 0.58) / 2 = 9.31 um
   * - right end of a row
     - at most 9.68 um
     - at most 19.28 um

In the row pairs of the block no P+Activ lies more than 9.68 um from an
ntap1, 48 % of the limit. A row whose partner is cut short, for instance
beside a macro, still meets LU.a from its own taps alone, with 0.72 um to
spare. No larger pitch keeps that: every distance from 9.6 um to just under
10.08 um gives the same taps, and from 10.08 um the pitch grows to 20.16 um
and a flipped row's left end lies 20.24 um from its first ntap1.

The kit's LU.a runs on the routed block in ``signoff run``, in the extra
rules (``sg13g2_maximal.drc``). Its log,
``build/signoff/flank/routed/extra.log``, reads ``Rule LU.a: 0 error(s)``.

The planted fault ``sparse_taps`` (``tests/faults/sparse_taps.patch``) shows
that this check judges the tap rule on the placed rows. It asks ``tapcell``
for 40 um, so the first TAP of each row pair stands 39.84 um from the row's
left end. ``signoff run`` rebuilds the block with the patch, and LU.a must
then flag the routed block. In the run of ``signoff run --only faults`` on
2026-12-20 it flagged 12 places in two row pairs, all between 0.41 and
20.03 um from the row's left end. 20.03 um is where the first ntap1, 40.03 um
from the left end, comes within 20 um. The block's LVS still passed.

What sign-off judges
--------------------

``signoff run`` checks that the block uses every row cell as it is drawn now,
runs the kit's DRC on the GDS (main rules and extra rules) and matches the
layout against the routed netlist with netgen. It does not check the block's
timing, antennas or metal density.

* Timing: the flow's final report (``6_finish.rpt``) of the run of
  ``make block`` on 2026-12-20 shows no setup, slew, capacitance or fan-out
  violation at the typical corner.
* Antennas: the flow's antenna check after detailed routing found no
  violation in that run.
* Density: the flow adds metal fill from the kit's ``fill.json``, but the
  kit's global density rules still fail on the block
  (``run_drc.py --density_only`` on the GDS of that run: M1.j to M5.j, AFil.g
  and GFil.g). These are minimum densities of a whole chip, which its own
  filler sets, and the block is not a finished tile.
