Characterisation
================

FLANK's timing views come from its own ngspice runs. The characteriser,
``scripts/characterize.tcl``, simulates the netlist that
``signoff extract signoff/flank.toml CELL`` writes for each cell, with the
kit's corner libraries loaded exactly as signoff loads them, and writes one
Liberty file per corner into ``build/lib/``. ``scripts/verilog.tcl`` then
writes each cell's Verilog model from the typical Liberty file into
``build/verilog/``. Both results are committed, to ``lib/`` and ``verilog/``,
and ``signoff run`` compares the committed files with the rebuilt ones.

Running it
----------

``make`` runs the whole chain: ``signoff extract`` for every cell, then the
characteriser, then the Verilog writer. You can run the steps alone with
``make extract``, ``make lib`` and ``make verilog``. After a change to a
cell, its schematic or the characteriser, rebuild and commit the views
together with the change:

.. code-block:: sh

   make
   make lib-commit verilog-commit

The characteriser reads the corners (name, process, VDD and temperature) from
the ``[[corner]]`` tables of ``signoff/flank.toml`` and the cells from
``cells/library.tcl``. It names each file after its corner:
``flank_hv_tt_3p30V_25C.lib``, ``flank_hv_ss_3p00V_125C.lib`` and
``flank_hv_ff_3p60V_m40C.lib``. The ff corner's 3.6 V lies outside the
process specification's 3.3 V rating for the hv gates (sections 2.4 and
2.5). It is the IO library's own characterisation corner, not a rating, and
the decks keep the rated 3.3 V in their supplies files.

You can narrow a run while you work on one cell. Every option has a default
that ``make`` uses:

.. code-block:: sh

   tclsh scripts/characterize.tcl -only INV_X1 -jobs 2 -out build/lib_try

The options are ``-config``, ``-cells``, ``-netlists`` (default
``build/extracted``), ``-lef`` (default ``build/lef``, for the area),
``-out``, ``-work`` (the run folders, default ``build/characterize``),
``-jobs`` (default: the number of cores that ``nproc`` gives) and ``-only``.

The cell table
--------------

Each line of ``cells/library.tcl`` names a cell. A logic cell gives the
Liberty function of each output and its load index in pF:

.. code-block:: tcl

   cell INV_X1 -function {Y "!A"} -loads {0.001 0.01 0.03 0.08 0.2}
   cell TIEHI -function {Y "1"}
   cell TAP -kind tap

The inputs are the ports of the extracted netlist other than VDD, VSS and the
outputs. Every input must move an output in some state of the other inputs,
otherwise the characteriser stops. The load index must hold an odd number of
loads, at least three, because the side-state log reads every table at its
middle load.

A tie cell (TIEHI, TIELO) is a logic cell whose functions name no input. Each
function must be exactly ``"0"`` or ``"1"``, the cell has no arc, and it takes
no ``-loads``. Its netlist has only the ports Y, VDD and VSS.

TAP and FILL (``-kind tap`` and ``-kind fill``) are written as cells
with an area and no pins. FILL also carries ``is_filler_cell``, and both
carry ``dont_use`` and ``dont_touch``.

What is measured
----------------

Every run drives one input with a straight ramp from rail to rail and holds
the other inputs at a side state. Two thresholds apply to every figure, and
both are written in the Liberty header:

* Delays are taken at 50 % of the swing on input and output.
* Slews are taken from 20 % to 80 % of the swing, with
  ``slew_derate_from_library`` 1. An input slew of 0.4 ns is therefore a ramp
  of 0.667 ns from rail to rail.

The header's ``comment`` states the driver waveform.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How it is found
   * - ``cell_rise``, ``cell_fall``
     - From the input's 50 % point to the output's first 50 % crossing in the
       direction of the edge, on each point of the slew and load grid.
   * - ``rise_transition``, ``fall_transition``
     - The time between the output's 20 % and 80 % crossings on the same run.
   * - ``rise_power``, ``fall_power``
     - The energy drawn from VDD over the whole run, less the leakage of the
       states before and after the edge over the run's length. A rising output
       also has its load's C VDD^2 taken off. The tables are in pJ. An entry
       can be negative, because a rising input returns charge to VDD through
       its coupling to VDD (the PMOS gate and the wiring).
   * - ``rise_capacitance``, ``fall_capacitance``
     - The charge that the input source delivers over the run, divided by the
       swing, averaged over every run of that input edge. ``capacitance`` is
       the mean of the two.
   * - ``leakage_power``
     - The VDD current at an operating point, times VDD, for every input
       state, each with its ``when`` (a tie cell's one state has none).
       ``cell_leakage_power`` is their mean.

An arc exists from an input to an output for every side state of the other
inputs in which that input moves the output. Each such side state is
simulated. The Liberty file has one timing group per arc, with no ``when``,
and at every point it takes the slowest side state's delay and the slowest
side state's slew. Its energy is the mean over the side states. The timing
sense is found from the function over all side states.

For every arc with more than one side state, the log gives the delay of each
state at one table point, for each output edge and corner, and names the
slowest, which is the state whose delay the Liberty takes there. The point is
the input slew ``side_state_slew`` of the characteriser (0.4 ns) and the
middle load of the cell's load index. AOI21_X1's B input has three side
states, and the run of ``make`` on 2026-12-20 printed at tt:

.. code-block:: text

   characterize: AOI21_X1 at tt: Y rise from B fall at 0.4 ns, 0.03 pF: !A1 & !A2 316.5 ps, !A1 & A2 404.8 ps, A1 & !A2 369.7 ps; slowest !A1 & A2
   characterize: AOI21_X1 at tt: Y fall from B rise at 0.4 ns, 0.03 pF: !A1 & !A2 254.2 ps, !A1 & A2 263.0 ps, A1 & !A2 254.4 ps; slowest !A1 & A2

``tests/test_characterize.tcl`` checks the line with made-up delays.

Delays are printed to 0.1 ps, and the slowest is chosen from the unrounded
figures. Where the states of a non-unate arc reach one output edge from
different input edges, each state is named with its input edge. An arc with a
single side state (every arc of INV_X1 and NAND2_X1, and A1 and A2 of
AOI21_X1) has no line.

A tie cell has no arc, so only its leakage is measured. The operating-point
deck holds no input source and one state. Its Liberty group gives the area,
``cell_leakage_power`` and one ``leakage_power`` group without ``when``
(an empty ``when`` is not valid Liberty), and the output pin with its
direction and function. It has no timing, ``internal_power`` or
``max_capacitance``, and no table template is written for it. A tie cell has
no device with the full supply across it, so its leakage lies far below the
operating point's current tolerance of 1 fA (3.3 fW at 3.3 V) and can come
out with either sign. The hand netlists of the tests give between
-2·10\ :sup:`-6` and 9·10\ :sup:`-5` pW.

Grid and time steps
-------------------

Each table starts from five input slews (0.02, 0.1, 0.4, 1.2 and 3.0 ns) and
the cell's five loads. Once the grid has run, every row and column of every
delay and slew table is searched for bends:

* A parabola is fitted through each three neighbouring points.
* Where it departs from the chord of an interval by more than 2 % of the
  largest value, that interval is marked.
* The midpoint of each of the two worst marked intervals on each axis is
  added, and the new rows and columns are simulated.

This is done once, so a table has at most 7 by 7 points.

A transient's length is guessed from its slew and load. It is the ramp start
(0.05 ns), twice the ramp, 0.2 ns, and 60 kOhm times the load. The run then
takes a fixed count of 500 time steps over that length (``-steps`` changes
the count), so the step follows the input slew and the load. If the output ends more than 2 % of the swing
away from its rail, the run is repeated with twice the length. After three
doublings the characteriser stops with an error.

Each ngspice run holds one arc, side state and input edge, with up to 25
transients. The input ramp and the load are altered between them, so the
kit's models are loaded once for all of them. The runs are spread over the
workers, one ngspice thread each, and each worker has a run folder of its own
in ``build/characterize/``. The script prints a line as each run ends, then
each cell's transient count and ngspice time, the stage's total, and the
side-state log.

The count was 1,000 until the release-2 cells were added. AOI21_X1 and
NAND4_X1 were then characterised at tt and ss with both counts on 2026-12-21
(``tclsh scripts/characterize.tcl -only "AOI21_X1 NAND4_X1" -steps N``, six
workers), and the two Liberty files of each corner were compared with
``scripts/compare_liberty.tcl``, which reads every delay and slew table at
the points that both files hold. Both runs made the same 1,774 transients
and added the same bend points. The largest changes were these:

.. list-table::
   :header-rows: 1
   :widths: 16 12 36 36

   * - Cell
     - Corner
     - Largest delay change
     - Largest slew change
   * - AOI21_X1
     - tt
     - 0.328 ps (Y from A2, fall, 3 ns, 0.001 pF)
     - 1.159 ps, 0.30 % (Y from A2, rise, 3 ns, 0.001 pF)
   * - NAND4_X1
     - tt
     - 0.410 ps (Y from A, fall, 0.8 ns, 0.2 pF)
     - 1.095 ps, 0.42 % (Y from D, fall, 2.1 ns, 0.001 pF)
   * - AOI21_X1
     - ss
     - 0.300 ps (Y from B, fall, 0.4 ns, 0.2 pF)
     - 1.044 ps, 0.24 % (Y from A2, rise, 3 ns, 0.001 pF)
   * - NAND4_X1
     - ss
     - 0.420 ps (Y from A, fall, 0.8 ns, 0.2 pF)
     - 1.135 ps, 0.29 % (Y from C, rise, 3 ns, 0.001 pF)

No delay moved by more than 0.42 ps and no slew by more than 1.16 ps or
0.42 %. The ngspice time of the two cells fell from 663.8 s at 1,000 steps
to 391.5 s at 500, by 41 %.

Every side state runs on the full grid, and the Liberty keeps the slowest at
each point. A screen that drops side states after a few grid points would
save time, but AOI21_X1's slowest side state at ss is slowest only in the
3.0 ns row, and signoff's ``arcs`` check samples one point of each table, so
it would not see a side state dropped wrongly.

Errors
------

The characteriser stops with a message on standard error and an exit status
of 1, and writes no Liberty file, when any of these happens:

* a netlist, LEF, cell table or configuration is missing;
* a line of the cell table breaks one of the rules of "The cell table";
* a netlist line is not a comment, the subcircuit's bounds or a device with
  numeric parameters;
* an input of a netlist moves no output;
* the side-state point is missing, because ``side_state_slew`` is not a table
  slew, the load index has no middle entry, or a side state has no result
  there;
* an ngspice run exits with an error, prints an error line, or leaves no
  output file;
* an output does not settle after three doublings.

The files of every corner are written only after every corner has its text.

Verilog models
--------------

``scripts/verilog.tcl LIBERTY OUTDIR`` writes one module per cell. The
``assign`` comes from the Liberty ``function``, so a tie cell gets
``assign Y = 1'b1;`` or ``assign Y = 1'b0;`` and no ``specify`` block. Each
arc gets one ``specify`` line, whose rise and fall delays are the centre
entries of the ``cell_rise`` and ``cell_fall`` tables of the typical
Liberty. That is the middle slew and the middle load of the table, the lower
of the two middle points where the count is even, so in a 7 by 7 table it is
30 fF at 0.4 ns or 0.8 ns, depending on the slews that the bend search
added. Where an output has several timing groups for one input, the greatest
centre entry is taken. The reader it uses,
``scripts/liberty.tcl``, stops with the file and line of any syntax error.

Checks of the figures
---------------------

Signoff's ``arcs`` check simulates delays, slews, pin capacitance, leakage
and energy again. The project's own test, ``tests/test_characterize.tcl``,
also compares the committed typical Liberty with a second bench written by
hand (``tests/cases/characterize/inv_x1_check.sp``), which measures with
ngspice's own ``meas`` at 0.4 ns and 30 fF. The run of the test on
2026-12-20, on the INV_X1 of the wiring repair, gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - INV_X1, tt
     - Liberty
     - bench
   * - ``cell_rise``
     - 295.43 ps
     - 295.44 ps
   * - ``cell_fall``
     - 244.15 ps
     - 244.15 ps
   * - ``rise_capacitance``
     - 6.662 fF
     - 6.661 fF

The test allows 2 %. Rise and fall differ by 21 % at that point, so a
swapped edge fails it, as does a factor of two.

A second bench (``tests/cases/characterize/aoi21_b_states.sp``) checks that
the Liberty takes the slowest side state. It runs AOI21_X1's B arc at the
same point in the two slowest states, and the typical Liberty must give the
slower state's delay within 1.5 %. The run of the test on 2026-12-20 gave:

.. list-table::
   :header-rows: 1
   :widths: 28 18 27 27

   * - AOI21_X1 from B, tt
     - Liberty
     - bench, !A1 & A2
     - bench, A1 & !A2
   * - ``cell_rise``
     - 404.8 ps
     - 404.81 ps
     - 369.69 ps
   * - ``cell_fall``
     - 263.0 ps
     - 263.00 ps
     - 254.37 ps

The test also requires the two states to lie more than twice the tolerance
apart (9 % and 3.4 % here), so the faster state taken by mistake fails it.

You can also check the capacitance by hand. The gate oxide of INV_X1 is
7.76 fF:

* NMOS: 0.6 um\ :sup:`2` at 4.65 fF/um\ :sup:`2` (the hv NMOS model's
  ``toxo`` of 7.43 nm).
* PMOS: 1.0 um\ :sup:`2` at 4.97 fF/um\ :sup:`2` (``toxo`` of 6.95 nm).

The extracted netlist adds 0.67 fF on A, 0.09 fF of it to Y. The 8.43 fF sum
is an upper bound, because each channel is depleted but not inverted over
part of the swing. The characterised 6.66 fF lies at 79 % of it.

FO4 bench
---------

The FO4 bench tells you how much a cell's own wiring slows it. It runs on
INV_X1, whose way of drawing every later cell copies, and it is the signoff
bench ``inv_fo4`` of ``signoff/flank.toml``. Signoff runs
``scripts/fo4.tcl`` once at each corner, tt, ss and ff, with its model header
and its extracted netlist of INV_X1, and the spec rows judge what the script
prints.

The script builds a chain of four INV_X1. Each stage drives the next one and
three more INV_X1, so every stage sees a fanout of four, and the last stage
drives four. A 0.1 ns ramp at the chain's input rises at 1 ns and falls at
6 ns. The first stage shapes the edge, and the script measures the second
stage from its input to its output, both at half of VDD:

* ``rise_ps``: the delay to the second stage's rising output;
* ``fall_ps``: the delay to its falling output;
* ``fo4_ps``: their mean, the FO4 delay;
* ``devices_fo4_ps``: the same mean in the same chain, on a copy of the
  netlist without its capacitors, which keeps the two devices with the
  ``as``, ``ad``, ``ps``, ``pd`` and ``pre_layout=0`` that the extraction
  gave them;
* ``wiring_ratio``: ``fo4_ps`` over ``devices_fo4_ps``.

You can run it while you draw, without the rest of signoff:

.. code-block:: sh

   signoff sim signoff/flank.toml inv_fo4 --corner tt

or on any netlist, with a model header of your own:

.. code-block:: sh

   tclsh scripts/fo4.tcl -header HEADER.spice -netlist build/extracted/INV_X1.spice \
       -work build/fo4_try -vdd 3.3

The script stops with a message and prints no figure when the netlist is
missing or holds a line that it cannot read, when the netlist holds a
resistor (the device-only copy could not join the pieces of a net), when a
pin or the header is missing, when ngspice fails, and when a delay does not
lie between 0 and half of the pulse, which is what a chain that does not
invert gives.

The target
~~~~~~~~~~

The spec row ``inv_x1_fo4_wiring`` holds ``wiring_ratio`` to at most 1.135 at
tt and at ss. The goal was 1.10, that is, INV_X1's own wiring adding at most
10 % to its FO4 delay. The drawn INV_X1 does not reach it, and the stretch
row ``inv_x1_fo4_wiring_goal`` prints the gap on every run. The limit of
1.135 lies just above the best figure reached at ss (1.132), so that any
wiring added to INV_X1 fails it. The planted fault ``pmos_at_rail``, which
draws MP against the VDD rail as INV_X1 was drawn before, gives 1.142 at tt
and 1.148 at ss, and the row catches it at both corners.

These are the figures of ``signoff sim signoff/flank.toml inv_fo4`` on
2026-12-20, before the repair (the INV_X1 of commit e2ebec4) and after it:

.. list-table::
   :header-rows: 1

   * - INV_X1
     - Corner
     - FO4, extracted
     - FO4, devices only
     - Ratio
   * - before
     - tt
     - 217.95 ps
     - 173.10 ps
     - 1.259
   * - before
     - ss
     - 335.14 ps
     - 263.57 ps
     - 1.272
   * - after
     - tt
     - 194.89 ps
     - 173.10 ps
     - 1.126
   * - after
     - ss
     - 298.34 ps
     - 263.57 ps
     - 1.132

Two things keep the ratio above 1.10:

* The kit's Magic extraction charges each gate's channel area as poly over
  the field. Its rules give ``allpoly``, which holds the MOS types, an area
  capacitance of 87.433 aF/um\ :sup:`2` to the substrate and the wells. That
  puts 52 aF from A to VSS for MN's 0.6 um\ :sup:`2` and 87 aF from A to VDD
  for MP's 1.0 um\ :sup:`2` into the netlist, although the device model
  already holds the gate's whole charge. A lone 1 um by 0.6 um sg13_hv_nmos
  extracted with the kit's magicrc on 2026-12-20 had 156.9 aF from its gate
  to the substrate, and its two end caps account for 104.4 aF of it. No
  layout can remove this. A copy of the extracted netlist with the two
  charges taken off its A to VDD and A to VSS capacitors gave 1.104 at tt in
  a run of ``scripts/fo4.tcl`` on 2026-12-20. ``signoff/pending`` holds the
  finding as ``kit:pex:gate_area``.
* The layout rules fix most of the rest of A's wiring. Each gate needs an
  end cap of 0.18 um at both ends (Gat.c, SG13G2 Layout Rules section 5.8),
  which is about 0.20 fF for the four. The column that joins the two gates
  spans the 1.24 um that NW.c1 and NW.d1 (0.62 um each, section 5.1) leave
  between the two Activ regions, less the end caps. The contact needs a pad
  of 0.30 um. The A pin must span three Metal1 tracks (the
  template's ``pin_tracks``), and its Metal1 adds about 0.1 fF.

A capacitance on A loads the stage before it four times over, once at each
of the four inputs that stage drives, while one on Y loads the cell once, so
the repair went after A first. The contact pad is 0.30 um square because
Cnt.a (0.16 um) and Cnt.d (0.07 um on each side) fix it.

The ``tests/test_fo4.tcl`` cases compare the chain's second stage with
the Liberty of the same netlist, read at the stage's own input slews and at
four times its input capacitance, within 8 % for the mean delay and the
rise-to-fall ratio. They do this for the extracted netlist against the
committed typical Liberty and for the device-only copy against a Liberty
that the characteriser writes for it in the test. On 2026-12-20 the
extracted chain gave 207.5 and 182.3 ps against the Liberty's 197.9 and
181.1 ps, and the device-only chain gave 184.6 and 161.6 ps against 175.7
and 160.6 ps. A copy of ``scripts/fo4.tcl`` with its two edges swapped, and
another with a fanout of eight, failed both cases.

Run time and budget
-------------------

The plan gives the characterisation stage 15 minutes on 2 cores for three
corners (tt, ss and ff) once release 2 is built, and 10 minutes for the two
corners of release 1. A run of ``make lib`` held to 2 cores (``taskset -c 0,1``) on
2026-12-19 took 16.6 s for INV_X1 at tt and ss. That run made 196 transients
and 4 operating points, which is 0.17 core-seconds per transient with the
ngspice start included.

With BUF_X2, BUF_X3 and BUFBD_X2 added, a run held to 2 cores on 2026-12-19
(``taskset -c 0,1 tclsh scripts/characterize.tcl -jobs 2``) took 113.7 s for
673 transients and 16 operating points at tt and ss. A transient cost 0.14
core-seconds for INV_X1 and 0.28 to 0.54 for the buffers, which have 6 to 9
MOS in their extracted netlists against INV_X1's 2.

The cost grows with the device count. One ngspice run of 10 transients took
1.26 s for INV_X1 alone and 3.13 s for four inverters in parallel (8 MOS)
with the same windows, on 2026-12-19. About 0.4 s of each is the start with
the kit's corner libraries, most of it in loading the lv MOS models, so a
transient costs about 3 times as much with 8 MOS as with 2.

Release 2 characterises 15 cells at tt, ss and ff. In the 2-core run of
``.ci/run`` on commit f508fe2 (2026-12-21) the stage took 1,023 s for 10,781
transients, 1,980.8 s of ngspice over its two workers:

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 36

   * - Cell
     - Transients, tt
     - Transients, ss
     - Transients, ff
     - ngspice s at tt, ss, ff
   * - INV_X1
     - 98
     - 98
     - 98
     - 8.3, 7.6, 8.6
   * - BUF_X2
     - 84
     - 84
     - 84
     - 13.8, 12.6, 14.0
   * - BUF_X3
     - 84
     - 84
     - 84
     - 18.5, 19.8, 17.6
   * - BUFBD_X2
     - 70
     - 71
     - 98
     - 15.6, 17.9, 24.2
   * - NAND2_X1
     - 196
     - 196
     - 196
     - 28.5, 25.3, 23.2
   * - AOI21_X1
     - 490
     - 492
     - 490
     - 81.4, 88.1, 80.4
   * - NOR2_X1
     - 196
     - 196
     - 196
     - 22.2, 26.2, 23.5
   * - NOR3_X1
     - 296
     - 307
     - 294
     - 46.4, 56.6, 47.7
   * - NAND4_X1
     - 393
     - 399
     - 392
     - 75.5, 91.8, 87.7
   * - OAI21_X1
     - 490
     - 492
     - 490
     - 73.0, 84.4, 85.5
   * - AOI22_X1
     - 1,177
     - 1,190
     - 1,176
     - 225.4, 256.0, 261.2
   * - TIEHI, TIELO
     - 0
     - 0
     - 0
     - under 5 each
   * - All
     - 3,574
     - 3,609
     - 3,598
     - 611.9, 691.3, 677.6

A cell's count differs between corners where the bend search adds a
different row or column, or where an output needs a longer window. The
three largest costs of every corner are AOI22_X1 (225 to 261 s of ngspice,
about 38 % of the whole), NAND4_X1 (76 to 92 s) and AOI21_X1 or OAI21_X1 (73
to 88 s). The 1,023 s are 17.0 minutes, above the plan's 15 minutes for three
corners on 2 cores, so ``signoff/pending`` keeps
``plan:budget:characterization`` with that figure. No cut beyond 500 time
steps was tried: a screen of side states is ruled out above, and a shorter
window saves nothing while the step count is fixed.

The same stage took 275 s for the ten cells of release 1 at tt and ss at
1,000 steps in the 2-core run of commit 63c9487 on the same day, and 349 s
for the thirteen cells of f6d2a60 at 500 steps, where AOI21_X1 cost 81.3 s
of ngspice at tt against 130.3 s at 1,000 steps, 38 % less. This machine's
2-core times have varied by about a third between runs. The run of commit
c4c2ad4 (2026-12-20), for example, gave AOI21_X1 0.15 s a transient at
1,000 steps, and the run of f6d2a60 0.17 s at 500.
