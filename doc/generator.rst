Generator
=========

``python -m dikeep.build [--out DIR] [--folder DIR] [CELL ...]`` builds the named cells, or every cell of the folder (``cells/`` by default), into ``DIR/gds`` and ``DIR/lef``. Every schematic in the folder needs its recipe and every recipe its schematic. A cell that fails leaves no GDS or LEF behind, the command prints the reason and goes on with the next cell, and it exits 1 at the end. Recipes and schematics are checked when they are loaded, and every refusal names the key or device and the value.

A cell is read from its schematic (``NAME.sp``, one subcircuit of sg13_hv_nmos and sg13_hv_pmos instances with ``w`` and ``l`` only) and its recipe (``NAME.toml``). The build then runs four steps.

1. Folding. A device wider than the row allows (1.70 nmos, 3.40 pmos, or the recipe's ``fold`` value) becomes equal fingers on the 0.005 grid.
2. Placement. CP-SAT gives each finger a column and an orientation. It shares diffusion where neighbours meet on one net, lines up nmos and pmos gates of one net, and minimises the width first and the net spans second.
3. Track assignment. Each net gets exactly one trunk, on an access row inside a device row or on a gap row, on Metal1 or (for nets that are not dynamic) Metal2. CP-SAT picks one trunk a net so that no two nets share a node, no pads clash, and split gate contacts keep two rows apart, at the least wire length.
4. Drawing. klayout.db writes the layout with the kit's layer numbers, and the LEF is written from the drawn metal.

Both solvers run with one worker, seed 1 and a deterministic work limit, so a rebuild is identical to the byte.

Recipe keys
-----------

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - Allowed values
     - Default
   * - ``kind``
     - cell kind
     - ``logic``, ``tap`` or ``fill``
     - ``logic``
   * - ``width_sites``
     - width of a tap or fill cell, in sites
     - a whole number, 1 or more, tap and fill cells only
     -
   * - ``[pins]``
     - direction of every signal port
     - ``input``, ``output`` or ``inout``, for ports of the schematic
     -
   * - ``dynamic``
     - nets held to Metal1
     - a list of nets of the schematic
     - none
   * - ``[fold]``
     - largest finger width of a device, in um
     - 0.30 up to the row limit (1.70 nmos, 3.40 pmos), for devices of the schematic
     - the row limit
   * - ``[order] bus``
     - nets that run on the nmos access row, so the placer keeps supply diffusions and narrow fingers outside their span
     - a list of nets with an nmos source or drain
     - none
   * - ``[order] alone``
     - devices whose column holds no finger of the other row
     - a list of devices of the schematic
     - none
   * - ``[order] spare_tracks``
     - empty routing columns added at the left end
     - a whole number, 0 or more
     - 0
   * - ``[order] spare_columns``
     - placement columns beyond the longer row
     - a whole number, 0 or more
     - 2
   * - ``[work] placement``, ``[work] routing``
     - CP-SAT deterministic work limits
     - a positive number
     - 1.0 and 10.0

``dynamic``, ``[fold]``, ``[order]`` and ``[work]`` apply to logic cells only. A device whose fingers would span more of its row than the tap distance of 40 um is refused, because no tap gap could hold the cell. Sizes are read as ngspice reads them, so ``w=1.00um`` is 1.00 um, while a suffix that is neither a scale factor nor a unit name is refused.

Known limits
------------

Three trial cells do not route: the latch and the OR16 FVCDK-SS cell in ``tests/cases/trials``, and the inverter in ``tests/cases/generator``. Each is a listed miss in ``tests/test_trial.py``.

.. list-table::
   :header-rows: 1

   * - Trial cell
     - Reason
   * - ``dikeep_latch_trial``
     - One trunk a net cannot route the latch. Its cross-coupled storage nets, held to Metal1, each need a full-height vertical inside the other's span, and its complementary clock gates need each clock's row both above and below the other.
   * - ``dikeep_or16_fvcdkss_1``
     - Track assignment is proved infeasible, with or without OUT marked dynamic. With the placement it gets, the n and p diffusions of OUT share one column, and a Metal1 connection between them walls DYN off from the gate column of MOP and MON, so no Metal1 route exists.
   * - ``dikeep_inv_rated``
     - A cell of one gate column has no room for a two-edge input pin beside the output verticals. With ``spare_tracks = 1`` the same inverter routes.
