BUFBD_X2 study
==============

BUFBD_X2 is a two-stage buffer whose output pull-up MP sits in an NWell
island of its own. A transmission PMOS, TP, has its gate on MP's gate, its
drain on Y and its source on the island. When the first stage pulls MP's gate
low, TP pulls the island toward Y, which is still low, and MP's source-island
junction is forward-biased and adds to the current that charges the load.
When MP's gate is high, TP is off and the island is held only by its
junctions. The study compares BUFBD_X2 after extraction with BUF_X3, which
has 1.5 times its widths (the paper's equal-area rule), and with BUF_X2,
which has its widths and MP's body on VDD.

.. list-table:: Devices of BUFBD_X2
   :header-rows: 1

   * - Device
     - Kind
     - Width (um)
     - Drain, gate, source, bulk
   * - N1
     - sg13_hv_nmos
     - 1.0
     - inner, A, VSS, VSS
   * - P1
     - sg13_hv_pmos
     - 2.0
     - inner, A, VDD, VDD
   * - MN
     - sg13_hv_nmos
     - 2.0
     - Y, inner, VSS, VSS
   * - MP
     - sg13_hv_pmos
     - 4.0
     - Y, inner, VDD, island
   * - TP
     - sg13_hv_pmos
     - 2.0
     - Y, inner, island, VDD

What the models can show
------------------------

The kit's PSP models carry MP's source-island and drain-island junctions and
nothing else between the island and MP's terminals. There is no lateral pnp,
so the collector current that the paper's Qp adds to the charging current is
absent, and any speed-up seen here comes from the forward-biased island
lowering MP's threshold and from the junction's own current into the island.
The second part of the study adds an assumed lateral pnp.

The extracted netlist has no diode between the island and the substrate,
because Magic extracts no well junction. The standby bench adds one from the
kit's ``ddnwpsub`` card in ``diodes.lib``, sized from the island's NWell area
and perimeter that ``study/island_well.py`` measures on the GDS (12.57 um2
and 15.7 um). That card is the outer junction of the kit's isolation box, the
only NWell-to-substrate junction that the kit models, so for a plain NWell
island it is an estimate. The edge and clock benches leave the diode out,
because a signoff deck cannot add a device inside a cell. At tt, 3.3 V and
3 pF, ``study/checks.tcl`` runs the rise with and without the diode, and the
delay differs by 1.7 ps (0.03 %).

Note that ngspice places its gmin (1e-12 S by default) across each of the four
junctions of ``ddnwpsub``. At the island's 2.8 V that is 11 pA, where the
card's own reverse current at tt is 1.4 fA, so the standby bench sets gmin to
1e-20. PSP ignores gmin, so the MOS currents do not change.

Benches
-------

Each figure is a ``[[bench]]`` of ``signoff/flank.toml`` with its
``[[spec]]`` rows, so ``signoff run`` simulates every study figure on the
netlists that ``signoff extract`` writes. A row that only compares the three
buffers is ``stretch = true``, so no speed-up is ever a pass mark.

.. list-table:: Study benches
   :header-rows: 1

   * - Bench
     - Source
     - Conditions
     - Figures
   * - ``study_edges``
     - ``study/edges.sp``
     - tt at 3.3 V and ss at 3.0 V, 1, 3 and 5 pF
     - delay, settled levels, settling, island low point
   * - ``study_edges_2v2``
     - ``study/edges.sp``
     - tt at 2.2 V, 1, 3 and 5 pF
     - the same
   * - ``study_clock``
     - ``study/clock.sp``
     - tt at 3.3 V, 3 pF, 100 MHz
     - swing, power, swing change between the last two periods
   * - ``study_standby``
     - ``study/standby.tcl``
     - tt and ss, DC operating point and two long transients
     - standby current, island voltage, island diode, MP's source junction,
       island peak and decay after A falls

The 2.2 V rows are limited with ``corners = ["tt"]``, because 2.2 V is the
paper's scaled supply and signoff's ``at`` key would otherwise run it at ss
and 125 C as well. The corners' own supplies come from ``study_edges``, which
puts no VDD in ``at``. The clock rows are limited to tt in the same way,
because the paper takes its 100 MHz figures at 3.3 V.

In ``study/edges.sp`` the three buffers share one input, which rises at 1 ns
with a 0.1 ns ramp and falls after a window of 20 ns per pF of load (20 ns at
least). Each buffer drives a load of its own. Delays are taken from 50 % of
the input to 50 % of the output. The settled levels are read at the end of
each window. The bench also measures when each output comes within 1 % of its
rail, and ``settle_share`` is the slowest of these six times over the window.
If any output never comes within 1 %, that measure fails and signoff voids the
run, so every row of the run fails. The time step is one thousandth of the
window.

``study/clock.sp`` drives the buffers with a 50 % duty clock of 10 ns for a
fixed count of 20 periods, each buffer from a supply of its own. Swing and
power are taken over the last period, and the swing change compares it with
the period before.

``study/standby.tcl`` is a command bench. signoff gives it the model header
and the three extracted netlists. It finds MP's fingers as
``study/bufbd_dc.tcl`` does, adds the island diode, and runs an operating
point for each cell in both input states, BUFBD_X2 with and without the
diode. It then runs BUFBD_X2 with the diode for 200 ms after A falls, and for
10 ms from the DC island voltage with A low. It stops when either transient's
supply current at its end differs from the DC current by more than 1 %, or
when an operating point converges only by ngspice's transient fallback.

Binding rows
------------

.. list-table:: Binding rows and their reasons
   :header-rows: 1

   * - Rows
     - Limit
     - Reason
   * - ``*_high``, ``*_low`` and their ``_2v2`` twins
     - at most 1 % of VDD from the rail at the end of each window
     - A library buffer must drive its load to the rail. The same 1 % is
       the settling that the window must allow before the next edge.
   * - ``settle``, ``settle_2v2``
     - at most 1 (a share of the window)
     - Every edge must settle within 1 % before the next one, or the next
       delay starts from a wrong level.
   * - ``*_swing_steady``
     - at most 1 % change from the period before the last
     - The swing and power are a steady state only once two periods agree.
   * - ``*_standby_low``, ``*_standby_high``
     - at most 1000 pA from VDD
     - The library's standby bound for each cell at tt and ss, the 1 nA
       that TAP and FILL keep as well.

Running the study
-----------------

``make study`` runs the DC bench of BUFBD_X2, the checks against a second
calculation (``study/checks.tcl``) and the plot, and ``make test`` runs it as
the stage ``study``. ``signoff run signoff/flank.toml`` simulates every row.
While you work on a bench, run it alone:

.. code-block:: sh

   signoff sim signoff/flank.toml study_edges --corner tt --at cload_pf=3
   tclsh study/standby.tcl -corner ss

``make plots`` writes ``build/plots/bufbd_rise_3pF.png``, the rising output
of the three buffers at 3 pF and tt, at 3.3 V and 2.2 V. It needs gnuplot.

After a change that moves the figures, run signoff and write the tables
again:

.. code-block:: sh

   signoff run signoff/flank.toml --only spec
   tclsh study/report.tcl
   cp build/signoff/flank/spec/values.csv tests/cases/study/values.csv

Results
-------

The tables below were written by ``study/report.tcl`` from the spec table of
``signoff run signoff/flank.toml --only spec`` on commit 1e19fe1, and every
binding row passed in that run.

.. include:: study_values.rst

At 3.3 V BUFBD_X2 rises 10 % more slowly than BUF_X3 at every load and at
both corners, and about 25 % faster than BUF_X2, whose widths it shares. At
2.2 V it rises 2 to 3.5 % faster than BUF_X3 and 33 to 35 % faster than
BUF_X2. The advantage
grows as the supply falls, as the paper reports, but at 3.3 V the body drive
does not make up for BUF_X3's wider devices. Note that BUF_X3 takes 0.39 of
BUFBD_X2's area, because the island's NW.b1 clearances cost more than the
extra width. BUFBD_X2 falls as BUF_X2 does, because both have the same MN.

During each rise the island is pulled to about 2.31 V at tt and 3.3 V, so
MP's source-island junction is forward-biased by about 0.99 V, 0.78 V at ss
and 0.85 V at 2.2 V, nearly the same at every load. That junction is also
the emitter of the vertical parasitic pnp into the substrate, which the
second part of the study sizes.

At 100 MHz into 3 pF no buffer swings fully. BUFBD_X2 swings 1.31 V, BUF_X3
1.69 V and BUF_X2 1.15 V, and the output sits between about 1.2 V and 2.5 V
for BUFBD_X2, so a 50 % delay at this rate would have no meaning. The power
follows the swing, and lies 2.2 to 2.7 % above C x swing x VDD x f for each
buffer.

In standby with A low BUFBD_X2 draws 70 pA at tt, against 0.60 pA for BUF_X3
and 0.40 pA for BUF_X2, because the island floats 0.37 V below VDD and the
forward body bias lowers MP's threshold. Nearly all of it flows through MP's
channel; the source-island junction itself carries 0.31 pA. At ss the island
diode carries 65 pA to the substrate, pulls the island a further 59 mV down
and so raises BUFBD_X2's current from 348 pA to 768 pA with A low, and from
40 pA to 105 pA with A high, where TP feeds the diode from Y. The Liberty of
BUFBD_X2 leaves this diode out, like the extracted netlist that signoff
compares it with, and ``signoff/pending`` lists that.

Right after A falls the island rises above VDD, to 3.53 V at tt and 3.22 V
at ss, and it then takes 28 ms at tt and 47 us at ss to
come within 1 % of its DC voltage. A transient bench that reads the standby
current shortly after an edge therefore reads far less than the DC current.

Checks against a second calculation
-----------------------------------

Each figure that signoff takes from a bench is compared once with a hand
calculation or a second simulation:

- ``study/checks.tcl`` holds the 100 MHz power of each buffer to within 5 %
  of C x swing x VDD x f and stops otherwise. C VDD\ :sup:`2` f is only an
  upper bound, because the output does not swing fully.
- ``study/standby.tcl`` holds the supply current at the end of both long
  transients to within 1 % of the DC current. The run after A falls starts
  far from the standby state and reaches it by integration.
- ``tests/test_study.tcl`` runs the standby bench at tt and compares the
  island diode's current with the sum of the card's saturation currents
  (1.42 fA against 1.62 fA, within a factor of 1.5), and runs the decay again
  with a tenth of the step and the gear method (28,154 us against 28,120 us,
  and the same peak within 0.01 %).
- The same test runs both decks on switch buffers whose delay, settling,
  levels, swing and power follow from R and C by hand, with the slowest
  buffer first and last, and checks each figure within 2 %.
- ``study/bufbd_dc.tcl`` checks MP's source-island current against MP
  simulated alone, as described below.

DC operating points
-------------------

``study/bufbd_dc.tcl`` finds MP in the extracted netlist
(``build/extracted/BUFBD_X2.spice``) as the sg13_hv_pmos with VDD on a
diffusion and its bulk on ``island``. Magic writes each of MP's four fingers as
a device of its own, so several matches are one MP when they share the gate
and both diffusion nets. The script then runs an operating point at each
corner with A low and with A high, and prints the island's voltage and the
current through MP's source-island junction. That current is the sum of the
PSP model's junction currents of MP's VDD terminals (``ijsbot``, ``ijssti``
and ``ijsgat``, or their drain-side counterparts where PSP has swapped a
finger's source and drain), counted positive forward from VDD into the
island. The script writes ``build/study/bufbd_dc.txt`` and runs without the
island diode, as the Liberty does.

At tt with A low the script simulates MP alone, with its fingers as the
netlist gives them, VDD on its VDD terminals, its gate at the bench's gate
voltage, and its bulk and its other terminal both at the bench's island
voltage. The source on the bulk then carries the VDD junction's current and
nothing else. The script stops when the two figures differ by more than 1 %.
A hand calculation from the card was tried first and fell 40 % short,
because the card sets the gate-edge density Jgat to zero and the
recombination and trap-assisted terms that remain are sizeable at this
forward bias, so the second simulation is the check.

``tests/test_bufbd_dc.tcl`` runs the script on the extracted netlist, on the
schematic and on a netlist in which one finger has its source and drain the
other way round. It compares the VDD current at tt with the leakage of the
committed typical Liberty within 2 %, recomputes the agreement from the
printed figures, and checks that a missing netlist, a garbled device line, a
netlist without an island PMOS, two island PMOS that are no fingers of one
device and a failing ngspice run each stop the script.

What the study does not cover yet
---------------------------------

- The fit of the paper's rise model, the models' SOA warnings and the runs
  with an assumed lateral pnp belong to the study's second part and stand in
  ``signoff/pending``.
- The island diode enters the edge benches only in the one check at 3 pF and
  tt.
- The ``ddnwpsub`` card was fitted on the isolation box, whose outer junction
  has nBuLay under the NWell, so the diode's current and capacitance for a
  plain NWell island are estimates.
- ss is not run at 2.2 V, because no specification names that point.
