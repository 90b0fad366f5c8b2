Setup and hold bench
====================

The setup and hold bench (``edkeep.setuphold``) simulates every data pin of
a sequential cell against the committed Liberty at slews away from the
characteriser's own runs. It uses its own decks and a start of its own, and
it reads the Liberty as a timing tool does, so it checks the tables, their
interpolation and the start from which the characteriser found them. Each
cell is one signoff bench, run at tt and ss on the netlist that signoff
extracts.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cell
     - Data pin against closing edge
     - Judged nets
   * - ``setuphold_dlat``
     - ``edk_dlat_1``
     - D against G falling
     - QN
   * - ``setuphold_dlat2``
     - ``edk_dlat2_1``
     - D1 against G1 falling (G2 = D2 = 0), D2 against G2 falling
       (G1 = D1 = 0)
     - Q
   * - ``setuphold_biser``
     - ``edk_biser``
     - D against CLK_SYS rising, with CLK_SCAN on the same ramp, in system
       mode; SI against SCA falling in the shift state
     - ``xph2_m`` and ``xla_m`` for D, ``xla_m`` for SI
   * - ``setuphold_mbiser``
     - ``edk_mbiser``
     - as ``edk_biser``, with SHIFT = 0 for D and SDI against SCA falling
       with SHIFT = 1
     - as ``edk_biser``

By hand, ``python3 -m edkeep.setuphold --cell CELL --corner tt`` runs one
cell on ``build/extracted/CELL.spice`` and ``lib/edkeep_tt_3p30V_25C.lib``
(``--netlist``, ``--liberty`` and ``--dir`` override them).

Sequence
--------

Each trial runs the sequence of a latch port in use. The data pin sits at
the old level from the start while the enable is open, so the latch writes
the old value. The enable closes with a 50 ps edge at 0.5 ns, stays closed
for 2 ns and opens again with a 50 ps edge. It stays open for at least
1.5 ns, and until at least 0.5 ns before the data ramp starts. Then the data
edge, with the data slew of the point, and the closing edge, with the clock
or enable slew of the point, follow at the lead or lag under test. Each
trial runs a second time with the enable open from time 0 to the same
closing edge, the start of the sign-off arcs check, and the cell stores the
wanted value only where both runs store it. The judged nets are read 3 ns
after the later edge ends. A net within 10 % of VDD of the
wanted rail passes and one within 10 % of the other rail fails. For a hold,
a judged net that crosses half swing after the closing edge also fails. A
net at neither level, a failed simulation, a missing measure or a Liberty
without the cell, pin, arc, edge table or template is an error, and the
bench exits with status 2. Every source is a straight ramp with the Liberty's
thresholds, outputs carry 1 fF, and the runs use ``method=gear reltol=1e-3
chgtol=1e-16 trtol=1`` with a 100 ps step cap. The setup and the hold of one
data pin, both data edges and every point, run in one ngspice process for
each start, and the open start runs only where the first one stored the
value.

Points and judgement
--------------------

Every setup and hold of the covered pins, for a rising and a falling data
edge, is tried at the (clock or enable slew, data slew) points below. L is
the Liberty value at the point, interpolated bilinearly in the table as a
timing tool does. The cell must store the wanted value (the new data for a
setup, the old data for a hold) with the data edge at L plus the tolerance,
and must fail to store it at L less the tolerance. The tolerance is the
specification's, 5 % of the magnitude of L or 2 ps, whichever is larger. Each point that
breaks either rule is printed as a line starting ``miss``, and the bench
prints ``misses`` and ``points``. The spec rows ``dlat_setuphold``,
``dlat2_setuphold``, ``biser_setuphold`` and ``mbiser_setuphold`` hold each
bench to no miss.

.. list-table::
   :header-rows: 1

   * - Clock or enable slew (ns)
     - Data slew (ns)
     - Why
   * - 0.8
     - 0.05
     - grid point, a slow clock
   * - 2
     - 0.05
     - grid point, the slowest clock that the Liberty admits
   * - 0.8
     - 2
     - grid point, slow data
   * - 2
     - 2
     - grid point, both slowest
   * - 0.3
     - 0.3
     - grid point read by the upset window, the Verilog model and the ratios
   * - 0.55
     - 0.2
     - between grid points on both axes
   * - 1.4
     - 0.55
     - between grid points on both axes
   * - 0.65
     - 0.2
     - between grid points, in the middle of the clock step from 0.5 to
       0.8 ns
   * - 1.65
     - 0.55
     - between grid points, in the middle of the clock step from 1.3 to
       2 ns and of the data step from 0.3 to 0.8 ns

Results
-------

The benches ran on the present Liberty by hand, one cell and corner at a time
on three cores (``python3 -m edkeep.setuphold --cell CELL --corner CORNER``),
and on the former Liberty, whose setup and hold were scalars found with
50 ps edges from a start with the enable open, by the same command with
``--liberty`` and before the bench had its open start. The former Liberty
misses almost every point.

.. list-table:: Misses out of the points tried, and the optimistic ones among them
   :header-rows: 1

   * - Cell
     - Corner
     - Former Liberty
     - Present Liberty
     - Optimistic
     - Wall time (s)
     - CPU time (s)
   * - edk_dlat_1
     - tt
     - 35 of 36
     - 3 of 36
     - 1
     - 6
     - 11
   * - edk_dlat_1
     - ss
     - 33 of 36
     - 0 of 36
     - 0
     - 5
     - 9
   * - edk_dlat2_1
     - tt
     - 71 of 72
     - 0 of 72
     - 0
     - 20
     - 48
   * - edk_dlat2_1
     - ss
     - 70 of 72
     - 0 of 72
     - 0
     - 15
     - 32
   * - edk_biser
     - tt
     - 69 of 72
     - 6 of 72
     - 1
     - 103
     - 286
   * - edk_biser
     - ss
     - 70 of 72
     - 7 of 72
     - 0
     - 95
     - 267
   * - edk_mbiser
     - tt
     - 68 of 72
     - 7 of 72
     - 1
     - 138
     - 378
   * - edk_mbiser
     - ss
     - 67 of 72
     - 7 of 72
     - 0
     - 104
     - 294

Every miss of the present Liberty lies between grid points, at the 2 ps floor
of the tolerance or a few ps past 5 %. A latch closes where its enable gate
switches, and the constraints of D bend along the clock slew and, below
0.3 ns, along the data slew, so the bilinear value lies a little off the
cell's need. Most misses are pessimistic, where the cell still stores the
wanted value one tolerance inside the Liberty value (setup of D falling on
``edk_biser`` at ss: 9.5 ps in the Liberty at 1.65 ns and 0.55 ns, and the
cell stores at 7.5 ps). Three are optimistic, all holds of D falling at tt:

.. list-table:: Optimistic misses
   :header-rows: 1

   * - Cell
     - Slews (ns)
     - Liberty (ps)
     - The cell loses the old value at (ps)
   * - edk_dlat_1
     - 1.65, 0.55
     - -14.0
     - -12.0
   * - edk_biser
     - 0.65, 0.2
     - 32.6
     - 34.6
   * - edk_mbiser
     - 0.65, 0.2
     - 39.6
     - 41.6

The sign-off run of the clean-clone CI of commit 112764b gave the same
counts at both corners. These misses stay on the pending list as the rows
``dlat_setuphold``,
``biser_setuphold`` and ``mbiser_setuphold`` and their ``_optimistic``
rows. The rows of ``edk_dlat2_1`` hold.
