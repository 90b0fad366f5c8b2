Upset bench
===========

The upset bench (``edkeep.upset``) injects a single-event current into one
node of an extracted slice (``edk_biser`` or ``edk_mbiser``) at a time, with
the slice in system mode, and reports whether the strike reaches Q. The same
bench strikes the storage nodes of ``edk_dlat_1`` in a one-latch fixture,
which is the unprotected reference. Upset tolerance is shown by these
simulations only.

Strike
------

The strike is the current source ``I(t) = I0 (exp(-t/tf) - exp(-t/tr))``,
started at the strike time, so the injected charge is ``I0 (tf - tr)``. A
node above VDD/2 at the strike time in the 0 fC control run is discharged,
and a node below it is charged. An ideal source drives a node well past the
rails at high charge, so the bench prints the extreme voltage of the struck
node in the first nanosecond.

Every strike run prints the charge of its source as ngspice read it
(``(v2 - v1) (td2 - td1 + tau2 - tau1)`` of the ``exp`` parameters) and the
integral of the current through a 0 V source in series with it. A run whose
integral is more than 5 % off the source's charge fails, because the pulse
did not run whole inside the transient or the steps did not resolve it. The
circuit takes the pulse at the same time points as the integral, so the
deck forces time points through the pulse (Numerical settings), after which
a 31 fC strike on the reference latch at tt injected within 0.01 % of its
source. The critical charges of this chapter are the sources' charges.
``ceiling_fc`` is the largest source charge of all runs of a set.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - rise time constant tr
     - 10 ps
   * - fall time constant tf
     - 100 ps
   * - charge ceiling
     - 500 fC
   * - bisection
     - ceiling first, then 10 halvings between 0 and 500 fC (0.49 fC)
   * - critical charge
     - least charge that gave an upset in the bisection

Fixture and timeline
--------------------

The slice runs in system mode (TEST = 0, CAPTURE = 1, UPDATE = SCA = SCB =
SI = 0, and on ``edk_mbiser`` SDI = SHIFT = 0) with CLK_SYS and CLK_SCAN
driven together. Every case starts from
initial conditions in which every latch, Q and the keeper hold the stored
value with D equal to it and the clock low. The clock and D ramps give the
slew of the middle point of the slice's Liberty tables (0.3 ns from 20 % to
80 %), and Q drives the middle load (7 fF), so that the window below applies
as printed.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Time (50 % points)
     - Event
   * - 0 ns
     - start, clock low, D at the stored value
   * - 4.0 ns
     - struck rising edge, the capturing edge
   * - 8.0 ns
     - struck falling edge
   * - struck edge less 0.5 ns
     - D toggles, in the cases with D toggling
   * - 11.7 ns
     - check of Q, 0.3 ns before the next rising edge

Strike times are the struck edge plus -2.0, -1.0, -0.4, -0.2, -0.1, 0, 0.2,
0.5, 1.0, 1.5 and 2.0 ns. The offsets of 2.0 ns fall in the middle of the
clock phases. Each node is struck with each stored value (0 and 1), with D
held and with D toggling, at both edges.

The expected Q at the check is D at the capturing edge: the stored value
with D held or with D toggling at the falling edge, and its inverse with D
toggling at the rising edge. The 0 fC control run of every case must give
that Q at the check, or the bench fails.

Struck nodes
------------

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Class
     - Nodes
     - Kind
   * - ph2
     - ``xph2_m``, ``xph2_mb``, ``ph2_qn``
     - storage
   * - ph1
     - ``xph1_m``, ``xph1_mb``
     - storage
   * - o1
     - ``o1``
     - storage
   * - la
     - ``xla_m``, ``xla_mb``, ``la_q``
     - storage
   * - lb
     - ``xlb_m``, ``xlb_mb``
     - storage
   * - o2
     - ``o2``
     - storage
   * - q
     - ``Q``
     - output
   * - keeper
     - ``xcel_yb``
     - output
   * - celem
     - ``xcel_sn``, ``xcel_sp``, ``xcel_ten``
     - output
   * - clock_sys
     - ``clkn_sys``, ``xph2_gn``, ``xph1_g1n``, ``xph1_g2n``
     - clock
   * - clock_scan
     - ``clkn_scan``, ``xand_xb``, ``la_en``, ``xor_xb``, ``lb_en``,
       ``xla_g1n``, ``xla_g2n``, ``xlb_gn``, and on ``edk_mbiser``
       ``xcap_sn``, ``xcap_xb``, ``clk_cap``
     - clock
   * - o1n (``edk_mbiser``)
     - ``o1n``
     - logic
   * - mux (``edk_mbiser``)
     - ``xmux_sb``, ``xmux_xb``, ``xmux_n0``, ``xmux_n1``, ``xmux_p0``,
       ``xmux_p1``, ``la_si``
     - logic

Every node is a net labelled in the slice's top cell or an inner net of a
leaf that keeps its instance prefix, so it keeps its name in any extraction.
The clock class holds both CLK inverters, the gating (AND2 and OR2 with their
inner nodes, and on ``edk_mbiser`` the snapshot AND with its stack node) and
the enable inverters inside the latches. The stack nodes of the C-element
are struck as outputs, because a strike on ``xcel_sn`` with Q = 0 acts on
Q's drain through the conducting transistor above it. On ``edk_mbiser`` every
inner node of the MUX that feeds LA's scan port and the output of the O1
inverter are struck as logic nodes. The series nodes inside the latches and
the stack nodes of the AND2 and OR2 of ``edk_biser`` (``xand_sn``,
``xor_sp``) are not struck.

What counts
-----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Outcome
     - Rule
   * - persistent
     - Q at the check is not within 10 % of VDD of the expected rail. This
       is an upset for every node.
   * - glitch
     - Q crosses VDD/2 more often between the strike and the check than in
       the control run. This is an upset for storage, clock and logic nodes.
   * - output transient
     - a glitch after a strike on Q, the keeper net or a stack node of the
       C-element. It is reported with its critical charge and the time Q
       spends on the wrong side of VDD/2, and is not an upset.
   * - hold
     - after a strike that leaves O1 and O2 apart at the check (or either
       undecided), the run restarts from the node voltages at the check with
       the clock held low, and Q at the end of the hold must be within 10 %
       of VDD of the expected rail.

A delayed transition of Q crosses VDD/2 once, as in the control run, so it
is not a glitch. An upset is expected when the strike time lies in the
capture window, from the rising edge less the setup time of D to the edge
plus the CLK to Q delay. Both come from the slice's committed Liberty at
the corner, as the larger of rise and fall, the setup at the 0.3 ns clock and
data slew that the bench drives and the delay at the middle point.
Every other upset at or below the ceiling is a leak and is printed on the
miss list.

The hold case stands for the stopped slow-control clock, during which only
the keeper holds Q. It runs for 5 ms (``--hold-ms``, a positive number) from
``.ic`` values of every net of the slice at the check, with the inputs as at
the check and a large time step, and reads Q at its end.
``tests/test_upset.py`` runs the same hold on ``edk_celemt_1`` at ss with A
and B apart and Y = 0. The cell keeps Y, and the schematic of the
``keeper_removed`` fault loses it within 5 ms but not within 10 us.

Strike sets
-----------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Set
     - Command
     - Runs
   * - sign-off set
     - ``python3 -m edkeep.upset --cell edk_biser`` and ``--cell
       edk_mbiser`` (benches ``upset_biser``, ``upset_mbiser``)
     - every node at the ceiling once per stored value, at the worst strike
       time of its class; Q bisected; hold case at ss for ph1, o1, lb, o2
   * - reference
     - ``python3 -m edkeep.upset --cell edk_dlat_1`` (bench ``upset_latch``)
     - m and mb with both values, bisected, 2 ns after the falling edge of
       G while the latch holds
   * - full scan
     - ``make upset-scan`` (``--set full``)
     - every node, value, D case, edge and offset, bisected where the
       ceiling gives an upset or a transient, hold case at both corners
   * - missed-update band
     - ``make upset-scan`` (``--set band``)
     - the ph2, la, clock_sys and clock_scan nodes with both values at the
       ceiling, D toggling, at every 50 ps from 0.6 ns before the rising
       edge to the edge
   * - random draw
     - ``make upset-random UPSET_SEED=1 UPSET_DRAWS=100``
     - strikes at random nodes and times at the ceiling, a score only

The full scan writes the worst strike time of each class outside the
window, at each corner, into ``tests/cases/upset/CELL_worst.csv``, which the
sign-off set reads. A leak ranks first, by its charge. In the q class a
transient comes next, by its least charge, so that the sign-off set bisects
Q at the strike time of the full scan's least charge. Then comes a strike
that leaves O1 and O2 apart, because only the keeper holds Q after it. Last
comes the time that Q spends on the wrong side of VDD/2. The
sign-off set refuses a file with a second line for one class and corner, an
unknown corner or class, or a reason that is not a leak, split or transient
on a node of its class.

The sign-off set prints ``leaks``, ``ceiling_fc``, ``q_transient_fc``,
``q_transient_ns`` and, at ss, ``hold_upsets``. It fails if no strike at ss
split O1 and O2, because the hold case would then judge nothing. The
reference prints ``ceiling_fc`` and ``qcrit_min_fc``.

Results
-------

The figures in this section come from one full scan of each slice and one
run of the reference set, on 2026-12-21, with the code, Liberty and
extracted netlists of the commit that added ``edk_mbiser``'s upset figures.
Each slice and corner ran as its own process (``python3 -m edkeep.upset
--cell CELL --set full --corner CORNER``, three workers for ``edk_mbiser``
and two for ``edk_biser``, all four at once), and the reference ran with
``python3 -m edkeep.upset --cell edk_dlat_1 --corner tt --corner ss``. The
worst strike times were then written from the scans' tables by ``python3 -m
edkeep.upset --cell CELL --worst-from build/upset/CELL/tt/full.csv
--worst-from build/upset/CELL/ss/full.csv``, which ranks the rows as the
scan itself does and gave the same file for ``edk_biser`` as its own scan
processes. The node tables were printed by ``python3 -m edkeep.upset --cell
CELL --summary``. No run went on to Gear integration. The scans took the
window from the Liberty of that commit, whose scalar setup of D was 84.4 ps
at tt and 146.9 ps at ss. The present Liberty gives 95 ps and 139 ps at the
bench's slews, which moves no strike time of the scans (0.1 ns and 0.2 ns
before the edge are the nearest) across the window's start, so every
classification below stands.

Two runs of the ``edk_mbiser`` scan at tt failed: 500 fC on ``xcel_sp`` with
value 0 at the rising edge (offset 0, D held and D toggling) stopped with a
time step too small under both integration methods. Both lie inside the
capture window, so they cannot be leaks and cannot set a worst strike time,
but the tt inside figure of ``xcel_sp`` lacks them, and the scan process
exited with an error after writing its table.

.. list-table::
   :header-rows: 1

   * - Slice
     - Corner
     - Runs
     - Window before the edge (ps)
     - Window after the edge (ps)
     - Strikes that split O1 and O2
     - Hold cases with Q wrong
   * - edk_biser
     - tt
     - 4555
     - 84
     - 800
     - 348
     - 0
   * - edk_biser
     - ss
     - 4588
     - 147
     - 1204
     - 319
     - 0
   * - edk_mbiser
     - tt
     - about 5600
     - 84
     - 940
     - 353
     - 0
   * - edk_mbiser
     - ss
     - 5638
     - 147
     - 1428
     - 326
     - 0

Every strike that split O1 and O2 was followed by the 5 ms hold, and the
keeper held Q in every one. No strike with D held reached Q at any node or
time, apart from the output transients. The ``edk_mbiser`` run count at tt
is that of the deck folders, because the failed process printed none.

The tables below give, for each node, the least charge that reached Q over
all values, D cases and strike times outside the window and inside it. For
the output nodes (``Q``, ``xcel_yb`` and the stack nodes ``xcel_sn``,
``xcel_sp`` and ``xcel_ten``) it is the critical charge of an output
transient, which is not an upset. A figure of > 500 means that no strike up
to the ceiling reached Q. The last rows are the storage nodes of the
unprotected ``edk_dlat_1``, struck while it holds, whose least figure is
``qcrit_min_fc`` (67.9 fC at tt and 50.8 fC at ss).

.. rubric:: edk_biser

.. list-table::
   :header-rows: 1

   * - Node
     - tt outside (fC)
     - tt inside (fC)
     - ss outside (fC)
     - ss inside (fC)
   * - ``xph2_m``
     - 73.7
     - 49.3
     - 51.8
     - 39.1
   * - ``xph2_mb``
     - 145.0
     - 102.0
     - > 500
     - 73.2
   * - ``ph2_qn``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xph1_m``
     - > 500
     - > 500
     - > 500
     - 131.8
   * - ``xph1_mb``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``o1``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xla_m``
     - 95.2
     - 64.9
     - 95.7
     - 54.7
   * - ``xla_mb``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``la_q``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xlb_m``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xlb_mb``
     - > 500
     - > 500
     - > 500
     - 114.8
   * - ``o2``
     - > 500
     - > 500
     - > 500
     - 417.0
   * - ``Q``
     - 64.5
     - 69.8
     - 46.4
     - 51.8
   * - ``xcel_yb``
     - > 500
     - > 500
     - 388.2
     - > 500
   * - ``xcel_sn``
     - 127.0
     - 174.3
     - 105.0
     - 239.8
   * - ``xcel_sp``
     - 463.9
     - 189.0
     - > 500
     - > 500
   * - ``xcel_ten``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``clkn_sys``
     - 123.0
     - > 500
     - 73.7
     - > 500
   * - ``xph2_gn``
     - 264.2
     - > 500
     - 110.3
     - > 500
   * - ``xph1_g1n``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xph1_g2n``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``clkn_scan``
     - 133.3
     - > 500
     - 76.2
     - > 500
   * - ``xand_xb``
     - 140.6
     - > 500
     - 78.1
     - > 500
   * - ``la_en``
     - 413.1
     - > 500
     - 115.2
     - > 500
   * - ``xor_xb``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``lb_en``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xla_g1n``
     - 246.6
     - 106.5
     - > 500
     - 70.8
   * - ``xla_g2n``
     - 387.7
     - > 500
     - 72.3
     - 92.8
   * - ``xlb_gn``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``m`` of edk_dlat_1
     - 67.9
     -
     - 50.8
     -
   * - ``mb`` of edk_dlat_1
     - 106.0
     -
     - 79.1
     -

.. rubric:: edk_mbiser

.. list-table::
   :header-rows: 1

   * - Node
     - tt outside (fC)
     - tt inside (fC)
     - ss outside (fC)
     - ss inside (fC)
   * - ``xph2_m``
     - 73.7
     - 49.3
     - 51.3
     - 39.1
   * - ``xph2_mb``
     - 145.0
     - 102.0
     - > 500
     - 73.2
   * - ``ph2_qn``
     - > 500
     - > 500
     - > 500
     - 333.5
   * - ``xph1_m``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xph1_mb``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``o1``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xla_m``
     - 96.7
     - 61.5
     - 97.2
     - 54.2
   * - ``xla_mb``
     - > 500
     - 213.4
     - > 500
     - 156.2
   * - ``la_q``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xlb_m``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xlb_mb``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``o2``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``Q``
     - 48.3
     - 69.8
     - 33.2
     - 51.8
   * - ``xcel_yb``
     - 297.9
     - > 500
     - 194.8
     - > 500
   * - ``xcel_sn``
     - 104.5
     - 174.8
     - 78.6
     - 241.7
   * - ``xcel_sp``
     - 286.6
     - 110.8
     - 397.0
     - 219.7
   * - ``xcel_ten``
     - > 500
     - > 500
     - 305.2
     - > 500
   * - ``clkn_sys``
     - 123.0
     - > 500
     - 73.7
     - > 500
   * - ``xph2_gn``
     - 263.7
     - > 500
     - 110.3
     - > 500
   * - ``xph1_g1n``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xph1_g2n``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``clkn_scan``
     - 139.2
     - > 500
     - 76.7
     - > 500
   * - ``xand_xb``
     - 144.5
     - > 500
     - 78.6
     - > 500
   * - ``la_en``
     - 425.8
     - > 500
     - 117.7
     - > 500
   * - ``xor_xb``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``lb_en``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xla_g1n``
     - 260.2
     - 84.5
     - > 500
     - 68.4
   * - ``xla_g2n``
     - 414.1
     - > 500
     - 73.7
     - 101.1
   * - ``xlb_gn``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xcap_sn``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xcap_xb``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``clk_cap``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``o1n``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xmux_sb``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xmux_xb``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xmux_n0``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xmux_n1``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xmux_p0``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``xmux_p1``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``la_si``
     - > 500
     - > 500
     - > 500
     - > 500
   * - ``m`` of edk_dlat_1
     - 67.9
     -
     - 50.8
     -
   * - ``mb`` of edk_dlat_1
     - 106.0
     -
     - 79.1
     -

No strike on the nodes that ``edk_mbiser`` adds (the snapshot AND, the MUX
and the O1 inverter) reached Q up to the ceiling, in system mode with SHIFT
low. Outside the window the storage and clock nodes that both slices share
gave charges within 7 % of each other. Inside it several differ more
(``ph2_qn``, ``xph1_m``, ``xla_mb``, ``xlb_mb``, ``o2`` and ``xla_g1n``),
where the strike and the capture overlap. The output nodes of
``edk_mbiser`` reach Q with less charge
than those of ``edk_biser``. No run has separated the cause, which lies in
the slices' wiring at Q and the keeper net, because the C-element leaf is
the same.

Output transients
~~~~~~~~~~~~~~~~~

A strike on Q pulls it past VDD/2 from 64.5 fC at tt and 46.4 fC at ss on
``edk_biser`` and from 48.3 fC and 33.2 fC on ``edk_mbiser``, and the
C-element restores it. At the ceiling Q stays on the wrong side for up to
1.00 ns at tt and 1.40 ns at ss on ``edk_biser`` and 1.13 and 1.61 ns on
``edk_mbiser``. The stack node ``xcel_sn`` reaches Q from 127.0 fC at tt
and 105.0 fC at ss on ``edk_biser`` (104.5 and 78.6 fC on ``edk_mbiser``),
always as a transient. The ideal source drives most struck nodes to between
-11 and 15 V. The stack nodes of the C-element, the snapshot AND and the
MUX, whose capacitance is the smallest, go to between -44 and 45 V.

Miss list
~~~~~~~~~

Every leak of the full scans is a missed update: D toggles, a strike 0.1 to
0.4 ns before the capturing edge keeps one half of the slice on the old
value, the two halves capture different values, and the C-element keeps the
old Q for one cycle. A strike on a storage node of PH2 or LA does it by
holding the node against the open latch until the latch closes. A strike on
a clock node does it by closing PH2 or LA early, before the new D has
reached the storage node. The least charges are 73.7 fC at tt on both
slices, and 51.8 fC (``edk_biser``) and 51.3 fC (``edk_mbiser``) at ss, on
``xph2_m``, which is about the critical charge of the unprotected latch
(67.9 and 50.8 fC). The window of the setup time alone is therefore too
short for strikes of this size, and ``biser_leaks`` and ``mbiser_leaks``
stay open. Both slices leak at the same nodes and times.

.. list-table::
   :header-rows: 1

   * - Corner
     - Leaks in each slice
     - Nodes
     - Strike times
   * - tt
     - 21
     - ``xph2_m``, ``xph2_mb``, ``xla_m``, ``xla_g1n``, ``clkn_sys``,
       ``xph2_gn``, ``clkn_scan``, ``xand_xb``, ``la_en``, ``xla_g2n``
     - 0.4, 0.2 and 0.1 ns before the rising edge, D toggling
   * - ss
     - 16
     - ``xph2_m``, ``xla_m``, ``clkn_sys``, ``xph2_gn``, ``clkn_scan``,
       ``xand_xb``, ``la_en``, ``xla_g2n``
     - 0.4 and 0.2 ns before the rising edge, D toggling

The sign-off sets strike each class at the time of its least leak, so they
print leaks at both corners as well, and every ``make check`` prints their
miss lists. They bisect Q at the strike time of the full scan's least
charge. With the keeper removed (fault ``keeper_removed``), the hold cases
after strikes on PH1 and LB end with Q on the wrong rail, which fails the
project's row ``biser_keeper_hold``. That fault cannot fail ``biser_leaks``,
because the row already fails on the clean slice.

Missed-update band
------------------

A strike shortly before the capturing edge, while D changes, can hold PH2 or
LA on the old value until the latch closes, or close one of them early
through a clock node. The two halves then capture different values and the
C-element keeps the old Q for one cycle. The band set (``--set band``)
strikes every node of the ph2, la, clock_sys and clock_scan classes with
both stored values at the 500 fC ceiling, with D toggling, at every 50 ps
from 0.6 ns before the rising edge to the edge (13 strike times). The band
is the earliest strike time that left Q on the old value at the check, less
the setup time of D from the slice's Liberty, and never less than zero. Its
share of a 25 ns clock period is printed beside it. A missed update at
0.6 ns, the first strike time, is printed as a band that may reach further.

The set writes ``tests/cases/upset/CELL_band.csv``, with the earliest strike
time and the count of missed updates at each corner. The band and its share
are worked out where they are used, from the setup time in the Liberty of
the corner, so they follow the Liberty when it is characterised again. The
slice datasheets read the file, and refuse one with a strike time that is
not one of the set's, or a count of missed updates that does not go with
its earliest strike.

The band sets ran on 2026-12-21 with the code, Liberty and netlists of the
commit that added them, one process for each slice and corner
(``python3 -m edkeep.upset --cell CELL --set band --corner CORNER``, 470
runs for ``edk_biser`` and 548 for ``edk_mbiser`` at each corner), and
their files were joined into one for each slice. The setup times in the
table are those of the present Liberty, at the 0.3 ns clock and data slew
that the bench drives, and the bands follow from them.

.. list-table::
   :header-rows: 1

   * - Slice
     - Corner
     - Earliest missed update before the edge (ps)
     - Setup of D (ps)
     - Band (ps)
     - Share of a 25 ns period (%)
     - Missed updates
   * - edk_biser
     - tt
     - 600 or more
     - 95
     - at least 505
     - at least 2.02
     - 80
   * - edk_biser
     - ss
     - 600 or more
     - 139
     - at least 461
     - at least 1.84
     - 106
   * - edk_mbiser
     - tt
     - 550
     - 95
     - 455
     - 1.82
     - 78
   * - edk_mbiser
     - ss
     - 600 or more
     - 139
     - at least 461
     - at least 1.84
     - 105

The earliest missed updates come from strikes on the clock inverters and
the gating (``clkn_sys``, ``clkn_scan``, ``xand_xb``) at 0.6 ns. D moves
only at 0.5 ns, so the disturbance of the clock node outlasts the D edge.
Its waveforms were not examined further. Strikes on ``xph2_m`` and ``xla_m`` miss the update from
0.35 ns before the edge at tt and 0.3 ns at ss. Three of the four bands reach the first strike time of the set,
so they are lower bounds. The full scan struck every one of these nodes at
1.0 ns before the edge with D toggling and found no leak there, so every
band is shorter than 1.0 ns less the setup time (905 ps at tt and 861 ps at
ss).

Numerical settings
------------------

Every strike run first uses the trapezoidal rule with ``reltol=1e-4``, a
10 ps time step and a 20 ps maximum step. An idle PWL source adds time points
at 2 to 20 ps spacing through the first 100 ps of the strike, because the
circuit takes the pulse only at the time points. Without them a 31.25 fC
strike on Q at ss injected 29.6 fC, 5 % less than its source carries, which
failed the injected-charge check of the first full scan after the
C-element's stack nodes were added. The same deck with the added source
injected 31.25 fC. A run that stops with a time step
too small is run again with Gear integration, ``reltol=1e-4`` and a 10 ps
maximum step, and its line in the printout ends with ``gear``. With the
default ``reltol`` some 500 fC strikes on the enable inverters of PH1 and LA
stopped in this way, and Gear integration alone stopped on some strikes on
the keeper net. A run whose operating point needed gmin or source stepping
is refused, because a 10 ms run of the slice whose operating point fell back
to source stepping showed a decay of Q that the same run did not show once
its operating point converged directly.

Limitations
-----------

- One node is struck at a time. Charge collected by two diffusions at once
  is kept out by the spacing check of the layout checks chapter, not by this
  bench.
- The sense of a strike follows the node's level in the control run at the
  strike time, so a node in mid-transition is struck only in one direction.
- The series nodes inside the latches and the stack nodes of the AND2 and
  OR2 of ``edk_biser`` (``xand_sn``, ``xor_sp``) are not struck.
- The slices are struck in system mode only, so the MUX and the O1 inverter
  of ``edk_mbiser`` are struck with SHIFT low and no scan operation running.
- The band set starts at 0.6 ns before the edge, and three of its four bands
  reach that first strike time, so they are lower bounds.
- A strike run that stops with a time step too small under both integration
  methods fails its case. Two such cases of the ``edk_mbiser`` full scan at
  tt are missing from the results (Results).
- The sign-off set runs the hold case at ss only, and only after strikes on
  the ph1, o1, lb and o2 classes. The full scan runs it after every strike
  that splits O1 and O2, at both corners.
- The control column edk_ctrl is not built yet, so none of its nodes is
  struck.
