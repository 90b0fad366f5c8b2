Mode tables
===========

The mode-table runner (``edkeep.modes``) applies a table of steps to one cell
in two simulators and counts the outputs that differ from the table. Icarus
Verilog runs the cell's Verilog model from a generated testbench, and ngspice
runs the extracted netlist at one corner with piecewise-linear sources. Every
step sets some inputs and checks some outputs, so the same runner serves the
C-element truth table and the scan sequences of the slices and the register.

Table format
------------

A table is a CSV file in ``tests/cases/modes/``. Lines that start with ``#``
are comments and blank lines are skipped. The first remaining line is the
header, and every line after it is one step, applied in file order.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Contents
   * - ``step``
     - Step name, required, first column. Letters, digits, ``_``, ``.`` and
       ``-`` only, and unique within the table.
   * - ``note``
     - Optional free text, not read by the runner.
   * - input pin
     - ``0`` or ``1`` drives the pin from this step on. Blank or ``-`` leaves
       it unchanged. The first step must set every input.
   * - output pin
     - ``0`` or ``1`` is the expected value at the end of the step. ``-``
       means not checked. A blank output is an error, so a forgotten value
       is never read as "not checked".

The direction of each pin is taken from the ``*.PININFO`` line of the cell's
CDL. Every input of the cell must have a column, outputs may be left out, and
supply pins (``VDD``, ``VSS``) must not appear. A table that checks no output
is rejected.

A table is refused, with the file name and line number, for an unknown or
repeated column, a value other than those above, a missing or repeated step
name, or a row whose field count differs from the header. Nothing is
simulated in that case.

Timing and levels
-----------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Option
   * - step length
     - 10 ns
     - ``--step-ns``
   * - input edge (ngspice)
     - 100 ps
     - ``--edge-ns``
   * - sampling point
     - end of step less one edge
     -
   * - logic 1
     - above 90 % of VDD
     -
   * - logic 0
     - below 10 % of VDD
     -

Inputs change together at the start of a step. Two inputs whose order
matters (for example D before a clock edge) must therefore change in
separate steps. An ngspice sample between the two levels is reported as
undecided and counts as a mismatch. In Icarus an ``x`` or ``z`` output
counts as a mismatch in the same way.

The ngspice run starts from the operating point of the first step's inputs,
with no settling steps, so a table should begin with steps that define every
stored value it later checks. A first step that leaves the state open shows
up as ``x`` in Icarus and as whatever the operating point gives in ngspice.

Running
-------

By hand, from the project root::

   python3 -m edkeep.modes --table tests/cases/modes/table1.csv --cell edk_celem_1 --corner tt

``--corner`` is ``tt`` (``mos_tt``, 3.3 V, 25 C) or ``ss`` (``mos_ss``,
3.0 V, 125 C). The runner writes its own header, copies the PDK's
``.spiceinit`` into each ngspice run folder, and simulates
``build/extracted/CELL.spice``. ``--schematic`` simulates the CDL instead,
with each ``M`` device turned into an ``X`` call of the PDK's subcircuit,
and ``--netlist`` names another file. A slice's CDL calls leaf cells, so
``--schematic`` also reads ``cells/LEAF/LEAF.cdl`` for every subcircuit that
an ``X`` line calls and that is not defined in the file itself, and does the
same within each leaf. A leaf without its CDL stops the run with exit
status 2. The runs go to
``build/modes/CELL/CORNER/TABLE/`` unless ``--dir`` is given. ``--table``
may be repeated, and the count then covers every table.

Under ``signoff`` the same command runs once per corner as a ``[[bench]]``
with ``cell`` set. The runner then reads the corner's models from
``$SIGNOFF_HEADER``, the cell from ``$SIGNOFF_NETLIST`` and VDD from
``$SIGNOFF_VDD``, works in ``$SIGNOFF_DIR``, and refuses ``--corner``,
``--netlist``, ``--schematic`` and ``--dir``.

.. code-block:: toml

   [[bench]]
   name = "modes_celem"
   cell = "edk_celem_1"
   command = "python3 -m edkeep.modes --table tests/cases/modes/table1.csv --cell edk_celem_1"

Each table runs as one Icarus job and one single-threaded ngspice job, each in
its own folder, and the jobs run in parallel.

Output
------

One line is printed for each mismatch, then one summary line per table, and
last the figure judged by the specification row::

   mismatch  table1_one_wrong  step 7 q0_hold_10  icarus  Y  expected 1  seen 0
   mismatch  table1_one_wrong  step 7 q0_hold_10  ngspice  Y  expected 1  seen 0 (0.000 V)
   table1_one_wrong on edk_celem_1 at tt (extracted): 9 steps, 9 checks, icarus 1 and ngspice 1 mismatching
   mismatches = 2

``mismatches`` is the sum over both simulators and every table. The exit
status is 0 whenever the count was made, whatever its value. The runner
exits with status 2 and prints the reason, without a count, when the count
cannot be made: a garbled table, a missing table, schematic, model or
netlist, a netlist whose ports differ from the schematic's pins, a tool
missing from ``PATH``, a compile or ngspice error, a time-out (``--minutes``,
10 by default), or a sample that a simulator did not print.

Table 1
-------

``table1.csv`` is the C-element truth table of "CSER: BISER-Based Concurrent
Soft-Error Resilience" (Section 2, Table 1). O1, O2 and Q of the paper are A,
B and Y of ``edk_celem_1``, which inverts when its inputs are equal. Each step
moves one input, so the sequence passes through all eight single-input
transitions, and each unequal row is checked holding 1 and holding 0.

.. list-table::
   :header-rows: 1
   :widths: 25 10 10 10 45

   * - Step
     - A
     - B
     - Y
     - Row of Table 1
   * - ``q1_set``
     - 0
     - 0
     - 1
     - 0, 0 gives 1
   * - ``q1_hold_01``
     - 0
     - 1
     - 1
     - 0, 1 keeps 1
   * - ``q1_back``
     - 0
     - 0
     - 1
     - 0, 0 gives 1
   * - ``q1_hold_10``
     - 1
     - 0
     - 1
     - 1, 0 keeps 1
   * - ``q0_set``
     - 1
     - 1
     - 0
     - 1, 1 gives 0
   * - ``q0_hold_01``
     - 0
     - 1
     - 0
     - 0, 1 keeps 0
   * - ``q0_back``
     - 1
     - 1
     - 0
     - 1, 1 gives 0
   * - ``q0_hold_10``
     - 1
     - 0
     - 0
     - 1, 0 keeps 0
   * - ``q1_again``
     - 0
     - 0
     - 1
     - 0, 0 gives 1

Table 1 with test mode
----------------------

``table1_te.csv`` runs the same truth table on ``edk_celemt_1``, whose TE
input is the TEST signal of the BISER cell (Section 2 of the same paper).
Its first nine steps are those of ``table1.csv`` with TE = 0. Two more steps
return Y to a held 0, and the rest exercise the bypass. A step whose Y
differs from what a C-element without TE would show is marked in the last
column.

.. list-table::
   :header-rows: 1
   :widths: 25 8 8 8 8 43

   * - Step
     - A
     - B
     - TE
     - Y
     - Purpose
   * - ``q1_set`` to ``q1_again``
     - 
     - 
     - 0
     - 
     - the nine steps of ``table1.csv``
   * - ``q0_again``
     - 1
     - 1
     - 0
     - 0
     - 1, 1 gives 0
   * - ``q0_hold_01_again``
     - 0
     - 1
     - 0
     - 0
     - 0, 1 keeps 0
   * - ``te_on_a0_b1``
     - 0
     - 1
     - 1
     - 1
     - TE rises on a held 0 (differs)
   * - ``te_a1_b1``
     - 1
     - 1
     - 1
     - 0
     - Y = !A
   * - ``te_a0_b1``
     - 0
     - 1
     - 1
     - 1
     - Y = !A with B = 1 (differs)
   * - ``te_a0_b0``
     - 0
     - 0
     - 1
     - 1
     - Y = !A
   * - ``te_a1_b0``
     - 1
     - 0
     - 1
     - 0
     - Y = !A with B = 0 (differs)
   * - ``te_off_keeps_0``
     - 1
     - 0
     - 0
     - 0
     - TE falls in a holding state, Y keeps 0
   * - ``q1_set_after_test``
     - 0
     - 0
     - 0
     - 1
     - 0, 0 gives 1
   * - ``q1_hold_10_again``
     - 1
     - 0
     - 0
     - 1
     - 1, 0 keeps 1
   * - ``te_on_a1_b0``
     - 1
     - 0
     - 1
     - 0
     - TE rises on a held 1 (differs)
   * - ``te_a0_b0_again``
     - 0
     - 0
     - 1
     - 1
     - Y = !A
   * - ``te_a0_b1_again``
     - 0
     - 1
     - 1
     - 1
     - Y = !A
   * - ``te_off_keeps_1``
     - 0
     - 1
     - 0
     - 1
     - TE falls in a holding state, Y keeps 1
   * - ``q0_after_test``
     - 1
     - 1
     - 0
     - 0
     - 1, 1 gives 0

BISER slice
-----------

``biser.csv`` takes ``edk_biser``, the BISER cell of Fig. 1 of "CSER:
BISER-Based Concurrent Soft-Error Resilience" (Section 2), through system,
shift, update, capture and economy mode and back to system mode in 78 steps.
The slice is built from the leaf cells as follows.

.. list-table::
   :header-rows: 1
   :widths: 12 18 25 25 20

   * - Latch
     - Cell
     - Port 1
     - Port 2
     - Output
   * - PH2
     - ``edk_dlat_1``
     - D while CLK_SYS = 0
     -
     - inverted
   * - PH1
     - ``edk_dlat2_1``
     - PH2 output while CLK_SYS = 1
     - O2 while UPDATE = 1
     - O1, non-inverting
   * - LA
     - ``edk_dlat2_1``
     - SI while SCA = 1
     - D while CAPTURE & !CLK_SCAN
     - non-inverting
   * - LB
     - ``edk_dlat_1``
     - LA output while SCB | CLK_SCAN
     -
     - O2, inverted

The C-element (``edk_celemt_1``) gives Q = !O1 when O1 = O2 or TEST = 1 and
holds Q otherwise. SO is driven by an inverter on O2, so SI to SO, SI to Q
after an update and D to SO are all non-inverting.

CLK_SYS and CLK_SCAN always carry the same value, because both come from one
CLK. Apart from that pair one input changes per step, so a data input does
not change in the same step as the enable that samples it. CLK_SYS and
UPDATE are not high together, SCA is not raised while CAPTURE = 1 with CLK
low, and SCA and SCB do not overlap. Q is checked at each step from the
first write on, and SO at each step where LB holds a written bit (154
checks).

.. list-table::
   :header-rows: 1
   :widths: 22 13 35 30

   * - Steps
     - Mode
     - Inputs
     - Checks
   * - ``power_up`` to ``sys_low5``
     - system
     - TEST = 0, CAPTURE = 1. Five CLK pulses with D = 0, 1, 0, 1, 0, and
       one change of D while CLK is high.
     - Q and SO take D at each rising edge and hold otherwise. SO holds when
       CLK falls after D has changed, because LB closes before LA opens.
   * - ``test_on``, ``capture_off``
     - test
     - TEST rises, then CAPTURE falls.
     - Q and SO hold.
   * - ``shift1_si`` to ``shift6_scb_off``
     - shift
     - CLK = 0. SI = 1, 1, 0, 1, 0, 0, each bit loaded by an SCA pulse and
       then an SCB pulse.
     - SO holds through the SCA pulse and equals the new bit from the SCB
       pulse on. Q holds.
   * - ``update1``, ``update2``
     - update
     - One UPDATE pulse after the fourth and one after the sixth bit.
     - Q takes the last shifted bit (1, then 0).
   * - ``capture_d1`` to ``capture_done``
     - capture
     - D = 1 with CAPTURE = 0, then CAPTURE = 1, one CLK pulse, and
       CAPTURE = 0.
     - Q and SO take D = 1 at the same edge.
   * - ``economy_on`` to ``economy_low3``
     - economy
     - SCB = 1, CAPTURE = 0, TEST = 1. Three CLK pulses with D = 0, 1, 0.
     - Q follows D every cycle. SO holds the captured 1.
   * - ``return_scb_off`` to ``return_test_off``
     - return
     - SCB falls and CAPTURE rises. TEST stays 1 for two CLK pulses and
       then falls.
     - SO follows the flip-flop again, and Q holds when TEST falls.
   * - ``system_d0`` to ``system_low2``
     - system
     - TEST = 0. Two CLK pulses with D = 0, 1.
     - Q and SO take D, which needs O2 to agree with O1 again.

The bench ``modes_biser`` of ``signoff/edkeep.toml`` runs the table on the
extracted slice at tt and ss, and the specification row ``biser_modes``
judges its mismatches. The unit tests run it on the schematic at tt.

MBISER slice
------------

``mbiser.csv`` takes ``edk_mbiser``, the MBISER cell of Figs. 2 and 3 of
"CSER: BISER-Based Concurrent Soft-Error Resilience" (Sections 3.1 and 3.2),
through Tables 2 and 3 of that paper and through every entry into system
mode in 160 steps. The slice is ``edk_biser`` with two changes. LB is
enabled by SCB | (CLK_SCAN & CAPTURE), so with CAPTURE = 0 the clock no
longer moves the scan portion, and LA's port 1 takes SDI while SHIFT = 1 and
the inverse of O1 while SHIFT = 0. O1 = !Q once Q has settled, so Load O1
followed by one SCB pulse gives SDO = Q, and a restore through UPDATE writes
O2 = !Q into PH1 and leaves Q as it was.

CLK_SYS and CLK_SCAN always carry the same value. Apart from that pair one
input changes per step, except where CAPTURE rises together with CLK, which
is the latest that CAPTURE can rise before an edge. Q is checked at every
step once it is known, and SDO at every step where LB holds a known bit (311
checks). LA's value at power-up is unknown, so SDO is first checked after
the second rising edge.

.. list-table::
   :header-rows: 1
   :widths: 22 13 35 30

   * - Steps
     - Mode
     - Inputs
     - Checks
   * - ``power_up`` to ``up_test_off``
     - entry from an all-low start
     - Every input low but TEST, which the control column drives as
       TEST | !CAPTURE = 1. D rises, then CAPTURE rises together with the
       first CLK edge, D falls, a second edge, and TEST falls.
     - Q follows the flip-flop through TEST = 1 from the first edge. SDO is
       D from the second edge.
   * - ``sys_d1`` to ``sys_low3``
     - system
     - TEST = 0, CAPTURE = 1. Three CLK pulses with D = 1, 0, 1, and one
       change of D while CLK is high.
     - Q and SDO take D at each rising edge and hold otherwise.
   * - ``snap_test_on`` to ``snap_low2``
     - snapshot, Load D (Table 2)
     - TEST rises, D = 0, one CLK edge with CAPTURE = 1, and CAPTURE falls
       while CLK is high. One more CLK pulse with D = 1.
     - Q and SDO take 0 at the Load D edge. At the next edge Q takes 1 and
       SDO keeps the loaded 0.
   * - ``snap_shift_on`` to ``snap3_scb_off``
     - snapshot, shift (Table 2)
     - SHIFT = 1. Three bits, SDI = 1, 0, 1, each loaded by an SCA pulse and
       then an SCB pulse, with CLK pulses and D toggling in between. The
       first bit has one CLK pulse between SCA and SCB, the second two, and
       the third has its SCA pulse while CLK is high.
     - Q follows D at every edge. SDO does not move between an SCA pulse
       and the next SCB pulse, once with LB holding 0 and LA 1
       (``snap1_edge``, ``snap3_sca``) and once with LB holding 1 and LA 0
       (``snap2_edge``, ``snap2_edge_b``), and takes the new bit at the SCB
       pulse.
   * - ``exit_shift_off`` to ``sys2_low2``
     - entry from snapshot
     - SHIFT = 0 and D falls. CAPTURE rises together with the next CLK
       edge, then a second edge, and TEST falls. Two more CLK pulses with
       D = 1, 0 and TEST = 0.
     - Q takes D at the first edge through TEST = 1. SDO is not checked
       until the second edge, because CAPTURE rising with CLK races LA's
       enable, and is D from there on.
   * - ``eco_test_on`` to ``eco_test_off``
     - economy, and entry from economy
     - TEST rises, D = 1, CAPTURE falls, SCB = 1. Four CLK pulses with
       D = 1, 0, 1, 0. SCB falls, CAPTURE rises, two CLK pulses, TEST
       falls.
     - Q follows D every cycle and SDO holds 1. After the exit Q and SDO
       take D at each edge.
   * - ``test_on`` to ``sh2_scb_off``
     - test, Shift SDI (Table 3) and update
     - CLK = 0, CAPTURE = 0, SHIFT = 1. SDI = 0 by an SCA and an SCB
       pulse, an UPDATE pulse, then SDI = 1 by an SCA and an SCB pulse.
     - SDO takes each bit at its SCB pulse. Q takes the shifted 0 at the
       update and keeps it while LB takes 1.
   * - ``load1_shift_off`` to ``restore1_off``
     - Load O1 (Table 3) and restore, Q = 0
     - SHIFT = 0, an SCA and an SCB pulse, an UPDATE pulse.
     - SDO = Q = 0 after the SCB pulse, over the 1 that LB held. Q keeps 0
       through the restore.
   * - ``sh3_shift_on`` to ``sh4_scb_off``
     - Shift SDI and update
     - SHIFT = 1. SDI = 1 shifted and updated, then SDI = 0 shifted.
     - Q takes 1 at the update and keeps it while LB takes 0.
   * - ``load2_shift_off`` to ``restore2_off``
     - Load O1 and restore, Q = 1
     - SHIFT = 0, an SCA and an SCB pulse, an UPDATE pulse.
     - SDO = Q = 1 after the SCB pulse, over the 0 that LB held. Q keeps 1
       through the restore.
   * - ``cap_d0`` to ``load3_scb_off``
     - capture, then Load O1
     - D = 0, one CLK pulse with CAPTURE = 1, a 1 shifted in over the
       captured 0, then Load O1.
     - SDO = Q = 0: Load O1 reads the captured response from PH1, not from
       LB.
   * - ``ret_d1`` to ``system_low2``
     - entry from test mode, then system
     - CAPTURE rises, two CLK pulses with D = 1, 0, TEST falls, two CLK
       pulses with D = 1, 0.
     - Q and SDO take D at each edge.

The bench ``modes_mbiser`` of ``signoff/edkeep.toml`` runs the table on the
extracted slice at tt and ss, and the specification row ``mbiser_modes``
judges its mismatches. The unit tests run it on the schematic at tt. The
fault ``snapshot_and_bypassed`` of ``signoff/edkeep.toml`` removes the
snapshot AND gate from the schematic and the layout, so that LB is enabled
by SCB | CLK_SCAN, and must make ``mbiser_modes`` fail.

Results
-------

Every ``signoff run signoff/edkeep.toml`` runs the benches ``modes_celem`` (``table1.csv`` on ``edk_celem_1``) and ``modes_celemt`` (``table1_te.csv`` on ``edk_celemt_1``) at tt and ss on the extracted netlists. The specification rows ``celem_table1`` and ``celemt_table1`` require ``mismatches`` to be 0 at both corners. The benches ``modes_biser`` and ``modes_mbiser`` run ``biser.csv`` and ``mbiser.csv`` on the extracted slices in the same way, judged by the rows ``biser_modes`` and ``mbiser_modes``. The counts of the latest run are in ``build/signoff/edkeep/report.json``.

Tests
-----

``tests/test_modes.py`` runs the runner on the inputs in
``tests/cases/modes/``:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Input
     - Expected result
   * - ``table1.csv``, schematic, tt and ss
     - ``mismatches = 0``
   * - ``table1_one_wrong.csv`` (``q0_hold_10`` expects 1)
     - exactly one mismatch in Icarus and one in ngspice, ``mismatches = 2``
   * - ``celem_nand.v`` in place of the model
     - ``q0_hold_01`` and ``q0_hold_10`` in Icarus only
   * - ``celem_midrail.spice`` (Y at VDD/2)
     - nine undecided ngspice samples, ``mismatches = 9``
   * - ``table1_te.csv`` on ``edk_celemt_1``, schematic, tt and ss
     - ``mismatches = 0``
   * - ``table1_te_one_wrong.csv`` (``te_a1_b0`` expects 1)
     - exactly one mismatch in Icarus and one in ngspice, ``mismatches = 2``
   * - ``celemt_no_bypass.v`` (TE left out) in place of the model
     - ``te_on_a0_b1``, ``te_a0_b1``, ``te_a1_b0``, ``te_off_keeps_0`` and
       ``te_on_a1_b0`` in Icarus only
   * - ``table1.csv`` on ``edk_celemt_1``
     - exit status 2, TE has no column
   * - ``biser.csv`` on ``edk_biser``, schematic, tt
     - ``mismatches = 0``
   * - ``biser_one_wrong.csv`` (``economy_edge1`` expects Q = 1)
     - one mismatch in Icarus and one in ngspice, both at
       ``economy_edge1``, ``mismatches = 2``
   * - ``biser_garbled.csv`` (``shift2_sca`` one field short)
     - exit status 2, message with file and line
   * - ``mbiser.csv`` on ``edk_mbiser``, schematic, tt
     - ``mismatches = 0``
   * - ``edk_biser`` with the CDL of ``edk_dlat2_1`` missing
     - exit status 2, the missing leaf schematic named
   * - ``table1_unchanged.csv`` (blank and ``-`` inputs)
     - ``mismatches = 0`` and the expected PWL source
   * - ``garbled_*.csv``
     - exit status 2, message with file and line
   * - ``celem_broken.spice``, a missing netlist, a missing ``iverilog``,
       a missing PDK, a time-out, no corner
     - exit status 2, no count printed
