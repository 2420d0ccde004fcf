CI budget
=========

The plan asks CI to end within 60 minutes on a 2-core machine. .ci/run runs the README's two commands, `make all` and `make test`, and prints the time of each stage that they run. We measured it in fresh clones of main with an empty HOME and a copy of shared/ beside them:

- 2 cores: commit 9acf6e5, `HOME=$(mktemp -d) CI=true taskset -c 6,7 bash .ci/run`, so that `nproc`, every worker pool and every tool see two cores, with little else on the machine.
- 8 cores: commit 0f56f56, the same command without taskset and with little else on the machine. The two commits differ in tests/test_char.py's hand calculation and a comment of the safety stub, and give the same 973 tests.

Both runs ended with SIGNOFF OPEN and exit 0. The library held one cell, sw_bnd_inv_x8, characterised at three corners, typ, slow and slow_cold.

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
     - 41 s
     - 56 s
   * - build and extract, with `swarf wells` (plan: 10 cells)
     - 2 min
     - 7 s
     - 14 s
   * - characterise with the kit cells beside it (plan: 10 cells at 2 corners)
     - 12 min
     - 56 s
     - 41 s
   * - datasheets, `make datasheet`
     - within the characterisation's 12 min
     - 202 s
     - 62 s
   * - `make qa`, `swarf qa abut` on the flipped arrays, then the swarf deck on the cells, the arrays and the routed block
     - 8 min
     - 213 s and 20 s
     - 125 s and 21 s
   * - block place and route, `make block`
     - 5 min
     - 126 s
     - 108 s
   * - signoff run, faults included
     - 25 min
     - 443 s
     - 312 s
   * - own tests (973 tests)
     - 3 min
     - 440 s
     - 430 s
   * - whole run
     - 60 min
     - 1548 s
     - 1169 s

The own tests take 440 s on 2 cores, past the plan's 3 minutes, and signoff/pending holds the row plan:budget:own_tests until they fit. Every other stage fits its budget. Against the runs at 79b33ec, where the own tests took 322 s on 2 cores, the datasheet stage on 2 cores grew from 124 to 202 s, since it runs the spec group, whose safety bench now gives A single pulses and whose bleeder bench steps at 40 ps. The qa stage, whose inputs changed only with the cell's layout and the block routed with it, took 213 s where it took 131 s. Against the runs at 3c3b806 the stages grew with the third corner, slow_cold, which characterisation and signoff's logic, liberty and arcs now run, and with the benches bleeder and views in the spec group, which the datasheet stage runs once more. Against the runs at b75fa2a the signoff and datasheet stages on 2 cores grew from 354 to 463 s and from 77 to 124 s, both of which run the spec group, since the safety bench clocks A at T_min from both resting states.

Each stage of `make all` runs once, and again only when its inputs change, so each whole run is the sum of its stages. The signoff stage places and routes the block twice more, once for each of the two fault entries that plant tests/faults/followpin_kept.patch, and builds the cells again for the two that plant tests/faults/middle_rail_vss.patch. Its seven faults took 116 s on 2 cores and 105 s on 8 at 3c3b806. The swarf deck takes about 3 s for each of its three layouts, most of it the start of the klayout binary. At d32ad1b characterisation and the tests took longer on 8 cores than on 2, so a stage's time varies by that much from run to run. On 8 cores at commit dbe0596 the two characterisation jobs took 50.3 s at typ and 65.2 s at slow, 32% and 16% longer than on 2 cores at commit 27c6a26. At those 8-core times, ten cells would take 578 s of characterisation on 2 cores, still within 12 min.

At commit de6084b, with `swarf lvs`, its bench and the two bleeder faults, the same 8-core command took 425 s for `make all` and 66 s for 504 tests, with 231 s in the signoff stage and 190 s in its seven faults.

At commit 7af426f `make qa` runs `swarf qa abut` in place of `swarf qa flips`. We timed it within `taskset -c 0,1 make all` in a worktree whose cells were built and whose signoff report was older than the layouts, as in a fresh clone, while other work ran on the machine's other cores. The abutment gate took 106 s, of which signoff's abutment check alone took 16 s, the kit DRC on the 36 arrangements 87 s, and SW.TAP.1 of the deck on the arrays about 3 s. The deck gate took 13 s. At 79bdcfd `swarf qa flips` took 83 s of the stage in the fresh clone on 2 cores. signoff's abutment check now runs twice in CI, once alone for the gate and once in the whole sign-off. The stage table above gives the gate's time at 3c3b806. The own tests gained tests/test_abut.py, whose 29 tests took 19 s under `taskset -c 0-2` at 7af426f, mostly the start of the klayout binary for the four that run the deck itself.

The block holds eight sw_bnd_inv_x8 and eight flip-flops. Each cell that joins the family adds instances to it, so its stage will grow with the family, and the two fault runs with it.

Checks inside the signoff run
-----------------------------

signoff runs its checks side by side, so their times overlap. In the 2-core run at d32ad1b the kit DRC took 29 s on sw_bnd_inv_x8, abutment 38 s, logic 41 s, arcs 49 s, the routed check 58 s, the spec group 72 s and the five faults 110 s. The signoff stage took 319 s on 2 cores at commit 16ab2e1, before the benches were made faster, and 181 s in that run with the block's two fault runs.

Simulation of one cell
----------------------

Each stage that simulates one cell is measured alone below and projected to the family's ten cells on 2 cores, as ten cells of the size of sw_bnd_inv_x8. Core-seconds are user and system time from `/usr/bin/time`, children included, or a job's own time where it ran alone on its core.

.. list-table::
   :header-rows: 1

   * - Stage
     - Run that measured it
     - One cell
     - Ten cells on 2 cores
     - Plan's budget
   * - `swarf char` at typ and slow
     - the 2-core run at 27c6a26, whose two jobs ran side by side, one on each core (build/reports/char.txt)
     - 38.1 core-s at typ (63 points), 56.1 at slow (81 points)
     - 471 s
     - 12 min
   * - spec benches, safety, rise, views, bleeder, leakage and devices
     - `/usr/bin/time taskset -c N signoff sim signoff/swarf.toml safety rise views bleeder leakage devices --corner C -j 1 --out build/signoff/budget_C`, the three corners side by side on cores 5 to 7 while the own tests ran, at ef57a3c
     - 122.1 core-s at typ, 123.6 at slow, 127.4 at slow_cold with every bench there, where the whole run leaves rise, views and leakage out
     - at most 1866 s
     - 60 core-s per cell and corner, 10 min for two corners
   * - signoff's logic and arcs
     - `taskset -c 0,1 signoff run signoff/swarf.toml --only logic,liberty,arcs,rebuilt` at 89b7b6f
     - 18.6 core-s for both corners
     - 93 s
     - within the signoff run's 25 min
   * - `make qa`
     - the 2-core run at 27c6a26
     - 133 s on 2 cores for 36 arrangements
     - see below
     - 8 min
   * - the bench devices, `swarf lvs --netlist` on the signed-off netlist
     - three runs of `/usr/bin/time .venv/bin/swarf lvs sw_bnd_inv_x8 --netlist build/extracted_wells/sw_bnd_inv_x8.spice` at de6084b, 8 cores
     - 2.2 to 2.4 core-s, 1.6 to 1.8 s, most of it Python's start and imports
     - about 24 s, once for each cell and corner
     - within the spec benches' 60 core-s per cell and corner

Every stage of the table but the spec benches fits its budget for one cell. The spec benches exceed their 60 core-s per cell and corner at every corner since the safety bench clocks A at T_min from both resting states and gives it single pulses, and the bleeder bench caps its step at 40 ps (see below), and signoff/pending holds plan:budget:spec_benches until they fit. The spec benches ran about twice as fast in the rounds at 2a9d494 as in the earlier runs of the other rows. At 27c6a26 the same commands took 57.3 and 58.9 core-s for the safety bench and 8.7 and 9.2 for the rise bench at typ and slow, and a second run at 9b2e71a gave 50.3 and 53.2 core-s for the safety bench, so the figures vary by about 10% from run to run. In each round we also ran the safety deck of 7d200a7, which differs from that of 27c6a26 only in the words its control lines compare with, and it took 26.6 to 31.9 core-s at typ and 27.4 to 33.3 at slow. Over the three rounds the new deck took 0.68 of its time at typ and 0.66 at slow. At that ratio the run at 27c6a26 would have given 47.8 core-s for the spec benches at typ and 48.1 at slow, 20% under the budget.

Benches on the cell's own Q1
----------------------------

At commit 19f1093 the safety bench became a command, benches/safety.py, that measures Q1 of the cell's own netlist through 0 V sources in series with it, where the deck had carried its own copy of Q1 at Nx = 2. The rise bench takes its share through the same sources. We ran `/usr/bin/time taskset -c 0 signoff sim signoff/swarf.toml safety --corner typ -j 1`, then the same for rise, with slow on core 1 at the same time, and the deck of main at 01aa24d the same way.

.. list-table::
   :header-rows: 1

   * - Bench
     - typ
     - slow
   * - safety deck of 01aa24d
     - 10.5 core-s
     - 11.4 core-s
   * - safety at 19f1093
     - 20.4 core-s
     - 19.1 core-s
   * - rise at 19f1093
     - 7.5 core-s
     - 6.7 core-s

The spec benches of the cell take 27.9 core-s at typ and 25.8 at slow, within 60. Ten cells would take 268 s on 2 cores, within 10 minutes. Most of the increase is the start of each command, which loads the cell's description, and with it the kit's technology through PDKMaster, about 2 s for each load and corner. Over all 36 figures of the five rows at typ and slow, from `signoff sim signoff/swarf.toml safety --corner typ,slow -j 3` and the same for rise, the new benches moved none by more than 0.04% from the deck of 01aa24d, well within the step-halving tolerance of 1%.

The third corner and the benches of the bleeder and the slow views
------------------------------------------------------------------

The benches views and bleeder joined the spec group with the corner slow_cold. Each bench run of safety and rise had loaded the cell's description, and with it PDKMaster and the kit's technology, 4.2 s of Python imports a run. Every bench now takes the cell's pins from its Liberty view, which needs none of them. The bleeder bench gives each edge 16 ns. The same command as in the table above gave 72.6, 76.6 and 65.7 core-s at typ, slow and slow_cold at 931518a, before these two changes, and 55.2, 57.8 and 55.6 at b98e7a2, after them. Run alone, one bench at a time on one core at slow, the benches took 25.5 core-s for safety, 7.1 for rise, 13.9 for views, 7.7 for bleeder, 6.0 for leakage and 4.8 for devices, each with signoff's own start.

The safety bench at T_min from both resting states
--------------------------------------------------

At 9c9b2f3 the safety bench drives A at T_min as a clock from each resting state, for four periods and then for twice as many while the peak current still grows. Its six T_min runs now simulate at least 24 periods of A, where the three before simulated 6, and at 2 pF they ran again with twice the periods 3 times at typ and 4 times at slow. At c9814fe, on core 4 while the three corners of the table ran on cores 0 to 2, `/usr/bin/time taskset -c 4 signoff sim signoff/swarf.toml safety --corner slow -j 1` took 50.4 core-s, where the bench took 25.5 at slow at b98e7a2. The spec group took the figures of the table.

Pulses of A and the bleeder's step
----------------------------------

At f9d5a47 the safety bench gives A one pulse from rest low at each of six periods from 2.2 to 3 ns and each slew, 18 short runs more at each load, and at 6909ca1 the bleeder bench caps its step at 40 ps, where it capped it at 100 ps. At ef57a3c the command of the table, run for one bench at a time at slow with its own --out, the six benches side by side on cores 2 to 7, took 83.9 core-s for safety, 16.3 for bleeder, 8.6 for rise, 17.2 for views, 8.0 for leakage and 5.5 for devices. The spec group took the figures of the table.

What made the benches faster
----------------------------

At ngspice's default truncation bounds (chgtol 10 fC, trtol 7) the maximum step set nearly every step of our benches, and a coarser maximum step alone moved their figures by several percent. The safety bench at 5 ps in place of 2 ps moved the peak collector current by 4.7% at 10 fF and typ. Each deck now sets chgtol to 0.01 fC and trtol to 1, so that the step follows the truncation error near the edges, and the maximum step only caps it where the nets are settled. No load, slew or corner was dropped.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
     - Step halving
   * - safety, per corner
     - 225 to 271 core-s at 3793b26, 2 ps
     - 57.3 to 58.9 core-s, 20 ps cap
     - 20 ps against 10 ps at typ, 10 fF and 2 pF: within 0.53% on every figure
   * - rise, per corner
     - 22.5 to 33 core-s at 9b2e71a, 5 ps
     - 8.7 to 9.2 core-s, 40 ps cap
     - 40 ps against 20 ps at slow, 2 pF: within 0.13%
   * - `swarf char`, 49 points at typ
     - 39.1 s at 200 steps a window, default bounds
     - 31.7 s at 100 steps a window
     - 100 against 200 steps a window: within 0.83% on every delay and slew

The safety bench at the 20 ps cap was within 0.69% of a 1 ps step on all 40 of its figures, where the 2 ps deck it replaced was 1.09% off at 10 fF and typ. The rise bench is within 0.16% of a 1 ps step at all four points of its row. The halving of `swarf char` compares full grids at typ. Its two times are of the same grid's deck run by ngspice alone, side by side on two cores of an idle machine.

The safety bench may skip most of its settled 6 ns period wherever the 2 ns runs find Y within 0.5% of VDD of its rail and QB as near to Y before every later edge. On sw_bnd_inv_x8 no load passes. At 10 and 50 fF, Y settles but QB stays 124 to 232 mV from Y, and the 6 ns runs raise the peak collector current by 9% and 23% at typ. At 1 and 2 pF, Y is still 47 to 705 mV from its rail, and 0.5 pF carries the share. So every 6 ns run of this cell keeps its four edges.

Then the safety bench shed three costs that none of its figures needs, again without dropping a load, slew or corner.

- Each run set its period and slew with `alterparam` and `reset`, and `reset` expands the whole netlist and the kit's model libraries again. In a probe on the deck of 7d200a7 at typ and 2 pF, six resets alone took about 1.1 core-s more than one operating point, near a sixth of the bench at that load. Each run now alters the piecewise-linear source of A in place.
- Each 6 ns run went on for 3 ns after A's last rise. On the deck of 7d200a7 the last peak of that falling edge came 1.23 ns after it, at slow, 2 pF and a 400 ps slew, and a stop 1.5 ns after it changed no figure at any load or corner, at a cap of 20 ps and of 40 ps. The 6 ns runs now end there.
- The cap on the step went from 20 ps to 40 ps. A step in a settled stretch took about as many Newton iterations as one near an edge, and the wider cap cut the steps of the ten points by 26%.

The probes ran signoff's decks of these runs through ngspice alone, one run to a core. The comparisons below take the figures of the timing rounds and of `signoff sim signoff/swarf.toml safety --corner typ,slow -j 3` at 2a9d494 with the cap in the deck changed by hand to 20 ps and to 5 ps, over both corners and all five loads.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Greatest change over the 32 figures of the rows
   * - 40 ps against 20 ps, the step halving
     - 0.57%, the collector current at slow and 50 fF
   * - 40 ps against 5 ps
     - 0.84%, the same figure, where the deck of 7d200a7 was 0.59% off at typ and 50 fF
   * - the deck of 7d200a7 against the new deck, both from the timing rounds
     - 0.57%, the same figure

The bench also prints the share at the loads without a share row. At 10 fF it is 1.3% at typ and 0.16% at slow, and halving the step moved it by 0.31% and 1.0%.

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

The datasheets
--------------

Since commit 2683993, `make char` runs `swarf char` with `--compare`, which runs the kit cells beside each cell through the same bench at both corners, sg13g2_inv_8, sg13g2_inv_16 and sg13g2_buf_8 for sw_bnd_inv_x8. `make datasheet` follows it and writes every datasheet under build/doc/datasheets, and signoff's rebuilt check compares them with doc/datasheets/. A fresh clone of commit 7ef945d, run as above under `taskset -c 0,1`, ended with SIGNOFF OPEN and exit 0, with 406 s for `make all` and 97 s for 800 tests. Its stage lines gave 36 s to characterisation and 20 s to the datasheet stage. We then timed each command twice in the same clone on the same two cores, one run after the other.

.. list-table::
   :header-rows: 1

   * - Command
     - Wall time
     - Core-seconds
   * - `swarf char --corner typ,slow --keep-committed`
     - 25.5 and 22.3 s
     - 44.9 and 40.5
   * - the same with `--compare`
     - 41.1 and 34.4 s
     - 75.3 and 62.0
   * - `swarf datasheet all --keep-committed` with no whole signoff run, so that it runs the spec rows with `-D variant=-datasheet`
     - 18.8 and 19.5 s
     - 33.3 and 33.8
   * - the same beside a fresh whole run
     - 3.2 s
     - 3.3

So the datasheet adds about 35 s to a 2-core CI run, 12 to 16 s of it for the kit cells' benches and 20 s for its own run of the spec rows. That run repeats the spec group of the whole signoff run that follows, because the rebuilt check needs the datasheet before the whole run starts. For ten cells with three kit cells each, the same share would add about 5 minutes on 2 cores, which is an estimate from one cell and not a run.

Where the budget is at risk
---------------------------

- The plan expected 26 s of kit DRC per cell on 2 cores. The redrawn sw_bnd_inv_x8 took 72 s at commit 16ab2e1, so ten cells of this size would take about 12 minutes of the signoff stage.
- The spec benches take 80% of their budget when scaled to the run at 27c6a26 (above), and each new cell brings its own benches.
- `swarf qa flips` lays every ordered pair of cells in 16 orientation pairs on two sides, so its arrays grow with the square of the cell count, 36 arrangements for one cell and 3240 for ten. In a run outside CI with three renamed copies of sw_bnd_inv_x8 (300 arrangements), its DRC took 175 s on 8 cores. Growing linearly from there, ten cells would need about 20 minutes on 8 cores and more on 2, far past the 8 minutes of `make qa`. That is an estimate, not a run, and the arrays will need pruning of mirror-image arrangements before the family grows.
- Cells with two inputs, such as sw_bnd_nand2_x4, give `swarf char` an arc for each input, and so about twice the points of an inverter.
