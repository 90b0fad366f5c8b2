Characterisation
================

The characteriser (``edkeep.char``) simulates each cell's extracted netlist in
ngspice and writes one Liberty file for each corner. The Verilog generator
(``edkeep.verilog``) then copies each hand-written Verilog model and fills its
``specify`` block from the typical Liberty file. Both are plain Python with no
package beyond the standard library.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Command
     - Result
   * - ``python3 -m edkeep.char --corner tt --out build/lib/edkeep_tt_3p30V_25C.lib --corner ss --out build/lib/edkeep_ss_3p00V_125C.lib``
     - typical and slow Liberty files, from one pool of ngspice runs
   * - ``python3 -m edkeep.char.profile --work build/char``
     - runs, trials and times of the last characterisation, by cell and kind
   * - ``python3 -m edkeep.verilog --lib build/lib/edkeep_tt_3p30V_25C.lib --cell NAME --source cells/NAME/NAME.v --out build/verilog/NAME.v``
     - Verilog model with generated path delays

The cells are the ``[library] cells`` list of ``signoff/edkeep.toml`` unless
``--cells A,B`` is given. Each cell's netlist is ``build/extracted/NAME.spice``,
as written by ``signoff extract``, and its area is the ``SIZE`` of
``build/lef/NAME.lef``. Before a layout exists, ``--schematic`` simulates the
CDL schematic instead, with every ``M`` device line turned into a call of the
kit's ``sg13_hv_nmos`` or ``sg13_hv_pmos`` subcircuit. A library built that way
says so in its ``comment`` attribute and must not be committed. ``--seed
FILE``, given once for each corner, names a Liberty file whose setup and hold
start the searches of that corner. ``make liberty`` passes the committed
files. The ngspice decks and logs are kept under ``build/char/CORNER/CELL/``,
one folder for each arc, quiet edge, constraint row, pulse width and leakage
run, and each run leaves its wall and CPU time beside its log
(``NAME.time``).

Corners
-------

The corners are read from the configuration, so they always match the ones
that sign-off simulates. The model lines are the ones that the sign-off tool
writes into its own decks: every section of the kit's corner libraries
(``cornerMOSlv``, ``cornerMOShv``, ``cornerRES``, ``cornerCAP``, ``cornerHBT``,
``cornerDIO``) and the bond-pad library. Only ``cornerMOShv`` bears on the
present cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Library
     - MOS section
     - Passive sections
     - VDD
     - Temperature
   * - tt
     - ``edkeep_tt_3p30V_25C``
     - ``mos_tt``
     - ``res_typ``, ``cap_typ``
     - 3.3 V
     - 25 C
   * - ss
     - ``edkeep_ss_3p00V_125C``
     - ``mos_ss``
     - ``res_wcs``, ``cap_wcs``
     - 3.0 V
     - 125 C

Each run folder gets a copy of the kit's ``.spiceinit`` with
``set num_threads=1`` added, and ngspice runs with ``PDK=ihp-sg13g2``. The
transient options are ``method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``.

Measurement conditions
----------------------

The Liberty header states the conditions below, and every table entry is
measured under them.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Value
   * - ``input_threshold_pct_rise``, ``input_threshold_pct_fall``
     - 50
   * - ``output_threshold_pct_rise``, ``output_threshold_pct_fall``
     - 50
   * - ``slew_lower_threshold_pct_rise``, ``slew_lower_threshold_pct_fall``
     - 20
   * - ``slew_upper_threshold_pct_rise``, ``slew_upper_threshold_pct_fall``
     - 80
   * - ``slew_derate_from_library``
     - 1
   * - driver waveform
     - a straight rail-to-rail ramp (no ``normalized_driver_waveform`` group)

An input slew of S therefore is a ramp of S / 0.6 from rail to rail. The
ramp starts 50 ps into the run (2.15 ns for a held state, as below). The run lasts until 1.5 ns plus 100 kOhm times
the load after the ramp ends, and the output must then lie within 2 % of VDD
of its final rail, or the run is an error. The largest time step is one
twentieth of the ramp.

Every run starts from a DC operating point with ``.ic`` on each output at the
level of the state before the edge. A held state of a C-element (inputs
unequal, keeper holding Y) is not started at its own operating point, because
there the node between the stack devices has charged as far as it would after
an endless hold. That makes the A edge out of the held state about 5 % slower
than after a hold of a few nanoseconds (``edk_celemt_1`` at ss, 0.8 ns slew,
1 fF). The run therefore starts in the neighbouring state that sets Y to the
same level, one other input moves into the held state over 0.1 ns from 50 ps,
and the measured edge starts 2 ns after that move ends. The delay, transition and energy are
taken from the measured edge on. No other settling cycles are simulated. All
25 points of one arc run in one ngspice process, which changes the input
waveform and the load with ``alter`` between transients.

Table index
-----------

Every delay, transition and energy table uses the same 5 by 5 template.

.. list-table::
   :header-rows: 1

   * - Axis
     - Variable
     - Values
   * - ``index_1``
     - ``input_net_transition``
     - 0.05, 0.12, 0.3, 0.8, 2 ns
   * - ``index_2``
     - ``total_output_net_capacitance``
     - 0.001, 0.003, 0.007, 0.02, 0.05 pF

The energy tables have the same index under the ``power_lut_template``
``energy_template_5x5``, whose slew axis is named ``input_transition_time``,
because OpenSTA's internal power model takes no other name for it (clock tree
synthesis in OpenROAD stops on ``input_net_transition`` there).

Both axes are close to geometric, with a ratio of about 2.5. The smallest
slew is near the fastest edge that these hv cells produce (about 20 ps at
1 fF), and 2 ns covers the slowest output edge of the C-element at the slow
corner into the largest load (about 1.4 ns). The smallest load is a short wire,
one input pin of these cells is about 6 fF, and 50 fF is a fan-out of about
eight. Each output's ``max_capacitance`` is the largest load, and
``default_max_transition`` is the largest slew, so tools never extrapolate.

Quantities
----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Liberty entry
     - Definition
   * - ``cell_rise``, ``cell_fall``
     - Time from the input's 50 % crossing to the output's 50 % crossing.
       With slow input ramps it can be negative, because the cells switch
       well before the input reaches half of VDD.
   * - ``rise_transition``, ``fall_transition``
     - Time between the output's 20 % and 80 % crossings.
   * - ``rise_capacitance``, ``fall_capacitance``
     - Charge delivered by the input source over the whole run, divided by
       VDD, at the first slew and the first load. This includes the Miller
       charge. Where several arcs move an input on the same edge, the largest
       is taken. An input edge that moves no output from any stable state
       takes the largest charge of its quiet runs (below).
       ``capacitance`` is the larger of the two.
   * - ``internal_power`` of an input pin
     - VDD times the charge that VDD delivers over an input edge that leaves
       every output where it was (a quiet edge), less the final standing
       current, in a 1 by 5 table over the input slews
       (``input_energy_template_5``). Every stable state and input pin whose
       edge is quiet gets a run of all five slews at the first load, with the
       outputs required to stay within 2 % of VDD. The group's ``when``
       names the levels of the other inputs, and for a cell with state also
       the outputs. Edges that move an output keep their energy in the
       output's ``internal_power``, so the inverter and the buffer have no
       input group.
   * - ``leakage_power``
     - DC power from every source (supply and inputs) in one stable state,
       with ``gmin`` at 1e-15. Every stable state gets its own group.
       ``cell_leakage_power`` is the mean of the states.
   * - ``rise_power``, ``fall_power``
     - VDD times the charge that VDD delivers from the start of the ramp to
       the end of the run, less the final standing current over the same
       time, less C V\ :sup:`2` of the load for every output that rises. The
       values are in pJ (capacitive load unit times voltage unit squared).

The VDD definition of energy puts the gate charge that the input pushes into
VDD on the falling output edge. The inverter's ``fall_power`` is therefore
slightly negative at fast input slews, while the sum of ``rise_power`` and
``fall_power`` is the energy of one full cycle.

Arcs and side states
--------------------

The cell table (``edkeep/char/cells.py``) gives each cell's inputs and output
functions, and for a stateful cell its Liberty ``statetable``. From this the
characteriser lists every stable state and every single input edge that moves
an output. Each such edge is one ngspice run over the whole grid.

For a combinational cell, the edges that differ only in the levels of the
other inputs are merged into one ``timing`` group without ``when``, and each
table entry is the largest of them, so the table holds the slowest side state.
For a stateful cell, each side state gets its own ``timing`` and
``internal_power`` group with a ``when`` condition on the other inputs, and the
group holds only the tables of the edges that can happen under it.
The ``timing_sense`` of each group is taken from the edges under its own
``when``, so an input that moves the output both ways, depending on the other
inputs, gets a unate sense in each group rather than ``non_unate``.

The C-element
-------------

``edk_celem_1`` is written as a ``statetable`` with the internal node ``IQ``,
and its output ``Y`` has ``state_function : "IQ"``::

   statetable ("A B", "IQ") {
     table : "L L : - : H, H H : - : L, L H : - : N, H L : - : N";
   }

Its arcs are conditional, as the table below shows. Each timing group holds
one delay table and one transition table.

.. list-table::
   :header-rows: 1

   * - Related pin
     - ``when``
     - Tables
     - Edge
   * - A
     - ``B``
     - ``cell_fall``, ``fall_transition``
     - A rises with B = 1, Y falls
   * - A
     - ``!B``
     - ``cell_rise``, ``rise_transition``
     - A falls with B = 0, Y rises
   * - B
     - ``A``
     - ``cell_fall``, ``fall_transition``
     - B rises with A = 1, Y falls
   * - B
     - ``!A``
     - ``cell_rise``, ``rise_transition``
     - B falls with A = 0, Y rises

The leakage states are the two states set by the inputs (``!A & !B`` and
``A & B``) and the four held states, whose conditions also name Y (for example
``!A & B & Y``).

A ``latch`` group was not chosen. It needs an enable and a data input, but A
and B play the same part in a C-element, so either choice misstates the cell.
It also makes timing tools treat the enable as a clock pin and expect setup
and hold checks that the C-element does not have. The statetable states the
behaviour exactly, with no pin singled out. OpenSTA 3.1 reads it with no
warning, and lists ``IQ`` as an internal port. Yosys reads it with
``read_liberty -lib``. Without ``-lib``, Yosys stops at ``Y`` because it does
not take ``state_function`` as a function, so the C-element cannot be mapped
by Yosys from this library.

Latches
-------

A latch is given in the cell table as its output, its polarity and its
(data, enable) ports. ``edk_dlat_1`` has one port (D, G) and the inverting
output QN. ``edk_dlat2_1`` has two ports (D1, G1) and (D2, G2), of which at
most one enable is high, and the output Q.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Liberty entry
     - Run
   * - ``rising_edge`` arc from each enable
     - The enable rises onto a data level that the latch does not hold, with
       every other enable low. The worst of the other ports' data levels is
       kept.
   * - ``combinational`` arc from each data pin
     - The data pin moves while its enable is high.
   * - ``setup_falling`` and ``hold_falling`` on each data pin
     - The data edge is moved against the 50 % crossing of the falling
       enable. Setup is the least lead at which the new value is stored, hold
       the least lag at which the old value is kept with the output never
       crossing half of VDD. ``rise_constraint`` is the rising data edge.
       Each is a 7 by 5 table over the enable slew and the data slew.
   * - ``min_pulse_width_high`` on each enable
     - The enable pulses high, as wide as asked at half swing, onto a data
       level that the latch does not hold. The larger of the widths that write
       0 and 1 is kept.
   * - ``rise_capacitance``, ``fall_capacitance`` of an enable
     - The falling enable moves no output, so its charge comes from a run of
       its own at the first slew and load.

Setup and hold tables use the template ``constraint_template_7x5``, whose
``index_1`` is the slew of the closing enable edge (``related_pin_transition``,
0.05, 0.12, 0.3, 0.5, 0.8, 1.3 and 2 ns) and ``index_2`` the slew of the data
edge (``constrained_pin_transition``, the five slews of the delay tables). The
slices use the same template. The enable axis has two points more than the
delay tables because a latch closes where its own enable gate switches, which
moves along a curve with the enable slew. On five points, searched from the
closed start below, the straight line between 0.3 and 0.8 ns missed the setup
of D falling on ``edk_dlat_1`` at tt by 4.5 ps at 0.55 ns (84 ps against
88.5 ps), and the line between 0.8 and 2 ns missed it by 5 ps at 1.4 ns and
a data slew of 0.8 ns (73 ps against 78 ps), more than the 5 % or 2 ps that
the Liberty must keep.
A trial starts in the state that the latch has in use. At the DC operating
point the enable is low and the latch holds the old data level, its storage
node and output set by ``.ic``. The enable then rises with a 50 ps edge, stays
high for at least 1.5 ns and until 0.2 ns before the data edge starts, for any
lead up to 2 ns, and falls with the slew of the table row, while the data edge
has the slew of the table column. With the enable already high at the
operating point, as the characteriser started before, the feedback stack
nodes of a clocked inverter sit near VDD where in use they have been pulled
to about a threshold voltage, and the setup of SDI falling on ``edk_mbiser``
at ss came out at 521.9 ps against 566 ps from the closed start. A start that
writes the old value, closes the latch for 2 ns and opens it again gave the
same point within 1 ps as the start from ``.ic`` at four points of
``edk_mbiser`` and ``edk_dlat_1``, and 2 ps less at the two holds listed
under Limitations.

A point passes only where the latch stores the wanted value in every variant
of the trial: from the closed start and from a start with the enable already
high at the operating point (no ``.ic``, the same edges and times), and for
``edk_dlat2_1`` with the other port's data at 0 and at 1. The closed start
alone gave a hold of D1 falling on ``edk_dlat2_1`` that the sign-off arcs
check found short: at tt -113 ps (0.3 ns enable slew, 0.05 ns data slew),
where with D2 = 1 the output still moved at -103.6 ps, and at ss -369 ps
(0.12 ns and 0.8 ns), where from the open start it still moved at
-350.6 ps. Each variant keeps its own ngspice process, and the one that
failed last is run first, so a failing point mostly costs one run.

Each point is found on a lattice of 1 ps between leads of -2 ns and 2 ns. The
search tries the lattice point of a seed and the point below it. Where they do
not straddle the flip point, it walks on with doubling steps until they do and
then halves the last step down to 1 ps. The result is the lowest passing
lattice point above a failing one, so where pass and fail change once along
the lead, the seed changes only the count of trials. The seed is the same
point of the committed Liberty (``--seed``), where that file has a table of
this shape, or else the line through the row's last two results, and a
committed scalar seeds the first point of a row. A rebuild of an unchanged
cell therefore costs two trials a point. A flip point outside the limits is
an error, never a result at the limit. All trials of one row, the five data
slews at one enable slew, run in one ngspice process in pipe mode
(``bisection.log``), which loads the models once and then takes, for each
trial, new enable and data sources (``alter`` of their PWL), a transient and
its measures. These runs use ``method=gear reltol=1e-3 chgtol=1e-16
trtol=1`` with a 100 ps cap on the time step. A script run once on the
tables of the closed start, before the open start below was added, searched
14 points again from the closed start with those options and with
``method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15`` and a 10 ps cap, from
the same seeds, and the two gave the same point or one 1 ps apart at every
one of them.

.. list-table:: Setup and hold points under both sets of options (ps)
   :header-rows: 1

   * - Cell
     - Corner
     - Figure
     - Slews (ns)
     - ``trtol=1``, 100 ps cap
     - ``reltol=1e-5``, 10 ps cap
   * - edk_dlat_1
     - tt, ss
     - setup, D rising
     - 0.3, 0.3
     - 206, 295
     - 206, 295
   * - edk_dlat_1
     - tt, ss
     - hold, D falling
     - 2, 0.05
     - 59, -24
     - 59, -24
   * - edk_dlat2_1
     - tt, ss
     - setup, D2 falling
     - 0.8, 2
     - 436, 514
     - 435, 513
   * - edk_biser
     - tt, ss
     - hold, D rising
     - 0.5, 0.05
     - 69, 101
     - 69, 101
   * - edk_biser
     - tt, ss
     - setup, D falling
     - 0.3, 0.3
     - 72, 81
     - 72, 81
   * - edk_mbiser
     - tt, ss
     - setup, SDI falling
     - 0.05, 0.05
     - 368, 566
     - 368, 566
   * - edk_mbiser
     - tt, ss
     - hold, D falling
     - 2, 2
     - -216, -65
     - -215, -64
 Each trial starts from its own operating point, so it gives what
a run of its own would give, and ``tests/test_latch.py`` and
``tests/test_block.py`` compare one search of ``edk_dlat_1`` and one of
``edk_biser`` with separate runs. A trial whose output ends at neither rail,
a failed simulation or a missing measure stops the search with an error that
names the trial.

The pulse width is found by a bisection of six steps from 0 to 0.8 ns, so the
last step is 12.5 ps, with 50 ps edges on data and enable. Both ends are
simulated first, and a bracket that does not hold the flip point is an error.

A closed latch holds its value in a loop that the output does not set, so a
run that starts closed gets ``.ic`` on the storage node ``m`` of the schematic
as well as on the output. The pulse-width runs write the old value through the
enable first, because the charge left in the clocked-inverter stacks makes the
pulse that overwrites it longer than a start from ``.ic`` shows (112.5 ps against
100 ps for writing a 1 into the ``edk_dlat_1`` schematic at tt).
The held leakage states are pinned the same way and read after 1 us of
transient, because the operating point alone falls into the other state of
the loop.

``edk_dlat_1`` uses a ``latch ("IQ", "IQN")`` group with ``enable : "G"`` and
``data_in : "D"``, and QN has ``function : "IQN"``. A ``latch`` group has one
enable, so ``edk_dlat2_1`` uses a statetable instead, with Q as
``state_function : "IQ"``::

   statetable ("D1 G1 D2 G2", "IQ") {
     table : "L H - L : - : L, H H - L : - : H, - L L H : - : L, - L H H : - : H, - L - L : - : N";
   }

The rows with both enables high are left out, and the sign-off configuration
states the same rule as ``legal = "!(G1 & G2)"``. The Verilog generator writes
an edge path ``(posedge G => (QN : D))`` for each enable, ``$setuphold`` with
the larger of the rising and falling constraints at the middle entry of their
tables (0.3 ns on enable and data), and ``$width`` for the pulse width.

The C-element with test bypass
------------------------------

``edk_celemt_1`` adds the input TE to the same statetable. With TE = 1 the
node follows A alone::

   statetable ("A B TE", "IQ") {
     table : "L - H : - : H, H - H : - : L, L L L : - : H, H H L : - : L, L H L : - : N, H L L : - : N";
   }

Every ``when`` names both other inputs, which gives eight timing groups.

.. list-table::
   :header-rows: 1

   * - Related pin
     - ``when``
     - ``timing_sense``
     - Edges
   * - A
     - ``!B & !TE``
     - ``negative_unate``
     - A falls, Y rises
   * - A
     - ``B & !TE``
     - ``negative_unate``
     - A rises, Y falls
   * - A
     - ``!B & TE``, ``B & TE``
     - ``negative_unate``
     - A rises and Y falls, or A falls and Y rises
   * - B
     - ``!A & !TE``
     - ``negative_unate``
     - B falls, Y rises
   * - B
     - ``A & !TE``
     - ``negative_unate``
     - B rises, Y falls
   * - TE
     - ``!A & B``
     - ``positive_unate``
     - TE rises on a held 0, Y rises
   * - TE
     - ``A & !B``
     - ``negative_unate``
     - TE rises on a held 1, Y falls

A falling TE never moves Y. With A = B the stack that drives Y stays on
through B, and with A different from B both stacks turn off and the keeper
holds the level that A had set. Its ``fall_capacitance`` therefore comes from the
runs of the edge alone, from each of the four states with TE = 1, and the
energy of that edge is not in the library. There are ten leakage states: the
eight input vectors, with the two holding vectors under TE = 0 split by Y.

Slices
------

A slice is described to Liberty by one ``statetable`` whose internal nodes are
its storage loops. For ``edk_biser`` they are IPH2 (ph2_qn, the PH2 output),
IPH1 (O1), ILA (the LA output), ILB (O2) and IQ (Q), and the outputs are
``Q = IQ`` and ``SO = !ILB``. One ``latch`` or ``ff`` group holds one storage
element, so it cannot describe four latches and a C-element, while the
statetable gives the settled next state of all five loops for every legal
input vector and every state. ``signoff``'s logic check simulates the slice
against this function and the Verilog model, and its liberty check derives
from it which input edges move which output, so a missing arc is found. The
characteriser writes the table from the Python model of the slice
(``edkeep/char/block.py``), one group of rows for each legal level of the
control inputs, with an input or node left as ``-`` wherever the next state
does not depend on it. A unit test checks that every legal vector and state
meets exactly one row and that the row gives the model's answer.

The table covers the legal input space of the slice, which the sign-off
configuration states as ``legal`` and the datasheet lists. CLK_SYS and
CLK_SCAN switch together, because both come from the one CLK of the control
column, which buffers it onto two tracks only so that one strike cannot open
both halves. SCA and SCB never run with the clock (Section 2 of "CSER:
BISER-Based Concurrent Soft-Error Resilience"), UPDATE is raised only with
the clock low, SCA and SCB never overlap, and neither two-port latch opens
both ports (SCA and CAPTURE, SCB and CAPTURE). TEST is high whenever CAPTURE
is low, as the control column drives the slices' TE (TEST | !CAPTURE). With
TEST and CAPTURE both low, LA no longer takes D, so at a clock edge O1 and O2
change to different values at different times, and the C-element can catch
the moment at which they are equal. The logic check showed exactly that (Q
went to 1 where the function holds 0) before the rule was added. Every arc,
constraint and quiet edge of a clock pin moves both clock pins. The sign-off
configuration also gives the power-up state (``start``): every loop at 0,
which the Liberty statetable takes as its first state and the Verilog
model's primitives as their ``initial`` value. Without it the liberty check
reported that no state follows from the Liberty function.

Sixteen input edges move an output in that space, in eight timing groups:
CLK_SYS and CLK_SCAN each to Q and SO, SCB to Q and SO, UPDATE to Q (all
``rising_edge``) and TEST to Q (``combinational``, non-unate, on the rising
edge only). The two clock pins give the same tables, because they move
together. SCA has no arc to SO, because LB is closed whenever SCA is high,
and D and SI reach the outputs only through a clock edge.

Each arc edge has many side states, up to 48. The delay of an arc must be
that of its slowest side state, so the characteriser first runs every
candidate at the middle point of the grid (0.3 ns, 7 fF). It then runs the
3 by 3 table (0.05, 0.3 and 2 ns, and 1, 7 and 50 fF) in the slowest state
and in up to two more whose delay there is within 15 % of it, and writes the
largest value of each point. Each arc edge therefore has one table, with no
``when``. One state alone was not enough: at 50 fF a
state that is not the slowest at 7 fF gave an SCB to Q delay 7.5 % longer
than the table.
Candidates that differ only in the level of D or SI while no open latch port
takes that input are run once. CLK_SCAN has no runs of its own: every arc,
quiet edge and constraint of CLK_SYS moves both clock pins, and the same run
gives the tables of both and the gate charge of each, as the Liberty's
``comment`` states. Each run starts from ``.ic`` lines that set
the storage nets of every closed loop, and leaves open latches to their
inputs.

Setup and hold are 7 by 5 tables found by the search of the latches, judged
on the storage nets that the closing edge leaves. The clock edge closes PH2
(``xph2_m``) and, through the scan clock inverter and the AND2, LA
(``xla_m``), and D must reach both in time, so a trial passes only when both
nets keep the wanted level. Judged on LA alone, the setup of D was 22 ps at
tt, and the sign-off arcs check still saw Q move at 51 ps, because PH2
closes first. Each half closes where its own enable gate switches, and the
two gates move differently with the clock slew, so the constraints of D do
not follow the slew in a straight line (setup of D falling on ``edk_mbiser``
at tt: 66 ps at a 0.05 ns clock slew, -4 ps at 0.8 ns and 6 ps at 2 ns). The
trial starts with the clock high at the operating point, PH2 and LA closed
and holding the old level of D, and with PH1, LB and Q set as after normal
operation. The result is written against CLK_SYS and against CLK_SCAN. SI is
checked against the fall of SCA on ``xla_m``, starting with SCA low and LA
holding the old level in the shift state.

Leakage is written for a sample of twelve states, two stored values in each
of the system mode with the clocks low and high, with D at 0 and 1, the shift
state and the economy state, each with a ``when`` over the inputs and both
outputs. The energy of every input is measured for a rise and the fall back
from the first of those states in which neither edge moves an output, and
written under a ``when`` over the other inputs.

A candidate side state can be reached from several stored states. Where one
of them rests as after normal operation (O1 = O2 and Q = !O1), the search
starts from it. The first state found for CLK_SYS to Q rising had O1 and O2
apart with Q held by the keeper, so PH1 did not switch in that run, and the
``rise_power`` of that arc came out about 25 % below a direct run of the
slice over whole clock cycles (ratios chapter). UPDATE and TEST move Q only
from a state with O1 and O2 apart, so their arcs keep such a start.

``edk_mbiser`` is characterised by the same plan. Its statetable adds SHIFT,
and LA's scan port takes SDI while SHIFT = 1 and !O1 while SHIFT = 0, so
the internal nodes are the same five. LB opens on SCB | (CLK_SCAN &
CAPTURE), so CAPTURE rising while CLK_SCAN is high opens LB and gives a
``rising_edge`` arc from CAPTURE to SDO, and CAPTURE is marked as a clock.
The legal space drops !(SCA & CLK_SYS), because the snapshot of Table 2
runs SCA and SCB with the clock while CAPTURE = 0. SDI is checked against
the SCA fall with SHIFT = 1, on ``xla_m``. SHIFT and SDI are merged like D
wherever LA's scan port is closed, and SDI also wherever SHIFT = 0, so the
search runs 68 candidates against 58 for ``edk_biser``. The twelve leakage
states are those of ``edk_biser``, with SHIFT = 0 in system mode and
SHIFT = 1 in the shift and economy states.

Cells without logic
-------------------

``edk_tap_1`` has no signal pin, so its cell table entry has neither inputs
nor outputs. It has no arc and a single leakage state, which the Liberty file
gives only as ``cell_leakage_power``, because a ``leakage_power`` group would
have an empty ``when``. An empty subcircuit, such as its schematic read with
``--schematic``, is accepted only for a cell without signal pins. A leakage of
exactly zero is accepted only from a netlist without a device, and a negative
leakage is always an error. The extracted netlist of ``edk_tap_1`` holds only
the wiring capacitance between its rails, so its leakage simulates to zero at
both corners.

The Verilog generator copies the model of such a cell unchanged. The model
must then have no ports and no ``specify`` block, and the Liberty cell no
``pin`` group, or the generator stops. A logic cell whose Liberty cell lacks
its delay tables therefore fails instead of losing its path delays.

Verilog path delays
-------------------

The generator keeps every line of the hand-written model outside the
``specify`` block. Inside it writes one comment line, which names the command
that generated the block, and one path for each related pin and output that
has a ``cell_rise`` or ``cell_fall`` table, as ``(A => Y) = (rise, fall);`` in
ns.

Each delay is the table entry at the third ``index_1`` value and the second
``index_2`` value, that is 0.3 ns input slew and 0.003 pF load. Where several
timing groups give the same edge of the same path (the ``when`` groups of a
stateful cell), the largest entry is used. A value is written with four
decimals, and with more if rounding would take it outside the range of its
tables.

Errors
------

The characteriser and the generator stop with a message that names the file
or the ngspice log at fault, and exit with status 1. This happens when a
netlist, LEF, Liberty file, Verilog model or cell is missing, when a line of a
netlist or Liberty file cannot be read, when ngspice exits with a non-zero
status or prints an error, a failed measure or a convergence problem, when a
measure is not printed, when an output has not settled or has moved on an
input edge that must leave it, and when a leakage state is lost at the
operating point. No value is ever replaced by zero or a default.

Run time
--------

Both corners run in one process pool with one worker for each core, and each
ngspice process uses one thread. The command builds one plan of jobs: every
table, quiet edge, leakage run and constraint search of a row cell, and a
slice's side-state searches, quiet edges, leakage runs and constraint
searches, all ready at the start. When the last search of a slice at a corner
ends, its tables join the plan, each run starting from the operating point of
the search run in the same state (``.nodeset``), which spares it the gmin
stepping of every point. The pool is given the longest ready job first, from
the mean job times of ``edkeep/char/estimates.csv``, which ``python3 -m
edkeep.char.profile --estimates`` writes from a run. The slice's leakage is
one run for each sampled state.

The two tables below were printed by ``python3 -m edkeep.char.profile --work
build/char`` after a whole characterisation on eight cores with nothing else
running on the machine: before the rebuild by ``python3 -m edkeep.char
--corner tt`` and then ``--corner ss`` at commit 0f8163a, the last one with
the old scheme and the first with the time files, and after it by ``make
liberty`` on the code of commit cf1940e, ordered by estimates from the run
before the rebuild (the committed estimates come from this run). A run is an ngspice process and a trial a
transient of a bisection; the CPU times are those of the ngspice processes.
The longest chain is the longest search and the longest table of a slice one
after the other, or the longest job if that is longer. Before the rebuild the
stage took 432 s of wall time (217 s at tt, 214 s at ss) and after it 282 s,
with 3020 and 2236 CPU seconds of the whole command.

.. list-table:: Before the rebuild, commit 0f8163a
   :header-rows: 1

   * - Cell
     - Corner
     - search (runs, trials, CPU s)
     - table (runs, trials, CPU s)
     - quiet (runs, trials, CPU s)
     - leakage (runs, trials, CPU s)
     - constraint (runs, trials, CPU s)
     - CPU s
     - longest chain (s)
   * - edk_and2_1
     - ss
     - 
     - 4, 4, 5
     - 4, 4, 1
     - 1, 1, 0
     - 
     - 6
     - 1.5
   * - edk_and2_1
     - tt
     - 
     - 4, 4, 6
     - 4, 4, 2
     - 1, 1, 0
     - 
     - 8
     - 1.9
   * - edk_biser
     - ss
     - 58, 58, 101
     - 40, 40, 776
     - 18, 18, 77
     - 1, 1, 54
     - 64, 64, 132
     - 1140
     - 53.5
   * - edk_biser
     - tt
     - 58, 58, 117
     - 40, 40, 796
     - 18, 18, 77
     - 1, 1, 49
     - 64, 64, 140
     - 1179
     - 49.4
   * - edk_buf_4
     - ss
     - 
     - 2, 2, 4
     - 
     - 1, 1, 0
     - 
     - 5
     - 2.3
   * - edk_buf_4
     - tt
     - 
     - 2, 2, 3
     - 
     - 1, 1, 0
     - 
     - 4
     - 2.0
   * - edk_celem_1
     - ss
     - 
     - 4, 4, 11
     - 8, 8, 4
     - 1, 1, 0
     - 
     - 14
     - 3.0
   * - edk_celem_1
     - tt
     - 
     - 4, 4, 10
     - 8, 8, 4
     - 1, 1, 0
     - 
     - 14
     - 2.9
   * - edk_celemt_1
     - ss
     - 
     - 10, 10, 34
     - 20, 20, 8
     - 1, 1, 0
     - 
     - 43
     - 5.0
   * - edk_celemt_1
     - tt
     - 
     - 10, 10, 34
     - 20, 20, 10
     - 1, 1, 1
     - 
     - 45
     - 5.5
   * - edk_dlat2_1
     - ss
     - 
     - 16, 16, 81
     - 40, 40, 35
     - 1, 1, 8
     - 96, 96, 51
     - 176
     - 7.8
   * - edk_dlat2_1
     - tt
     - 
     - 16, 16, 89
     - 40, 40, 38
     - 1, 1, 9
     - 96, 96, 58
     - 194
     - 8.7
   * - edk_dlat_1
     - ss
     - 
     - 4, 4, 12
     - 8, 8, 5
     - 1, 1, 1
     - 48, 48, 18
     - 36
     - 3.8
   * - edk_dlat_1
     - tt
     - 
     - 4, 4, 17
     - 8, 8, 6
     - 1, 1, 2
     - 48, 48, 20
     - 45
     - 5.2
   * - edk_inv_1
     - ss
     - 
     - 2, 2, 2
     - 
     - 1, 1, 0
     - 
     - 2
     - 0.9
   * - edk_inv_1
     - tt
     - 
     - 2, 2, 2
     - 
     - 1, 1, 0
     - 
     - 2
     - 0.9
   * - edk_mux2_1
     - ss
     - 
     - 12, 12, 33
     - 12, 12, 6
     - 1, 1, 0
     - 
     - 39
     - 3.8
   * - edk_mux2_1
     - tt
     - 
     - 12, 12, 37
     - 12, 12, 6
     - 1, 1, 1
     - 
     - 44
     - 4.0
   * - edk_or2_1
     - ss
     - 
     - 4, 4, 4
     - 4, 4, 1
     - 1, 1, 0
     - 
     - 6
     - 1.3
   * - edk_or2_1
     - tt
     - 
     - 4, 4, 7
     - 4, 4, 1
     - 1, 1, 0
     - 
     - 9
     - 2.0
   * - edk_tap_1
     - ss
     - 
     - 
     - 
     - 1, 1, 0
     - 
     - 0
     - 0.2
   * - edk_tap_1
     - tt
     - 
     - 
     - 
     - 1, 1, 0
     - 
     - 0
     - 0.2
   * - all
     - both
     - 116, 116, 218
     - 196, 196, 1965
     - 228, 228, 281
     - 22, 22, 127
     - 416, 416, 419
     - 3010
     - 53.5

.. list-table:: After the rebuild, commit cf1940e
   :header-rows: 1

   * - Cell
     - Corner
     - search (runs, trials, CPU s)
     - table (runs, trials, CPU s)
     - quiet (runs, trials, CPU s)
     - leakage (runs, trials, CPU s)
     - constraint (runs, trials, CPU s)
     - CPU s
     - longest chain (s)
   * - edk_and2_1
     - ss
     - 
     - 4, 4, 5
     - 4, 4, 1
     - 1, 1, 0
     - 
     - 6
     - 1.6
   * - edk_and2_1
     - tt
     - 
     - 4, 4, 6
     - 4, 4, 1
     - 1, 1, 0
     - 
     - 8
     - 1.9
   * - edk_biser
     - ss
     - 58, 58, 91
     - 31, 31, 486
     - 16, 16, 63
     - 12, 12, 28
     - 8, 64, 94
     - 761
     - 24.1
   * - edk_biser
     - tt
     - 58, 58, 123
     - 31, 31, 505
     - 16, 16, 67
     - 12, 12, 27
     - 8, 64, 118
     - 840
     - 26.5
   * - edk_buf_4
     - ss
     - 
     - 2, 2, 3
     - 
     - 1, 1, 0
     - 
     - 3
     - 1.5
   * - edk_buf_4
     - tt
     - 
     - 2, 2, 3
     - 
     - 1, 1, 0
     - 
     - 3
     - 1.7
   * - edk_celem_1
     - ss
     - 
     - 4, 4, 8
     - 8, 8, 3
     - 1, 1, 0
     - 
     - 12
     - 2.4
   * - edk_celem_1
     - tt
     - 
     - 4, 4, 9
     - 8, 8, 3
     - 1, 1, 0
     - 
     - 12
     - 2.4
   * - edk_celemt_1
     - ss
     - 
     - 10, 10, 33
     - 20, 20, 9
     - 1, 1, 0
     - 
     - 42
     - 4.7
   * - edk_celemt_1
     - tt
     - 
     - 10, 10, 37
     - 20, 20, 10
     - 1, 1, 1
     - 
     - 47
     - 6.3
   * - edk_dlat2_1
     - ss
     - 
     - 16, 16, 77
     - 40, 40, 33
     - 1, 1, 10
     - 12, 96, 37
     - 158
     - 10.4
   * - edk_dlat2_1
     - tt
     - 
     - 16, 16, 100
     - 40, 40, 37
     - 1, 1, 7
     - 12, 96, 39
     - 183
     - 9.0
   * - edk_dlat_1
     - ss
     - 
     - 4, 4, 13
     - 8, 8, 4
     - 1, 1, 2
     - 6, 48, 10
     - 29
     - 3.8
   * - edk_dlat_1
     - tt
     - 
     - 4, 4, 14
     - 8, 8, 4
     - 1, 1, 2
     - 6, 48, 11
     - 31
     - 4.5
   * - edk_inv_1
     - ss
     - 
     - 2, 2, 1
     - 
     - 1, 1, 0
     - 
     - 1
     - 0.5
   * - edk_inv_1
     - tt
     - 
     - 2, 2, 1
     - 
     - 1, 1, 0
     - 
     - 1
     - 0.6
   * - edk_mux2_1
     - ss
     - 
     - 12, 12, 32
     - 12, 12, 6
     - 1, 1, 0
     - 
     - 38
     - 3.4
   * - edk_mux2_1
     - tt
     - 
     - 12, 12, 30
     - 12, 12, 7
     - 1, 1, 0
     - 
     - 37
     - 3.1
   * - edk_or2_1
     - ss
     - 
     - 4, 4, 6
     - 4, 4, 1
     - 1, 1, 0
     - 
     - 7
     - 2.1
   * - edk_or2_1
     - tt
     - 
     - 4, 4, 5
     - 4, 4, 1
     - 1, 1, 0
     - 
     - 6
     - 1.4
   * - edk_tap_1
     - ss
     - 
     - 
     - 
     - 1, 1, 0
     - 
     - 0
     - 0.2
   * - edk_tap_1
     - tt
     - 
     - 
     - 
     - 1, 1, 0
     - 
     - 0
     - 0.2
   * - all
     - both
     - 116, 116, 214
     - 178, 178, 1374
     - 224, 224, 249
     - 44, 44, 81
     - 52, 416, 309
     - 2227
     - 26.5

Signoff's ``logic``, ``arcs`` and ``leakage`` checks write their ngspice decks
under ``build/signoff/edkeep/models/CELL/CORNER/``, and their logs carry no
run time. The table below gives the CPU time of each deck when it was run
again from its ``.log.cmd`` file, eight at a time, with the kit's start-up file
for one thread (``SPICE_USERINIT_DIR``), after the eight-core ``.ci/run`` of
commit 2235231. The row cells together take 28 s of ``logic`` and 72 s of
``arcs`` at both corners, and the leakage decks of all cells 10 s.

.. list-table:: Signoff's decks of edk_biser, commit 2235231
   :header-rows: 1

   * - Check
     - Corner
     - Decks
     - Transients
     - CPU s
     - Longest deck (s)
   * - logic
     - tt
     - 1
     - 1 (2.75 us)
     - 288
     - 289
   * - logic
     - ss
     - 1
     - 1 (2.75 us)
     - 288
     - 290
   * - arcs
     - tt
     - 6
     - 151
     - 719
     - 130
   * - arcs
     - ss
     - 4
     - 139
     - 603
     - 243
   * - leakage
     - tt and ss
     - 2
     - 
     - 4
     - 2

The project's own benches were timed the same way, each run by hand with its
corner on the extracted netlists of that clone, one bench at a time with every
worker it asks for. ``upset_biser`` took 102 CPU seconds at tt and 108 at ss,
``upset_latch`` 13 at each corner, ``modes_biser`` 50 at each corner, the
Table 1 benches 1 and 2 at tt and ``layout_biser`` under 1. The ``faults`` check
reruns ``spec`` items in patched copies and took 32 s of wall time in the
eight-core run and 70 s in the two-core run, as its report gives.

The rebuilt Liberty agrees with the one of the old scheme to 0.081 % in every
figure (an ``edk_biser`` energy at ss), and signoff's ``rebuilt`` check
passed on it against the committed files. The slice takes 1601 CPU seconds of
the 2227 at both corners, 505 and 486 s of them in its 31 tables, about 16 s
for a table of nine points.

edk_mbiser's share with its Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` was run on a clean clone of commit ee3934c, with ``../shared``
copied beside it, an empty HOME and nothing else running on the eight cores
of this machine. Its only failure was the ``keeper_removed`` fault patch,
which no longer applied to the new worst-time file, so the ``faults`` check
stopped early. Commit 066e180 made the patch again, and the clean-clone run
of commit 427d5d8 passed every check apart from the pending rows (``SIGNOFF
OPEN``, exit 0), its ``faults`` check with 4 of 4. The figures of the
earlier eight-core run at commit 79f432d, before the slice was
characterised, are given for comparison.

.. list-table:: Eight-core clean-clone runs, wall seconds (CPU seconds where measured)
   :header-rows: 1

   * - Stage
     - 79f432d
     - ee3934c
     - 427d5d8
   * - unit tests
     - 163
     - 217 (427)
     - 248 (498)
   * - characterisation
     - 284
     - 713 (5639)
     - 677 (5351)
   * - signoff
     - 681
     - 1144 (6176)
     - 1295 (6849)
   * - signoff ``logic``
     - 385
     - 552
     - 578
   * - signoff ``arcs``
     - 547
     - 1000
     - 1123
   * - signoff ``spec``
     - 195
     - 321
     - 277
   * - signoff ``faults``
     - 132
     - 143, stopped early
     - 170
   * - whole run
     - 1199 (6135)
     - 2151 (12335)
     - 2299 (12795)

The characteriser's own profile of the ee3934c run (``python3 -m
edkeep.char.profile --work build/char``) gives the slices' share of its
5621 CPU seconds.

.. list-table:: Slices in the characterisation of ee3934c, CPU seconds
   :header-rows: 1

   * - Cell
     - Corner
     - search
     - tables
     - quiet edges
     - leakage
     - constraints
     - total
   * - edk_biser
     - tt
     - 162
     - 769
     - 75
     - 27
     - 161
     - 1194
   * - edk_biser
     - ss
     - 96
     - 508
     - 55
     - 24
     - 141
     - 824
   * - edk_mbiser
     - tt
     - 248
     - 932
     - 109
     - 34
     - 211
     - 1535
   * - edk_mbiser
     - ss
     - 180
     - 848
     - 89
     - 36
     - 190
     - 1343

``edk_mbiser`` takes 2878 CPU seconds (48 CPU-minutes) of characterisation,
against the 13 CPU-minutes that the plan's budget (architecture, section
H1) gives it, and its 30 tables take 1780 of them, about 59 s for a table of
nine points. ``edk_biser``'s share rose from 1601 CPU seconds at commit
cf1940e to 2018 here, most of it in its tt tables (769 against 505 s) while
the slices ran side by side on all eight cores. The whole eight-core run
took 35.9 minutes and that of 427d5d8 38.3 minutes, inside the budget of
55. Their CPU time grew by 6200 to 6660 seconds over the run at 79f432d. On two cores that is 52 to 56 more
minutes at full use, which would take the two-core run of commit db78896
(50.9 minutes) to about 100 minutes. No two-core run of the whole CI was made with
the slice's Liberty, because it would not have finished within the session
that did this work, so that figure is a projection and not a measurement.

Share of the setup and hold tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` was run on a clean clone of commit 112764b, which brought the
setup and hold tables and the setup and hold benches, with ``../shared``
copied beside it, an empty HOME and nothing else running on the eight cores
of this machine. It exited 0 with ``SIGNOFF OPEN``: every check passed apart
from the pending rows of ``spec``, ``faults`` with 4 of 4. The run took
1914 s of wall time and 12320 CPU seconds.

.. list-table:: Eight-core clean-clone run of 112764b, wall seconds (CPU seconds)
   :header-rows: 1

   * - Stage
     - Time
   * - unit tests
     - 134 (313)
   * - characterisation
     - 848 (6731)
   * - signoff
     - 881 (5211)
   * - signoff ``logic``
     - 423
   * - signoff ``arcs``
     - 782
   * - signoff ``spec``
     - 549
   * - signoff ``faults``
     - 98
   * - whole run
     - 1914 (12320)

The same stages of the run at 427d5d8 (table above) took 248, 677 and
1295 s, and that run needed 248 s for fewer unit tests than the 134 s here,
so it ran on a slower machine or a busier one, and the difference between
the two runs is not the cost of the change. The characteriser's own profile
gives that cost directly.
The characteriser's ngspice runs of the two-core run below give 3785 CPU
seconds to the setup and hold rows at both corners (1912 for ``edk_mbiser``,
1387 for ``edk_biser``, 408 for ``edk_dlat2_1`` and 79 for ``edk_dlat_1``),
against 703 for the slices' scalar constraints in the run at ee3934c, and
24 to the pulse widths. Its profile (``python3 -m edkeep.char.profile``)
prints 1777 CPU seconds more for them, because the time file of a row's
first ngspice process also holds the CPU time of the other starts' processes,
which end inside its lifetime.

On the same clean clone, with the build of that run, ``make liberty`` was run
again on two cores alone (``taskset -c 0,1``, build/char and build/lib
removed first). It took 3262 s of wall time and 6514 CPU seconds, and gave
Liberty files identical to the committed ones. The four setup and hold
benches, run one cell and corner at a time by hand on the same two cores,
took 596 s and 1144 CPU seconds together (edk_mbiser 314 s, edk_biser
240 s, edk_dlat2_1 32 s and edk_dlat_1 9 s at both corners). The whole CI was
not run on two cores. Its last two-core run, at 788f447 on a slower machine,
took 111.3 minutes, and these two stages alone now take about 64 minutes on
two cores of this machine.

A first characterisation of the tables, with the former scalars as seeds,
took 38 minutes on eight cores while other simulations shared the machine
(about 16000 CPU seconds), because every point needed 10 to 16 trials. A
rebuild that starts from the committed tables needs two or three trials a
point.

Limitations
-----------

- The sign-off arcs check does not simulate the setup and hold of the scan
  input against SCA (SI of ``edk_biser``, SDI of ``edk_mbiser``), because no
  legal input sequence shows the stored bit at an output before SCB moves it
  on. The setup and hold bench (``doc/setuphold.rst``) simulates them at tt
  and ss. ``tests/test_hand_si.py`` also compares the setup of the scan input
  falling and its hold rising at tt with a hand-written deck of each extracted
  slice (``tests/cases/hand/biser_si_sca.sp`` and ``mbiser_sdi_sca.sp``, the
  second with SHIFT = 1), which loads the other value into LB first, moves
  the scan input 62.5 ps either side of the Liberty figure at 0.05 ns on
  SCA and the scan input, and reads the scan output after an SCB pulse. These
  decks load the old bit into LA by a fresh write, not from a closed latch
  that holds it, so their setups of a falling scan input lie about 36 ps
  short of the Liberty. The flip points that the decks gave at tt are in the
  table below, for ``edk_biser`` in 0.5 ps steps and for ``edk_mbiser`` from
  a bisection of 11 steps (0.39 ps) by a script run once outside the tests.
  The holds of a rising scan input lie 40 ps from the point where the scan
  output changes, because the characteriser also rejects a dip of
  ``xla_m`` past half swing, which the scan output never shows.

  .. list-table:: Scan input against the SCA fall at tt, hand decks on the extracted slices
     :header-rows: 1

     * - Slice
       - Figure
       - Liberty at 0.05 ns (ps)
       - Scan input time less SCA fall at which the scan output changes (ps)
     * - edk_biser
       - setup, SI rising
       - 177
       - -172.0 to -172.5
     * - edk_biser
       - setup, SI falling
       - 185
       - -148.5 to -149.0
     * - edk_biser
       - hold, SI rising
       - -132
       - -172.0 to -172.5
     * - edk_biser
       - hold, SI falling
       - -131
       - -148.5 to -149.0
     * - edk_mbiser
       - setup, SDI rising
       - 368
       - -362.9 to -363.3
     * - edk_mbiser
       - setup, SDI falling
       - 368
       - -331.3 to -331.6
     * - edk_mbiser
       - hold, SDI rising
       - -323
       - -362.9 to -363.3
     * - edk_mbiser
       - hold, SDI falling
       - -314
       - -331.3 to -331.6

- The sign-off arcs check does not simulate TEST to Q of ``edk_mbiser``,
  because Q differs from !O1 while TEST = 0 only after an upset, so no legal
  input sequence reaches the arc. ``tests/test_hand_test.py`` runs a
  hand-written deck of the extracted slice at tt
  (``tests/cases/hand/mbiser_test_q.sp``) from ``.ic`` values on PH1, LB and
  the C-element, with O1 and O2 apart and Q = O1, and compares delay and
  transition at the middle point with the Liberty within 5 % or 2 ps. The
  run gave 274.65 ps and 291.71 ps for Q rising (Liberty 274.58 and 291.72)
  and 145.64 ps and 176.92 ps for Q falling (Liberty 145.57 and 177.07). At
  the 2 ns input slew the ``cell_fall`` entries are negative (-0.173 ns at
  1 fF), because Q falls before TEST reaches half swing. The deck gave
  -172.6 ps at that point as well. Signoff lists TEST to Q of ``edk_biser``
  as not simulated too, and that arc has no second simulation yet.
- The sign-off arcs check simulates one grid point of each setup and hold
  table, and the setup and hold bench the points of ``doc/setuphold.rst``.
  Between grid points a timing tool interpolates, and the bench's points
  there show how far that goes wrong. The pulse width is a scalar at 50 ps
  edges, which the sign-off arcs check does not simulate and
  ``tests/test_latch.py`` compares once with a hand-written deck.
- Setup and hold start from a latch that has been closed long enough for its
  stack nodes to settle (the DC operating point), and from one open at the
  operating point. A closed phase of 2 ns, as in the setup and hold bench,
  needed 2 ps less hold of a falling data edge at a 2 ns enable slew on
  ``edk_dlat_1`` at ss (-26 ps against -24 ps) and on ``edk_dlat2_1`` at tt
  (15 ps against 17 ps). The Liberty keeps the larger holds, and no closed
  phase between these two was searched.
- The energy of a quiet input edge comes from VDD alone, so a rising input
  that hands gate charge back to VDD gives a negative ``rise_power`` (A rising
  into a held ``edk_celem_1``), and only the sum of the two edges is the
  energy of a cycle. ``tests/test_char.py`` compares that case with a
  hand-written deck.
- The energy definition assumes that the loads of rising outputs are the only
  charge that leaves the cell. A cell that passes an input to an output
  through a transmission gate would need another definition.
