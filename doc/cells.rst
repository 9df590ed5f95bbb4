Cells
=====

Every cell is drawn in the row template of the library, 7.56 um high on the 0.48 um site ``dikeep_hv_site``, with sg13_hv_nmos and sg13_hv_pmos devices on thick oxide and a 3.3 V supply. The OR cells are footed domino gates with drive strength 1. Their output inverter is MOP 3.00/0.50 um and MON 1.00/0.60 um, and in FVCDK-SS MON discharges through MISO and the footer.

The widths are the SIZE lines of the committed LEF files. The areas are signoff's lvs figure (``CELL.area_um2``) from ``signoff run signoff/dikeep.toml`` on a clean clone of commit f13963a, and each equals the LEF width times 7.56 um. The LEF files have not changed since that commit.

.. list-table::
   :header-rows: 1
   :widths: 24 44 8 14 10

   * - Cell
     - Function
     - Drive
     - Size (um)
     - Area (um²)
   * - dikeep_or8_gpk_1
     - OUT = CLK & (A0 | ... | A7), grounded PMOS keeper
     - 1
     - 11.52 x 7.56
     - 87.09
   * - dikeep_or8_fvcdk_1
     - OUT = CLK & (A0 | ... | A7), footer voltage controlled dual keeper
     - 1
     - 12.48 x 7.56
     - 94.35
   * - dikeep_or8_fvcdkss_1
     - OUT follows A0 | ... | A7 while CLK is high and holds while CLK is low
     - 1
     - 18.24 x 7.56
     - 137.89
   * - dikeep_or16_gpk_1
     - OUT = CLK & (A0 | ... | A15), grounded PMOS keeper
     - 1
     - 20.64 x 7.56
     - 156.04
   * - dikeep_or16_fvcdk_1
     - OUT = CLK & (A0 | ... | A15), footer voltage controlled dual keeper
     - 1
     - 20.16 x 7.56
     - 152.41
   * - dikeep_tap_1
     - N+ and P+ tie column, no logic
     - none
     - 0.96 x 7.56
     - 7.26
   * - dikeep_fill_1
     - fill, no logic
     - none
     - 0.48 x 7.56
     - 3.63
   * - dikeep_fill_2
     - fill, no logic
     - none
     - 0.96 x 7.56
     - 7.26
   * - dikeep_fill_4
     - fill, no logic
     - none
     - 1.92 x 7.56
     - 14.52
   * - dikeep_fill_8
     - fill, no logic
     - none
     - 3.84 x 7.56
     - 29.03

The other cells of the first release are not drawn yet. The OR16 FVCDK-SS cell has a schematic and a trial recipe under ``tests/cases/trials`` but does not route yet (``test_or16_fvcdkss_routes``, a listed miss).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Cells
   * - CLK
     - input
     - OR cells
   * - A0 to A7, or A0 to A15
     - input
     - OR8 and OR16 cells
   * - OUT
     - output
     - OR cells
   * - VDD, VSS
     - supply
     - every cell

Kit equivalents
---------------

For scale, each drawn cell is set beside the nearest function that can be composed from the static 1.2 V core cells of the kit (sg13g2_stdcell, sg13_lv devices on thin oxide, one 3.78 um row). An 8-input OR is two sg13g2_or4_1 and one sg13g2_or2_1, and a 16-input OR is five sg13g2_or4_1. The clocked function OUT = CLK & OR adds an sg13g2_and2_1. For FVCDK-SS the nearest kit function is the OR followed by sg13g2_dlhq_1, a latch that is transparent while its gate is high. The kit's LEF contains no tap cell, since the kit's cells carry tie strips under both rails in their layout.

The kit areas are computed from the SIZE lines of the kit's LEF as the sum over the listed cells. They contain no wiring between the cells, so a placed composition is larger.

.. list-table::
   :header-rows: 1
   :widths: 22 12 46 12

   * - Cell (3.3 V)
     - Area (um²)
     - Kit composition (1.2 V)
     - Area (um²)
   * - dikeep_or8_gpk_1
     - 87.09
     - 2 x sg13g2_or4_1, sg13g2_or2_1, sg13g2_and2_1
     - 47.17
   * - dikeep_or8_fvcdk_1
     - 94.35
     - 2 x sg13g2_or4_1, sg13g2_or2_1, sg13g2_and2_1
     - 47.17
   * - dikeep_or8_fvcdkss_1
     - 137.89
     - 2 x sg13g2_or4_1, sg13g2_or2_1, sg13g2_dlhq_1
     - 68.95
   * - dikeep_or16_gpk_1
     - 156.04
     - 5 x sg13g2_or4_1, sg13g2_and2_1
     - 81.65
   * - dikeep_or16_fvcdk_1
     - 152.41
     - 5 x sg13g2_or4_1, sg13g2_and2_1
     - 81.65
   * - dikeep_tap_1
     - 7.26
     - no separate tap cell
     -
   * - dikeep_fill_1
     - 3.63
     - sg13g2_fill_1
     - 1.81
   * - dikeep_fill_2
     - 7.26
     - sg13g2_fill_2
     - 3.63
   * - dikeep_fill_4
     - 14.52
     - sg13g2_fill_4
     - 7.26
   * - dikeep_fill_8
     - 29.03
     - sg13g2_fill_8
     - 14.52

No kit cell is copied or renamed. Every library cell is built by the generator from a schematic of the project. signoff's original check compares each drawn cell that contains devices with every kit cell, and the five OR cells pass it. The tap and fill cells contain no device and are not compared by that check.
