Design review
=============

The architecture plan was given, with the requirements and the two papers, to
three reviewers who had no part in it. Each finding below was shown with a
concrete failing case, some of them from small ngspice runs on stand-in hv
devices, and the plan was changed as listed. Section
letters (B2, C3, E1 and so on) refer to the sections of the edkeep
architecture plan.

Most parts that cover a finding are not built yet. The parts that exist are
the rule table, the row and slice templates, the leaf cells (``edk_inv_1``,
``edk_buf_4``, ``edk_celem_1``, ``edk_celemt_1``, ``edk_dlat_1``,
``edk_dlat2_1``, ``edk_and2_1``, ``edk_or2_1``, ``edk_mux2_1`` and
``edk_tap_1``), the BISER slice ``edk_biser`` with its mode sequences
(bench ``modes_biser``), its Liberty and its layout checks (bench
``layout_biser`` with the ``pair_inside_spacing`` and ``o1_single_cut``
faults), the upset bench on ``edk_biser`` and ``edk_dlat_1`` (benches
``upset_biser`` and ``upset_latch`` with the ``keeper_removed`` fault), the
characteriser, the Table 1 benches (``modes_celem``, and ``modes_celemt`` with
the test bypass) and the routed block ``flow/leafbank``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R1
     - A snapshot with TEST = 0 freezes Q. CAPTURE = 0 stops LB from
       following the flip-flop, so after the next write O1 and O2 differ and
       the C-element holds the old Q through the whole shift. Power-up with
       every control input low ends in the same state. Tables 2 and 3 check
       only SO and cannot see it.
     - high
     - C3. Snapshot and economy run with TEST = 1. ``edk_ctrl`` drives the
       slices' TE as TEST | !CAPTURE, which also covers power-up. Mode
       sequences check Q every cycle while D toggles during a snapshot.
     - Covered for one slice. ``mbiser.csv`` runs the Table 2 snapshot and
       economy on ``edk_mbiser`` with TEST = 1 and D toggling, and checks Q
       at every step (bench ``modes_mbiser``, row ``mbiser_modes``, extracted
       slice at tt and ss). The snapshot sequence of the register arrives
       with ``edk_reg8`` (bench ``modes_reg8``).
   * - R2
     - A C-element without its keeper passes every short strike run. Q
       floats only while O1 and O2 differ, and its charge lasts for
       microseconds (less than 32 mV of drift in 10 us at ss on the
       stand-in devices).
     - high
     - E3. A hold case follows every strike that leaves O1 and O2 different.
       The clock stops, as the slow-control clock can, and the run continues
       at ss until a Q without a keeper would cross mid-rail (about 1 to
       3 ms on the stand-in devices). The bench prints the hold time. Every
       probed node is labelled in the slice's top cell, because a layout
       fault can probe only labelled nets.
     - Not built yet. Arrives with the upset bench on ``edk_biser``, as the
       ``keeper_removed`` fault on ``upset_biser`` at ss.
   * - R3
     - The excused window sat on the wrong side of the edge. A strike on PH2
       just before it closes while D toggles makes PH2 and LA latch
       different values (30 fC on the stand-in latch), and Q keeps its old
       value for one cycle. The plan counted this as a leak on a clean slice
       and excused the rest of the cycle, where real leaks could hide. With
       D held constant the case never ran.
     - high
     - E3. The excused window is the capture interval, from the capturing
       edge less the slice's setup time to the edge plus its CLK-to-Q delay,
       both from the slice's Liberty at that corner. Strikes run with D held
       and with D toggling at the struck edge, and a 0 fC control run must
       leave Q right.
     - Covered for ``edk_biser`` and ``edk_mbiser``. The upset bench reads
       the window from each slice's Liberty, and each datasheet gives it.
       The full scan found the predicted case in a wider band than the
       window, so the ``leaks`` rows stay open, and the band before the
       window is measured (``--set band``) and stated beside the write
       protocol in each slice's datasheet.
   * - R4
     - A 500 fC strike on Q itself keeps Q past mid-rail for about 0.6 ns
       before the C-element restores it, and the plan's test (Q wrong at the
       next sampling point) counted this as a leak on a clean design. An
       ideal current source also drives the node several volts below ground
       at that charge.
     - high
     - E3. An upset is Q wrong after the strike has settled. For strikes on
       PH2, PH1, LA, LB, O1 and O2 a glitch of Q past mid-rail also counts.
       For strikes on Q the glitch is reported as an unprotected output
       transient with its critical charge and duration, and is not counted
       in ``leaks``. The bench prints the extreme voltage of each struck
       node.
     - Covered for ``edk_biser`` and ``edk_mbiser``. Strikes on Q, the
       keeper net and the C-element's stack nodes are judged as output
       transients, and the sign-off sets bisect Q at the full scan's strike
       time of least charge.
   * - R5
     - Only two of the four redundant pairs were spaced. With PH1 placed
       about 1.3 um from LA, one particle track can flip LA and glitch PH1
       at once and leave Q wrong until the next edge.
     - medium
     - B3. Every pair of a system latch and a scan latch (PH1 or PH2 with LA
       or LB) is at least 4.0 um apart. The system latches sit together at
       one end of row 0 and the scan latches at the far end of row 1. Row 0
       is unflipped and row 1 flipped.
     - Covered for ``edk_biser``. R17 replaced the placement by row: the
       system group fills the left end of both rows, the scan group the right
       end and the C-element a column between them. The spacing check
       (bench ``layout_biser``, row ``biser_spacing``) measures every Activ
       of every net of each group, and the ``pair_inside_spacing`` fault,
       which moves LA next to PH1, must fail it.
   * - R6
     - Table 2 cannot see a bypassed snapshot AND gate. The faulty LB enable
       SCB | CLK equals the correct one whenever CAPTURE = 1 or CLK is low,
       and a check of SO only after SCB misses the difference.
     - medium
     - E2. The Table 2 sequence holds CLK high between SCA and SCB and checks
       that SO has not moved, for both stored values.
     - Covered. ``mbiser.csv`` runs CLK pulses between an SCA pulse and the
       next SCB pulse with SDO checked unchanged, once with LB holding 0 and
       LA 1 and once the other way. The ``snapshot_and_bypassed`` fault
       removes the AND gate from the schematic and the layout and must fail
       ``mbiser_modes``.
   * - R7
     - The CI budget did not close. Measured per-run costs at schematic
       level (hv latch 0.6 s for 6 ns, 60 devices 3.1 s for 40 ns, 900
       devices 71 s for 40 ns) gave 80 to 98 minutes without the macro and
       more than two hours with a transistor-level macro Liberty, against 60
       minutes on two cores.
     - high
     - E1 and H1. Grids of 5 by 5 for leaf cells and 3 by 3 for slices,
       scalar constraints by a bracketed bisection of six steps, every point
       of an arc in one ngspice process, runs started from initial
       conditions, leakage in sampled states, and a macro Liberty composed
       by OpenSTA's ``write_timing_model``. The rebuilt budget closes at 60
       minutes without the macro and not with it (about 16 minutes more), so
       the macro cost is measured first and the plan returns to review if it
       does not fit. Stage times are tracked and never used as a pass mark.
     - Stage wall times printed by ``make check`` in every CI run. The
       macro's cost is not measured yet and arrives with ``edk_reg8``.
   * - R8
     - ThickGateOx drawn past the LEF outline breaks TGO.b, TGO.d and TGO.e
       beside a thin-oxide row or another macro.
     - medium
     - B2 and F. The LEF outline of ``edk_reg8`` includes a keep-out
       (first 0.86 um top and bottom and 0.72 um at each end, now 1.70 um
       and 3.36 um after S5 and R18), and the template states that edk rows
       must not share or touch thin-oxide rows.
     - Not built yet. The keep-out arrives with the ``edk_reg8`` LEF. No
       routed-block check beside a thin-oxide kit row is planned, so the
       row rule is stated and not checked.
   * - R9
     - At 32 slices one ``edk_buf_8`` delivers CLK 1.33 ns late with a
       2.1 ns slew at ss.
     - low (second release)
     - F. The 32-bit bank gets repeaters in the control path.
     - Not built yet. Arrives with the 32-bit bank of the second release
       and its own design review.

Second review of the plan
-------------------------

A second reading of the plan and the specification found the cases below. S1 to S5 are the findings R10 to R14 of the plan's own review record. None was simulated, because every part they concern (the slices, ``edk_ctrl`` and ``edk_reg8``) is not built yet. Each case held for the plan as written. The rule that fixes it is carried in the reason of the part's row in ``signoff/pending`` until the part is built and a test covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Rule for the part
     - Status
   * - S1
     - With CLK low and D different from Q, PH2 and LA already carry the new D. A strike that pulses the CLK buffer high opens PH1 and LB together, O1 and O2 change as one, and the C-element passes the wrong Q. A shared !CLK inverter does the same while CLK is high. The upset bench as planned strikes only storage nodes, O1, O2 and Q.
     - The system and scan latches get their own CLK buffers, tracks and inverters, spaced like the latches. The upset bench strikes every internal node of the slices and of ``edk_ctrl``.
     - Partly built. ``edk_biser`` has its own system and scan clock inverters (``xsys``, ``xscan``) placed with their latches, on their own Metal3 tracks (CLK_SYS and CLK_SCAN), and labels their clock nets in the top cell. ``edk_ctrl`` and the upset bench that strikes the clock nodes are not built yet.
   * - S2
     - The spacing rule covers only PH1 and PH2 against LA and LB. One particle between PH1 and the C-element can flip PH1 and pull Q down at once, and the keeper then holds the wrong Q until the next edge.
     - The C-element output and keeper nets form a third group, at least 4.0 um from the storage nets of all four latches, in the slice template and the spacing check.
     - Covered for ``edk_biser``. The C-element (``xcel``) stands in a column between the two latch groups, Q and the keeper net ``xcel_yb`` are labelled in the top cell, and the spacing check measures the C-element group against both latch groups (bench ``layout_biser``, row ``biser_spacing``).
   * - S3
     - Q = D through an inverting C-element needs O2 = !D, so each slice gives SO = O2 = !SI and alternate bits of the register load and read back inverted. A flush test and a bench whose expected values come from the Verilog model both pass.
     - SO is driven by an inverter on O2. SI to SO, SI to Q after UPDATE and D to SO are all non-inverting, and the register sequences check each bit's Q.
     - Covered for one slice. ``edk_biser`` drives SO through an inverter on O2 (``xso``). ``biser.csv`` shifts 1, 1, 0, 1, 0, 0 and checks SO after every SCB pulse and Q after each UPDATE, so an inverting chain gives mismatches. The bench ``modes_biser`` runs it on the extracted slice at tt and ss in Icarus and ngspice. The register sequences that check each bit's Q arrive with ``edk_reg8``.
   * - S4
     - Leaving snapshot with TEST = 0 and CAPTURE = 1 just before a CLK edge leaves LB with the old scan bit while PH1 takes the new D. TE is already 0, so Q keeps its old value for a cycle.
     - Snapshot and economy keep TEST = 1 until two CLK rising edges have followed the rise of CAPTURE. A mode sequence raises CAPTURE at a CLK edge.
     - Covered for one slice. ``mbiser.csv`` raises CAPTURE together with the CLK edge at which D changes, on the way back from snapshot, and keeps TEST = 1 for two edges (bench ``modes_mbiser``).
   * - S5
     - Leaf cells placed against the ``edk_reg8`` outline leave 0.18 um between the ThickGateOx shapes at the ends and 0.02 um at top and bottom, against 0.86 um for TGO.e.
     - The keep-out is at least 1.70 um at top and bottom and, after R18, 3.36 um at each end, and DRC runs once with leaf cells against all four sides of the macro.
     - Not built yet (``edk_reg8``). The leaf-cell distances are in the row template.

Third review of the plan
------------------------

One more reviewer read the requirements and the plan with S1 to S5 folded in, and ran small ngspice runs on a stand-in slice of its own sizing (102 hv devices with transmission-gate latches). Its charges show mechanisms, not figures for the edkeep cells. The plan carries each fix below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R15
     - The clock split of S1 stopped at the slice edge. With CLK stopped low and D changed, a strike between the two stages of the control column's CLK buffer drives the shared CLK track high, PH1 and LB open together, and every bit takes D with no edge (stand-in: 300 fC at ss, 400 fC at tt).
     - high
     - F and B3. ``edk_ctrl`` gets two CLK buffer chains (CLK_SYS and CLK_SCAN), 4.0 um apart and sharing only the macro's CLK pin, which reaches only gates. The spacing check and the upset bench cover ``edk_ctrl``.
     - Not built yet. Arrives with ``edk_ctrl``: its upset bench judged at a slice's Q, and the spacing check on its layout.
   * - R16
     - Striking every node at every strike time takes about 107 minutes on two cores (about 50 nodes, at least 16 cases each, 7 to 10 s a run), against 10 minutes in the budget.
     - high
     - E3 and H1. The full scan is a make target that writes the worst strike time of each node class into a committed test input. CI strikes every node at the ceiling once per stored value at that time, bisects only Q and the reference latch, and runs the hold case at ss for O1, O2, PH1 and LB as a restart from the state after the strike.
     - Built for ``edk_biser``. The sign-off set (bench ``upset_biser``) strikes every node at the ceiling at its class's worst time from the full scan (``make upset-scan``, cited in ``doc/upset.rst`` beside its figures). Its time is part of the signoff stage that every CI run prints.
   * - R17
     - The three spacing groups left out each half's clock and enable nodes and the places where O1 and O2 enter the other half. One track through LB's enable and Q (stand-in: 150 fC each at tt), through the system clock and Q, or through PH1's storage node and the O2 diffusion of a pass-gate UPDATE port leaves the keeper holding a wrong Q.
     - medium
     - B3 and E4. The groups are taken by half (system, scan, C-element), measured on every Activ of every net of a group, and a net enters another group's cell only on gates. The groups are separated in x and each uses both rows.
     - Partly built. ``edk_dlat2_1`` takes both data inputs on clocked-inverter gates, never on diffusion (``cells/edk_dlat2_1/edk_dlat2_1.cdl``). ``edk_biser`` groups its cells by half, separated in x, each group in both rows, and O1 and O2 enter other groups' cells only on gates. The spacing check counts every diffusion of a net in the group that drives it, and stops on a net with diffusion in two groups, so an O2 diffusion inside PH1 would be measured against PH1's storage node. The ``pair_inside_spacing`` fault covers the placement.
   * - R18
     - The end keep-out of S5 (1.40 um) fails NW.b1. The macro's end NWell and a neighbour's, on different nets until the power grid joins them, keep only 0.16 um of PWell against 1.8 um. The thin-oxide keep-out of the row template (0.86 um) left no PWell at all between a 3.3 V and a 1.2 V NWell.
     - medium
     - F and B2. The macro's end keep-out is 3.36 um. Thin-oxide cells stay 2.66 um from an edkeep side and 2.96 um from a facing VDD edge.
     - Partly built. ``doc/template.rst`` gives the thin-oxide keep-out for every pair of facing edges from the rule values and the drawn edges of both libraries (2.72 um at a side, because one kit cell's NWell reaches 0.30 um past its side). No mixed block has been run through DRC. The macro keep-out arrives with ``edk_reg8`` and its DRC run with neighbours.
   * - R19
     - Load O1 of the manufacturing-test MUX shifted out O1 = !Q, so a read through Load O1 and a restore through UPDATE inverted every bit, and a bench that follows the Verilog model passes either polarity.
     - medium
     - C2. The MUX takes O1 through an inverter on O1 in the system group, so Load O1 shifts out the polarity of Q.
     - Covered for one slice. ``edk_mbiser`` takes O1 into its MUX through the inverter ``xo1n``. ``mbiser.csv`` runs Load O1 with LB holding the other value, checks SDO = Q for Q = 0 and Q = 1, and checks that Q is unchanged after the restore through UPDATE (bench ``modes_mbiser``).

Fourth review of the plan
-------------------------

One more reviewer read the requirements and the plan after the first measured CI runs with ``edk_biser``, the full upset scan and its miss list, and looked hardest at the CI budget, the missed-update case of the upset bench and the order of work. The plan carries each fix below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R20
     - The budget scaled eight cores as if all of them stayed busy. An eight-core run kept 6.6 busy on average, and the CPU time charged to ``edk_biser`` came from a run that shared its machine.
     - high
     - H1. Costs come from runs before and after each part. Every slice issue measures its share by CPU time and wall time on two and eight cores, with nothing else running.
     - The stage tables of the characteriser rebuild (``doc/characterisation.rst``, Run time) and of every later slice issue, given in its closing note.
   * - R21
     - The whole library needs about 135 minutes on two cores, past the 60 minutes of the mission and past the 120-minute landing limit once ``edk_reg8`` lands.
     - high
     - H1. The budget is held at 55 minutes on eight cores. A measured two-core run over 60 minutes becomes a pending row with its figures, and the plan goes back to review if the eight-core projection passes 55 minutes or a two-core run passes 100 minutes.
     - The two-core stage table of every slice issue, and the project row ``edkeep:ci:two_cores`` in ``signoff/pending`` while a two-core run passes 60 minutes.
   * - R22
     - A composed ``edk_reg8`` Liberty in the sign-off library would have its arcs simulated again on the 900-device macro, at least 240 CPU-minutes a run.
     - high
     - F. The composed Liberty ships beside the LEF and is not in the sign-off library. One ngspice run per arc kind at both corners compares it within 5 %, and the macro's logic is judged by its own vector sequence.
     - Not built yet. Arrives with ``edk_reg8``, whose issue measures both runs first.
   * - R23
     - The keeper fault was to be caught by ``leaks``, a row that the clean slice already fails, so the fault could not be told from a clean slice.
     - high
     - H. The keeper fault is caught by its own row, the count of hold cases that end with Q wrong.
     - The ``keeper_removed`` fault on ``spec:biser_keeper_hold`` (0 on the clean slice). ``tests/test_upset.py`` runs the hold case on ``edk_celemt_1`` with and without the keeper.
   * - R24
     - At power-up every control input is low, so TE is 1. Raising CAPTURE with TEST = 0 drops TE at once, and if CAPTURE rises within LA's setup time of an edge at which D changes, every bit whose LA powered up different from D keeps its old Q with no strike at all.
     - medium
     - C3. On every entry into system mode, power-up included, TEST rises no later than CAPTURE and falls only after two CLK rising edges have followed the rise of CAPTURE. The macro datasheet states the protocol, and ``edk_ctrl`` measures a two-stage CAPTURE delay that would hold TE by itself.
     - Partly covered. ``mbiser.csv`` starts with every input low but TEST, which the control column drives as TEST | !CAPTURE, raises CAPTURE together with the edge at which D changes and keeps TEST = 1 for two edges (bench ``modes_mbiser``). The register sequence from an all-low start arrives with ``edk_reg8`` (``modes_reg8``).

Review of the setup and hold tables
-----------------------------------

Two faults in the shipped Liberty changed the plan's constraint method (E1), and one fresh reviewer read the requirements and the changed plan. It ran its own small decks of the extracted ``edk_dlat_1`` at tt, about 45 CPU seconds in all. R35 and R36 are the faults, R37 to R40 the review's findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R35
     - Setup and hold were scalars found with 50 ps edges. At the 0.8 and 2 ns clock slews that the Liberty admits they fell short by up to half (``edk_mbiser`` at tt, 2 ns: setup of D rising 152 ps against 84 ps).
     - high
     - E1. Setup and hold are tables over the closing edge's slew (seven points) and the data slew (five points), each point searched on a 1 ps lattice.
     - Benches ``setuphold_dlat``, ``setuphold_dlat2``, ``setuphold_biser`` and ``setuphold_mbiser`` at tt and ss (``doc/setuphold.rst``).
   * - R36
     - Every constraint trial started with the enable already open. After LA has held a bit through a closed phase, a falling SDI of ``edk_mbiser`` at ss needs 566 ps of setup against SCA, against 521.9 ps in the Liberty.
     - medium
     - E1. Each trial starts closed, holding the old level, and the enable opens it before the data edge. A point must also hold from the former start, which the sign-off arcs check uses.
     - The same benches, whose own sequence writes the old value, closes the latch for 2 ns and opens it again.
   * - R37
     - Bilinear interpolation between grid points fell short of the cell's need (``edk_dlat_1`` at tt, setup of D rising at 1.4 ns and 0.55 ns slews: 320 ps against 308 ps), so a bench that required the cell to store at the Liberty value exactly would fail a correct library.
     - high
     - The bench judges to the specification on both sides: the cell must store the wanted value one tolerance beyond the Liberty value and lose it one tolerance inside it, the tolerance being 5 % or 2 ps. The enable axis gained 0.5 and 1.3 ns where the curves bend most.
     - The benches' four points between grid points.
   * - R38
     - The change adds about 3400 to 4000 CPU seconds to CI, which takes a two-core run on the slower machine past the 120-minute landing limit and the eight-core projection of the whole library past 55 minutes.
     - high
     - None in this change. The views are not left wrong to save time. The measured cost is in the characterisation chapter's run time and in the pending row ``budget:ci:two_cores``.
     - ``doc/characterisation.rst``, Run time.
   * - R39
     - No bench point had a clock slew below 0.8 ns, although the upset window, the Verilog model and the ratio report read the 0.3 ns entry.
     - low
     - The benches check (0.3, 0.3) and (0.55, 0.2) as well.
     - The benches.
   * - R40
     - The Verilog ``$setuphold`` takes the value at 0.3 ns on both axes, so a gate-level simulation passes D edges that a 2 ns clock edge would fail.
     - low
     - The characterisation chapter states which value the model takes. Timing at other slews comes from the Liberty.
     - ``doc/characterisation.rst``, Latches.

Held for the reviewer: a start closed on the kept value or on the other one gave the same hold, the search was monotonic where swept, the table options gave the same point as ``reltol=1e-5`` with a 10 ps step at one point, one D table serves both clock pins, the upset window reads the bench's own drive slew, the scalar pulse width held at a 2 ns enable edge in the one case tried, and signoff's own constraint check accepts the larger values.
