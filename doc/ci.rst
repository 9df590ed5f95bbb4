Continuous integration
======================

CI runs ``bash .ci/run`` in a fresh clone with an empty HOME. The script installs make where it is missing, checks that signoff, KLayout, Magic, netgen, ngspice, OpenROAD, OpenSTA, Yosys, Icarus Verilog and taskset are on the path, that ``PDK_ROOT`` holds the kit and that ``FLOW_HOME`` holds the flow's ihp-sg13g2 platform, creates the virtual environment, runs ``make`` (the views and then the routed block) and then ``make test``, prints ``signoff/pending`` and fails when any stage fails. The plan's budget is for a machine of two cores, so the script runs every stage on the two lowest CPUs of the affinity it was started with (``.ci/cores``), and stops with a message when only one CPU is allowed. ``make test`` runs the unit tests and then ``signoff run signoff/dikeep.toml`` whole, which exits non-zero only on SIGNOFF FAIL. Each stage prints its time as ``stage NAME: N s``.

Stage times
-----------

The table is one run of ``HOME=$(mktemp -d) CI=true bash .ci/run`` in a clone of commit 79b4514, which pinned itself to two cores of the development machine, with nineteen cells, the routed block and the six testbenches. Times are wall-clock seconds as the script printed them. The run ended with exit 0 and SIGNOFF OPEN, with every open item on the pending list.

.. list-table::
   :header-rows: 1

   * - Stage
     - Time (s)
     - Budget of the plan (s)
   * - install (virtual environment and packages)
     - 48
     - 240, with the unit tests
   * - layouts of every cell (19 cells)
     - 69
     - 300
   * - extraction (``signoff extract``)
     - 8
     - 900, with the characterisation
   * - characterisation at tt, ss and ff
     - 951
     - 900, with the extraction
   * - block place and route, STA, phase and spacing checks, gate-level simulation
     - 63
     - 360
   * - unit tests
     - 225
     - 240, with the install
   * - signoff run, whole
     - 1224
     - 1500
   * - total
     - 2590
     - 3600

Extraction and characterisation together exceed the plan's 900 s by 59 s, and the install and unit tests exceed their 240 s by 33 s. The characterisation of 19 cells took 2200 to 2256 s of CPU in the runs of ``make`` on eight cores at commits c884857 and 9ddd240, against 2333 s for 11 cells at commit 2d00ed7, because every table now runs as one deck a slew row (the characterisation document). No table was dropped to fit. The block stage took 63 s, of which the route step with its spacing pass took 47 s. A second run of the same script, in a clone of commit 1fbb2cd, whose only change is one shared argument parser for the project's checks, took 2960 s: install 54, layouts 73, extraction 9, characterisation 1117, block 80, unit tests 256 and signoff 1368 s. The characterisation and signoff stages ran the same decks in both runs and still differ by 17% and 12%, so a single run's stage times carry that much uncertainty on this machine.

In the signoff run, logic took 867 s, spec 1191 s and arcs 1200 s of the 1224 s, since signoff runs its checks side by side. The spec check holds the six testbenches at three corners, the noise testbenches again at 125 C, and the 30 mismatch samples of the two delay testbenches at tt. On two other cores, the 30 samples took 74 s of CPU for or8_delay and 114 s for or16_delay, and one run of a testbench at one corner took 5 to 8 s (delay), 11 to 16 s (power) and 13 to 31 s (noise). The fault entry took 22 s.
