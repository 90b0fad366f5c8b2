Row template
============

Every edkeep row cell sits on one site, ``edk_hv_site``, and carries its own substrate and well taps. The devices are sg13_hv_nmos and sg13_hv_pmos under ThickGateOx. The numbers below are those of ``tech/template.toml``, which the layout scripts read together with the rule table ``tech/rules.toml``. They were fixed by edk_inv_1 and edk_celem_1, which pass the kit's DRC alone and in abutted rows in the drc and abutment checks of ``signoff run signoff/edkeep.toml`` (run by ``make check``).

Site and rails
--------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - ``edk_hv_site``, 0.48 um by 7.14 um
   * - Cell width
     - a multiple of 0.48 um
   * - VSS rail
     - Metal1, 0.44 um wide, centred on y = 0
   * - VDD rail
     - Metal1, 0.44 um wide, centred on y = 7.14 um
   * - Substrate tap
     - Activ and pSD strip under VSS, Activ 0.30 um high, Cont on x = 0.24 + 0.48 k
   * - Well tap
     - Activ strip under VDD, 0.30 um high, Cont on x = 0.24 + 0.48 k
   * - Row orientation
     - rows alternate, so two rows meet at VDD (shared NWell) or at VSS (shared substrate tap)

The tap contacts sit on the site centres, so two cells that meet at a rail land their contacts either on top of each other or a full site apart. Every shape that crosses a rail is symmetric about it, because a mirrored row otherwise brings an edge inside a spacing rule.

Device bands and implants
-------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value (y, um)
     - Set by
   * - NMOS Activ
     - 0.58 to 2.10, bottom aligned
     - pSD.j1 (0.40 um) from the tap's pSD at 0.18
   * - PMOS Activ
     - 3.34 to 6.56, top aligned
     - pSD.i1 and pSD.d1 against the well tap at 6.99
   * - NWell
     - 2.72 to 7.91, and 0.62 um past each side
     - NW.c1 and NW.d1 (0.62 um), NW.e1 around the well tap
   * - pSD over the PMOS band
     - 2.94 to 6.96, and 0.18 um past each side
     - pSD.i1 (0.40 um), pSD.c (0.18 um)
   * - pSD over the substrate tap
     - -0.18 to 0.18, and 0.18 um past each side
     - pSD.c1, symmetric about VSS
   * - ThickGateOx
     - the cell outline grown by 0.27 um in x and 0.42 um in y
     - TGO.a, TGO.e (abutted cells merge)
   * - Activ to the cell side
     - at least 0.105 um
     - half of Act.b

The NWell, pSD and ThickGateOx shapes reach past the cell outline by the same amount in every cell, so abutted cells merge them. No DigiBnd marker is drawn, so the relaxed rules inside it are never relied on.

Transistors are placed as columns of diffusion and gate at the closest pitch the rule table allows. Gate poly runs vertically through both bands. Contacts on a gate lie in the gap between the bands. Gates of one net can be joined there by a horizontal GatPoly strap, which keeps 0.07 um (Gat.d) from every Activ. Where two devices of different width share a diffusion, contacted or not, the wider Activ ends 0.07 um (Gat.d) short of the narrower gate. A contacted diffusion can also ask for a number of cuts that its gates are too narrow to hold. Its Activ is then drawn tall enough for them at the contacts only, and ends 0.07 um short of each narrower gate in the same way, so the device widths do not change.

A clocked inverter has complementary clocks on its NMOS and PMOS devices at the same place in the stack, so its gate column is split into an NMOS piece and a PMOS piece. Both pieces end in the gap, at least 0.18 um (Gat.c) past their Activ and at least 0.25 um from each other (the rule table's gate space, Gat.b1, which is wider than the 0.18 um of Gat.b), and a contact must lie wholly on one piece. A strap may join the pieces of one net in neighbouring split columns, and keeps 0.25 um from every piece of another net. Where the devices of a cell cannot form one diffusion strip, a strip ends and the next begins 0.21 um (Act.b) further on.

Two diffusion columns can also stand side by side where a chain of shared diffusions ends. Their Activ ends are then 0.21 um (Act.b) apart, so the contacts are 0.51 um apart. A gate column whose NMOS and PMOS gates are on different nets has its poly cut in the gap between the bands. The two parts are 0.25 um (Gat.b1) apart, each keeps its end cap past its Activ, and each takes its own contact. A Metal1 wire can run between a rail and the nearer device band, 0.22 um (M1.e) from the rail. The contacts of a diffusion that it passes are then placed so that their Metal1 keeps 0.18 um (M1.b) from the wire. edk_celemt_1 uses all three.

Routing
-------

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - cell wiring, rails and pins
   * - Metal2
     - vertical, 0.48 um pitch, offset 0.24 um
   * - Metal3
     - horizontal, 0.42 um pitch

Keep-out from thin-oxide cells
------------------------------

ThickGateOx is drawn past the outline (0.27 um at the sides, 0.42 um at top and bottom), so edkeep rows never share or touch a row of thin-oxide cells. Two ThickGateOx regions must either merge or stay 0.86 um apart (TGO.e). edkeep cells that abut merge theirs. Two edkeep cells or blocks that do not abut must be at least 0.86 um plus both overhangs apart, which is 1.40 um side by side and 1.70 um top to bottom.

A thin-oxide cell of the kit's standard cell library runs on the 1.2 V supply, so its NWell and edkeep's 3.3 V NWell are on different nets, and 1.8 um of PWell must separate them (NW.b1). The taps of each cell face the other cell's NWell (NW.f, NW.f1), and the thin-oxide Activ and gates face edkeep's ThickGateOx (TGO.b, TGO.d). The keep-out between the two outlines therefore depends on which edges face each other.

.. list-table::
   :header-rows: 1

   * - edkeep edge
     - Facing kit edge
     - Keep-out (um)
     - Set by
   * - side
     - side
     - 2.72
     - NW.b1 (1.8 um): edkeep NWell 0.62 um past its side, kit NWell up to 0.30 um past its side
   * - VDD
     - VDD
     - 2.96
     - NW.b1 (1.8 um): edkeep NWell 0.77 um past VDD, kit NWell 0.39 um past VDD
   * - VDD
     - VSS
     - 1.16
     - NW.f (0.24 um): kit substrate tie 0.15 um past its VSS edge, edkeep NWell 0.77 um past VDD
   * - VSS
     - VDD
     - 1.16
     - NW.f1 (0.62 um): edkeep substrate tie 0.15 um past VSS, kit NWell 0.39 um past its VDD edge
   * - VSS
     - VSS
     - 0.84
     - TGO.b (0.27 um): edkeep ThickGateOx 0.42 um past VSS, kit substrate tie 0.15 um past its VSS edge

The kit figures are the largest over every cell of its standard cell library, measured from its GDS (NWell, Activ, pSD and GatPoly against prBoundary). The side figure is that of sg13g2_slgcp_1 and of the right side of sg13g2_dlhq_1. Every other rule between the two cells (NW.d, NW.d1, TGO.d and the Activ spacing) needs less room at each of these edges.

Each keep-out was run through the kit's KLayout DRC by ``tests/keepout.py``, with the main and maximal rule decks and without the density and antenna rules. edk_inv_1 and edk_dlat2_1 were each placed beside sg13g2_dlhq_1 and beside sg13g2_inv_1, exactly at the keep-out and 0.01 um closer. The kit cell is mirrored at VDD to VDD and at VSS to VSS, as the next row would be. At the side it is placed left of the edkeep cell with the VSS edges in line. Every layout was also run with only its NWell shapes, in which each NWell is a net of its own. None of the four cells has a violation on its own.

.. list-table::
   :header-rows: 1

   * - Edge pair
     - Keep-out (um)
     - At the keep-out
     - 0.01 um closer
   * - side to side
     - 2.72
     - clean
     - NW.b1 with sg13g2_dlhq_1, NWell shapes alone
   * - VDD to VDD
     - 2.96
     - clean
     - NW.b1, NWell shapes alone, and in the full layout where edkeep's NWell is the wider
   * - VDD to VSS
     - 1.16
     - clean
     - NW.f
   * - VSS to VDD
     - 1.16
     - clean
     - NW.f1
   * - VSS to VSS
     - 0.84
     - clean
     - TGO.b

No keep-out changed. sg13g2_inv_1, whose NWell reaches 0.24 um past its side, is clean down to 2.66 um at the side.

The kit's deck joins source and drain through the channel and every substrate tie through the PWell, so it takes the NWells of the two cells for one net and checks NW.b (0.62 um) in place of NW.b1. In these runs it reported NW.b1 only where an NWell cut the PWell of the checked layout in two, as edkeep's NWell does when it is wider than the kit cell above it. The full layouts at the side are clean 0.01 um inside the keep-out, and so is edk_inv_1 below sg13g2_dlhq_1 at VDD. DRC of a block can therefore pass with a kit cell too close to an edkeep side or VDD edge, so the placement must keep these two distances.

Slice template
--------------

A bit slice is two rows of the row template, 14.28 um high. Row 0 is placed as drawn and row 1 is mirrored onto the VDD rail of row 0, so VSS runs at y = 0 and y = 14.28 um and VDD at y = 7.14 um, each a Metal1 rail 0.44 um wide. The two rows share one NWell from y = 2.72 to 11.56 um. pSD covers the PMOS band of each row (2.94 to 6.96 um and 7.32 to 11.34 um) and the substrate tap under each VSS rail. Every leaf cell of a slice carries its own ntap1 and ptap1, and edk_tap_1 cells fill the gaps between the groups, so every slice has both taps in each row and its rails run unbroken. Metal2 straps in the gaps join the two VSS rails inside the slice.

Slices abut left to right, and the bit pitch is the slice width, a multiple of 0.48 um and the same for every slice of one macro. The widest slice of a macro sets its pitch.

.. list-table:: Slice widths
   :header-rows: 1

   * - Slice
     - Width (um)
     - Sites
     - Area (um2)
   * - edk_biser
     - 39.36
     - 82
     - 562.06
   * - edk_mbiser
     - 44.16
     - 92
     - 630.60

The widths are those of the committed LEF outlines, and the areas are width times 14.28 um. edk_mbiser is edk_biser with a snapshot AND2 and a MUX added to the scan group and an inverter added to the system group. Its left part, up to the scan group, is placed as in edk_biser, and the scan group is 4.80 um wider. The register macro edk_reg8 is built from edk_mbiser, so its bit pitch is 44.16 um.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Height
     - 14.28 um, two rows
   * - Bit pitch
     - the slice width, a multiple of 0.48 um
   * - Metal3 tracks
     - horizontal, 0.20 um wide, y = 0.21 + 0.42 k um for k = 0 to 33
   * - Control tracks
     - full slice width, one track each, at the same y in every slice
   * - Scan track
     - k = 14 (y = 6.09 um), the scan input stub (SI, or SDI in edk_mbiser) at the left edge and the scan output stub (SO, or SDO) at the right edge, so abutment joins the output of one slice to the input of the next
   * - D and Q
     - Metal2, 0.20 um wide, pins 0.50 um long at the top edge
   * - Metal2 straps
     - vertical, 0.20 um wide, at the x of the leaf pin they serve
   * - Via1
     - two cuts stacked on a Metal1 pad 0.21 um by 0.70 um over the leaf pin, centred on the pin where that keeps the Metal1 space, and otherwise flush with one edge of the pin, whichever keeps it
   * - Via2
     - two cuts side by side on a Metal2 landing 0.70 um by 0.20 um under the track
   * - Redundant groups
     - at least 4.0 um apart, Activ to Activ, on every net of each group

.. list-table:: Control and scan tracks
   :header-rows: 1

   * - Net
     - Track
     - y (um)
   * - CAPTURE
     - 12
     - 5.25
   * - SCA
     - 13
     - 5.67
   * - SI, SO (SDI, SDO)
     - 14
     - 6.09
   * - UPDATE
     - 15
     - 6.51
   * - TEST
     - 19
     - 8.19
   * - CLK_SYS
     - 20
     - 8.61
   * - CLK_SCAN
     - 21
     - 9.03
   * - SCB
     - 22
     - 9.45
   * - SHIFT (edk_mbiser)
     - 23
     - 9.87

The other tracks carry the slice's own nets between its leaf cells. A slice's layout script places the leaf cells as instances and draws its wiring from a connection table. Each connection leaves a leaf pin through a Via1 pair, runs on a Metal2 strap to its track and joins the track through a Via2 pair, so every layer change of the slice's wiring has two cuts. The straps follow the leaf pins, not the 0.48 um Metal2 grid of the row template, and the script checks Metal1, Metal2 and Metal3 spacing between nets as it draws. Where two drops of one net meet the same track close together, they share a Via2 pair.

The redundant groups of a slice are the system group (PH2, PH1, the system clock inverter and its nets, O1, and in edk_mbiser the O1 inverter), the scan group (LA, LB, the scan clock inverter, the AND2 and OR2 with the enable nets, O2, the SO inverter, and in edk_mbiser the snapshot AND2 and the MUX) and the C-element group (Q and the keeper). The PMOS bands of the two rows are only 1.16 um apart across VDD, so the groups are separated in x, each using both rows. Each leaf cell keeps its Activ 0.105 um from its sides, so a gap of 3.84 um (8 sites) between the outlines of two groups gives 4.05 um between their Activ. A net of one group enters a cell of another group only on gates.

The top cell of a slice labels its ports, every net of its own wiring, and the inner nets of its leaves that carry Metal1, each named as the flat netlist names it (for example ``xph2_m`` for the storage node m of PH2). Two edk_biser slices placed side by side were run through the kit's DRC once, by hand, with ``signoff run --only drc`` on a scratch configuration, and were clean. Two edk_mbiser slices were run the same way at commit 79f432d (a top cell with the built ``edk_mbiser`` at x = 0 and x = 44.16 um), and the deck reported no violation. Neither run is part of ``make check``.
