Continuous integration
======================

CI runs ``bash .ci/run`` in a fresh clone with an empty HOME. The script installs make where it is missing, checks that signoff, KLayout, Magic, netgen, ngspice, OpenROAD, OpenSTA, Yosys, Icarus Verilog and taskset are on the path, that ``PDK_ROOT`` holds the kit and that ``FLOW_HOME`` holds the flow's ihp-sg13g2 platform, creates the virtual environment, runs ``make`` (the views and then the routed block) and then ``make test``, prints ``signoff/pending`` and fails when any stage fails. The plan's budget is for a machine of two cores, so the script runs every stage on the two lowest CPUs of the affinity it was started with (``.ci/cores``), and stops with a message when only one CPU is allowed. ``make test`` runs the unit tests and then ``signoff run signoff/dikeep.toml`` whole, which exits non-zero only on SIGNOFF FAIL. Each stage prints its time as ``stage NAME: N s``.

Stage times
-----------

The table gives two runs of ``HOME=$(mktemp -d) CI=true bash .ci/run`` in clean clones of commit 74b6106 beside the shared folder, started together and pinned to cores 2 and 3 and to cores 4 and 5 of the development machine, with nineteen cells, the routed block and the six testbenches. Times are wall-clock seconds as the script printed them. Both runs ended with SIGNOFF FAIL: arcs found the FVCDK-SS OR8 setup at ss, stated at 24 fF, more than 30% above what the cell needs at signoff's own grid point (the characterisation document, section "Drive limits"). The next commit holds the latch limit to 20 fF, which changes only the latch tables and constraints. Every other check passed or was open on the pending list.

.. list-table::
   :header-rows: 1

   * - Stage
     - Time, run 1 (s)
     - Time, run 2 (s)
     - Budget of the plan (s)
   * - install (virtual environment and packages)
     - 45
     - 44
     - 240, with the unit tests
   * - layouts of every cell (19 cells)
     - 64
     - 57
     - 300
   * - extraction (``signoff extract``)
     - 8
     - 8
     - 900, with the characterisation
   * - characterisation at tt, ss and ff
     - 771
     - 781
     - 900, with the extraction
   * - block place and route, STA at tt, ss and ff, phase and spacing checks, gate-level simulation
     - 42
     - 41
     - 360
   * - unit tests (623 passed, 2 listed misses)
     - 128
     - 127
     - 240, with the install
   * - signoff run, whole
     - 1231
     - 1248
     - 1500
   * - total
     - 2292
     - 2309
     - 3600

Every stage is within the plan's budget. The characterisation took 1536 and 1555 s of CPU. Two earlier runs in the same way, of commit 39c2f4f (latch limit 32 fF), took 907 and 892 s for the characterisation and 2317 and 2287 s in all, and the runs of commits 79b4514 and 1fbb2cd before this work took 951 and 1117 s for the characterisation and 2590 and 2960 s in all. The characterisation has not reached 500 s on two cores. The characterisation document lists where its CPU time goes.

In these runs signoff's arcs check took about 1210 s, spec about 1200 s and logic about 890 s, side by side. The spec check holds the six testbenches at three corners, the noise testbenches again at 125 C, and the 30 mismatch samples of the two delay testbenches at tt.
