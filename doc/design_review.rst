Design review
=============

The plan and its specification were given, with the requirements, to reviewers who had no part in them, and every fault they reported was shown with a failing case. Rows 1 to 10 come from the first review of the plan and rows S1 to S3 from a second review of the plan.

In the last column, a key such as ``brief:ci:budget`` is an open item of the pending list. A row that names only open items is not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - In the paper's FVCDK-SS buffer MON conducts from OUT to FOOT while DYN is precharged. An input that rises in precharge after an evaluation of 0 lifts OUT to 0.59 to 0.65 of VDD, and an input that falls with CLK after an evaluation of 1 leaves OUT at 0.82 to 0.84 of VDD (OR8 schematic, tt, ss and ff at 125 C). The delay bench then reads a negative delay.
     - high
     - MISO (gate CLK) is placed between MON and FOOT, and a clocked weak keeper holds OUT. The FVCDK-SS speed row asks for no more than the GPK delay, with 0.85 of it as a stretch row. The paper's buffer is kept as a schematic study.
     - dikeep_or8_fvcdkss_1 is drawn with MISO and the output keeper and passes signoff's drc and lvs. Open items: ``dikeep:spec:or8_fvcdkss_hold``, ``dikeep:spec:or8_fvcdkss_lift``, ``dikeep:spec:or8_fvcdkss_ratio``, ``dikeep:spec:or8_fvcdkss_power_ratio``, ``dikeep:spec:or16_fvcdkss_hold``, ``dikeep:spec:or16_fvcdkss_lift``, ``dikeep:spec:or16_fvcdkss_ratio``, ``dikeep:spec:or16_fvcdkss_power_ratio``, ``brief:study:paper_buffer``.
   * - 2
     - With taps every 10 um, a cell wider than 10 um (OR16 about 20 um, the TMR flip-flop 30 to 50 um) has no legal site, and a domino cell without its own ties fails DN.3.
     - high
     - Every cell carries a P+ tie strip under VSS and an N+ strip under VDD, as the kit cells do. dikeep_tap_1 adds a tie column at row ends and every 40 um, which is wider than the widest cell.
     - signoff's drc and abutment checks pass on every drawn cell. Open items: ``dikeep:routed`` (placement of every cell in the block), ``brief:rule:dynamic_nodes`` (DN.3 test).
   * - 3
     - PMOS active up to 6.20 um under an NWell that ends at 6.72 um is 0.52 um inside the well, where NW.c1 asks for 0.62 um. At a row end, active 0.105 um from the cell edge has no NWell or oxide enclosure.
     - high
     - NWell extends 0.62 um beyond the N+ strip and beyond both side edges, and ThickGateOx 0.27 um beyond every Activ, following the overhang convention of the kit cells.
     - signoff's drc and abutment checks pass on every drawn cell. Open item: ``dikeep:routed`` (DRC of the routed block).
   * - 4
     - The planned tables, constraint searches at two corners and 30 mismatch samples of benches that carry power and noise add up to about 100 minutes on two cores, against 60 minutes for the whole CI run. A 25-copy OR16 arc deck took 9 to 13 s for one cycle and up to 108 s for 30 ns.
     - high
     - Decks are one cycle long on 4 by 4 grids. One input of each symmetric group is characterised where signoff confirms its tables, and constraints are 1 by 1. Power and noise are in benches without mismatch samples, droop starts from a DC point, and every stage is timed under ``taskset -c 0,1``.
     - Not measured yet. Open item: ``brief:ci:budget``.
   * - 5
     - A TMR flip-flop output that falls 0.3 to 0.5 ns after CLK rises leaves a GPK OR8 on the same clock at a stale 1. signoff's routed check does not time the block, so nothing reports it.
     - medium
     - Liberty constrains every domino data input against CLK, flip-flops that feed domino gates are clocked on the falling edge, and the project runs its own STA of the routed block at tt and ss.
     - Open items: ``dikeep:arcs``, ``brief:check:block_timing``.
   * - 6
     - With D = 0 and CLK high, a strike that discharges the idle true rail of the voter makes both SR inputs of the slave active, and Q goes to 1 for the rest of the phase. The masking row struck only master-latch nodes, which the voter masks by construction.
     - high
     - The slave sets or resets only on complementary rails and holds otherwise, its storage is hardened, and the masking row strikes every internal node in each clock phase. Row S1 shows that this is not enough.
     - Not built. Open items: ``brief:cell:dikeep_tmrdff_1``, ``dikeep:spec:tmrdff_masking``.
   * - 7
     - With the FVCDK-SS OUT floating high, DYN rising at CLK fall couples OUT to 3.54 V at 20 fF and 3.71 V at 2 fF, above the 3.3 V rating.
     - medium
     - The output keeper clamps OUT, and a peak row bounds it at the smallest Liberty load.
     - Open items: ``dikeep:spec:or8_fvcdkss_peak``, ``dikeep:spec:or16_fvcdkss_peak``.
   * - 8
     - An hv delay chain at ff and -40 C takes 0.75 of its delay at tt, so a filter that blocks 600 ps at tt blocks about 450 ps there, below the specification's 500 ps limit. Droop and hold were not judged at ff and 125 C either.
     - medium
     - ff (3.3 V, -40 C) is a locked corner for logic and benches, the filter delay is sized there, and the droop and hold rows run at 125 C on every corner.
     - Not built. Open items: ``brief:cell:dikeep_filter_1``, ``dikeep:spec:filter_block``, ``dikeep:spec:filter_pass``, and ``dikeep:spec:or8_gpk_droop`` with the other droop and hold rows.
   * - 9
     - In a 6.72 um row the gap between N and P active holds only two Metal1 rows. Gate contacts must sit there, the tracks next to the rails are 0.12 um from them, and a dynamic net kept 0.42 um from its neighbours by DN.1 blocks the other row.
     - medium
     - The template is 7.56 um high with three Metal1 rows in the gap. DN.1 applies only to parallel runs over 1 um. The height is fixed from trial layouts of an OR16 and a latch.
     - The height trial in "Row template" (Height trial) routed the OR16 GPK cell at 7.56 um, and the latch trial does not route yet. Open item: ``brief:view:template``.
   * - 10
     - The contacted NMOS pitch is 0.60 + 2 x 0.11 + 0.16 = 0.98 um, 20 nm more than two 0.48 um sites, so a poly grid aligned to the sites wastes a third site per column.
     - medium
     - Devices keep their own pitch, and only pins and the cell width are placed on the site grid.
     - Generator tests ``test_nmos_pitch_over_shared_diffusion``, ``test_pmos_keeps_column_pitch`` and ``test_width_on_site_grid``.
   * - S1
     - Q = D = 0 with CLK low, and both voter rails precharged high. A strike pulls the true rail low while the complement rail is still high, which is the set condition of the slave, so Q becomes 1. The same happens just after CLK rises. With the structure of the plan the flip-flop cannot meet the tmrdff_masking row.
     - high
     - Rule for the cell when it is built: both rails are duplicated, the slave sets only when both true rails are low and resets only when both complement rails are low. The strike testbench strikes with D equal to Q and with D different from Q, for both values of Q.
     - Not built. Open item: ``brief:cell:dikeep_tmrdff_1``.
   * - S2
     - An FVCDK-SS gate that drives a domino gate on the same clock still holds its last 1 as CLK rises, so the DYN node of the second gate discharges until the first-level OUT falls. STA does not flag this. In the study "Two-level domino tree on one clock" (Results) the second-level DYN fell to 0.60 of VDD at tt and 0.62 at ss with 20 fF added on the first-level net, and the second-level OUT did not flip at the library sizes. No load or keeper search and no ff run were made.
     - medium
     - Rule for the block: an FVCDK-SS gate is only the last domino level of a clock phase, checked on the block netlist when the block is built.
     - Open item: ``brief:check:block_timing``.
   * - S3
     - No rule keeps redundant storage nodes apart, so one particle can upset two of the three master latches and defeat the voter.
     - high
     - Rule for the TMR flip-flop: node pairs whose joint upset defeats masking keep a minimum diffusion spacing with a tie or guard ring between them. It is a placement constraint, checked in the dynamic-node deck.
     - Not built. Open items: ``brief:cell:dikeep_tmrdff_1``, ``brief:rule:dynamic_nodes``.
