Continuous integration
======================

CI runs ``bash .ci/run`` in a fresh clone with an empty HOME. The script installs make where it is missing, checks that signoff, KLayout, Magic, netgen, ngspice, OpenSTA, Yosys, Icarus Verilog and taskset are on the path and that ``PDK_ROOT`` holds the kit, creates the virtual environment, runs ``make`` and then ``make test``, prints ``signoff/pending`` and fails when any stage fails. The plan's budget is for a machine of two cores, so the script runs every stage under ``taskset -c 0,1``. ``make test`` runs the unit tests and then ``signoff run signoff/dikeep.toml`` whole, which exits non-zero only on SIGNOFF FAIL. Each stage prints its time as ``stage NAME: N s``.

Stage times
-----------

The table is one run of ``HOME=$(mktemp -d) CI=true bash .ci/run`` in a clone of commit 2d00ed7, which pinned itself to two cores of the development machine, with eleven cells. Times are wall-clock seconds as the script printed them.

.. list-table::
   :header-rows: 1

   * - Stage
     - Time (s)
     - Budget of the plan (s)
   * - install (virtual environment and packages)
     - 54
     - 240, with the unit tests
   * - layouts of every cell (11 cells)
     - 72
     - 300
   * - extraction (``signoff extract``)
     - 5
     - 900, with the characterisation
   * - characterisation at tt, ss and ff
     - 1181
     - 900, with the extraction
   * - unit tests
     - 172
     - 240, with the install
   * - signoff run, whole
     - 953
     - 1500
   * - total
     - 2439
     - 3600

Extraction and characterisation together exceed the plan's 900 s by 286 s. The characterisation took 2344 s of CPU, against about 1130 s in a run of commit 0f413c3 with ten cells. The increase has three sources: the OR16 FVCDK-SS cell with its latch constraints, a settling time raised from 3.5 ns to 5 ns (the OUT fall of that cell into 64 fF at ss needs it), and somewhat more wiring in the cells of the new router. No table was dropped to fit. The install and unit tests together take 226 s, inside their 240 s, because the unit suite now builds and checks every cell for pin landings. In the signoff run, logic took 585 s and arcs 951 s of the 953 s, since signoff runs its checks side by side.

The routed block and the benches are not built yet, so their stages are absent and the plan's budget for them is not measured. The pending row ``brief:ci:budget`` stays open until the whole table is measured.
