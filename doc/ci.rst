Continuous integration
======================

CI runs ``bash .ci/run`` in a fresh clone with an empty HOME. The script installs make where it is missing, checks that signoff, KLayout, Magic, netgen and ngspice are on the path, creates the virtual environment, runs ``make`` and then ``make test``, prints ``signoff/pending`` and fails when any stage fails. ``make test`` runs the unit tests and then ``signoff run signoff/dikeep.toml`` whole, which exits non-zero only on SIGNOFF FAIL. Each stage prints its time as ``stage NAME: N s``.

Stage times
-----------

The table is one run of ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` in a clone of commit da6185b, on two cores of the development machine. Times are wall-clock seconds as the script printed them.

.. list-table::
   :header-rows: 1

   * - Stage
     - Time (s)
     - Budget of the plan (s)
   * - install (virtual environment and packages)
     - 40
     - 240, with the unit tests
   * - layouts of every cell (9 cells)
     - 23
     - 300
   * - unit tests
     - 15
     - 240, with the install
   * - signoff run, whole
     - 57
     - 1500
   * - total
     - 135
     - 3600

Characterisation, the benches and the routed block are not built yet, so their stages are absent and the plan's budget for them is not measured. The pending row ``brief:ci:budget`` stays open until the whole table is measured.
