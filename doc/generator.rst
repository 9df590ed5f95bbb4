Generator
=========

``python -m dikeep.build [--out DIR] [--folder DIR] [CELL ...]`` builds the named cells, or every recipe in ``cells/``, into ``DIR/gds`` and ``DIR/lef``. A cell that fails leaves no GDS or LEF behind, and the command prints the reason and exits 1.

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
     - Default
   * - ``kind``
     - ``logic``, ``tap`` or ``fill``
     - ``logic``
   * - ``width_sites``
     - width of a tap or fill cell
     -
   * - ``[pins]``
     - direction of every signal port (``input``, ``output``, ``inout``)
     -
   * - ``dynamic``
     - nets held to Metal1
     - none
   * - ``[fold]``
     - largest finger width of a device, in um
     - the row limit
   * - ``[order] bus``
     - nets that run on the nmos access row, so the placer keeps supply diffusions and narrow fingers outside their span
     - none
   * - ``[order] alone``
     - devices whose column holds no finger of the other row
     - none
   * - ``[order] spare_tracks``
     - empty routing columns added at the left end
     - 0
   * - ``[order] spare_columns``
     - placement columns beyond the longer row
     - 2
   * - ``[work] placement``, ``[work] routing``
     - CP-SAT deterministic work limits
     - 1.0 and 10.0

Known limits
------------

One trunk a net cannot route cross-coupled storage nets that are held to Metal1, so the static latch of the height trial and the OR16 FVCDK-SS cell do not route yet. Both are listed misses in ``tests/test_trial.py``.
