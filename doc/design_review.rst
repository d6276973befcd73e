Design review
=============

This table is FLANK's record of each failing case found in the design review
of the plan, with its fix and the test or run that covers it. A row marked open
names the step of the release plan (FLANK architecture, section Release plan)
that will cover it, so you can see which step closes each open row.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - BUFBD_X2 holds PMOS bodies on VDD (TP) and on MP's island. Signoff
       names a tapless band only after a supply that every body of the model
       shares, so the band stays an anonymous net, lvs fails and no extracted
       netlist is written for characterisation or the study.
     - high
     - Fixed. BUFBD_X2 carries its own ntap1 to VDD in its band, left of
       the notch over MP's island (``cells/BUFBD_X2/BUFBD_X2.tcl``). The
       other row cells stay tapless.
     - ``signoff run signoff/flank.toml`` in the 2-core run of ``.ci/run``
       under item 5 passed the lvs and pex items of BUFBD_X2, and
       ``signoff extract`` wrote its netlist with
       MP's body on ``island`` and TP's on VDD, which the characteriser and
       ``study/bufbd_dc.tcl`` simulate.
   * - 2
     - Magic cannot draw ThickGateOx, so the whole-cell cover comes from a
       THKOX mask hint. A fault that only turns hvpfet into pfet leaves
       ThickGateOx over the gate, the kit's LVS rules still extract
       sg13_hv_pmos, and the device-class deck finds nothing.
     - high
     - Fixed. Every cell carries a THKOX mask hint cover, drawn by
       ``flank::frame`` in ``scripts/draw.tcl``. The ``hv_pmos_to_lv`` patch
       draws MP with Magic's thin-oxide types and ends that cover 0.3 um
       below the NWell line. Its build keeps the clean GDS and runs
       ``scripts/gate_oxide.py``, which fails unless the ThickGateOx over a
       PMOS gate changed.
     - The fault ``hv_pmos_to_lv`` in ``signoff run`` (``--only faults`` on
       2026-12-20: the build printed a cover of 1.0 um2 clean and 0 patched,
       and the command printed ``lv_overstress``). A patch of the types alone,
       run the same day, left the cover at 1.0 um2, and the deck found
       nothing. The five ``oxide_*`` cases of ``tests/test_device_class.tcl``
       test ``gate_oxide.py``.
   * - 3
     - A cell input touches only gates, so propagation through sources,
       drains, resistors and diodes gives it no voltage and the gates on it
       are never judged. Gates fed from a pad through ESD diodes and a
       resistor in sg13g2_io are missed in the same way.
     - high
     - Fixed in ``decks/net_voltages.rb`` and ``decks/device_class.lvs``.
       Every port that is not a supply takes the library's full range (case
       A), resistors and diodes pass a voltage, each MOS is judged by its
       largest span from gate to source, drain or bulk, and a net with no
       range is ``unranged_net``.
     - ``tests/test_device_class.tcl``: ``inv_x1_spans`` (INV_X1 alone, every
       span equal to the hand calculation of 3.3 V), the carry cases
       (``resistor_rppd_carries``, ``resistor_rsil_carries``,
       ``diode_carries``) and the blocking cases (``gate_blocks``,
       ``capacitor_blocks``), and the fault ``hv_pmos_to_lv`` for INV_X1
       patched. sg13g2_IOPadIn is judged with the kit findings, still open
       in step 10.
   * - 4
     - MP's island needs 1.80 um to the band (NW.b1) and 0.90 um to the VSS
       edge, because the cell mirrored across VSS brings its own island. With
       the band line set by INV_X1 alone, 0.055 um is left for MP.
     - high
     - The row height is 16 Metal1 tracks (6.72 um), set with a floorplan
       of BUFBD_X2's output stage. BUFBD_X2 is drawn with a notched band, and
       the band's side edges stay on the template line.
     - ``signoff run`` drc and abutment of BUFBD_X2, and ``make arrays``
       (``tests/row_array_drc.sh``), which runs the kit's ``run_drc.py`` on
       every row cell in five rows. Before the cell was drawn, the kit's
       NWell table judged NW.b1 and NW.f1 on the floorplan, and a 20-site
       variant with the island 1.51 um from a neighbour's band failed with
       NW.b1 (``doc/template.rst``).
   * - 5
     - ``signoff run`` ran in ``make test`` and again in ``.ci/run``, which
       took 76 minutes against the 60 minute limit.
     - medium
     - Fixed. ``.ci/run`` calls ``make`` and ``make test``, and only
       ``make test`` runs ``signoff run signoff/flank.toml``, once.
     - The time of each stage, which ``.ci/run`` prints. A run of
       ``.ci/run`` on a clean clone held to 2 cores (``taskset -c 0,1``)
       took 332 s on 2026-12-19 with six cells: 113 s to build, 103 s of it
       in characterisation, 40 s of unit tests, 117 s for the row array,
       3 s for the DC bench and 54 s for ``signoff run``. The same run of
       commit d92a8b9, with the routed block, took 249 s on 2026-12-20:
       84 s to build, 46 s of it in characterisation and 33 s for the
       block, 22 s of unit tests, 54 s for the row array, 1 s for the DC
       bench and 86 s for ``signoff run``, 48 s of it for the fault
       ``sparse_taps``. The same run of commit 98248e0, with the FO4 bench
       of INV_X1 and the fault ``pmos_at_rail``, took 326 s on 2026-12-20:
       98 s to build, 52 s of it in characterisation and 39 s for the
       block, 45 s of unit tests, 58 s for the row array, 1 s for the DC
       bench and 120 s for ``signoff run``, 67 s of it for the two faults.
       The same run of commit 085a55d, with the well-tie deck, its tests and
       the faults ``ntap_removed`` and ``body_link_cut``, took 475 s on
       2026-12-20: 99 s to build, 119 s of unit tests, 58 s for the row
       array, 72 s for ``make decks``, 2 s for the DC bench and 122 s for
       ``signoff run``, 65 s of it for the four faults. The same run of
       commit e3dae8b, with the device-class deck, ``wrong_rail``, their
       tests and the fault ``hv_pmos_to_lv``, took 728 s on 2026-12-20: 96 s
       to build, 233 s of unit tests, 76 s for the row array, 185 s for
       ``make decks`` (80 targets), 1 s for the DC bench and 133 s for
       ``signoff run``, 83 s of it for the five faults. The same run of
       commit 3dc02c4, with the template deck, its tests and the faults
       ``nwell_edge_up``, ``nwell_edge_down`` and ``tap_nwell_edge_up``,
       took 937 s on 2026-12-20: 94 s to build, 308 s of unit tests, 62 s
       for the row array, 227 s for ``make decks`` (122 targets), 2 s for
       the DC bench and 240 s for ``signoff run``, 182 s of it for the eight
       faults. The same run of commit c4c2ad4, with NAND2_X1, AOI21_X1,
       TIEHI, TIELO and the fault ``aoi21_pins_swapped``, took 1297 s on
       2026-12-20: 198 s to build, 150 s of it in characterisation and 40 s
       for the block, 338 s of unit tests, 82 s for the row array, 381 s for
       ``make decks`` (202 targets), 1 s for the DC bench and 293 s for
       ``signoff run``, 226 s of it for the nine faults.
   * - 6
     - The well-tie deck on a tapless cell alone fails a clean layout, so
       ``body_link_cut`` is no valid fault. A waiver judged on flattened
       geometry flags clean arrays and the block, because their top cell is
       not BUFBD_X2.
     - high
     - Fixed. The well-tie deck judges row cells in arrays with TAP cells,
       and each waiver shape is judged on the cell tree, inside a cell named
       BUFBD_X2. Case C below changes the arrays.
     - The faults ``ntap_removed`` (``floating_well`` on
       ``INV_X1.tap_cell_tap``) and ``body_link_cut``
       (``waiver_not_body_drive`` on ``BUFBD_X2.tap_cell_tap``) in
       ``signoff run``, ``make decks`` (no finding on the 60 arrays of the
       ten cells and the routed block), and ``tests/test_well_tie.tcl``, which has a waiver in
       BUFBD_X2_COPY and one in a top cell that places BUFBD_X2
       (``doc/decks.rst``).
   * - 7
     - The ff corner at 3.6 V sets every hv gate 9 % above its 3.3 V rating,
       and the decks never see it because their supplies say 3.3 V.
     - medium
     - ff is a characterisation corner only, and the decks keep 3.3 V.
     - ``doc/template.rst`` and ``doc/characterization.rst`` state that ff at
       3.6 V lies outside the 3.3 V rating and is a characterisation corner
       only. ``lib/flank_hv_ff_3p60V_m40C.lib`` gives the corner in its
       operating conditions, the study rows run at tt and ss only, and the
       decks' supplies files keep 3.3 V.
   * - 8
     - The pnp stand-in had pnpMPA's collector on the substrate, while the
       lateral pnp of the body-driven buffer collects at MP's drain. That run could add supply
       current but never charging current.
     - medium
     - Fixed. ``study/pnp.tcl`` adds an assumed lateral pnp with its
       collector at Y, as a collector current of the pnpMPA card's bf times
       MP's junction current and, beside it, as the card itself. A third
       run takes the collector to VSS and reports the substrate current as a
       loss.
     - The bench ``study_pnp`` in ``signoff run`` at tt and ss, 1, 3 and
       5 pF, with the plain and pnp runs side by side
       (``doc/study_bufbd.rst``), and ``tests/test_pnp.tcl``.
   * - 9
     - A power check against C VDD\ :sup:`2` f (3.27 mW) fails a correct
       design, because the output swings only 1.73 V into 3 pF at 100 MHz
       and 1.72 mW is simulated.
     - high
     - Fixed. ``study/checks.tcl`` holds the 100 MHz power of each buffer to
       within 5 % of C x swing x VDD x f, and the study tables give the swing
       beside the power.
     - The stage ``study`` of ``make test`` (``study/checks.tcl``, where
       BUF_X3 swung 1.690 V and drew 1.711 mW against 1.673 mW), the rows
       ``*_power_100mhz`` and ``*_swing_100mhz`` of ``study_clock`` in
       ``signoff run``, and the ``power/*`` cases of
       ``tests/test_study.tcl``, 4.9 % and 5.1 % off either way and a
       factor of 2.
   * - 10
     - At 3.3 V, 5 pF and 100 MHz the output stays between 0.28 V and
       1.35 V and never crosses 1.65 V, so the 50 % delay has no value.
     - high
     - Fixed. Delay and settled levels come from single edges in
       ``study/edges.sp``, and the 100 MHz swing and power are rows of their
       own in ``study/clock.sp``, which measures no delay. A measure that
       finds no crossing voids the run in signoff, and no load is reduced.
     - The rows of ``study_edges``, ``study_edges_2v2`` and ``study_clock``
       in ``signoff run`` (``doc/study_bufbd.rst``), and the ``edges/*`` and
       ``clock/*`` cases of ``tests/test_study.tcl`` on switch buffers
       worked by hand.
   * - 11
     - An ngspice start with the kit's models takes 0.05 s and a transient
       0.1 s to 0.9 s. One process per cell and corner makes AOI22_X1 a
       588-transient job, and release 2 would overrun the characterisation
       budget.
     - high
     - Runs are split by arc, side state and input edge over the cores, on
       a 5 by 5 grid with up to two points per axis added where a table
       bends. Each transient has a fixed count of 1,000 time steps over a
       length set from the input slew and the load. A start with the kit's
       corner libraries, as signoff loads them, measured about 0.4 s rather
       than 0.05 s, so each ngspice run holds up to 25 transients
       (``doc/characterization.rst``).
     - ``scripts/characterize.tcl`` prints each cell's transient count and
       ngspice time, and ``scripts/stage.sh`` prints the stage time in the
       CI log. A run of the characteriser held to 2 cores on 2026-12-19 made
       673 transients for the six cells at tt and ss in 113.7 s, and the
       same stage took 103 s in the 2-core run of ``.ci/run`` under item 5.
       With the ten cells of commit c4c2ad4 the stage made 2,047 transients
       in 150 s in that run. The extrapolation for release 2 is about 14.5
       minutes at three corners, over the budget, and stands as a row in
       ``signoff/pending``.
   * - 12
     - A TAP at least every 40 um meets LU.a only at its edge, and OpenROAD's
       tapcell distance may mean twice the spacing within a row.
     - medium
     - Fixed. The rule is a distance. No P+ Activ in NWell may lie more than
       20 um from an ntap1 (SG13G2 Layout Rules, section 7.2, LU.a), and the
       template states it as ``tap_distance`` in ``decks/template.tcl``.
       ``tapcell`` does put a row's own taps twice its distance apart, so the
       block gives it ``tapcell_distance``, 9.6 um, the largest distance at
       which a row's own taps alone keep every P+Activ within 20 um
       (19.28 um at most). In a pair of rows that share a VDD rail the taps
       alternate every 9.6 um, which gives 9.68 um at most
       (``doc/block.rst``).
     - The routed block's kit DRC with extra rules in ``signoff run`` (routed
       item ``drc/KLayout``), whose log reads ``Rule LU.a: 0 error(s)``, in
       the 2-core run of ``.ci/run`` under item 5, and the planted fault
       ``sparse_taps``, a 40 um tap distance, which that check catches by
       LU.a. The tap positions of the run of ``make block`` on 2026-12-20,
       read from its ``6_final.def``, are those of the derivation.

Later rounds of the plan's review
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Flattening an array renames the nets of placed cells, so a clean
       array without top-level labels gives floating wells and unranged
       nets.
     - high
     - Fixed. ``scripts/well_arrays.py`` writes top-level labels for the
       supplies and every pin of every placed cell, and
       ``decks/net_voltages.rb`` refuses a layout with an unlabelled pin or
       supply.
     - ``no_top_labels``, ``no_vss_label``, ``dropped_pin`` and
       ``pin_in_array_member`` of ``tests/test_well_tie.tcl``, and the clean
       copies of the faults in ``signoff run``.
   * - 14
     - BUFBD_X2's island reaches 0 V through TP and the output while MP's
       source is at VDD, so a ``wrong_rail`` rule over ranges flags the
       clean cell.
     - high
     - Fixed. ``wrong_rail`` compares the P+ nets of an NWell with the supply
       that its ntap1 is wired to. An island is tied to no supply, so a
       waived island is left to ``waiver_not_body_drive`` and one without a
       waiver is ``floating_well``.
     - The ``wrong_rail`` cases of ``tests/test_well_tie.tcl``, with the
       clean TAP, BUFBD_X2, TAP array (``waiver_not_body_drive_twin``) as
       their clean twin, and ``make decks``.
   * - 15
     - A band raised 5 nm between two TAP cells shows on the merged layer
       only as an inner notch, so ``nwell_edge_up`` is not caught.
     - high
     - Fixed. ``nwell_line`` and ``psd_line`` judge each placed cell on its
       own shapes, over the band from one overhang left of the cell to one
       overhang right of it, and only ``jog`` reads the merged edges.
     - The raised and lowered INV_X1 between two TAP cells in
       ``tests/test_template_deck.tcl``, and the faults ``nwell_edge_up``,
       ``nwell_edge_down`` and ``tap_nwell_edge_up`` in ``signoff run``.
   * - 16
     - With every port at the full range, the 1.2 V core-side pins of
       sg13g2_io put 3.3 V on the thin-oxide gates behind them.
     - medium
     - Fixed. A supplies file may give a port a domain line with its reason.
       FLANK's file has none, and the harness prints every such line.
     - ``port_no_domain``, ``port_domain`` and the domain refusals of
       ``tests/test_device_class.tcl``. The kit findings
       (``scripts/kit_findings.tcl``, ``doc/kit_findings.rst``) judge
       sg13g2_io with ``decks/supplies/sg13g2_io.tcl``, whose domain lines
       quote the library's typical Liberty.
   * - 17
     - The template deck with FLANK's template flags every sg13g2_stdcell
       cell, and the IO pads are no row cells.
     - medium
     - The template is an argument of the harness, which passes each value to
       the deck, and ``thkox_cover`` is judged only where the template sets
       ``thick_oxide_row``. sg13g2_io is not judged by the template deck.
     - The harness's template refusals in ``tests/test_template_deck.tcl`` and
       the case with ``thick_oxide_row`` 0. ``make kit-findings`` judges
       sg13g2_stdcell with ``decks/template_sg13g2_stdcell.tcl``, whose
       values come from the kit's LEF files and GDS, and its page says that
       the template deck does not judge sg13g2_io.
   * - 18
     - BUF_X2 at 2.2 V and 5 pF settles within 1 % only 63 ns after its
       edge at tt, so a 60 ns window fails the settle check.
     - high
     - Fixed. Each window is 20 ns per pF of load (20 ns at least). The
       bench measures each output's settling to 1 % and a binding row holds
       the slowest to the window, and a settling that never comes voids the
       run.
     - The rows ``settle`` and ``settle_2v2`` in ``signoff run``; at ss,
       3.0 V and 5 pF BUF_X2 took 0.675 of its 100 ns window
       (``doc/study_bufbd.rst``). The case ``edges/high_gap_1.1`` of
       ``tests/test_study.tcl`` stops the run on a level 1.1 % short.
   * - 19
     - signoff's ``at`` key runs every supply at every corner, so a 2.2 V
       row would be judged at ss and 2.2 V.
     - high
     - Fixed. The 2.2 V rows run the bench ``study_edges_2v2`` with
       ``corners = ["tt"]`` and a reason, and ``study_edges`` puts no VDD in
       ``at``, so each corner runs at its own supply.
     - The places of the study rows in ``spec/values.csv`` of
       ``signoff run``: ``tt cload_pf=1 vdd=2.2`` and no ss at 2.2 V
       (``tests/cases/study/values.csv``).
   * - 20
     - The standby current of BUFBD_X2 equals the Liberty leakage, because
       both come from an operating point, so that check is no second
       calculation.
     - medium
     - Fixed. ``study/standby.tcl`` runs BUFBD_X2 for 10 ms from the DC
       island voltage and for 200 ms after A falls, and stops when either
       current at its end differs from the DC current by more than 1 %.
     - ``signoff run`` of ``study_standby`` at tt and ss, and the case
       ``standby/tt`` of ``tests/test_study.tcl``, which works both
       agreements out again from the printed currents (69.93 pA each at
       tt).
   * - 21
     - pnpMPA's base-emitter diode is the junction that the PSP model already
       carries, so adding it counts the junction twice.
     - medium
     - Fixed. The pnp is a collector current of the card's bf times PSP's
       own junction current, which a zero-volt source on MP's bulk senses, so
       the junction is counted once. The bench stops when the
       collector-on-VSS run is faster than the plain run by more than 1e-4
       of the rise. The card form, with PSP's VDD-side junction taken off a
       study copy, is run beside it and fails that test at tt by up to
       27 ps, because the card's diode is not PSP's junction, so it is shown
       as a comparison only.
     - ``signoff run`` of ``study_pnp`` on commit ea435e3: the
       collector-on-VSS change is 0 ps at all six points. The
       ``counted_once/*`` cases of ``tests/test_pnp.tcl``.
   * - 22
     - The well-tie deck's waiver check walks every cell of the GDS file,
       not only the cells under the top cell.
     - medium
     - Fixed. The check walks the top cell's tree only, with each placed
       shape in the top cell's coordinates. No deck reads a cell that the
       top cell does not place, and each marker names the placed top-level
       cell, or the top cell itself when it has an abutment box of its own.
     - The cases ``pad_no_waiver_alone`` and ``clamps_no_waiver_alone`` of
       ``tests/test_library_run.tcl``: sg13g2_IOPadOut4mA and
       sg13g2_IOPadAnalog judged alone on ``sg13g2_io.gds`` give no
       ``waiver_misplaced``.
   * - 23
     - Magic writes a text on HeatRes over each resistor, and the deck counts
       it as a waiver shape.
     - medium
     - Fixed. Only polygons on the waiver layer are judged, and a polygon
       that overlaps a resistor body, as the kit's LVS rules derive it, is
       the kit's heat-source marker: it neither waives an island nor is
       misplaced.
     - The cases ``heat_resistor``, ``heat_no_resistor`` and
       ``heat_over_island`` of ``tests/test_well_tie.tcl`` (HeatRes and its
       text over an rppd), and ``clamps_no_waiver_library``.
   * - 24
     - Lifting renames pins such as ``c2p`` to ``c2p_1``, so domain lines no
       longer apply in a library run.
     - medium
     - Fixed. ``scripts/well_arrays.py`` lifts every label under its own
       name, and ``scripts/library_run.py`` uses the same lifting.
     - The case ``io_domain_lines`` and the agreement of
       sg13g2_IOPadOut4mA in ``tests/test_library_run.tcl``; the case
       ``builder_labels`` of ``tests/test_well_tie.tcl``.
   * - 25
     - A pad's guard ring is tied beside some neighbours and floats beside
       others, and a region merged across pads is charged to one cell only.
     - medium
     - Fixed. A merged marker is charged to every placed cell whose own
       shapes on the marker's layer overlap it (the box that the cell stands
       on for the substrate). Each pad is judged by the well-tie deck between
       two sg13g2_Filler4000 and directly between two sg13g2_IOPadVdd, and
       the kit findings name the neighbour that ties its guard ring.
     - The cases ``merged_band`` and ``floating_substrate`` of
       ``tests/test_well_tie.tcl``, the case ``segment_rows`` of
       ``tests/test_kit_findings.tcl`` and the segment table of
       ``doc/kit_findings.rst``.
   * - 26
     - CI on the slower of two machines of the project's kind took 2,285 s
       on 2 cores for release 1, with the arrays, decks and unit tests far
       over their budget, because every deck target and test case started
       KLayout (2.5 s of CPU time before any work); release 2 would put the
       run at about 61 minutes there.
     - high
     - Partly fixed. Budgets are set on the slower machine's times. ``make
       decks`` judges its 202 targets in five KLayout runs, the deck tests
       judge their marker cases in one batched run per test file and
       supplies file, the agreement test compares at most twelve targets a
       deck, and the row array takes one run of the kit's main deck and one
       of its extra rules. The three stages fell from 1,006 s to 493 s on
       this machine, still above the 240 s that the budget allows here, so
       ``plan:budget:decks`` stays open.
     - Each stage's time in the 2-core CI log of every issue (1ea130d:
       unit tests 422 s, arrays 43 s, decks 28 s, whole run 1,402 s); the
       202 verdict lines of that log, equal to those of 2b995d1's code;
       ``tests/test_library_run.tcl`` and ``tests/test_decks.tcl``.
   * - 28
     - A CDL written from the schematics as they stand (``XMN ...
       sg13_hv_nmos`` subcircuit calls) gives the kit's ``run_lvs.py`` no
       reference circuit, and signoff never reads the CDL.
     - medium
     - Fixed. ``scripts/cdl.tcl`` writes ``cdl/flank_hv.cdl`` of the release
       folder in the kit's form, each MOS an M element with the kit's model
       name and each ``.SUBCKT`` with its inputs, then Y, then VDD and VSS,
       and checks it against the schematics and the LEF.
     - ``tests/test_dist.tcl``: the kit's ``run_lvs.py`` on a row of every
       cell matches the release CDL and finds the schematics' X form
       different; the CDL checks refuse a missing cell, a garbled line, a
       port order, a width 1 % off, an X element, an unreadable length and a
       LEF pin that differs.
   * - 29
     - Screening side states on five grid points drops AOI21_X1's slowest
       state for Y rising from B at ss, which leads only in the 3.0 ns row,
       so the Liberty would be optimistic at points that signoff's ``arcs``
       check never samples, and a safe margin saves little.
     - medium
     - Fixed. Every side state runs on the full grid, and the characteriser
       takes 500 time steps a transient instead of 1,000 (``-steps``).
     - The trial in ``doc/characterization.rst`` (section Grid and time
       steps): AOI21_X1 and NAND4_X1 at tt and ss at both counts, at most
       0.42 ps of delay and 1.16 ps or 0.42 % of slew changed, read with
       ``scripts/compare_liberty.tcl``, and 41 % less ngspice time.
   * - 30
     - The plan let the HBT case at 1.45 V, just past the limit, pass either
       way, so a deck with a rounded or loose limit would not be caught.
     - low
     - Fixed. The BiNMOS case must give ``vce_headroom`` at 3.3 V and at
       1.45 V and nothing at 1.40 V and 1.2 V, and the deck's log must give
       the spans that the test works out by hand from the supplies.
     - The cases ``binmos_3v3``, ``binmos_1v45``, ``binmos_1v40`` and
       ``binmos_1v2`` of ``tests/test_hbt_headroom.tcl``.
   * - 31
     - The kit extracts a ptap1 device only under its substrate marker, and a
       plain ptap in the same PWell joins the substrate to metal, so a held
       substrate could also carry MOS terminals: a ptap1 to VSS, a plain
       ptap on net X, an hv NMOS from a 3.3 V port to X and X on a thin gate
       gave ``lv_overstress`` before a naive hold and nothing after it.
     - high
     - Fixed. Only a pure well net is held, one on which every terminal is a
       MOS bulk, a diode's or tap device's terminal or a resistor's
       substrate terminal; any other net stays free
       (``decks/net_voltages.rb``).
     - The case ``shorted_substrate`` of ``tests/test_device_class.tcl``,
       which keeps ``lv_overstress`` (0 to 3.3 V on X) with the rule.
   * - 32
     - An NWell that an ntap1 ties to a 1.2 V supply, holding a thin PMOS
       and a dpantenna whose anode is a 3.3 V port, forward-biases the
       anode into the well, yet ``wrong_rail`` read only MOS diffusion and
       gave nothing, before the rule and after it.
     - medium
     - Fixed. ``wrong_rail`` reads every P+ anode in a tied NWell: MOS P+
       diffusion, ``dpantenna`` and the ESD diodes' anodes.
     - The case ``wrong_rail_dpantenna`` of ``tests/test_well_tie.tcl``
       (nothing with the deck of 2b995d1, ``wrong_rail`` now), and
       ``wrong_rail_channel``, a PMOS diffusion that an hv NMOS joins to
       3.3 V.
   * - 33
     - The plan named BUFBD_X2's island as a well tied to a net that is no
       supply. No FLANK cell carries a tap device, and a plain ntap joins the
       island to TP's source, so the island is that net itself and the rule
       can change no FLANK verdict.
     - low
     - Fixed in the plan. The rule has cases of its own, drawn with the
       kit's tap devices.
     - The cases ``held_substrate``, ``diode_island``, ``shorted_substrate``,
       ``two_ties`` and ``two_ties_swapped`` of
       ``tests/test_device_class.tcl``; the 202 verdict lines of ``make
       decks``, unchanged.
   * - 34
     - The Verilog section put every delay at 0.4 ns, not at three cells'
       0.8 ns, and the corners table let ss and ff pass as bounds of both
       temperature ends.
     - low
     - Fixed in the documents.
     - None: a change of text.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - Case
     - Failing case
     - Severity
     - Status
     - Covered by
   * - A
     - A port that reaches one supply only is given that supply's 0 V, so an
       overstressed thin-oxide device on it passes the device-class deck.
     - high
     - Fixed. Every port that is not a supply takes the library's full
       range, whatever supplies it also reaches, and the range propagates
       inward (``decks/net_voltages.rb``).
     - ``case_a`` of ``tests/test_device_class.tcl``: a grounded-gate
       sg13_lv NMOS on A beside INV_X1, drawn in layout and schematic. The
       kit's LVS matches the two (``case_a_kit_lvs``), and the deck flags the
       NMOS with a 3.3 V span from gate to drain.
   * - B
     - BUFBD_X2 injects current into the substrate on each rise but has no
       substrate tie.
     - high
     - Fixed in the cell. A ptap1 to VSS sits on each side of MP's island,
       between the island and MN and between the island and N1
       (``cells/BUFBD_X2/BUFBD_X2.tcl``). Below the island there is no room
       for a tie (case H).
     - ``signoff run`` drc of BUFBD_X2 and ``make arrays``.
   * - C
     - With a TAP at each end of a test array, both halves of a band cut
       inside a cell are still tied, so the well-tie deck passes the cut.
     - medium
     - Fixed. ``scripts/well_arrays.py`` builds TAP-CELL-INV_X1 and
       INV_X1-CELL-TAP beside TAP-CELL-TAP for every row cell, each also
       flipped in x and with a second row mirrored across VSS.
     - ``make decks`` and the band-cut cases of ``tests/test_well_tie.tcl``,
       in which the cut is found in both arrays with one TAP.
   * - D
     - A tapless cell has no defined well voltage when it is characterised or
       checked alone.
     - medium
     - Characterisation is handled, because signoff's extraction names the
       tapless band after VDD. The extracted INV_X1 netlist
       (``build/signoff/flank/netlists/INV_X1.spice``, written by
       ``signoff run``) has the PMOS body on VDD and the NMOS body on VSS.
       In the decks, an NWell that reaches no ntap1 takes the highest supply
       and a substrate that reaches no ptap1 the lowest
       (``decks/net_voltages.rb``), so a tapless cell alone is judged as it
       sits in a tapped row.
     - ``signoff run`` for characterisation. For the decks, ``inv_x1_spans``
       of ``tests/test_device_class.tcl`` (the bulk spans of INV_X1 alone
       with its band at 3.3 V and its substrate at 0 V), and ``make decks``,
       which runs the device-class deck on every cell alone with no
       finding.

Third round: the buffers
------------------------

After BUF_X2, BUF_X3 and BUFBD_X2 were drawn, the changed design (the pSD band
that ends below the VDD edge, BUFBD_X2 in 28 sites with MP in four fingers,
the waiver marker on HeatRes, the five-row array and the DC bench) was given
with the requirements and the plan to one more reviewer. It read the kit's
decks and ``run_drc.py``, and ran KLayout scripts, the kit's DRC and ngspice
operating points on the built cells. It found the waiver layer, the pSD band
and the four-finger MP sound, the last with a sweep of 1,132 placements
across VDD. The cases below were checked against the files and fixed or
given a place in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - Case
     - Failing case
     - Severity
     - Status
     - Covered by
   * - E
     - ``run_drc.py`` logs a table whose KLayout run fails, or whose report
       it cannot parse, and merges the other reports, so ``make arrays``
       passed with the nBuLay table or the extra rules never run.
     - medium
     - Fixed. ``tests/row_array_drc.sh`` fails on either message and
       requires each of the kit's 38 table logs to end with its completion
       line.
     - ``tests/test_row_array_drc.tcl``, seven cases with a KLayout
       stand-in (``tests/cases/row_array_drc/klayout``).
   * - F
     - With A low, BUFBD_X2 draws 69.7 pA from VDD at tt against BUF_X2's
       0.40 pA, nearly all through MP's channel, whose threshold the
       forward-biased island lowers. The DC bench printed only the
       junction current.
     - medium
     - Fixed in the bench. It prints the VDD current, and
       ``doc/study_bufbd.rst`` states the standby penalty at tt and ss.
     - ``tests/test_bufbd_dc.tcl`` compares the VDD current with the
       typical Liberty's leakage within 2 %.
   * - G
     - The extracted netlist has no diode from the island to the substrate,
       so the bench and the Liberty leave that leakage out.
     - low
     - Fixed in the study. ``study/standby.tcl`` adds the kit's
       ``ddnwpsub`` junction, sized from the island's area and perimeter
       that ``study/island_well.py`` measures on the GDS. The Liberty still
       leaves it out, as the extracted netlist does that signoff compares
       it with, and ``signoff/pending`` lists that as
       ``plan:view:bufbd_x2_leakage``.
     - ``signoff run`` of ``study_standby``: 768 pA at ss with A low
       against 348 pA without the diode. The ``island/*`` and ``diode/*``
       cases of ``tests/test_study.tcl``.
   * - H
     - Holes that MP's source junction injects reach N1, which had no tie
       between it and the island, and the NMOS of a cell mirrored across
       VSS, 1.23 um below the island.
     - medium
     - A second ptap1 stands between the island and N1. There is no room for
       a tie below the island. The study's collector-on-VSS run sizes the
       substrate current at a peak of 0.12 mA at tt and 0.74 pC per rise
       into 3 pF.
     - ``signoff run`` drc and abutment and ``make arrays`` for the tie, and
       the ``study_pnp`` rows ``pnp_substrate_peak`` and
       ``pnp_substrate_charge``.
   * - I
     - The schematic gave MP two fingers after the layout had four, and the
       study page and README still spoke of two fingers and three rows.
     - low
     - Fixed.
     - ``signoff run`` lvs of BUFBD_X2.
   * - J
     - The array stage took 220 s on 2 cores, because ``run_drc.py`` gives
       every table process as many threads as the machine has cores.
     - low
     - Fixed. ``tests/row_array_drc.sh`` passes ``--density_thr=1``, one
       thread for each table process.
     - The stage time that ``.ci/run`` prints (item 5).
   * - K
     - Magic grew TP's pSD 0.06 um past BUFBD_X2's left edge, because TP sat
       0.12 um from it, under pSD.c (0.18 um).
     - low
     - Fixed. TP sits 0.18 um from the edge, and the cell's pSD ends on it.
     - The pSD of ``build/gds/BUFBD_X2.gds``, read with KLayout on
       2026-12-19, spans x from 0 to 13.44 um.

Cases found while building the study
------------------------------------

The study's benches showed five more cases, each checked with ngspice runs
on the extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L
     - ngspice places its gmin, 1e-12 S by default, across each of the four
       junctions of the kit's ``ddnwpsub`` card, so the island diode seemed
       to carry 11 pA at tt, about 8,000 times its own 1.4 fA, and pulled
       BUFBD_X2's standby current from 70 pA to 473 pA.
     - high
     - Fixed. The standby bench sets gmin to 1e-20, which the PSP models
       ignore, so only the diode's current changes.
     - The case ``standby/tt`` of ``tests/test_study.tcl``, which holds the
       island diode's current at tt within 1.5 times the sum of the card's
       saturation currents (1.42 fA against 1.62 fA).
   * - M
     - With abstol at 1e-18 A, the operating point of BUF_X3 with A low
       converged only by ngspice's transient fallback, which left 76 nA of
       supply current where the cell draws 0.60 pA.
     - medium
     - Fixed. The standby bench uses abstol 1e-16 A, and stops on any
       operating point that ngspice reached only by its transient fallback.
     - ``signoff run`` of ``study_standby`` at tt and ss. No test plants a
       fallback.
   * - N
     - At ss the island diode carries 65 pA and raises BUFBD_X2's standby
       current from 348 pA to 768 pA with A low, where the Liberty keeps
       the figure without the diode.
     - medium
     - Open. ``doc/study_bufbd.rst`` gives both figures, and
       ``signoff/pending`` lists the Liberty as ``plan:view:bufbd_x2_leakage``.
     - The ``study_standby`` rows in ``signoff run``.
   * - O
     - With SWSOA on, ngspice's operating-point search prints about 2,000
       SOA warnings a run at Newton iterates of up to 44.5 V, on the same
       devices whose waveforms peak at 3.4 V, so the largest warned value
       could never match the waveforms.
     - medium
     - Fixed. ``study/soa.tcl`` counts the warnings before ngspice's
       ``Initial Transient Solution`` line apart, leaves them out of the
       tables and the waveform check, and stops on a log without that line.
     - The ``count/*`` and ``agreement/*`` cases of ``tests/test_soa.tcl``
       and the check at tt and 3 pF in ``make study``.
   * - P
     - The hv PSP cards' SOA limits are 3.0 V for the gate kinds and Vds and
       1.6 V for Vdb and Vsb, below the 3.3 V rating, so every switching hv
       device warns at its rated supply.
     - low
     - Open, a finding in the kit's files. ``doc/study_bufbd.rst`` reports
       the counts as they are beside the ratings, and ``signoff/pending``
       lists ``kit:model:hv_soa_limits``.
     - ``make study`` (``study/soa.tcl``).
   * - Q
     - The net-voltage rules keep a substrate that ptap1 ties to ground a
       free net and let a diode pass a voltage either way, so a pad's 0 to
       3.3 V reaches sg13g2_io's substrate through its diodes: 52
       ``lv_overstress`` markers on 1.2 V gates judged against their bulk,
       and ``wrong_rail`` in every pad segment beside sg13g2_IOPadVdd.
     - medium
     - Fixed by rows 31 to 33. A pure well net that a tap device ties to a
       supply is held at that supply's voltage, and ``wrong_rail`` reads
       every P+ anode in a tied NWell. The 52 ``lv_overstress`` and 24
       ``wrong_rail`` markers are gone, and no other count of the kit
       findings changed.
     - ``make kit-findings`` (the run of 74abe86 on 2026-12-20 before, that
       of 75f5cc3 on 2026-12-21 after) and the cases of rows 31 to 33.
   * - R
     - The device-class deck found each MOS's gate box with
       ``shapes_of_terminal``, tens of milliseconds a call in a large
       layout, so its run on the pad segments of sg13g2_io took about
       15 minutes of one core.
     - medium
     - Fixed. A device built from one device abstract takes the box that
       the first device of that abstract gave, moved by its own
       transformation; the run on the segments took 166 s.
     - The device-class tests, whose marker places are unchanged, and the
       run of the IO cells alone, whose 180 markers and every logged span
       were the same before and after.
   * - S
     - The harness walked every record of a GDS to find its top cell, which
       took 8 s of a 16 s well-tie run of one pad on sg13g2_io.gds (71 MB,
       5.5 million records), in every run on the kit's IO library.
     - low
     - Fixed. The harness searches the stream for the top cell's STRNAME
       record (its length, type and padded name), after checking the HEADER
       and ENDLIB records; the same run took 9.9 s.
     - The well-tie cases ``missing_top``, ``top_prefix`` (the start of a
       cell's name), ``truncated_gds`` and ``garbled_gds``, and every run on
       sg13g2_io.gds in ``tests/test_library_run.tcl``.
   * - T
     - ``run_drc.py`` with ``--mp=2`` starts one KLayout run for each of its
       37 rule tables and one for the extra rules, so most of the arrays
       stage was spent starting KLayout.
     - low
     - Fixed. ``tests/row_array_drc.sh`` runs it with ``--mp=1``, one run of
       the whole main deck and one of the extra rules, and checks that both
       logs end; the array took 46 s of one core.
     - ``tests/test_row_array_drc.tcl`` (both runs failing, unfinished or
       garbled, and a marker counted in its row) and the arrays stage.
   * - U
     - A GDS holds one cell of a name and the waiver rule reads the name
       BUFBD_X2, so a deck case with a BUFBD_X2 of its own cannot share a
       library GDS with the built one.
     - low
     - No fix: the name is the rule. The library builder refuses to rename
       a fixed cell, and the seven well-tie cases with a BUFBD_X2 of their
       own keep their own runs and say why.
     - The builder case ``builder_as_fixed_clash`` of
       ``tests/test_library_run.tcl``.
