Design review
=============

The plan and its specification were given, with the requirements, to reviewers who had no part in them, and every fault they reported was shown with a failing case. Rows 1 to 10 come from the first review of the plan, rows S1 to S3 from a second review of the plan, rows R1 to R5 from the review of the changed plan, rows T1 to T6 from the study and review of the TMR flip-flop, and rows C1 and C4 from the review of the third change.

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
     - dikeep_or8_fvcdkss_1 is drawn with MISO and the output keeper, passes signoff's drc and lvs, and passes its logic check with ``precharge = "!CLK"``. Open items: ``dikeep:spec:or8_fvcdkss_hold``, ``dikeep:spec:or8_fvcdkss_lift``, ``dikeep:spec:or8_fvcdkss_ratio``, ``dikeep:spec:or8_fvcdkss_power_ratio``, ``dikeep:spec:or16_fvcdkss_hold``, ``dikeep:spec:or16_fvcdkss_lift``, ``dikeep:spec:or16_fvcdkss_ratio``, ``dikeep:spec:or16_fvcdkss_power_ratio``, ``dikeep:spec:or8_fvcdkss_peak``, ``dikeep:spec:or16_fvcdkss_peak``, ``brief:study:paper_buffer``.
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
     - signoff's arcs check of the Liberty files (setup constraints on every domino input, noted but not simulated by signoff) and the project's second simulation of every domino constraint (``test_spice_measured_setup_verified``). Open item: ``brief:check:block_timing`` (block STA).
   * - 6
     - With D = 0 and CLK high, a strike that discharges the idle true rail of the voter makes both SR inputs of the slave active, and Q goes to 1 for the rest of the phase. The masking row struck only master-latch nodes, which the voter masks by construction.
     - high
     - The slave sets or resets only on complementary rails and holds otherwise, its storage is hardened, and the masking row strikes every internal node in each clock phase. Row S1 shows that this is not enough.
     - Not built. Open items: ``brief:cell:dikeep_tmrdff_1``, ``dikeep:spec:tmrdff_masking``, and the critical-charge rows ``brief:stretch:or8_gpk_qcrit`` to ``brief:stretch:or16_fvcdkss_out_qcrit`` with ``brief:study:critical_charge``.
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
     - The height trial in "Row template" (Height trial): the OR16 GPK cell and the static latch both route at 7.56 um and pass signoff's drc and lvs (``test_or16_trial_routes``, ``test_latch_trial_routes``).
   * - 10
     - The contacted NMOS pitch is 0.60 + 2 x 0.11 + 0.16 = 0.98 um, 20 nm more than two 0.48 um sites, so a poly grid aligned to the sites wastes a third site per column.
     - medium
     - Devices keep their own pitch, and only pins and the cell width are placed on the site grid.
     - Generator tests ``test_nmos_pitch_over_shared_diffusion``, ``test_pmos_keeps_column_pitch`` and ``test_width_on_site_grid``.
   * - S1
     - Q = D = 0 with CLK low, and both voter rails precharged high. A strike pulls the true rail low while the complement rail is still high, which is the set condition of the slave, so Q becomes 1. The same happens just after CLK rises. With the structure of the plan the flip-flop cannot meet the tmrdff_masking row.
     - high
     - Rule for the cell when it is built: true and complement rails are kept apart, a slave sets only on the true rails and resets only on the complement rails, and the strike testbench strikes with D equal to Q and with D different from Q, for both values of Q. Two copies of each rail were not enough (row T1), so each rail has three copies, written 2-of-3.
     - Not built. Open item: ``brief:cell:dikeep_tmrdff_1``.
   * - S2
     - An FVCDK-SS gate that drives a domino gate on the same clock still holds its last 1 as CLK rises, so the DYN node of the second gate discharges until the first-level OUT falls. STA does not flag this. In the study "Two-level domino tree on one clock" (Results) the second-level DYN fell to 0.60 of VDD at tt and 0.62 at ss with 20 fF added on the first-level net, and the second-level OUT did not flip at the library sizes. No load or keeper search and no ff run were made.
     - medium
     - Rule for the block: an FVCDK-SS gate is only the last domino level of a clock phase, checked on the block netlist when the block is built. Row R2 widens this into the phase rule.
     - Open item: ``brief:check:block_timing``.
   * - S3
     - No rule keeps redundant storage nodes apart, so one particle can upset two of the three master latches and defeat the voter.
     - high
     - Rule for the TMR flip-flop: node pairs whose joint upset defeats masking keep a minimum diffusion spacing with a tie or guard ring between them. It is a placement constraint, checked in the dynamic-node deck.
     - Not built. Open items: ``brief:cell:dikeep_tmrdff_1``, ``brief:rule:dynamic_nodes``.
   * - R1
     - The FVCDK-SS cell modelled as a latch with enable CLK and setup_rising on its inputs draws OpenSTA warning 1113 (inconsistent with the enable), which signoff's liberty check fails. OpenSTA then checks the setup at the falling edge, so an input falling 0.40 ns after CLK rises passed with 4.60 ns of slack.
     - high
     - The latch takes its constraints on the closing edge: setup_falling and hold_falling as rise constraints and setup_rising as a fall constraint, which a later probe found to read cleanly and to be simulated by signoff. hold_falling as a fall constraint is refused by signoff and is not used. An input that falls while CLK is high is the block's phase rule (R2). Every corner, ff included, gets a Liberty file, because signoff's logic check cannot bring the latch to a known state at a corner without one.
     - signoff's liberty, logic and arcs checks of dikeep_or8_fvcdkss_1 at tt, ss and ff (all three constraints read and simulated). Open item: ``brief:check:block_timing`` (the phase rule).
   * - R2
     - STA does not see a domino input that falls in the same phase. A rising-edge flip-flop into a GPK input that falls 0.40 ns after CLK rises meets setup and hold, and so does a GPK output through an inverter into another GPK input, although the second gate always reads 1. A rising-edge flip-flop that captures a GPK output always captures the precharged 0.
     - high
     - Phase rule for the block: every domino input is launched while CLK is low or is a positive-unate function of domino outputs of the same phase, GPK, FVCDK and voter outputs are captured at the end of evaluation, and an FVCDK-SS output drives static logic, a rising-edge flip-flop or the last domino level only. The rule is checked on the block netlist by the project, and a gate-level simulation of the block with SDF runs in CI.
     - Not built. Open item: ``brief:check:block_timing`` (netlist check with the inverter and capture cases, gate-level simulation).
   * - R3
     - The TMR flip-flop needs at least 47 nmos columns of about 0.98 um and four DN.5 gaps, 50 to 65 um in all, while taps 40 um apart leave 39 um between them, so the block cannot place it.
     - high
     - The tap distance is derived from the LEF as the widest cell plus a tap, at least 20 um (changed again by T5), and the block build fails where detailed placement finds no legal site.
     - Not built. Open items: ``dikeep:routed``, ``brief:cell:dikeep_tmrdff_1``.
   * - R4
     - For OUT = CLK & f(A) the order of data and clock never changes the result, so signoff notes the GPK and FVCDK constraints without simulating them. A swapped edge or a value that was never measured would pass.
     - medium
     - The project simulates every domino constraint a second time at one point: the cell works at the stated value and is disturbed 30% short of it. A hold is stated only where a disturbance is found. This, not signoff, covers the constraints of row 5.
     - ``test_spice_measured_setup_verified`` and ``test_spice_wrong_constraint_fails_verification`` in the unit suite (a swapped edge, a doubled value, 0 and the wrong clock edge each fail).
   * - R5
     - The dynamic-node rules end at the cell edge. A DYN riser of the OR16 FVCDK cell lies under a Metal2 track with no obstruction, so a block net can run 3.36 um along it where DN.2 allows 2.0 um. The FVCDK-SS OUT is dynamic and also a pin, and in a schematic run a held 0 with 5 fF of coupling to an aggressor switching in precharge rose to 0.16 of VDD and took 0.24 ns to recover.
     - medium
     - The LEF carries a Metal2 obstruction over every dynamic Metal1 run longer than DN.2 allows, the block routes FVCDK-SS outputs with a double-spacing non-default rule, the hold and lift benches add a coupled aggressor of the capacitance that the rule allows, and the block check reads the routed DEF.
     - The LEF obstructions over dynamic Metal1 runs longer than 2.0 um (``tests/test_access.py``). Open items: ``brief:rule:dynamic_nodes_block`` (the double-spacing rule of the block), ``brief:rule:dynamic_nodes``, ``dikeep:spec:or8_fvcdkss_hold``, ``dikeep:spec:or8_fvcdkss_lift``, ``dikeep:spec:or16_fvcdkss_hold``, ``dikeep:spec:or16_fvcdkss_lift``.
   * - T1
     - With two copies of each voter rail, a complement copy pushed up 200 ps after CLK rises holds back the reset of the slave, and Q settles 1.05 to 1.21 ns after the strike at tt and 1.79 ns at ss, against 1 ns in the masking row. 906 of 920 strikes were masked at tt in a schematic study.
     - high
     - Three copies of each rail, written 2-of-3, so one struck copy neither writes a slave nor holds a write back.
     - Not built. Open items: ``brief:cell:dikeep_tmrdff_1``, ``dikeep:spec:tmrdff_masking``.
   * - T2
     - 12 of the 14 failures of that study came from currents that no diffusion can collect: pull-ups on nodes with only n+ diffusion and pull-downs on nodes with only p+ diffusion, one of which drove a node to -5.2 V.
     - medium
     - A strike has the polarity of the diffusions on the node, and a node with both kinds is struck both ways.
     - Not built. Open items: ``dikeep:spec:tmrdff_masking``, ``brief:study:critical_charge``.
   * - T3
     - A single dual-interlocked slave read by a C-element waits for a struck node that the C-element reads. With a set in progress this holds Q back by 0.26 to 0.39 ns at ss, even with write devices of 4 to 8 um.
     - high
     - Three slaves, each written 2-of-3 from the rails, with Q as their majority, so a struck slave is outvoted. The slaves keep DN.5 from each other.
     - Not built. Open items: ``brief:cell:dikeep_tmrdff_1``, ``dikeep:spec:tmrdff_masking``, ``brief:rule:dynamic_nodes``.
   * - T4
     - Q = 0 drives A0 of an OR8 in evaluation, and a 500 fC strike on Q at ss lifts it above VDD/2 for 0.87 ns with a 1x output stage and 0.37 ns with 4x, so the OR8's DYN discharges for good. An 8x stage held Q to 0.78 V.
     - high
     - The output stage is sized so that a strike on Q at ss stays below the unity-noise-gain level of a domino input, and the bench strikes Q with an OR8 as its load.
     - Not built. Open items: ``brief:cell:dikeep_tmrdff_1``, ``dikeep:spec:tmrdff_masking``.
   * - T5
     - tapcell puts the first tap of a row ``-distance`` from its start and uses ``-distance`` as the pitch in the first and last rows, so a 90 um cell finds no site with a distance of 46 um.
     - medium
     - ``-distance`` is the larger of 20 um and the widest cell plus one tap, rounded up to a site and derived from the LEF, and the block build fails if detailed placement finds no legal site.
     - Not built. Open item: ``dikeep:routed``.
   * - T6
     - Clock-to-Q at ss is 1.02 to 1.28 ns, so with correct meaning equal to the captured D, a strike 50 ps after CLK rises on a node that is outvoted fails the 1 ns of the masking row although the flip-flop works.
     - medium
     - Correct means within 10% of VDD of an unstruck run of the same case, from 1 ns after the strike onward and at the next edge.
     - Not built. Open item: ``dikeep:spec:tmrdff_masking`` (bench definition).
   * - C1
     - The Liberty files stated ``default_max_transition : 3`` past a slew index that ends at 1.8 ns. Load limits taken from the drive at that transition would let dikeep_buf_1 carry about 373 fF at ss and 606 fF at tt, and a clock tree built on the tt file could hang about 40 FVCDK-SS CLK pins on one buffer, for a clock slew of about 4.8 ns at ss.
     - high
     - Every Liberty file states ``default_max_transition`` once, at the top of its slew index (1.8 ns). Each output's ``max_capacitance`` is the load at which its slowest edge, over the slew index, reaches 1.8 ns at the corner of the file, and the load axis ends there. The block's SDC limits the clock slew to 0.5 ns, CTS is given that limit and the smallest clock-buffer limit and runs on the ss Liberty file, and the block's own STA runs at tt, ss and ff with max capacitance and max slew, with its own check of the propagated clock slew.
     - ``test_max_transition_at_the_top_of_the_slew_index`` and ``test_axis_and_limit_of_each_cell`` (tests/test_views.py), ``test_inverter_slew_at_its_drive_limit`` (a second simulation at the limit), the drive-limit tests of tests/test_characterise.py, the clock-slew cases of tests/test_timing.py, and the block's STA in ``make`` at tt, ss and ff. signoff's liberty and arcs checks read and simulate the new tables.
   * - C4
     - The FVCDK-SS setup_falling follows the CLK to OUT rise delay, about 7.4 ps per fF at ss. Measured at 20 fF (0.79 ns for the OR16 at ss) it is optimistic at a larger load, and an input rising 1.0 ns before CLK falls would pass STA at 140 fF and lose the held 1.
     - medium
     - The latch's ``max_capacitance`` is held to 20 fF, the load at which its constraints are measured. A Liberty constraint has no load axis, and a setup stated at a larger load lies more than 30% above what the cell needs at signoff's grid point, which its arcs check refuses (704 ps against 493 ps for the OR8 at ss with a 32 fF limit, 619 ps against 433 ps with 24 fF). The block's FVCDK-SS outputs each drive one small input.
     - ``test_spice_latch_setup_verified_at_its_limit`` and ``test_spice_latch_setup_grows_with_load`` (tests/test_constraint.py), ``test_strictest_load_in_either_order``, the block's STA at tt, ss and ff with max capacitance in ``make``.
