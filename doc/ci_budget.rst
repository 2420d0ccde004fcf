CI budget
=========

The plan asks CI to end within 60 minutes on a 2-core machine. We measured each stage of .ci/run, which prints its own stage times, in a fresh clone of main with an empty HOME and a copy of shared/ beside it, on this 8-core machine:

- 8 cores: commit 1cba5fd, `HOME=$(mktemp -d) CI=true bash .ci/run`.
- 2 cores: commit 38f7303, the same command under `taskset -c 0,1`, so that `nproc` and every tool see two cores.

Both runs ended with SIGNOFF OPEN and exit 0. The library held one cell, sw_bnd_inv_x8.

Stages
------

.. list-table::
   :header-rows: 1

   * - Stage
     - Plan's budget on 2 cores
     - Measured on 2 cores
     - Measured on 8 cores
   * - install
     - 5 min
     - 47 s
     - 46 s
   * - build and extract (plan: 10 cells)
     - 3 min
     - 7 s
     - 7 s
   * - characterise (plan: 10 cells at 2 corners)
     - 12 min
     - not built
     - not built
   * - block place and route
     - 5 min
     - not built
     - not built
   * - own tests (63 tests)
     - 5 min
     - 16 s
     - 17 s
   * - `make qa`, the kit DRC on the flipped arrays
     - not in the plan
     - 143 s
     - 70 s
   * - signoff run, faults included
     - 25 min
     - 564 s
     - 145 s
   * - whole run
     - 60 min
     - 777 s
     - 285 s

Checks inside the signoff run
-----------------------------

signoff runs its checks side by side, so their times overlap. On 2 cores the kit DRC took 70 s on sw_bnd_inv_x8, abutment 93 s, logic 78 s and the fault npn_nx_changed 10 s. The spec group took 552 s. It holds the safety bench, ten simulations of about a minute each, and the flips bench, which runs the kit DRC on the arrays once per corner before signoff voids its figures (a 'tool:' row in signoff/pending).

Where the budget is at risk
---------------------------

- The plan expected 26 s of kit DRC per cell on 2 cores. sw_bnd_inv_x8 took 70 s, so ten cells of this size would take about 12 minutes of the signoff stage.
- `swarf qa flips` lays every ordered pair of cells in 16 orientation pairs on two sides, so its arrays grow with the square of the cell count, 36 arrangements for one cell and 3240 for ten. In a run outside CI with three renamed copies of sw_bnd_inv_x8 (300 arrangements), its DRC took 175 s on 8 cores. Growing linearly from there, ten cells would need about 20 minutes on 8 cores and more on 2. That is an estimate, not a run, and the arrays will need pruning of mirror-image arrangements before the family grows.
- The flips bench inside signoff repeats the DRC of `make qa` twice on 2 cores for no figure. It goes once signoff can run a bench that reads no netlist.
