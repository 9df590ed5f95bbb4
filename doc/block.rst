Routed block
============

The read-out block ``dikeep_readout`` is a structural netlist of the library's row cells that OpenROAD places, clocks, routes and fills. It exists so that every row cell is proved in a real layout: signoff's routed check runs the kit's DRC and LVS on the merged GDS, and the project's own STA and gate-level simulation time it. The netlist is ``block/dikeep_readout.v``. ``make -C block`` builds the block from the views under ``build/`` into ``build/block``, then runs the block's STA (target ``timing``) and gate-level simulation (target ``sim``), and fails on any of the conditions listed under Flow.

Unless a section says otherwise, the figures are from the run of ``make`` in the working tree of commit 1468f30 with the OR16 keeper of 2.40 um and the spacing passes of the route step (both committed in 9ddd240), on six cores, whose block stage ran ``make -C block`` with two OpenROAD threads.

Function
--------

Four first-level domino gates, one for each topology and fan-in of the GPK and FVCDK cells, flag a hit in their group of HIT lines while CLK is high. Two FVCDK-SS gates form the last domino level of the phase and hold their result through the following precharge, so static cells can drive ANY, ANY_N and WIDE from them. The unused inputs of the wide gates are tied low by ``dikeep_tielo_1``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - precharge while low, evaluation while high
   * - HIT[43:0]
     - input
     - hit lines, which change only while CLK is low
   * - FLAG[0]
     - output
     - OR of HIT[7:0] (``dikeep_or8_gpk_1``), valid while CLK is high
   * - FLAG[1]
     - output
     - OR of HIT[15:8] (``dikeep_or8_fvcdk_1``), valid while CLK is high
   * - FLAG[2]
     - output
     - OR of HIT[31:16] (``dikeep_or16_gpk_1``), valid while CLK is high
   * - FLAG[3]
     - output
     - OR of HIT[43:32] (``dikeep_or16_fvcdk_1``), valid while CLK is high
   * - ANY
     - output
     - OR of FLAG[3:0] (``dikeep_or8_fvcdkss_1``, through ``dikeep_buf_4``), held until the next evaluation
   * - ANY_N
     - output
     - complement of ANY (``dikeep_inv_4``, through ``dikeep_buf_1``)
   * - WIDE
     - output
     - OR of FLAG[0], FLAG[2], HIT[8] and HIT[32] (``dikeep_or16_fvcdkss_1``, through ``dikeep_inv_2`` and ``dikeep_inv_1``), held until the next evaluation
   * - ALIVE
     - output
     - constant 1 (``dikeep_tiehi_1``)

FLAG[1] and FLAG[2] reach the OR8 FVCDK-SS gate through ``dikeep_buf_1`` and ``dikeep_buf_2``, which keeps the second level a positive-unate function of the first. Each FVCDK-SS output drives small inputs only (``dikeep_buf_4`` and ``dikeep_buf_1``, or ``dikeep_inv_2``), because its max_capacitance is held to 20 fF, the load at which its constraints are measured (the characterisation document, section "Drive limits"). ``dikeep_inv_4`` on ANY_N therefore follows ``dikeep_buf_1``. Of the netlists tried with that limit, this one also keeps the coupling that the routed held nets can collect under the benches' 3 fF aggressor (any8 2.58 fF, any16 1.39 fF by study/coupling on the route of commit 74b6106). In trial routes of the views of commit 39c2f4f, driving ``dikeep_inv_4`` from ANY instead gave 6.35 fF on any16, and moving it to WIDE gave 5.08 to 7.43 fF. With the 20 fF latch limit, a ``dikeep_buf_1`` alone on any8, ahead of both ``dikeep_buf_4`` and ``dikeep_inv_4``, gave 3.37 to 4.00 fF on any16.

Interface timing
----------------

The constraints are ``block/dikeep_readout.sdc``. They use plain SDC commands only.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - CLK
     - 10 ns period, high from 0 to 5 ns, 0.2 ns uncertainty, 0.1 ns transition
   * - HIT[*]
     - input delay 1.0 ns after the CLK fall, 0.1 ns transition
   * - FLAG[*]
     - output delay 1.0 ns before the CLK fall that ends evaluation
   * - ANY, ANY_N, WIDE
     - output delay 1.0 ns before the next CLK rise
   * - every output
     - 20 fF load

ALIVE is constant and carries no output delay.

Floorplan
---------

The core origin lies on a multiple of the site width (0.48 um) in x and of the row height (7.56 um) in y, so the Metal2 tracks at offset 0 pass over the Via1 landings of every placed cell in either orientation. The core size follows from the netlist's cell area and the utilisation setting. The rows are at least two tap distances plus two tap widths long, because tapcell places the first inner tap of a flipped row two distances from its start. The figures below are from ``make`` on eight cores of commit 74b6106 (run C of the characterisation document).

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Die
     - 67.20 x 52.92 um
   * - Core
     - 57.60 x 37.80 um, origin at (4.80, 7.56)
   * - Rows
     - 5 rows of 120 ``dikeep_hv_site`` sites, every second row flipped
   * - Utilisation setting
     - 0.5 of the core for the netlist's cells
   * - Netlist cells
     - 1052.4 um², 0.483 of the core
   * - All cells after placement, taps included
     - 1176 um², 0.54 of the core
   * - All cells after fill
     - 1531 um², 0.70 of the core
   * - Tracks
     - Metal1, Metal3 and Metal5 at a y pitch of 0.42 um, Metal2 and Metal4 at an x pitch of 0.48 um, both with offset 0, and TopMetal1 and TopMetal2 as in the kit's platform
   * - Block pins
     - Metal2 on the lower and upper edges, Metal3 on the side edges

Tap cells
---------

``dikeep_tap_1`` is placed at both ends of every row and inside the rows. The tap distance is derived in the floorplan step from the LEF views that it reads: it is the larger of 20 um and the width of the widest row cell plus one tap, rounded up to a whole number of taps. tapcell rounds its pitch down to a whole number of tap widths, so a distance that is not such a multiple would leave gaps narrower than the widest cell. The tap is two sites wide, so the distance is also a whole number of sites.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Widest row cell
     - ``dikeep_or16_fvcdkss_1``, 26.40 um
   * - Tap width
     - 0.96 um
   * - Tap distance
     - 27.84 um
   * - Taps
     - 10 at row ends, 7 inside the rows

The first and last rows get a tap every 27.84 um and the other rows every 55.68 um, staggered, so a gap between two taps holds at least 26.40 um. Every cell is self-tied, and the taps add to the ties of the cells.

Power grid
----------

VDD and VSS run as Metal1 followpins, 0.44 um wide, over the cell rails. Vertical straps on TopMetal1 (2.2 um wide, pitch 20.16 um) and horizontal straps on TopMetal2 (2.2 um wide, pitch 22.68 um) carry the supplies, and the block's supply pins are the TopMetal2 straps. Metal2 to Metal5 carry no straps, because cell Metal2 would meet straps on Metal2 or Metal3. The via stacks from Metal1 to TopMetal1 sit on the rails.

Placement
---------

Global placement runs at a target density of 0.6, once before the pins are placed and once after. Detailed placement legalises every cell onto a site. A cell that finds no legal site stops the build, both after placement and after the clock tree.

Clock tree
----------

The clock tree is built on the CLK net only, from ``dikeep_buf_1``, ``dikeep_buf_2`` and ``dikeep_buf_4`` with ``dikeep_buf_4`` at the root.

In Liberty the CLK pin of a GPK or FVCDK gate is a combinational input with arcs to OUT, and only the FVCDK-SS gates have a clock pin (``clock : true``, the enable of their latch). OpenSTA carries the clock through those CLK to OUT arcs, so FLAG[3:0] are part of the clock network in its view. In a trial without the restriction to CLK, TritonCTS took the FLAG nets as clock nets too, inserted buffers on them and left cells that detailed placement could not legalise. On CLK it finds six sinks. The four GPK and FVCDK CLK pins are not register clock pins, so TritonCTS groups them as non-register sinks. The two FVCDK-SS CLK pins are register sinks. Each group gets its own tree, and the register group hangs behind one more buffer at the root.

.. list-table::
   :header-rows: 1

   * - Group
     - Sinks
     - Buffers
     - Latency at tt, routed
   * - non-register (GPK and FVCDK CLK)
     - u_g8, u_f8, u_g16, u_f16
     - 1 ``dikeep_buf_4``, 2 ``dikeep_buf_1``
     - 0.40 to 0.43 ns
   * - register (FVCDK-SS CLK)
     - u_s8, u_s16
     - 2 ``dikeep_buf_4``, 2 ``dikeep_buf_1``
     - 0.55 to 0.56 ns

The latencies are CLK rise arrivals in OpenSTA with the tt Liberty file and the extracted parasitics.

Clock slew limit
~~~~~~~~~~~~~~~~

``block/dikeep_readout.sdc`` limits the clock slew to 0.5 ns (``set_max_transition -clock_path`` on CLK). The Liberty limit of the library does not bound the clock, because a buffer's max_capacitance follows its drive, and a ``dikeep_buf_1`` loaded to that limit with FVCDK-SS CLK pins would give a clock slew of several ns at ss. In the CLK tables of every domino cell at ss, the output transition is set by the gate itself up to the 0.6 ns point of the slew index and follows the clock edge beyond it, and the FVCDK-SS constraints are measured at a CLK slew of 0.1 ns. The limit is kept below that point.

The clock tree is built with the ss Liberty file (``build/lib/dikeep_hv_ss_3v00_125c.lib``), where the limit binds. TritonCTS reads no slew limit from the SDC. Its characterisation takes a maximum slew and load, which otherwise default to the Liberty limits of the characterisation buffer, so ``cts.tcl`` passes the SDC limit and the smallest max_capacitance of the three clock buffers to ``configure_cts_characterization``. Sink clustering is bounded by the sink buffer's input capacitance instead, and neither ``repair_clock_nets`` (wire length only) nor ``repair_design`` (which leaves clock nets alone) repairs a slow clock. The CTS step therefore checks the placed tree at ss and fails on any pin over the clock limit or over its Liberty slew or capacitance limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest clock pin
     - Clock slew
   * - tt
     - u_g16/CLK
     - 0.153 ns
   * - ss
     - u_g16/CLK
     - 0.232 ns
   * - ff
     - u_g16/CLK
     - 0.115 ns

The slews are from the routed block with its extracted parasitics, on the tree of 7 clock buffers above. TritonCTS gives the clock nets above the leaf buffers its own non-default rule of double spacing, and the leaf nets keep the default rule.

Held outputs
------------

The OUT of an FVCDK-SS gate is a dynamic node and a pin. Every net that such an OUT drives (``any8`` and ``any16``) gets the non-default rule ``held_out`` before global routing. The rule doubles the minimum spacing of every routing layer and keeps the default widths.

.. list-table::
   :header-rows: 1

   * - Layer
     - Spacing of ``held_out`` (um)
   * - Metal1
     - 0.36
   * - Metal2 to Metal5
     - 0.42
   * - TopMetal1
     - 3.28
   * - TopMetal2
     - 4.00

The routed DEF (``build/block/6_final.def``) lists the rule in its NONDEFAULTRULES section and names it on both nets (``+ NONDEFAULTRULE held_out``).

The router drops a non-default rule within three routing pitches of a net's pins (the segments marked TAPER in the DEF), so another net may pass a held output there at the default spacing. After detailed routing the route step therefore writes the DEF and runs the spacing check (section Held-output spacing). Every net that it finds too close to a held output gets ``held_out`` as well, its wires are removed, and it is routed again by incremental global routing and detailed routing. This repeats up to ``SPACING_PASSES`` (3) times and stops as soon as the check finds nothing. A net with the rule keeps twice the spacing from the held output wherever it is not near one of its own pins.

Flow
----

Each step is a plain Tcl script in ``block/`` that ``openroad -exit -no_init`` runs with two threads. The clock tree step reads the ss Liberty file (``CTS_LIBERTY``, section Clock slew limit). Floorplan, placement, routing and the finish step read the tt Liberty file (``LIBERTY``, ``build/lib/dikeep_hv_tt_3v30_25c.lib``), because none of them is timing driven and the Liberty file only links the netlist there. The utilisation, the count of detailed-routing iterations, the count of spacing passes and the thread count are variables of ``block/Makefile``. The platform files in ``block/platform`` hold the library's lists, the tracks and the power grid. The kit's technology LEF, RC settings, extraction rules and layer map are read where the installed flow keeps them (``$FLOW_HOME/platforms/ihp-sg13g2``).

.. list-table::
   :header-rows: 1

   * - Step
     - Script
     - Output in ``build/block``
   * - floorplan, tracks, taps, power grid
     - ``floorplan.tcl``
     - ``2_floorplan.odb``
   * - pins, global and detailed placement
     - ``place.tcl``
     - ``3_place.odb``
   * - clock tree, legalisation
     - ``cts.tcl``
     - ``4_cts.odb``
   * - non-default rule, global and detailed routing, input check
     - ``route.tcl``
     - ``5_route.odb``
   * - filler, cell use and antenna checks, views, extraction
     - ``finish.tcl``
     - ``6_final.odb``, ``.def``, ``.v`` (no taps or fill), ``_full.v`` (every cell, supply pins), ``.spef``
   * - GDS
     - ``merge_gds.py``
     - ``6_final.gds``

Routing uses Metal2 to Metal5 with a 5% capacity reduction in global routing. Detailed routing runs at most 10 iterations (``-droute_end_iter``) and stops earlier once no violation is left. Pin access asks for two access points a pin (``-min_access_points 2``), which every pin offers on its two on-track Via1 landings. With the default it also searches off-track points, and in a trial on one core the pin access of a single OR16 FVCDK-SS instance then took 89 s instead of 9 s. Filler placement uses ``dikeep_fill_8``, ``_4``, ``_2`` and ``_1``, and all four appear in the block. The parasitics come from ``extract_parasitics`` with the kit's extraction rules.

The build stops with an error on any of these:

* a cell with no legal site in detailed placement, or a placement that ``check_placement`` refuses
* a pin without an access point (DRT-0073)
* a violation left after the last detailed-routing iteration
* an instance input that is on no net or on a net without a driver
* a net that breaks the antenna rules of the LEF views (``check_antennas``)
* a row cell of the library that the filled block does not use
* a cell of the block whose layout in the GDS is not its own GDS, or a block pin without a label on its metal

In that run detailed routing left 15, 4, 2 and 0 violations after its four iterations, and one spacing pass routed FLAG[2] again (section Held outputs).

GDS
---

``merge_gds.py`` streams the routed DEF out with klayout.db and the kit's layer map. Every cell comes from its own GDS in ``build/gds``, never from its LEF abstract, and no kit cell is used. The block pins are drawn on their metal with the pin datatype (2), and each carries its name as text on the kit's text datatype (25) over that metal, for example Metal2 at 10/25. The top cell is ``dikeep_readout``.

Wire length
-----------

.. list-table::
   :header-rows: 1

   * - Layer
     - Length (um)
   * - Metal2
     - 493.1
   * - Metal3
     - 635.4
   * - Metal4
     - 175.7
   * - total
     - 1304.2

Sign-off
--------

signoff's routed check reads ``build/block/6_final.odb`` and ``build/block/6_final.gds`` (table ``[routed]`` of the configuration). In ``signoff run signoff/dikeep.toml --only routed`` of commit c884857 the block, with its 85 instances, passed every item of the check: the use of each of the 19 row cells, the kit's DRC in KLayout and LVS. The check does not judge timing, antennas or density.

Run time
--------

``make -C block`` took 73 s in that run, against the plan's 6 minutes on two cores for place, route and STA. The route step took 54 s of it, with its spacing pass, and clock tree synthesis 14 s. Every other step, the STA at the three corners, the checks and the simulation included, took 1 s or less. The stage time on two cores under ``taskset -c 0,1`` is in the CI document.

Timing
------

The routed block is timed by OpenSTA at tt, ss and ff on ``build/block/6_final.v``, with the parasitics that OpenROAD extracts into ``6_final.spef``, the Liberty file of the corner and ``block/dikeep_readout.sdc``. The ff corner (``build/lib/dikeep_hv_ff_3v30_m40c.lib``) is run for hold, but every check is judged at every corner. The clock is propagated through the tree of dikeep buffers. ``make -C block timing`` writes ``build/block/sta_tt.rpt``, ``sta_ss.rpt`` and ``sta_ff.rpt`` with ``block/sta.tcl``, and ``python -m dikeep.timing`` then fails on any negative setup or hold slack, on a pin over its Liberty max slew or max capacitance, on a clock pin over the clock slew limit, on a cell without a Liberty model, on a net without parasitics, on an unconstrained endpoint and on a report that it cannot read. Every finding names the corner, the kind of check and the pin, for example ``ss: max capacitance at u_g16/OUT, 0.065 pF against a limit of 0.064 pF`` or ``ff: hold at u_s16/A7, slack -0.001 ns from HIT[32]``.

OpenSTA applies a ``-clock_path`` slew limit only to ideal clocks, so ``sta.tcl`` checks the propagated tree itself and writes it to the report's ``clock slew`` section. The tree runs from port CLK through the clock buffers to the domino CLK pins, one line a pin.

OpenSTA carries the clock through the combinational CLK to OUT arc of a GPK or FVCDK gate, so a path from a domino output is launched by the clock edge and its arrival includes the clock tree and the gate's own delay. The FVCDK-SS gates are timed as latches. A rising input that arrives while CLK is high borrows time, which is passed on to the held outputs, and a falling input is timed against the next rising edge. OpenSTA reports a borrowing path with a slack of zero, so the check takes the borrow left before the closing edge as the slack of such a path.

.. list-table::
   :header-rows: 1

   * - Path
     - Launch
     - Capture
   * - HIT to a GPK or FVCDK input
     - CLK fall
     - next CLK rise, falling input only
   * - HIT to a direct input of u_s16
     - CLK fall
     - CLK rise (falling input), CLK fall (rising input, setup and hold)
   * - GPK or FVCDK output to an FVCDK-SS input
     - CLK rise (OUT rises), CLK fall (OUT falls)
     - CLK fall, next CLK rise
   * - GPK or FVCDK output to FLAG
     - CLK rise
     - CLK fall
   * - FVCDK-SS output to ANY, ANY_N, WIDE
     - CLK rise, or time borrowed
     - next CLK rise

STA cannot see a domino input that falls while CLK is high. The phase check of the netlist covers that case.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst setup slack
     - Path
     - Worst hold slack
     - Path
   * - tt
     - 2.626 ns
     - CLK to FLAG[2]
     - 0.456 ns
     - HIT[32] to u_s16/A3
   * - ss
     - 1.929 ns
     - CLK to FLAG[2]
     - 0.301 ns
     - HIT[32] to u_s16/A3
   * - ff
     - 2.932 ns
     - CLK to FLAG[2]
     - 0.527 ns
     - HIT[32] to u_s16/A3

The worst setup slack includes the borrow left before each latch closes.

Phase rule
----------

``python -m dikeep.phase`` (target ``phase``) reads the routed netlist with Yosys and the SDC, and refuses what STA cannot see. Every data input of a domino gate must come from a tie cell, from an input port with an input delay against the CLK fall, from a flip-flop on the CLK fall, or from a GPK or FVCDK output of the same clock through positive-unate static cells only. A GPK or FVCDK output may reach only such inputs, output ports with an output delay against the CLK fall and flip-flops on the CLK fall. An FVCDK-SS output may reach static cells, flip-flops on the CLK rise and output ports with an output delay, never a domino input. Every domino clock pin must be reached from the clock port through an even count of inversions. The block netlist passes with 15 cell instances, and the routed netlist with its clock buffers and ties (22 instances in ``make`` of commit 74b6106), with no finding.

Held-output spacing
-------------------

``python -m dikeep.spacing`` (target ``spacing``) reads the routed DEF and the kit's technology LEF. It finds the nets driven by an FVCDK-SS OUT, confirms that each carries a non-default rule whose spacing on every layer that the net uses is at least twice the layer's minimum, and measures the routed wires of those nets against the wires of every other net on the same layer. The router tapers the rule back to the default near the pins, and such wires are measured like the rest. The block passes on ``any8`` and ``any16``.

Gate-level simulation
---------------------

``make -C block sdf sim`` writes ``build/block/6_final_tt.sdf`` with OpenSTA from the tt Liberty file and the parasitics. It then simulates the routed netlist with the cells' Verilog models in Icarus Verilog, with specify blocks and interconnect delays enabled and the SDF annotated. The testbench ``block/sim/readout_tb.v`` drives CLK at 100 MHz and applies a vector on HIT 1.0 ns after every falling edge. It compares the outputs with a reference model of the block's function at the points that the constraints give. FLAG is checked 1.0 ns before CLK falls and must be 0 1.0 ns before CLK rises. ANY, ANY_N and WIDE are checked 1.0 ns after the next vector is launched, since a rising input can lift a held 0, and again 1.0 ns before the next rise. ALIVE is checked at every point.

.. list-table::
   :header-rows: 1

   * - Vectors
     - Purpose
   * - every input low, twice
     - a held 0 with no input rising
   * - each of the 44 inputs alone, in turn
     - every input reaches its group, and a held 1 sees one input fall and the next rise in the same precharge
   * - HIT[8] and HIT[32] alone, repeated and together, and HIT[9] alone
     - the direct inputs of u_s16, rising while 0 is held, staying high and falling while 1 is held, and a hit that ANY sees and WIDE does not
   * - each group, pairs of groups, one input of every group, every input
     - several groups at once

The run gives 1178 checks and ends with 0 mismatches. A mismatch, an unknown value at a check or a missing result line fails the target. So does any simulator message except two. The first is the notice that timing checks are not supported, because STA judges them. The second is a wire delay that Icarus Verilog 13 cannot place on an input port bit with two loads, since it keeps one wire delay per port bit. This leaves out two delays below 1 ps, from HIT[8] and HIT[32] to u_s16.
