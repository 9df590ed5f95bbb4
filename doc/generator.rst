Generator
=========

``python -m dikeep.build [--out DIR] [--folder DIR] [CELL ...]`` builds the named cells, or every cell of the folder (``cells/`` by default), into ``DIR/gds`` and ``DIR/lef``. Every schematic in the folder needs its recipe and every recipe its schematic. A cell that fails leaves no GDS or LEF behind, the command prints the reason and goes on with the next cell, and it exits 1 at the end. Recipes and schematics are checked when they are loaded, and every refusal names the key or device and the value.

A cell is read from its schematic (``NAME.sp``, one subcircuit of sg13_hv_nmos and sg13_hv_pmos instances with ``w`` and ``l`` only) and its recipe (``NAME.toml``). The build then runs four steps.

1. Folding. A device wider than the row allows (1.70 nmos, 3.40 pmos, or the recipe's ``fold`` value) becomes equal fingers on the 0.005 grid.
2. Placement. CP-SAT gives each finger a column and an orientation. It shares diffusion where neighbours meet on one net, lines up nmos and pmos gates of one net, and minimises the width first and the net spans second.
3. Routing. Maze searches grow candidate trees for every net on a grid of Metal1 and Metal2 nodes, and CP-SAT picks one tree a net without clashes, as described below.
4. Drawing. klayout.db writes the layout with the kit's layer numbers, and the LEF is written from the drawn metal.

Both solvers run with one worker, seed 1 and a deterministic work limit, the maze passes draw their orders and cost jitter from generators seeded by the round and pass, and every choice is broken in a fixed order, so a rebuild is identical to the byte.

Routing
-------

The routing grid has a column at every gate and diffusion slot of the placement and a row at every Metal1 track from 2 to 16. Every grid point is a node on Metal1 and on Metal2, and a via may sit at any node. Wires on neighbouring nodes always keep their spacing, so two nets clash only where they share a node or where a pad, a via or a landing comes too close to the other net's metal. The router checks this on the shapes themselves, with the kit's Euclidean spacings, and keeps each landing's spacings square around it.

A net connects terminals, each a set of nodes it may enter.

.. list-table::
   :header-rows: 1

   * - Terminal
     - Entry
   * - contacted diffusion
     - any Metal1 node on the diffusion's own Metal1, or a contact on the access row (track 2 nmos, track 16 pmos) where that row lies next to the diffusion's Metal1, joined to it by a wire
   * - narrow diffusion without contacts
     - a contact on the access row
   * - gate
     - a contact on any gap row of its column; the nmos and pmos gates of a split column keep their contacts two rows apart
   * - gate tied to VDD or VSS
     - the Metal1 of any diffusion of that supply
   * - signal pin
     - a Metal1 run of two or three grid edges on one row that holds two landings, on neighbouring tracks or further apart

Nets that the recipe marks dynamic get no Metal2 node and no via (DN.4). A bus net of the recipe reserves the Metal1 nodes of the nmos access row between its outermost nmos diffusions, so no other net enters them.

A net's tree grows from its pin's run, or from its first terminal, by a Dijkstra search to the nearest terminal left, until all are reached, so a net takes as many trunks on both layers as its terminals need. A step costs its length (three times on Metal2), a via 0.6 um of Metal1 and a contact 0.1 um, and the node it enters its history cost and jitter. A finished tree joins a pad next to its own diffusion's Metal1 with a wire, and fills the gap between any two of its facing edges closer than the Metal1 space with a patch, so two pads of one net on adjacent rows or columns merge without a notch. The tree must then keep the Metal1 and Metal2 spacing and minimum areas within its own net, and its pads and patches may run at most 1.0 in one piece, so that no line of another net can run more than 1.0 along them at the 0.18 to 0.22 that M1.e forbids. A pin whose tree fails these rules tries its next best run, up to three times, and any other failed tree is dropped.

Routing goes in rounds of six maze passes over all nets. The first pass of the first round routes the nets in a fixed order, most terminals first, and every other pass shuffles that order and adds a jitter to every node cost. Within a pass every tree routed raises the cost of all features that would clash with it (the present cost), and this cost grows with every round. A new tree joins its net's pool, and a full pool drops its most costly tree that is not the current choice. CP-SAT then picks exactly one tree a net, with a clause against every pair of trees of two nets that clash: shared nodes, pad and via spacing, a via beside another net's Metal2, a landing's spacings, and split gate contacts. A slack of the two nets can buy off the clause at a cost far above any wire, so the model always solves, and among choices without slack the shortest wins. A choice without slack is the routing. Otherwise the nodes of every clashing feature of the chosen trees get a history cost, as in the PathFinder router of librecell's lclayout, and the next round starts with new trees. A cell that has no choice without slack after the recipe's count of rounds fails with that count in its message and leaves no layout.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - maze passes a round
     - 6
   * - via, contact
     - 0.60 and 0.10 um of Metal1
   * - Metal2 length factor
     - 3
   * - node jitter
     - 0 to 0.40 um
   * - present cost
     - 4.0 um of Metal1 times the round number
   * - history cost
     - 1.5 um of Metal1 for every clash of a node
   * - landings on neighbouring tracks
     - 0.20 um of Metal1 more than landings further apart
   * - pin runs
     - start within three grid columns of the net's terminals
   * - clash slack
     - 10000 um of Metal1

The chosen routing is drawn from ``draw.metal1_shapes`` and ``draw.metal2_shapes``, and the same shapes are checked once more before the cell is drawn: Metal1 and Metal2 notches within a net, overlap and spacing between nets, the M1.e run length, gate poly spacing between nets, and two landings for every pin. A failure of this check is a router error and fails the build.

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
     - nets that keep the nmos access row over their span to themselves, so the placer keeps supply diffusions and narrow fingers outside that span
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
     - CP-SAT deterministic work limits, the routing one for each round's choice
     - a positive number
     - 1.0 and 10.0
   * - ``[work] rounds``
     - routing rounds before the cell fails
     - a whole number from 1 to 100
     - 16
   * - ``[work] pool``
     - trees kept for each net
     - a whole number from 1 to 500
     - 48

``dynamic``, ``[fold]``, ``[order]`` and ``[work]`` apply to logic cells only. A device whose fingers would span more of its row than the tap distance of 40 um is refused, because no tap gap could hold the cell. Sizes are read as ngspice reads them, so ``w=1.00um`` is 1.00 um, while a suffix that is neither a scale factor nor a unit name is refused.

Known limits
------------

Every trial cell routes. The library cells take 2 to 6 rounds of the default 16, the latch and the inverter without a spare track 3 and 2. The OR16 FVCDK-SS cell, a trial until this router, takes 6 and is a library cell now.

.. list-table::
   :header-rows: 1

   * - Limit
     - Reason
   * - A pin carries exactly two landings.
     - More landing pads make longer pads beside other nets' wires and more clashes. Further landings may still exist on the pin's Metal1.
   * - The router keeps a landing's spacings square around it.
     - A landing then never depends on a corner distance, at the price of some landings that the Euclidean rule would allow.
   * - A via's Metal2 is taken as a 0.29 square when two nets are compared.
     - The drawn via Metal2 is 0.20 wide across its wire, so some vias beside another net's Metal2 in a column 0.44 away are refused that would be legal.
   * - The dynamic-node rules other than DN.4 are not held between the nets of a cell.
     - They have no deck yet (pending row ``brief:rule:dynamic_nodes``).
