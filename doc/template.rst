Row template
============

Every dikeep cell is drawn in one row template, held as constants in ``dikeep/template.py``. A change there regenerates every cell. The template is modelled on the kit's self-tied cells and scaled to the thick-oxide rules of the SG13G2 Layout Rules (Rev. 0.4). All values are in micrometres, measured from the cell's lower left corner, where the VSS rail is centred on the bottom edge.

Rows and site
-------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - Site
     - ``dikeep_hv_site``, 0.48 wide, symmetry Y
     - the Metal2 pitch, so pins and cell widths fall on routing tracks
   * - Height
     - 7.56 (18 Metal1 tracks of 0.42)
     - three routing rows fit between the largest nmos and pmos fingers (see the height trial)
   * - Cell width
     - a whole number of sites
     - abutment and placement
   * - Rails
     - Metal1, 0.44 wide, centred on the bottom (VSS) and top (VDD) edges, full width
     - flipped rows share each rail
   * - Routing rows
     - Metal1 tracks 2 to 16 (0.84 to 6.72), one every 0.42
     - tracks 1 and 17 are closer than M1.b to the rails

Ties, wells, implant and oxide
------------------------------

Every cell carries a continuous P+ tie strip under VSS and an N+ tie strip under VDD, so every cell is tied and no row depends on a separate tap for its wells. Both strips are centred on the cell edge, so flipped rows share them.

.. list-table::
   :header-rows: 1

   * - Layer
     - From
     - To
     - Rule that sets it
   * - P+ strip (Activ), contacts every 0.48
     - -0.15
     - 0.15
     - Cnt.c, Cnt.b
   * - pSD over the P+ strip
     - -0.18
     - 0.18
     - pSD.c1 (0.03)
   * - nmos Activ
     - 0.58
     - at most 2.28
     - pSD.j1 (0.40 from the strip's pSD), NW.d1
   * - NWell, lower edge
     - 2.90
     -
     - NW.d1 (0.62 beyond the highest nmos Activ)
   * - pSD over the pmos row
     - 2.90
     - 7.38
     - pSD.i1, pSD.d1 (0.03 to the N+ strip)
   * - pmos Activ
     - at least 3.58
     - 6.98
     - NW.c1 (0.62), pSD.i1 (0.40 inside the pSD)
   * - N+ strip (Activ), contacts every 0.48
     - 7.41
     - 7.71
     - Cnt.g1 (0.10 from the pSD edge)
   * - NWell, upper edge
     - 8.33
     -
     - NW.e1 (0.62 beyond the N+ strip)
   * - ThickGateOx
     - -0.42
     - 7.98
     - TGO.a (0.27 beyond every Activ)

Across the side edges the NWell extends 0.62 and the ThickGateOx 0.27 beyond the cell, so abutting wells and oxide merge and a row end keeps NW.c1, NW.e1 and TGO.a. The pSD bands extend 0.07 beyond both side edges. Activ, poly and metal keep at least 0.115 from a side edge, which gives Act.b across an abutment and pSD.c (0.18) at a row end.

Devices
-------

The nmos row starts at 0.58 and the pmos row ends at 6.98, so the space between them is the routing gap. Devices carry the rated gate lengths (0.60 nmos, 0.50 pmos, from the SG13G2 Process Specification, sections 2.4 and 2.5). A finger holds at most 1.70 (nmos) or 3.40 (pmos), and a wider device is folded into equal fingers. A recipe can fold further to widen the gap.

Devices keep their own pitch and only the cell width is on the site grid. A gate column is as wide as its longest finger, a contacted diffusion is 0.38 wide (Cnt.f twice plus the contact), so two nmos gates that share a contacted diffusion are 0.98 apart. Where a row breaks its diffusion the slot is 0.89 wide (two diffusion ends of 0.34 and Act.b). The generator tests ``test_nmos_pitch_over_shared_diffusion`` and ``test_pmos_keeps_column_pitch`` hold this.

Diffusion contacts of signal nets stop 0.31 short of track 2 (nmos) and track 16 (pmos). Those two tracks are access rows. A net that runs on an access row contacts each of its diffusions there, so a dynamic footer net can run under the row while the evaluation net runs in the gap, both on Metal1.

Pins and routing
----------------

Every signal pin is a Metal1 run of two or three grid edges on one track row that carries Via1 pads of 0.31 on two landings (see Pin access and obstructions). The router keeps the spacings of a landing square around its pads, which is stricter than the Euclidean distances of the access check, so every landing it draws passes that check. Pin access from the block's router is proved only when the block is routed (pending row ``dikeep:routed``). Nets that the recipe marks dynamic (DYN, FOOT, the FVCDK-SS output, latch storage nodes) are held to Metal1 by the router. The other dynamic-node rules have no deck yet (pending row ``brief:rule:dynamic_nodes``), and the router does not hold them between the nets of a cell.

Tap policy
----------

``dikeep_tap_1`` is two sites wide and holds a full-height P+ tie column from the VSS strip to 2.28 and an N+ tie column from 3.52 to the VDD strip, each contacted to its rail. Both columns keep 0.20 from the side edges, so that the pSD over the P+ columns of two abutted taps stays 0.34 apart, above pSD.b (0.31). With the 0.115 of the other cells, signoff's abutment check found 16 pSD.b violations between two taps. OpenROAD's tapcell places it at both row ends and every 40 um, which is wider than the widest cell, so placement stays legal. Every cell is self-tied through its strips, so the tap cell only lowers the well and substrate resistance against single-event latch-up.

Height trial
------------

The height of 7.56 was tried with two cells placed and routed by the generator.

.. list-table::
   :header-rows: 1

   * - Trial cell
     - Result
   * - ``dikeep_or16_gpk_1`` (16 inputs, footer and output device folded in two)
     - placed and routed, 20.64 wide, seven routing rows (5 to 11) between the device rows. Clean in signoff's drc, abutment, lvs, pex and lef checks (signoff run of commit 2e3c654).
   * - ``dikeep_latch_trial`` (static D latch, ``tests/cases/trials``)
     - placed and routed, 7.20 wide, with the storage nets X and XB held to Metal1 and several nets on more than one trunk. Clean in signoff's drc, lvs, lef and pex checks, run on a scratch configuration that lists the trial cells.

The OR16 trial shows that the height holds the widest domino cell of the first release, and the latch trial that it holds a static storage cell whose cross-coupled nets stay on Metal1 beside complementary clock gates. The latch trial fixed the height at 7.56 (``test_latch_trial_routes`` in ``tests/test_trial.py``).

Pin access and obstructions
---------------------------

A block router reaches a signal pin with a Via1 on one of its landings. A landing is a point on a block Metal2 track (x a whole multiple of 0.48 from the cell origin) and on a Metal1 track row (y a whole multiple of 0.42) where every condition below holds. Distances are Euclidean, so other metal off a corner counts by its diagonal distance.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - A Metal1 square centred on the point lies wholly inside the pin net's own Metal1
     - side 0.31 (Via1 0.19 and a Metal1 endcap of 0.06 on each side)
   * - No Metal1 of another net, supplies included, comes nearer to that square than the Metal1 space
     - 0.18
   * - No Metal2 of another net comes nearer than the Metal2 space to a Metal2 square centred on the point
     - side 0.29, space 0.21
   * - The Metal1 square keeps the side keep-out from both side edges of the cell
     - 0.115

Every signal pin must have landings on at least two different tracks. ``python -m dikeep.access build/gds/*.gds`` checks this on the drawn layouts. It finds the nets by connectivity through Metal1, Via1 and Metal2, names them by their Metal1 labels (8/25), and prints each signal pin with its landings and the number of tracks they lie on. It exits 1 when a signal pin has landings on fewer than two tracks, and also when a layout is missing or unreadable, has no cell boundary, has a pin shape (8/2) that no label names, a label off the pin shapes, or two labels on one net.

The LEF is written from the same nets. The PORT of a signal pin contains all Metal1 and Metal2 of its net, and a supply PIN contains its rail alone. Every other piece of Metal1 and Metal2 is written as an obstruction. DN.2 allows a switching net on Metal2 to run at most 2.0 along a dynamic net, so the Metal2 obstruction also covers every part of a dynamic net's Metal1 that belongs to a straight run longer than 2.0 in x or y. The dynamic nets are those of the recipe's ``dynamic`` list (DYN, FOOT and the FVCDK-SS output). A square of 0.71 around every landing (the landing's Metal2 square and the Metal2 space on each side) is left out of this obstruction, around the landings of a dynamic pin too, so that no landing is blocked.

The router draws every signal pin with two landings on two tracks, and ``test_library_pins_have_two_landings`` in ``tests/test_access.py`` checks every library cell with ``dikeep.access``.
