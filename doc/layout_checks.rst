Layout checks
=============

The layout checks (``edkeep.layoutcheck``) read the built GDS of a slice with
klayout.db, extract its nets and name them from the slice's flat schematic.
The spacing check measures how close the diffusions of the three redundant
groups come to each other. The cut check lists every layer change of a
critical net that is made with a single cut. Both checks run in one command
and print their figures as lines ``name = number``, which a signoff bench
reads.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Command
     - Reads
   * - ``python3 -m edkeep.layoutcheck --cell edk_biser``
     - ``build/gds/edk_biser.gds``, or the file given with ``--gds PATH``
   * -
     - ``cells/edk_biser/layout.py`` for ``GROUPS``, ``CRITICAL`` and
       ``PLACEMENT``
   * -
     - ``cells/edk_biser/edk_biser.cdl`` and ``cells/LEAF/LEAF.cdl`` of every
       leaf subcircuit it calls
   * -
     - the extracted netlist that sign-off simulates, from ``SIGNOFF_NETLIST``
       or ``--netlist PATH`` (by hand,
       ``--netlist build/extracted/edk_biser.spice``)

Nets
----

The layout is flattened and its nets are traced through the layers below.
Diffusion is Activ less GatPoly, so the two sides of a gate are separate
pieces. Shapes of one layer that touch or overlap form one shape.

.. list-table::
   :header-rows: 1

   * - Cut
     - Joins below
     - Joins above
   * - Cont
     - a diffusion piece or a GatPoly polygon
     - Metal1
   * - Via1
     - Metal1
     - Metal2
   * - Via2
     - Metal2
     - Metal3

Nets are named by the text labels of the slice's top cell only. A label on a
Metal1, Metal2 or Metal3 text layer (8/25, 10/25, 30/25) or pin layer (8/2,
10/2, 30/2) names the metal shape under its origin. The pin labels that the
leaf cells carry inside their own cells (A, Y and so on) are never read. The
names are those of the flat schematic, in which slice nets keep their own
names (``o1``, ``la_en``, ``Q``) and the inner nets of a leaf are named
instance_net (``xph2_m`` for the storage node m of PH2).

Every diffusion that carries a contact must belong to a labelled net. The
only diffusions left without a label are the nodes between two series gates,
which have no contact (for example the node between MN1 and MN2 of
edk_dlat_1). Such a piece is given to the instance whose outline contains
it. Each instance must hold exactly as many of these pieces as its leaf has
unlabelled schematic nets with diffusion, and the output names them.

Groups
------

The groups are those of ``GROUPS`` in the slice's layout script, each a list
of instances. A net belongs to a group when the schematic puts a source or
drain of that net on a device of an instance of the group. VDD and VSS belong
to no group, and neither does a net that reaches only gates (D, the clocks
and the control inputs). Every diffusion piece of a grouped net counts,
wherever it lies, so O2 counts in the scan group through the output of LB
while it enters PH1 and the C-element on gates only. A net with diffusion in
two groups stops the check.

Spacing check
-------------

For each pair of groups, the check computes the Euclidean distance from
every diffusion piece of one group to every piece of the other and keeps
the smallest, with the two nets and the two shapes that set it. Distances
are measured between the drawn polygons, corner to corner where the pieces
do not face each other. The figure ``spacing_um`` is the smallest distance
over all pairs. The slice template requires at least 4.0 um, and the check
prints the figure without judging it.

Cut check
---------

The critical nets are listed in ``CRITICAL`` in the slice's layout script.
For edk_biser they are the storage nets m and mb of every edk_dlat_1 and
edk_dlat2_1 instance, O1, O2, Q and the keeper net xcel_yb, and edk_mbiser has the same list. Every Cont, Via1 and Via2 cut of a
critical net is sorted by the lower and the upper shape that it joins. Cuts
that join the same two shapes form one connection, and each connection with
one cut is printed with its net, cut layer and place. Their number is the
figure ``single_cuts``.

Output
------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Line
     - Contents
   * - ``netlist PATH: the N nets named by the check are nets of it``
     - every labelled critical net is a net of the netlist that sign-off
       simulates
   * - ``INSTANCE: N diffusion pieces ...``
     - uncontacted, unlabelled pieces given to the instance, with the
       schematic nets they stand for
   * - ``spacing A to B: D um, from ... to ...``
     - the closest pair of groups A and B, with each net (or the instance of
       an unlabelled piece) and its Activ as (left, bottom; right, top) in um
   * - ``spacing_um = D``
     - the smallest of the pair distances
   * - ``cut check: ...``
     - the number of connections examined
   * - ``single cut: NET LAYER at (x, y), ...``
     - a connection with one cut, with the shapes it joins and the instance
       that contains it
   * - ``single_cuts = N``
     - the number of such connections

Only the two figure lines have the form ``name = number``. The exit status is
0 when both checks ran, whatever the figures are.

A check that cannot run prints the reason on stderr, prints no figure and
exits with status 2. This happens for a missing GDS or cell, a missing
netlist (neither ``--netlist`` nor ``SIGNOFF_NETLIST`` given), a checked net
that the netlist does not have, a missing or
unreadable schematic or layout script, a label that names no net of the
schematic (unknown net name), a contacted diffusion without a label or a
schematic net with diffusion that has no label and no uncontacted piece left
for it (missing net label), a net with diffusion in two groups, a label that
lies on no metal, two names on one net, a cut with nothing below or above
it, a critical net with no label or no cut, and any crash of the checker.

Results on edk_biser
--------------------

The figures below were printed by ``python3 -m edkeep.layoutcheck --cell
edk_biser`` on ``build/gds/edk_biser.gds``, built by ``make
build/gds/edk_biser.gds`` from the present layout scripts. 26 diffusion
pieces without contact were given to their instances: four each in xph2 and
xlb, eight each in xph1 and xla, and one each in xand and xor.

.. list-table:: Closest diffusions between groups
   :header-rows: 1

   * - Groups
     - Distance (um)
     - First group: net, Activ (um)
     - Second group: net, Activ (um)
   * - system, C-element
     - 4.357
     - o1 (PMOS drain of xph1), (9.995, 4.560; 10.335, 6.560)
     - xcel_ten (PMOS, row 1), (14.535, 7.720; 14.875, 8.720)
   * - system, scan
     - 15.360
     - o1 (NMOS drain of xph1), (9.995, 0.580; 10.335, 1.580)
     - xand_xb (NMOS), (25.695, 0.580; 26.035, 1.580)
   * - C-element, scan
     - 4.920
     - xcel_yb (PMOS, row 1), (21.095, 7.720; 21.465, 8.360)
     - clkn_scan (PMOS of xscan), (26.385, 7.720; 26.725, 9.720)

The result is ``spacing_um = 4.357``. The system and C-element pieces face
each other across the VDD rail, 4.20 um apart in x and 1.16 um in y. The x
distance exceeds the 3.84 um gap between the two outlines by 0.225 um at xph1
and 0.135 um at xcel, where the end columns sit inside their outlines.

The cut check examined 63 connections on the 12 critical nets and printed
``single_cuts = 0``. The contacts of the leaf cells on O1, O2, Q and the
keeper net were given two cuts for it (the poly contacts of A, B and the
keeper gates of edk_celemt_1, of D2 of edk_dlat2_1 and of A of edk_inv_1,
and the drains beside the 0.3 um keeper devices). Before that change the
check listed seven single cuts, all Cont in leaf cells.

The two planted faults of ``signoff/edkeep.toml`` change these figures:
``pair_inside_spacing`` moves LA next to PH1 in row 0 and gives a system to
scan distance of 0.445 um, and ``o1_single_cut`` gives input A of the
C-element one poly contact cut and one single cut on o1.

Results on edk_mbiser
---------------------

The figures below were printed by ``python3 -m edkeep.layoutcheck --cell
edk_mbiser --netlist build/extracted/edk_mbiser.spice`` on
``build/gds/edk_mbiser.gds``, built by ``make build/gds/edk_mbiser.gds``
from the present layout scripts. 31 diffusion pieces without contact were
given to their instances: four each in xph2, xlb and xmux, eight each in
xph1 and xla, and one each in xand, xcap and xor.

.. list-table:: Closest diffusions between groups
   :header-rows: 1

   * - Groups
     - Distance (um)
     - First group: net, Activ (um)
     - Second group: net, Activ (um)
   * - system, C-element
     - 4.357
     - o1 (PMOS drain of xph1), (9.995, 4.560; 10.335, 6.560)
     - xcel_ten (PMOS, row 1), (14.535, 7.720; 14.875, 8.720)
   * - system, scan
     - 15.360
     - o1 (NMOS drain of xph1), (9.995, 0.580; 10.335, 1.580)
     - xand_xb (NMOS), (25.695, 0.580; 26.035, 1.580)
   * - C-element, scan
     - 4.920
     - xcel_yb (NMOS, row 1), (21.095, 13.060; 21.465, 13.700)
     - clkn_scan (NMOS of xscan), (26.385, 12.700; 26.725, 13.700)

The result is ``spacing_um = 4.357``, the same pair as in edk_biser, because
the slice keeps edk_biser's placement up to the scan group. The O1 inverter
(xo1n, 8.16 to 9.60 um in row 1) keeps 5.04 um of x between its Activ and
the C-element's. The cut check examined 66 connections on the 12 critical
nets and printed ``single_cuts = 0``.

