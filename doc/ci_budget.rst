CI budget
=========

The plan asks CI to end within 60 minutes on a 2-core machine. We measured each stage of .ci/run, which prints its own stage times, in a fresh clone of main with an empty HOME and a copy of shared/ beside it, on this 8-core machine:

- 8 cores: commit 4fb335b, `HOME=$(mktemp -d) CI=true bash .ci/run`.
- 2 cores: commit 16ab2e1, the same command under `taskset -c 0,1`, so that `nproc`, the flips workers and every tool see two cores. It differs from 4fb335b in tests and in one shared reader of swarf size, not in any cell or bench.

Both runs ended with SIGNOFF OPEN and exit 0. The library held one cell, sw_bnd_inv_x8, as redrawn by the sizing study.

Stages
------

.. list-table::
   :header-rows: 1

   * - Stage
     - Plan's budget on 2 cores
     - Measured on 2 cores
     - Measured on 8 cores
   * - install
     - 3 min
     - 40 s
     - 41 s
   * - build and extract, with `swarf wells` (plan: 10 cells)
     - 2 min
     - 14 s
     - 15 s
   * - characterise (plan: 10 cells at 2 corners)
     - 12 min
     - not built
     - not built
   * - block place and route
     - 5 min
     - not built
     - not built
   * - own tests (152 tests)
     - 3 min
     - 63 s
     - 58 s
   * - `make qa`, the kit DRC on the flipped arrays
     - 8 min
     - 129 s
     - 74 s
   * - signoff run, faults included
     - 25 min
     - 319 s
     - 114 s
   * - whole run
     - 60 min
     - 565 s
     - 302 s

The own tests grew from 19 s on 2 cores at commit 1557700 to 63 s, because the tests of `swarf size`, `swarf wells` and the rise bench run ngspice and the kit's npn13G2 sweep.

In the 2-core run, `make qa` spent 122 s in the kit DRC with 2 workers. At commit a481d70 it started 4 workers on the same two cores, because the worker count did not yet follow the cores that taskset leaves, and took 132 s on the first layout.

Checks inside the signoff run
-----------------------------

signoff runs its checks side by side, so their times overlap. In the 2-core run the kit DRC took 72 s on sw_bnd_inv_x8, abutment 134 s, logic 72 s and the fault npn_nx_changed 9 s. The spec group took 308 s, against 218 s at commit 1557700. Nearly all of it is the safety bench, ten simulations at two corners. The rise bench, new here, took 13.8 s at typ and 14.7 s at slow for its two loads when run alone with `signoff sim` on 8 cores.

The plan gives the spec benches of one cell 1 minute of one core per corner. 308 s of two cores for two corners is about 5 core-minutes per corner, so the benches stand over that budget, and signoff/pending holds the row until efficient decks bring them back.

The flips bench
---------------

Until commit 1f29fb3, signoff/swarf.toml held a command bench that ran `swarf qa flips` at each corner, and signoff voided its figures because the command reads no netlist. We removed the bench and kept the spec row flip_kit_drc with its 'tool:' row in signoff/pending, and `make qa` stays the gate. To measure the time saved, we ran .ci/run at commit e7fe5c0, with the bench, and at commit a481d70, without it, at the same time in two fresh clones, each under `taskset` on two cores of its own (0 and 1, 2 and 3). The two runs shared the machine's memory and disk.

.. list-table::
   :header-rows: 1

   * - Run
     - signoff stage
     - spec group inside it
   * - e7fe5c0, with the flips bench
     - 503 s
     - 496 s
   * - a481d70, without it
     - 225 s
     - 217 s

The bench cost 278 s of the 2-core signoff stage, the kit DRC of `make qa` run twice more. Both runs ended with SIGNOFF OPEN and exit 0.

Where the budget is at risk
---------------------------

- The plan expected 26 s of kit DRC per cell on 2 cores. The redrawn sw_bnd_inv_x8 took 72 s, so ten cells of this size would take about 12 minutes of the signoff stage.
- The spec benches stand over their budget (above). Ten cells at today's 5 core-minutes per corner would spend about 50 minutes of 2 cores there.
- `swarf qa flips` lays every ordered pair of cells in 16 orientation pairs on two sides, so its arrays grow with the square of the cell count, 36 arrangements for one cell and 3240 for ten. In a run outside CI with three renamed copies of sw_bnd_inv_x8 (300 arrangements), its DRC took 175 s on 8 cores. Growing linearly from there, ten cells would need about 20 minutes on 8 cores and more on 2. That is an estimate, not a run, and the arrays will need pruning of mirror-image arrangements before the family grows.
