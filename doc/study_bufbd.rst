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
lowering MP's threshold and from the junction's own current into the island,
which reaches Y through TP. The PSP models therefore show no lateral-pnp gain
at all. The bench ``study_pnp`` adds an assumed pnp to a study copy of the
cell to size what such a device would add.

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
   * - ``study_pnp``
     - ``study/pnp.tcl``
     - tt at 3.3 V and ss at 3.0 V, 1, 3 and 5 pF
     - rise delay with and without a parasitic pnp, substrate current and
       charge, the split of the load's charge over MP, TP and the collector

The 2.2 V rows are limited with ``corners = ["tt"]``, because 2.2 V is the
paper's scaled supply and signoff's ``at`` key would otherwise run it at ss
and 125 C as well. The corners' own supplies come from ``study_edges``, which
puts no VDD in ``at``. The clock rows are limited to tt in the same way,
because the paper takes its 100 MHz figures at 3.3 V. Every other study row
is limited to tt and ss with ``corners = ["tt", "ss"]``, because the ff corner
(3.6 V, -40 C) is a characterisation corner only. In the one ``signoff run``
that ran the study at ff, on 2026-12-21, the standby bench's operating point
there converged only through ngspice's transient fallback, which the bench
refuses, so the study has no standby figure at ff.

In ``study/edges.sp`` the three buffers share one input, which rises at 1 ns
with a 0.1 ns ramp and falls after a window of 20 ns per pF of load (20 ns at
least). Each buffer drives a load of its own. Delays are taken from 50 % of
the input to 50 % of the output. The settled levels are read at the end of
each window. The bench also measures when each output comes within 1 % of its
rail, and ``settle_share`` is the slowest of these six times over the window.
If any output never comes within 1 %, that measure fails and signoff voids the
run, so every row of the run fails. The time step is one thousandth of the
window.

``study/edges.sp`` also writes its waveforms to ``rise.txt``, and
``study/rise_fit.tcl`` runs after each run of both edge benches as signoff's
``post`` script. It fits the paper's rise model to each buffer's rising output
and prints the fitted figures, which are stretch rows of the same bench.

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
calculation (``study/checks.tcl``), the count of the models' SOA warnings
(``study/soa.tcl``) and the plot, and ``make test`` runs it as
the stage ``study``. ``signoff run signoff/flank.toml`` simulates every row.
While you work on a bench, run it alone:

.. code-block:: sh

   signoff sim signoff/flank.toml study_edges --corner tt --at cload_pf=3
   tclsh study/standby.tcl -corner ss
   tclsh study/pnp.tcl -corner tt -load 3
   tclsh study/rise_fit.tcl -data build/signoff/flank.sim.study_edges/spec/study_edges/tt_cload_pf_3.0/rise.txt

``make plots`` writes ``build/plots/bufbd_rise_3pF.png``, the rising output
of the three buffers at 3 pF and tt, at 3.3 V and 2.2 V. It needs gnuplot.

After a change that moves the figures, run signoff and write the tables
again:

.. code-block:: sh

   signoff run signoff/flank.toml --only spec
   tclsh study/report.tcl
   cp build/signoff/flank/spec/values.csv tests/cases/study/values.csv
   tclsh study/soa.tcl -rst doc/study_soa.rst

Results
-------

The tables below were written by ``study/report.tcl`` from the spec table of
``signoff run signoff/flank.toml`` on commit ea435e3, and every binding row
passed in that run. The figures quoted in the text come from the same run.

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
the emitter of the vertical parasitic pnp into the substrate, which the pnp
runs below size.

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

Rise-model fit
--------------

The paper models the rise of the body-driven pull-up in two parts. Up to T1
both PMOS devices are saturated and the output rises linearly (equation 2,
Vo = A0 t). After T1 they enter the triode region and the output approaches
its final level Vf along a logistic curve (equation 6). The drop VGS2 - VT2
in equation 6 follows from continuity at T1 (equation 2c), so the free
parameters are A0, T1, tau and Vf.

``study/rise_fit.tcl`` fits the model to each buffer's rising output in the
waveforms of ``study/edges.sp``, as follows:

- The time origin is where the output stage's gate (the net ``inner``) falls
  through VDD/2 after the input edge. This net is the input of the pull-up
  section in the paper's Fig. 1(a).
- The swing runs from the output's level at the origin to its level where
  ``inner`` next rises through VDD/2.
- The rise from the origin to 90 % of the swing is sampled at 200 evenly
  spaced times, and the RMS difference between model and samples is
  minimised by the Nelder-Mead method of tcllib (``math::optimize``).
- The start is set from the waveform by a fixed rule. A0 is half the swing
  over the time to 50 %, T1 is that time, tau is a quarter of the fitted
  span and Vf is the swing. The first simplex steps are 0.2 of each start
  value, the iterations are limited to 2,000 and the relative tolerance is
  1e-12. A fit that does not converge within the count stops the run.

.. list-table:: Bounds of an accepted fit
   :header-rows: 1

   * - Figure
     - Accepted range
   * - A0
     - above 0 and up to 100 V/ns
   * - T1
     - above 0 and below the end of the fitted span
   * - tau
     - above 0 and up to the fitted span
   * - Vf
     - above 0 and up to 1.2 VDD
   * - VGS2 - VT2
     - above 0
   * - RMS error
     - up to 2 % of the swing
   * - swing
     - at least half of VDD

A start or a fit outside these bounds stops the run, so signoff voids the
bench. Every fitted figure is a stretch row, because the fit is a comparison
only.

The model follows every extracted rise closely. At 3.3 V the RMS error is
11.4 mV for BUFBD_X2 at 1 pF and 2 to 3 mV at 3 and 5 pF. That is at most
0.35 % of the swing. At 1 pF the rise is short against the first stage's
transition, so it fits worst. At tt and 3 pF the fit gives BUFBD_X2 an A0 of
0.333 V/ns, 0.91 of BUF_X3's 0.366 V/ns and 1.36 times BUF_X2's 0.245 V/ns.
At 2.2 V and 3 pF BUFBD_X2's A0 is 0.156 V/ns, 1.04 times BUF_X3's, which
matches the delays. BUFBD_X2's fitted Vf lies below VDD (3.17 to 3.25 V at
tt), while those of BUF_X3 and BUF_X2 lie 2 to 3 % above it at 3 and
5 pF. The paper's Vf is VDD less the npn's VBE, and no MOS-only buffer has
that offset, so this Vf only describes the shape of the rise up to 90 %. The same holds for the
drop, about 2.1 V at 3.3 V and 1.4 V at 2.2 V for all three buffers at 3 and
5 pF, which is a fitted figure and not TP's overdrive as such.

Parasitic pnp
-------------

The paper's Qp is a lateral pnp. Its emitter is MP's source, its base is the
island and its collector is MP's drain, so at each rise it adds collector
current to the load. The kit has no such device. Its ``pnpMPA`` is a
vertical pnp whose collector is the substrate. ``study/pnp.tcl`` is a
command bench that runs ``study/edges.sp`` on study copies of BUFBD_X2 in
five forms:

.. list-table:: Runs of the pnp bench
   :header-rows: 1

   * - Run
     - Copy of BUFBD_X2
   * - plain
     - the extracted cell with zero-volt sources on every device terminal
       at Y and on MP's bulk
   * - lateral
     - plain, with a collector current into Y of the card's bf times MP's
       body current
   * - collector on VSS
     - the same collector current taken to VSS
   * - card, lateral
     - the kit's ``pnpMPA`` from MP's VDD side to the island with its
       collector at Y, and PSP's junction on MP's VDD side taken off
   * - card, collector on VSS
     - the same with the collector at VSS

The card's base-emitter diode is the P+ to island junction that PSP already
carries. Two forms count that junction once. In the lateral and
collector-on-VSS runs, PSP's junction current, which the zero-volt source on
MP's bulk senses, is the pnp's base current, and the collector carries bf
times it. In the card runs the card's diode replaces PSP's junction. Each of
MP's four fingers then has an area of 1e-40 m2 and a perimeter of 0 on its
VDD side. The kit's MOS wrapper replaces an area of exactly 0 with its own
default, so the negligible area stands in for none. PSP's gate-edge junction
stays, but its saturation current density (``idsatrgat``) is 0 in the hv
PMOS card, so it carries no current.

.. list-table:: Device sizes of the pnp runs
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - emitter area and perimeter
     - 1.06 um2, 8.12 um
     - the sum of ``as``/``ad`` and ``ps``/``pd`` of MP's four VDD terminals
       in ``build/extracted/BUFBD_X2.spice``
   * - collector area and perimeter of the card (``ac``, ``pc``)
     - 12.57 um2, 15.7 um
     - the island's NWell under the HeatRes waiver, measured on
       ``build/gds/BUFBD_X2.gds`` by ``study/island_well.py``
   * - bf
     - 1.1 at tt and ss
     - ``bf = '1.10*sgp_mpa_bf'`` of ``pnpMPA_mod`` in the kit's
       ``sg13g2_hbt_mod.lib``, read by the bench, with ``sgp_mpa_bf`` from
       the HBT corner library

With the collector current from bf times the junction current, a collector
on VSS changes nothing in the circuit, because the current then flows from
one supply to the other. The bench stops when that run rises faster than the
plain run by more than 1e-4 of the rise, since a speed-up there would mean
that the junction is counted twice. In the run of commit ea435e3 the change
was 0 ps at every point.

The card form does not pass that test. Its diode is not PSP's junction. The
card's saturation current is 1.66e-19 A per um2 of emitter where PSP's
bottom density is 3.06e-20 A per um2, and its capacitances differ as well.
With the collector on VSS the rise is 4.0, 15.6 and 27.2 ps faster than the
plain run at tt (1, 3 and 5 pF) and 39 to 189 ps slower at ss. The card runs
are therefore shown as a comparison only, and the bf form gives the study's
figures.

With the assumed lateral pnp, BUFBD_X2's rise falls by 9.4 to 10.1 % at tt
and by 11.5 to 12.3 % at ss. It then matches BUF_X3 at tt and 1 pF (1.650 ns
each) and is 1.1 to 1.3 % faster at 3 and 5 pF, and 2.4 to 3.8 % faster at
ss. The PSP models without the assumed device show no lateral-pnp gain, and
whether a real lateral pnp in this island has a gain near the card's 1.1
would take a measurement that the kit does not give.

The collector-on-VSS runs give the substrate current, the latch-up concern
of the body drive. It peaks at 0.12 mA at tt and 0.087 mA at ss, at every
load, and its charge per rising edge is 0.25, 0.74 and 1.24 pC at tt for 1,
3 and 5 pF (0.30, 0.90 and 1.51 pC at ss). That is 7.5 % of the load's
charge at tt and 3 pF. The current flows into the ptap1 ties on both sides of
the island (case B of ``doc/design_review.rst``).

Charge split
------------

Every run senses the current through MP, TP and the output NMOS where they
meet Y, and the bench splits the load's charge over them from the input's
50 % point to the output's 50 % and 90 % points. Without a pnp, TP carries
10.1 to 10.3 % of the charge up to the 50 % point at tt and 12.8 to 13.0 %
at ss, and MP the rest. With the lateral pnp the collector adds a further 10
to 12.5 %, and MP's share falls to 81 % at tt and 76 % at ss.

You can estimate how BUFBD_X2's gain over BUF_X2, which has the same
pull-up width with its body on VDD, splits from these shares. At tt and 3 pF
BUFBD_X2's rise delay is 0.739 of BUF_X2's. Taking the charge to the 50 %
point over that delay, BUFBD_X2's mean charging current is 1.35 times
BUF_X2's. MP carries 90.0 % of the charge, which is 1.22 times BUF_X2's
current, and TP 10.3 %, which is 0.14 times. About 60 % of the gain thus
comes from MP's lowered threshold and 40 % from TP and the junction. At ss
and 3 pF the same arithmetic gives 1.36 times in all, 1.18 times through MP
and 0.18 through TP, so the gain is split about evenly. The estimate leaves
out the difference between the two buffers' first stages.

Safe operating area
-------------------

The kit's PSP cards for sg13_hv_nmos and sg13_hv_pmos carry a check of their
terminal voltages that the parameter SWSOA switches on. With it, the model
prints one warning for each evaluation at which the absolute value of Vgs,
Vgd, Vgb, Vds, Vdb or Vsb passes its limit. ``study/soa.tcl`` runs
``study/edges.sp`` at tt and ss, at 1, 3 and 5 pF, with SWSOA set to 1. It
counts the warnings for each device of the three buffers, by kind, with
the largest value warned. It reads the limits from the kit's
``sg13g2_moshv_parm.lib`` and stops on any warning line that it cannot read
or whose limit differs from the card's.

.. list-table:: SOA limits of the hv PSP cards and the process specification's ratings
   :header-rows: 1

   * - Kind
     - Card limit (V)
     - Process specification
   * - Vgs, Vgd, Vgb
     - 3.0
     - VGS up to 3.3 V for HV-NMOS and HV-PMOS (sections 2.4 and 2.5)
   * - Vds
     - 3.0
     - the 3.3 V supply of the thick oxide (section 1), BVDSS of at least
       5.3 V for HV-NMOS (section 2.4)
   * - Vdb, Vsb
     - 1.6
     - junction breakdown of 12 V (BVNPWhv and BVPNWhv, sections 2.4 and
       2.5)

The card's 1.6 V for Vdb and Vsb is the limit of the thin-oxide cards in
``sg13g2_moslv_parm.lib``, and its 3.0 V lies below the 3.3 V rating, so
every switching device warns at its rated supply. Each count therefore says
how often a device passes the card's limits, not that it is overstressed
against the specification. ``signoff/pending`` lists the limits as a finding
in the kit's files.

The warnings of ngspice's operating-point search, at Newton iterates of up
to 44.5 V before the transient starts, are counted apart and left out of the
tables. In ``make study`` of commit c820853 the transients gave 923,650
warnings at tt and 245,444 at ss over the three loads. At tt every device of
the three buffers warns, most often on Vgs of the devices whose gate swings
the full 3.3 V, and the largest value is 3.43 V, where the gate overshoots
its rail by coupling. At ss, at 3.0 V, Vgs and Vgd warn only on such
overshoot, up to 3.15 V. Most warnings there are Vdb or Vsb, on the
terminal that swings against a bulk at a rail, and Vgb of the first stage,
whose gate reaches the full 3.0 V against its bulk.

BUFBD_X2's island shows in the Vsb and Vdb of MP's fingers. On the VDD side
(X3 and X7 as source, X5 and X6 as drain) the largest value in the transient
is the forward bias of 0.99 V, so these kinds do not warn in the
transient. On the Y side they warn as on any PMOS whose bulk sits near VDD.
TP (X2), whose bulk is on VDD, warns on Vsb with its source on Y.

.. include:: study_soa.rst

The script checks the counts at tt and 3 pF against the waveforms of the
same run. For each device and kind it works out the largest terminal
difference over the run from the waveforms of every net. Every kind whose
waveform passes its limit by more than 0.08 V must warn in the transient
(115 did), and its largest warning must lie within 0.08 V of the waveform's
largest. The largest difference found was 0.046 V (BUF_X2's X0, Vsb),
because the model compares the voltages of its inner nodes behind the gate,
junction and bulk resistances. Eleven kinds warned only during the
operating-point search, at Newton iterates, and are listed as such in
``build/study/soa.txt``.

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
- ``study/checks.tcl`` fits BUFBD_X2's rise at tt, 3.3 V and 3 pF and holds
  the fitted A0 to within 25 % of the drain currents of MP and TP over the
  load. These come from an operating point with Y held at 0 V and A high,
  so that the first stage's output is low, as at the start of the rise. In
  the run of commit ea435e3 MP carried 0.934 mA and TP 0.109 mA, which gives
  0.348 V/ns against the fitted 0.333 V/ns (4.2 % apart). The same check
  stops when the two drain currents differ from the current into Y by more
  than 2 %.
- ``study/pnp.tcl`` checks the body current that its collector current
  rests on against the sum of PSP's junction currents on MP's VDD side, at
  the same operating point and within 1 % (108.64 uA each at tt). In each
  run with a bf collector it holds the collector's charge per rise to within
  1 % of bf times the body charge, and in every run the charges through the
  devices on Y must add up to C x swing within 2 % (1.0012 of it at tt and
  3 pF, where the cell's own wiring on Y takes the rest).
- ``tests/test_pnp.tcl`` runs the pnp bench at tt and 1 pF and compares its
  plain run, whose copy of BUFBD_X2 differs from the extracted cell by
  zero-volt sources only, with the edge bench (1.8205 ns each).
- ``tests/test_rise_fit.tcl`` fits a rise made from known parameters and
  finds each of them again within 1 %.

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

- The lateral pnp is assumed. Its gain is the card's bf at low injection,
  held constant, so the card's high-injection roll-off (``ikf``) is left out
  of the bf form.
- The island diode enters the edge benches only in the one check at 3 pF and
  tt, and no pnp run carries it.
- The fit starts at the output stage's gate, so the first stage's delay is
  outside the model, as it is in the paper.
- The SOA counts are compared with the waveforms at tt and 3 pF only. That
  check compares each kind's largest value, so it cannot tell MP's and TP's
  island terminals from VDD, which stay within 0.99 V of each other, and a
  netlist with those two swapped would pass it.
- The ``ddnwpsub`` card was fitted on the isolation box, whose outer junction
  has nBuLay under the NWell, so the diode's current and capacitance for a
  plain NWell island are estimates.
- ss is not run at 2.2 V, because no specification names that point.
