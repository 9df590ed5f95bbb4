Continuous integration
======================

CI runs ``bash .ci/run`` in a fresh clone with an empty HOME. The script installs make where it is missing, checks that signoff, KLayout, Magic, netgen, ngspice, OpenSTA, Yosys, Icarus Verilog and taskset are on the path and that ``PDK_ROOT`` holds the kit, creates the virtual environment, runs ``make`` and then ``make test``, prints ``signoff/pending`` and fails when any stage fails. The plan's budget is for a machine of two cores, so the script runs every stage under ``taskset -c 0,1``. ``make test`` runs the unit tests and then ``signoff run signoff/dikeep.toml`` whole, which exits non-zero only on SIGNOFF FAIL. Each stage prints its time as ``stage NAME: N s``.

Stage times
-----------

The table is one run of ``HOME=$(mktemp -d) CI=true bash .ci/run`` in a clone of commit 0f413c3, which pinned itself to two cores of the development machine. Times are wall-clock seconds as the script printed them.

.. list-table::
   :header-rows: 1

   * - Stage
     - Time (s)
     - Budget of the plan (s)
   * - install (virtual environment and packages)
     - 50
     - 240, with the unit tests
   * - layouts of every cell (10 cells)
     - 27
     - 300
   * - extraction (``signoff extract``)
     - 5
     - 900, with the characterisation
   * - characterisation at tt, ss and ff
     - 502
     - 900, with the extraction
   * - unit tests
     - 52
     - 240, with the install
   * - signoff run, whole
     - 606
     - 1500
   * - total
     - 1243
     - 3600

In the signoff run, logic took 405 s and arcs 603 s of the 606 s, since signoff runs its checks side by side. The routed block and the benches are not built yet, so their stages are absent and the plan's budget for them is not measured. The pending row ``brief:ci:budget`` stays open until the whole table is measured.
