BUFBD_X2 study
==============

BUFBD_X2 is a two-stage buffer whose output pull-up MP sits in an NWell
island of its own. A transmission PMOS, TP, has its gate on MP's gate, its
drain on Y and its source on the island. When the first stage pulls MP's gate
low, TP pulls the island toward Y, which is still low, and MP's source-island
junction is forward-biased and adds to the current that charges the load.
When MP's gate is high, TP is off and the island is held only by its
junctions. This page describes the benches that measure the cell, beside
BUF_X2 (the same widths, MP's body on VDD, no TP) and BUF_X3 (1.5 times every
width).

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

DC operating points
-------------------

``study/bufbd_dc.tcl`` finds MP in the extracted netlist
(``build/extracted/BUFBD_X2.spice``) as the sg13_hv_pmos with VDD on a
diffusion and its bulk on ``island``. Magic writes each of MP's four fingers as
a device of its own, so several matches are one MP when they share the gate
and both diffusion nets. The script then runs an ngspice operating point at
each corner of ``signoff/flank.toml`` with A low and with A high, and prints
the island's voltage and the current through MP's source-island junction.
That current is the sum of the PSP model's junction currents of MP's VDD
terminals (``ijsbot``, ``ijssti`` and ``ijsgat``, or their drain-side
counterparts where PSP has swapped a finger's source and drain), counted
positive forward from VDD into the island.

Run it with ``make study``. It writes ``build/study/bufbd_dc.txt``, and
``make test`` runs it as the stage ``study``. The table below was printed by
``tclsh study/bufbd_dc.tcl`` on 2026-12-19, on the netlist that
``signoff extract signoff/flank.toml BUFBD_X2`` wrote from the committed
layout.

.. list-table:: BUFBD_X2 DC operating points
   :header-rows: 1

   * - Corner
     - A
     - Island (V)
     - Y (V)
     - VDD current (pA)
     - Source-island junction (pA)
   * - tt, 3.3 V, 25 C
     - low
     - 2.9277
     - 0.0000
     - 69.7
     - 0.3071
   * - tt, 3.3 V, 25 C
     - high
     - 3.3000
     - 3.3000
     - 0.2313
     - 1.1e-13
   * - ss, 3.0 V, 125 C
     - low
     - 2.8447
     - 0.0000
     - 348
     - 21.34
   * - ss, 3.0 V, 125 C
     - high
     - 3.0000
     - 3.0000
     - 40.21
     - 4.2e-7

With A high, TP ties the island to Y at VDD and the junction carries nothing.
With A low, the island floats 0.37 V below VDD at tt and 0.16 V below at ss.
Currents from the island toward Y at 0 V, through MP's drain side and through
TP, pull it down, and MP's source junction and TP's source junction to the
VDD band feed it, so the island settles where these currents balance.

Standby leakage
~~~~~~~~~~~~~~~

The island's forward bias lowers MP's threshold, so BUFBD_X2 pays for its
body drive in standby with A low. It draws 69.7 pA from VDD at tt, where
BUF_X2 with the same widths draws 0.40 pA (1.32 pW in the committed typical
Liberty), 174 times less. At ss BUFBD_X2 draws 348 pA against BUF_X2's
68.8 pA (206 pW), 5 times more. The source-island junction itself carries
only 0.31 pA of the 69.7 pA at tt, so nearly all of the penalty flows through
MP's channel. With A high both cells leak alike.

The extracted netlist holds no diode between the island and the substrate,
because Magic extracts no well diode, so neither this bench nor the Liberty
counts that junction. It leaks from the island to VSS and so pulls the island
further below VDD in standby, most at ss. The study's leakage row in
``signoff/pending`` adds it.

Second simulation
~~~~~~~~~~~~~~~~~

At tt with A low the script simulates MP alone, with its fingers as the
netlist gives them, VDD on its VDD terminals, its gate at the bench's gate
voltage, and its bulk and its other terminal both at the bench's island
voltage. The source on the bulk then carries the VDD junction's current and
nothing else. The script stops when the two figures differ by more than 1 %.
In the run above MP alone drew 0.3071 pA, 0.0006 % from the bench's sum.

A hand calculation from the model card was tried first, on the 24-site
drawing of BUFBD_X2 that had MP in two 2.0 um fingers. JUNCAP2's ideal term,
(AS Jbot + (PS - W) Jsti + W Jgat) (exp(V / phiT) - 1), gave 0.161 pA there
against 0.268 pA simulated. The card sets the gate-edge density Jgat to zero,
so the gate-edge current is all recombination and trap-assisted current, and
those terms add a sizeable share to the other two components at this forward
bias. The hand figure therefore falls 40 % short, and the second simulation
is the check.

``tests/test_bufbd_dc.tcl`` runs the script on the extracted netlist, on the
schematic and on a netlist in which one finger has its source and drain the
other way round. It compares the VDD current at tt with the leakage of the
committed typical Liberty, which the characteriser works out in runs of its
own and ``signoff run`` simulates again, within 2 %. It recomputes the agreement from the printed figures, and
checks that a missing netlist, a garbled device line, a netlist without an
island PMOS, two island PMOS that are no fingers of one device and a failing
ngspice run each stop the script.
