Characterisation
================

Every cell is characterised on the netlist that ``signoff extract signoff/dikeep.toml`` writes into ``build/extracted``, with the kit's hv models (``cornerMOShv.lib``) in ngspice 45. ``make`` runs the extraction, then ``python -m dikeep.characterise`` into ``build/char``, then ``python -m dikeep.liberty`` and ``python -m dikeep.verilog``. Each ngspice run has its own folder under ``build/char/runs`` and one thread, and as many runs go at once as the process has cores (``DIKEEP_JOBS`` overrides the count).

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
     - Liberty file
   * - tt
     - mos_tt
     - 3.3 V
     - 25 C
     - ``lib/dikeep_hv_tt_3v30_25c.lib``
   * - ss
     - mos_ss
     - 3.0 V
     - 125 C
     - ``lib/dikeep_hv_ss_3v00_125c.lib``
   * - ff
     - mos_ff
     - 3.3 V
     - -40 C
     - ``lib/dikeep_hv_ff_3v30_m40c.lib``

The Verilog models in ``verilog/`` take their specify delays from the tt Liberty file, at the table point nearest 0.1 ns of input slew and 20 fF, and their timing checks from its constraints.

Runs
----

Figures in this document come from these runs.

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - C
     - ``make`` on eight cores of commit 7100184, which wrote ``build/char``, the Liberty files in ``lib/`` and the routed block
   * - S
     - the characteriser of the working tree before commit 39c2f4f, with the step settings of the table below, at tt, ss and ff, compared point by point with the characterisation of ``make`` at commit ef62201 (fixed steps)
   * - M
     - ``python -m dikeep.midpoint --corner tt --corner ss --corner ff`` on the characterisation of commit 39c2f4f, every logic cell but the tie cells, on four cores. Its latch tables ended at 32 fF. Those of run C drop that column and keep every other point, so their midpoints are a subset of run M's

Method
------

Inputs are straight ramps from rail to rail. A Liberty slew is the time from 20% to 80%, so a ramp lasts the slew divided by 0.6. Delays run from 50% of the input to 50% of the output, and output slews from 20% to 80%. Every row of a table (one input slew) is one deck that holds one copy of the cell for each load, each with its own supply, sources and load, and each copy simulates one edge from a settled state. A deck runs until its own slowest ramp has settled, so the fast rows end early. Edges settle for 5 ns, and edges into loads above 64 fF for 9 ns.

.. list-table::
   :header-rows: 1

   * - Decks
     - Step control
   * - domino and latch cells: tables, side-state searches, symmetry study, input capacitance
     - ``tran 10p`` with a 200 ps maximum step, ``reltol=1e-4 trtol=1 vntol=1e-4``
   * - static cells: tables up to 64 fF
     - ``tran 2p`` with a 20 ps maximum step, ``reltol=1e-5 trtol=1``
   * - static cells: table columns above 64 fF
     - ``tran 10p`` with a 200 ps maximum step, ``reltol=1e-5 trtol=1``
   * - static cells: input capacitance
     - fixed 50 ps step
   * - constraint searches
     - 50 ps maximum step, ``reltol=1e-4 trtol=1``

The domino setting replaced a fixed 10 ps step and the static setting a fixed 2 ps step. Run S compared every table point of dikeep_or8_gpk_1, dikeep_or8_fvcdkss_1, dikeep_or16_fvcdkss_1 and dikeep_inv_1 with the fixed steps at tt, ss and ff, and dikeep_buf_4 and dikeep_inv_4 as well for the static setting. Delays moved by at most 0.53%, output slews by at most 0.63% (a 74 ps slew of dikeep_or8_gpk_1 at ff) and energies by at most 0.69%, except where the energy itself is near zero (the 2 fJ fall energy of dikeep_inv_1 at 0.6 ns and 64 fF moved 3.2%, 0.06 fJ). Input capacitances moved by at most 1.3% (CLK of dikeep_or8_gpk_1 at ss). The unit tests compare one point of each deck kind with the fixed step, 0.5% for delay and slew and 1% for energy and capacitance (``tests/test_characterise.py``, tests named ``..._against_fixed_step``).

At ngspice's default ``vntol`` the tighter ``reltol`` leaves the DC point of a deck of many held latches (the 33-copy clock-fall search of dikeep_or16_fvcdkss_1 at ff) unsolved after 2000 iterations. ngspice then falls back to a transient operating point that drops the ``.ic`` of OUT, and OUT starts at the wrong rail. ``vntol=1e-4`` (0.1 mV) solves it directly. The characteriser refuses any arc whose OUT is more than 10% of VDD from its rail before the edge, which is how the fault was found.

.. list-table::
   :header-rows: 1

   * - Cells
     - Input slew (ns)
     - Load (pF)
   * - GPK and FVCDK gates
     - 0.05, 0.2, 0.6, 1.2, 1.8
     - 0.002, 0.008, 0.024, 0.064, then doubled to the drive limit
   * - FVCDK-SS gates
     - 0.05, 0.2, 0.4, 0.6, 0.9, 1.2, 1.8
     - 0.002, 0.008, 0.02
   * - inverters and buffers
     - 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.9, 1.2, 1.5, 1.8
     - 0.002, 0.004, 0.008, 0.016, 0.032, 0.064, then doubled to the drive limit

The slews run from a fast clock edge to the top of the index, 1.8 ns, which every Liberty file states once as ``default_max_transition``. The point at 1.2 ns is there because the latch's CLK to OUT fall delay at small loads peaks near 0.7 ns of slew and falls beyond it, and the latch's points at 0.4 and 0.9 ns because its clock fall into small loads was up to 2.8% off between 0.2 and 1.2 ns. Above 64 fF each load axis doubles until the next doubling would pass three quarters of the output's drive limit, and ends at the limit. Static cells bend most at fast edges into small loads, where the five by four domino grid left dikeep_inv_2 4.4 to 4.8% optimistic between points, so they take a denser grid.

Between grid points
~~~~~~~~~~~~~~~~~~~

``python -m dikeep.midpoint`` simulates every arc at the midpoint of every grid cell (the middle slew and the middle load of two neighbouring points) and compares it with the bilinear value of the table, as a timing tool reads it. A delay may differ by at most 2%. Output slews are reported beside it. The study is not part of CI, because it costs as much as the tables. ``tests/test_midpoint.py`` simulates one midpoint of dikeep_inv_2 (the first grid cell) and one of dikeep_buf_4 at tt in every CI run.

The table gives the largest deviation of the table from the fresh simulation over all midpoints, in percent of the fresh value, from run M. A negative value means that the table is optimistic.

.. list-table::
   :header-rows: 1

   * - Cell
     - Delay tt / ss / ff (%)
     - Output slew tt / ss / ff (%)
   * - dikeep_inv_1
     - -1.64 / -1.70 / -1.70
     - +1.78 / +1.65 / -1.44
   * - dikeep_inv_2
     - -1.64 / -1.70 / -1.72
     - +1.77 / -2.35 / -2.14
   * - dikeep_inv_4
     - -1.67 / -1.98 / -1.76
     - -4.53 / +2.04 / -1.73
   * - dikeep_buf_1
     - -0.60 / -0.53 / -0.64
     - -0.89 / +0.53 / +0.73
   * - dikeep_buf_2
     - -0.63 / -0.59 / -0.69
     - -1.14 / -0.73 / +1.17
   * - dikeep_buf_4
     - -0.64 / -0.61 / -0.67
     - +0.76 / -0.77 / +0.83
   * - dikeep_or8_gpk_1
     - +0.97 / +1.10 / +1.22
     - +1.76 / +1.09 / +2.96
   * - dikeep_or8_fvcdk_1
     - -1.10 / -0.83 / -1.11
     - +1.76 / +1.68 / +2.29
   * - dikeep_or8_fvcdkss_1
     - -1.39 / -0.84 / -1.98
     - -0.73 / +0.82 / +1.38
   * - dikeep_or16_gpk_1
     - +1.04 / +0.83 / +0.97
     - -1.29 / -1.00 / +2.25
   * - dikeep_or16_fvcdk_1
     - +1.07 / +0.86 / -0.98
     - +1.39 / +1.56 / +1.46
   * - dikeep_or16_fvcdkss_1
     - -0.91 / -0.58 / -1.26
     - +0.73 / -0.54 / +0.73

Output slews are reported and not held to 2%. The largest deviation, 4.53% for dikeep_inv_4 at tt, lies at the fastest input edges into the smallest loads, where the output slew lasts about 30 ps.

Drive limits
~~~~~~~~~~~~

The ``max_capacitance`` of an output is the load at which its slowest edge over the slew index reaches the top of the index, 1.8 ns, at the corner of the Liberty file. The tables on the grid's loads give a first estimate from the line through the two points nearest 1.8 ns. Each round then simulates the slowest slew row of every arc at the estimate, and the estimate moves along the line through the two points nearest the target, until the slowest edge lies between 0.98 and 0.995 of 1.8 ns, for at most six rounds. The limit is rounded down to three digits and becomes the last point of the load axis, and the whole column is simulated there. A table that passes 1.8 ns anywhere on its axis fails the cell. ``test_inverter_slew_at_its_drive_limit`` simulates dikeep_inv_1 at its tt limit once more with a fixed 1 ps step and finds its slowest edge between 0.975 and 1.0 of 1.8 ns.

A latch's setup_falling grows with its load (about 7.4 ps per fF at ss), but a Liberty constraint has no load axis, and signoff's arcs check simulates it at one grid point of its own and needs the cell disturbed 30% short of it there. In the clean-clone CI runs of commit 39c2f4f (latch limit 32 fF) the OR8 FVCDK-SS setup at ss was stated as 704 ps and the cell worked at 493 ps on every input, and in those of commit 74b6106 (24 fF) it was stated as 619 ps and the cell worked at 433 ps. The latch's ``max_capacitance`` is therefore held to 20 fF, the load at which its constraints are measured. The tie cells have no edge of their own and keep the grid's 64 fF.

The table gives ``max_capacitance`` in fF from run C.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt
     - ss
     - ff
   * - dikeep_inv_1
     - 321
     - 205
     - 437
   * - dikeep_inv_2
     - 646
     - 409
     - 875
   * - dikeep_inv_4
     - 1290
     - 821
     - 1760
   * - dikeep_buf_1
     - 334
     - 210
     - 456
   * - dikeep_buf_2
     - 668
     - 422
     - 913
   * - dikeep_buf_4
     - 1330
     - 843
     - 1820
   * - dikeep_or8_gpk_1
     - 328
     - 204
     - 450
   * - dikeep_or8_fvcdk_1
     - 328
     - 204
     - 450
   * - dikeep_or8_fvcdkss_1
     - 20
     - 20
     - 20
   * - dikeep_or16_gpk_1
     - 319
     - 188
     - 449
   * - dikeep_or16_fvcdk_1
     - 325
     - 196
     - 448
   * - dikeep_or16_fvcdkss_1
     - 20
     - 20
     - 20
   * - dikeep_tiehi_1
     - 64
     - 64
     - 64
   * - dikeep_tielo_1
     - 64
     - 64
     - 64

Models
------

.. list-table::
   :header-rows: 1

   * - Cells
     - Liberty model
     - Arcs, each in its slowest side state
     - Constraints
   * - GPK and FVCDK OR gates
     - combinational, ``OUT = CLK & (A0 | ...)``
     - CLK rise to OUT rise (one input high), CLK fall to OUT fall (the slowest of one input low and all inputs high), An rise to OUT rise with CLK high and every other input low
     - setup_rising as a fall constraint on every An
   * - FVCDK-SS OR gate
     - latch, enable CLK, data the OR of the inputs, ``OUT = IQ``
     - CLK rising_edge to OUT rise (from a held 0) and to OUT fall (from a held 1, inputs fallen during precharge), An rise to OUT rise with CLK high
     - setup_falling and hold_falling as rise constraints, setup_rising as a fall constraint, on every An
   * - tap and fill cells
     - area and supplies only, ``dont_use``
     -
     -

The side state of each arc is searched at one grid point (0.2 ns, 24 fF) over every single input high and, for the clock fall, every input low with the rest high and all inputs high, and the slowest state is used for the whole table. All inputs high is about 4% slower for the clock fall than any state with one input low. signoff's own search of side states stops at one input low, so its clock fall figures lie below the tables, by up to 4.8% in the signoff run of commit 12cd958, inside its 5%.

One input of a symmetric group (A0) is characterised, and its tables serve the others. Every characterisation run repeats a study at tt that simulates each input's arc at the search point, and switches to tables of its own for any input more than 1% from A0. In the run of commit 12cd958 no input of any cell was more than 0.6% away.

Energy per arc is the energy drawn from VDD over the edge and the settling that follows, less the leakage over that time and less the load's C V^2 where VDD charges it. The FVCDK-SS clock rise energy includes the recharge of DYN at the next clock fall, so the whole cycle of the dynamic node is charged to the evaluation that switches OUT. Leakage is taken in three states (CLK low with every input low, CLK high with every input low, CLK high with A0 high), and ``cell_leakage_power`` is their mean. Each input capacitance is the mean charge over swing of four edges, two with CLK low and two with CLK high (for the CLK pin, with A0 low and high).

Constraints
-----------

Constraints are measured by ``dikeep.constraint`` at 0.1 ns of slew on both pins, each as the point where the output is disturbed, found by 12 steps of bisection between -1 and 1 ns from the clock edge. The 12 steps of one search run as a loop inside one ngspice process, which moves the data and clock sources with ``alter`` between transient runs. OUT works while it stays within 10% of VDD of its rail. The stated value is the working end of the last bracket, rounded to 4 digits, with no margin. A0 and the input farthest from it in the layout are measured at every corner. Where they lie within 1% of each other the worse of the two is stated for every input, and otherwise every input is searched and stated on its own.

Every constraint is measured at 20 fF. ``dikeep.constraint`` can measure a kind at several loads and state it at the strictest (both probes are searched at every load, and only the strictest load is searched on the other inputs), and the characteriser asks it, for a latch, for the reference load and the latch's drive limit, which is the reference load itself.

A rising input just after CLK falls and a falling input just after CLK rises were both simulated for the GPK and FVCDK gates at every corner and did not disturb OUT (0.2% to 0.3% of VDD), so these gates have no hold constraint. The setup values of these gates are negative: a falling input may trail the CLK rise by the stated time before OUT leaves 10% of VDD, because FOOT, charged through that input during precharge, must discharge before DYN can.

signoff simulates a constraint again only where the order of data and clock changes the function, which never happens for ``OUT = CLK & f(A)``, so it notes the GPK and FVCDK constraints without simulating them. The unit suite simulates every kind of domino constraint a second time at one point (``test_spice_measured_setup_verified`` and ``test_spice_wrong_constraint_fails_verification`` in ``tests/test_constraint.py``): the cell works at the stated value and is disturbed 30% short of it, and a swapped edge, a doubled value, a value of 0 and the wrong clock edge each fail. ``test_spice_latch_setup_verified_at_its_limit`` does the same for the FVCDK-SS setup_falling of the build at the load it was stated at.

The table gives the strictest value over the inputs of each cell, from run C.

.. list-table::
   :header-rows: 1

   * - Cell
     - Constraint (data edge)
     - Load (fF)
     - tt (ns)
     - ss (ns)
     - ff (ns)
   * - dikeep_or8_gpk_1
     - setup_rising (fall)
     - 20
     - -0.2993
     - -0.4550
     - -0.2324
   * - dikeep_or8_fvcdk_1
     - setup_rising (fall)
     - 20
     - -0.2729
     - -0.4106
     - -0.2124
   * - dikeep_or16_gpk_1
     - setup_rising (fall)
     - 20
     - -0.4077
     - -0.6328
     - -0.3105
   * - dikeep_or16_fvcdk_1
     - setup_rising (fall)
     - 20
     - -0.3696
     - -0.5698
     - -0.2827
   * - dikeep_or8_fvcdkss_1
     - setup_falling (rise)
     - 20
     - 0.3301
     - 0.5762
     - 0.2417
   * - dikeep_or8_fvcdkss_1
     - hold_falling (rise)
     - 20
     - -0.1572
     - -0.2456
     - -0.1186
   * - dikeep_or8_fvcdkss_1
     - setup_rising (fall)
     - 20
     - -0.1713
     - -0.2265
     - -0.1352
   * - dikeep_or16_fvcdkss_1
     - setup_falling (rise)
     - 20
     - 0.4600
     - 0.7930
     - 0.3287
   * - dikeep_or16_fvcdkss_1
     - hold_falling (rise)
     - 20
     - -0.2119
     - -0.3393
     - -0.1572
   * - dikeep_or16_fvcdkss_1
     - setup_rising (fall)
     - 20
     - -0.2065
     - -0.2534
     - -0.1645

The constraint tables are 1 by 1, so a load below the measured one moves the true boundary. At 2 fF the GPK setup is -0.2583 ns (against -0.2866 ns at 20 fF) and the FVCDK-SS hold -0.123 ns (against -0.149 ns), both stricter than stated (runs of commit 12cd958). Below about 10 fF the FVCDK-SS OUT rises past 10% of VDD at every CLK rise that follows a precharge in which an input was high, whatever the data timing, because FOOT shares its charge with OUT through MISO and MON. Its setup_rising therefore does not exist at the smallest load of the tables, and the searches cannot be run there.

The FVCDK-SS clock fall table
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For FVCDK-SS the clock fall arc is the CLK rise that takes a held 1 to 0. Its deck starts from a DC point with OUT held at 1 and every input of the side state high, and the inputs fall 0.5 ns before the clock edge, after a precharge that has lasted since the start. FOOT and the keeper nodes are then at their fullest charge, so the table gives the slowest fall, an upper bound of the delay. Independent decks that ran a real clock cycle (0.5 ns of precharge at ss) found the table 5 to 11% slower than the cycle. The table is exact enough for setup paths, and a hold path launched by this edge can be up to 11% faster than STA assumes.

Figures checked against a calculation
-------------------------------------

``tests/test_hand.py`` compares two reported figures of dikeep_or8_gpk_1 at tt with a calculation from the extracted netlist and the kit's hv model cards, to 30%.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand or second figure
     - Reported
   * - A0 capacitance, CLK high (channel formed): gate 2.790 fF, overlap 0.501 fF, wiring 1.200 fF
     - 4.491 fF
     - 3.76 fF, charge over swing in a run of its own
   * - A0 capacitance in Liberty, mean of CLK high (4.491 fF) and CLK low (overlap and wiring, 1.701 fF)
     - 3.096 fF
     - 3.048 fF
   * - CLK fall (precharge) energy, A0 high: DYN 21.44 fF over 3.3 V, FOOT 5.50 fF over 2.31 V, KX 0.99 fF over 2.08 V
     - 282 fJ
     - 317 fJ, in a run of its own
   * - CLK rise energy in Liberty at 50 ps and 2 fF, against a second simulation of one cell with no load
     - 255 fJ
     - 261 fJ

The CLK rise energy cannot be checked against C V^2. OUT's own capacitance of 8.15 fF gives 89 fJ, but the GPK keeper (MK1 and MK2, 2 um each) conducts against the A0 pull-down until OUT rises, and the rise draws about 255 fJ (94 fJ with MK2 held off, in a scratch copy of the earlier layout). ``test_spice_clock_rise_energy_by_hand`` keeps this case as a listed miss, and the second simulation above stands in for it.

Results
-------

The table gives each cell's figures at 0.2 ns of input slew and 24 fF (20 fF for the FVCDK-SS gates, whose load axis ends there), grid points, from the characterisation of run C. For FVCDK-SS, CLK fall means the CLK rise that takes a held 1 to 0.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - CLK to OUT rise (ps)
     - CLK to OUT fall (ps)
     - A0 to OUT rise (ps)
     - A0 capacitance (fF)
     - CLK capacitance (fF)
   * - dikeep_or8_gpk_1
     - tt / ss / ff
     - 506.9 / 806.3 / 375.6
     - 768.9 / 1168 / 592.7
     - 504.4 / 776.5 / 386.7
     - 3.1 / 3.0 / 3.1
     - 9.0 / 8.7 / 9.3
   * - dikeep_or8_fvcdk_1
     - tt / ss / ff
     - 460.9 / 730.2 / 339.2
     - 764.8 / 1161 / 590.1
     - 457.6 / 694.9 / 354.0
     - 2.7 / 2.6 / 2.7
     - 9.3 / 8.9 / 9.5
   * - dikeep_or8_fvcdkss_1
     - tt / ss / ff
     - 446.2 / 718.8 / 323.3
     - 451.6 / 726.1 / 326.9
     - 468.0 / 712.3 / 361.7
     - 2.7 / 2.6 / 2.8
     - 13.9 / 13.4 / 14.4
   * - dikeep_or16_gpk_1
     - tt / ss / ff
     - 674.3 / 1096 / 493.1
     - 1112 / 1709 / 845.8
     - 649.7 / 1033 / 486.6
     - 2.7 / 2.4 / 2.7
     - 11.5 / 10.9 / 11.8
   * - dikeep_or16_fvcdk_1
     - tt / ss / ff
     - 614.9 / 987.6 / 451.2
     - 1136 / 1742 / 864.6
     - 593.6 / 927.3 / 449.8
     - 3.0 / 2.8 / 3.0
     - 12.2 / 11.6 / 12.5
   * - dikeep_or16_fvcdkss_1
     - tt / ss / ff
     - 557.8 / 906.6 / 403.1
     - 525.5 / 844.1 / 388.2
     - 571.6 / 889.6 / 435.0
     - 2.4 / 2.2 / 2.5
     - 15.4 / 14.5 / 15.9

Run time
--------

In run C the characterisation of the nineteen cells at three corners took 248 s of wall time and 1865 s of CPU on eight cores, while a block trial shared the machine. In the run of commit 12cd958 the eleven cells of that time took 299 s and 2333 s, and in ``make`` at commits c884857 and 9ddd240 the nineteen cells took 2200 to 2256 s of CPU. The stage times on two cores are in "Continuous integration".

A profile of one whole characterisation of the working tree before commit 39c2f4f (every deck of the run simulated again on its own, 1668 s of CPU) gave these shares: the constraint searches 484 s, the tables on the grid's loads 520 s, the table columns above 64 fF 240 s, the clock-fall side-state searches 177 s (the OR16 gates search 33 states in one deck), the input capacitance decks 134 s and the rest 113 s. Each latch is searched at two loads, and the setup_rising of dikeep_or16_fvcdkss_1 differs by more than 1% between its inputs (A6 and A11 by 1.4% at tt, A6 and A1 by 2.3% at ss in run C), so every input is searched at one of them. A maximum step of 200 ps in place of 50 ps in the constraint searches halved their CPU time for dikeep_or16_fvcdkss_1 at tt (79.6 s to 39.2 s) and moved one setup by 1 ps (0.5%). It is not taken yet.

Sign-off
--------

signoff's logic, liberty and arcs checks judge these views at every corner. In the signoff run of commit 12cd958, logic (37 items) and liberty (153 items) pass, and arcs passes 969 of 971 items. The two others are the CLK rise delay and slew of dikeep_or8_gpk_1 at tt. signoff samples the side states of a wide cell, and at tt its sample holds no state with a single input high, so it takes a state with two inputs high (A4 and A6, 354 ps at 50 ps and 24 fF) as the slowest. One input high is slower, and the table holds it (479.5 ps). ``test_clock_rise_slowest_state_is_one_input`` simulates both states and compares the table with the single input. Both items are on the pending list with reasons that start with ``tool:``.
