Ratios to edk_biser
===================

The ratios report gives the area, leakage, energy per clock cycle, CLK to Q
delay and D to Q delay of every built CSER slice as a ratio to edk_biser, at
tt and at ss. All figures are read from the committed views, the outline from
``lef/NAME.lef`` and the rest from ``lib/edkeep_tt_3p30V_25C.lib`` and
``lib/edkeep_ss_3p00V_125C.lib``, with the project's own Liberty reader. Beside
each ratio the report prints the matching column of Table 6 of "CSER:
BISER-Based Concurrent Soft-Error Resilience" (Section 5). Those figures come
from 45 nm cells that were resized to match BISER, so they are context and
never a pass mark.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Command
     - Result
   * - ``python3 -m edkeep.ratios``
     - the report from ``lib/`` and ``lef/``
   * - ``python3 -m edkeep.ratios --lib DIR --lef DIR``
     - the same from other folders, which hold the Liberty files under their
       committed names and one ``NAME.lef`` for each cell

Slices
------

The script keeps the list below. A slice that is built must be in the LEF
folder and in both Liberty files.

.. list-table::
   :header-rows: 1

   * - Slice
     - Figures of the paper
     - Reported
   * - edk_mbiser
     - Figs. 2 and 3 (MBISER)
     - yes, beside both rows of Table 6
   * - edk_cbiser
     - Fig. 4
     - no, not built
   * - edk_dtbiser
     - Fig. 5
     - no, not built

Figures
-------

Every table is read at its middle entry of ``index_1`` and ``index_2``, taken
from the table or from its template. For the 3 by 3 slice tables that is an
input slew of 0.3 ns and a load of 7 fF. The report checks that every table it
reads, of both cells at one corner, has the same middle point.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Figure
     - Source
     - Rule
   * - area (um2)
     - ``SIZE`` of ``MACRO NAME`` in ``NAME.lef``
     - width times height
   * - leakage (nW)
     - ``cell_leakage_power`` of the cell
     - as written, the mean of the sampled states
   * - energy (fJ)
     - ``internal_power`` of Q, CLK_SYS and D, and ``cell_leakage_power``
     - one system-mode cycle, composed as below
   * - clk_to_q (ns)
     - ``timing`` of pin Q with ``related_pin`` CLK_SYS and ``timing_type``
       ``rising_edge``
     - the larger of ``cell_rise`` and ``cell_fall``
   * - d_to_q (ns)
     - ``timing`` of pin D with ``related_pin`` CLK_SYS and ``timing_type``
       ``setup_rising``, plus clk_to_q
     - the larger of ``rise_constraint`` and ``fall_constraint``, each read
       at the middle slew on its clock and data axes

Table 6 has no column for leakage or for CLK to Q, so the report prints a dash
there. Its Power column is printed beside the energy per cycle.

Energy per cycle
----------------

The cycle is that of system mode (TEST = 0, CAPTURE = 1, UPDATE = SCA = SCB =
0, and SHIFT at either level for edk_mbiser). CLK_SYS and CLK_SCAN are driven
together from one CLK with a period of 25 ns, with one rise and one fall in
every cycle. D toggles once in every cycle while the clock is low, so Q
toggles at every rising edge. A cycle therefore holds one clock rise that moves
Q, one clock fall that moves no output and one D edge that moves no output.
Averaged over two cycles, the energy is::

   energy = (clk_rise_q_rise + clk_rise_q_fall) / 2 + clk_fall + (d_rise + d_fall) / 2 + leakage

with every term taken from the groups below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Term
     - Liberty group
     - Edge
   * - clk_rise_q_rise
     - pin Q, ``internal_power`` with ``related_pin`` CLK_SYS,
       ``rise_power``
     - clock rise that raises Q, every second cycle
   * - clk_rise_q_fall
     - pin Q, ``internal_power`` with ``related_pin`` CLK_SYS,
       ``fall_power``
     - clock rise that lowers Q, every second cycle
   * - clk_fall
     - pin CLK_SYS, ``internal_power`` without ``related_pin``,
       ``fall_power``
     - clock fall, every cycle
   * - d_rise, d_fall
     - pin D, ``internal_power`` without ``related_pin``, ``rise_power`` and
       ``fall_power``
     - D edge, each every second cycle
   * - leakage
     - ``cell_leakage_power`` times 25 ns
     - whole cycle

The characteriser takes the energy of an arc run from VDD for the whole slice,
less the final standing current and less C V\ :sup:`2` of the load of every
output that rises, and keeps it in the output's table. An input edge that
moves no output keeps its energy in the input pin's table. Each event is
therefore counted once, and the groups below are left out.

- The tables of SO (SDO for edk_mbiser) with ``related_pin`` CLK_SYS come from
  the same clock edges as those of Q, and the Q table already holds what SO
  draws.
- Every table of CLK_SCAN comes from the runs that move both clock pins, as
  the Liberty's ``comment`` states.
- The ``rise_power`` of pin CLK_SYS is a clock rise with D equal to the stored
  value, which this cycle never has.

The energy of the loads and the energy that the drivers deliver into the input
pins are not in the Liberty tables, so they are not in the figure either. Both
slices are read at the same load.

A group applies to system mode when its ``when`` can hold with the
system-mode levels, both clock pins at one level (the level before the edge
for a clock edge) and every other pin at either level. Groups under TEST = 1
or CAPTURE = 0, or with the clocks at different levels, are left out. Where
several groups apply to one term, the larger value is taken, and the report
prints a ``note`` line with every value and its ``when``. The same rule
applies to ``timing`` groups with a ``when``.

Failures
--------

The command prints nothing on standard output and exits with status 2, with a
one-line reason on standard error, when any of the following holds.

- edk_biser or a built slice is missing from the LEF folder or from either
  Liberty file.
- A Liberty file cannot be parsed, a table holds a value that is no number, or
  the units are not 1 ns, 1 V, 1 nW and 1 pF.
- A LEF file has no ``MACRO NAME`` or no readable ``SIZE`` line.
- A term has no table that applies to system mode, or a ``timing`` group lacks
  one of its two tables.
- Tables of one corner have different middle points, or a table does not fit
  its index.
- An output of the cell moves on a D edge or on a falling clock edge, which
  the cycle above does not cover.
- A figure is zero, negative or not finite.

``tests/test_ratios.py`` checks a hand-worked report on two small slices in
``tests/cases/ratios/``, the larger of rise and fall and of two ``when``
groups in both orders, and each failure above.

Results
-------

The table was printed by ``python3 -m edkeep.ratios`` on the LEF and Liberty
committed with the setup and hold tables. Figures are those of
edk_mbiser over edk_biser. The last two columns are the rows of Table 6 for
Figs. 2 and 3, for context only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Table 6, Fig. 2
     - Table 6, Fig. 3
   * - area
     - 1.122
     - 1.122
     - 1.05
     - 1.14
   * - leakage
     - 1.255
     - 1.272
     - \-
     - \-
   * - energy per cycle
     - 1.247
     - 1.270
     - 1.02 (power)
     - 1.02 (power)
   * - CLK to Q
     - 1.176
     - 1.187
     - \-
     - \-
   * - D to Q
     - 1.158
     - 1.167
     - 1.00
     - 1.00

.. list-table:: Figures behind the ratios
   :header-rows: 1

   * - Figure
     - edk_biser tt
     - edk_mbiser tt
     - edk_biser ss
     - edk_mbiser ss
   * - area (um2)
     - 562.06
     - 630.60
     - 562.06
     - 630.60
   * - leakage (nW)
     - 0.0147
     - 0.0184
     - 2.002
     - 2.546
   * - energy per cycle (fJ)
     - 2707.8
     - 3375.3
     - 2050.4
     - 2603.5
   * - CLK to Q (ns)
     - 0.799
     - 0.940
     - 1.204
     - 1.428
   * - D to Q (ns)
     - 0.894
     - 1.035
     - 1.343
     - 1.567

The slices were not resized against each other, unlike the cells of the
paper. Most of edk_mbiser's extra energy is drawn at the clock rise that
moves Q (1757 fJ against 1307 fJ at tt). With SHIFT low in system mode the
O1 inverter and the MUX output follow every change of Q, and the snapshot
AND switches with every clock edge. CLK to Q grows by 141 ps at tt. In
edk_mbiser LB's clock passes the snapshot AND before the OR2, and Q waits at
the C-element for both halves, but no run has yet timed the two halves apart.

Check against a direct simulation
---------------------------------

The energy per cycle of edk_biser at tt was compared with one ngspice run of
the extracted slice (``build/extracted/edk_biser.spice``) by the command::

   PYTHONPATH=. python3 -m pytest -q -s tests/test_ratios.py -k direct_run

The test runs the hand-written deck ``tests/cases/hand/biser_energy.sp`` in
``build/ratios/biser_energy_tt`` with one ngspice thread and the kit's
``mos_tt`` models. Both clock ports are tied to one CLK of 25 ns period, D
moves 6.25 ns before each rise, every input has the middle slew (0.3 ns from
20 % to 80 %), Q and SO each carry the middle load (7 fF), and the control
inputs hold system mode. The VDD charge is integrated over the four whole
cycles after the first, from 26.875 ns to 126.875 ns, and C V\ :sup:`2` is
taken off for every rise of Q and of SO, as the characteriser does. The energy
delivered by the input sources is measured apart and is not counted, because
the characteriser turns input charge into pin capacitance and not into
energy. The run must agree with the Liberty figure within 15 %, which a factor
of 2, a lost clock fall or an SO table added to Q's all exceed. The same deck
cuts each cycle at the clock rise, the clock fall and the D edge.

.. list-table::
   :header-rows: 1

   * - Term
     - Liberty (fJ)
     - Direct run (fJ)
   * - clk_rise_q_rise
     - 1306.8
     - 1263.6
   * - clk_rise_q_fall
     - 1277.9
     - 1284.8
   * - clk_fall
     - 851.6
     - 845.3
   * - d_rise
     - 462.9
     - 471.0
   * - d_fall
     - 664.8
     - 669.4
   * - cycle
     - 2707.8
     - 2689.6

The direct run is 0.7 % below the Liberty figure. With the loads, the slice
drew 2765.9 fJ per cycle from VDD, and the input sources delivered 17.4 fJ
per cycle, within the 5 % of the VDD figure that the test allows them.

The first run of this comparison, on the Liberty committed before edk_mbiser
was characterised, gave 952.8 fJ for clk_rise_q_rise and a cycle 6.3 % below
the direct run. The characteriser's deck for that arc started with O1 = 0 and
O2 = 1 and Q held at 0 by the keeper, so PH1 and O1 did not switch in it. The
characteriser now starts every candidate from a state with O1 = O2 and
Q = !O1 where one exists (characterisation chapter, Slices), and the figures
above are from the Liberty written after that change.
