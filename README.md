# swarf

swarf is a set of sign-off decks and QA programs for double-height BiNMOS driver cells on IHP SG13G2. The kit checks single-height CMOS cells well, but it has no check that a double-height cell keeps its rails in order, that its npn13G2 keeps clear of whatever abuts it, that a MOS used as a coupling capacitor is recognised as one, or that a driver's standby current stays within budget. swarf adds those checks and proves them on a family of our own cells, the sw_bnd cells, which block teams use to drive clock spines and long bus wires harder than sg13g2_stdcell does.

Our design note, doc/design.rst, describes the template, the driver circuit, the checks, and what is built and what is pending. The design review findings and where each is handled are in doc/design_review.rst.

## Design

Every cell is two kit rows tall (7.56 um) on its own site, SwarfDoubleSite (0.48 by 7.56 um, lef/swarf_site.lef). VSS runs on Metal1 along the top and bottom edges over ptaps, and VDD along the middle over an ntap and the shared NWell, so the cell abuts kit rows above and below. The middle rail is broken over the bipolar column, where the npn13G2's emitter pad lies across it, and a Metal3 bridge carries VDD over the column. The npn13G2 sits at the left with its emitter centre at y = 3.55 um, in a column filled with pSD between its substrate ring and the ptaps. Its TRANS layer keeps 1.45 um from the side edges and 1.21 um from every NWell.

The driver circuit follows "A new BiCMOS circuit for driving large capacitive loads", sections 3 and 4, ported to BiNMOS. A pre-driver node X rises when the output must rise and couples charge into the npn13G2's base QB through MC, a PMOS in its own NWell with its gate on QB and its drain, source and well on X. The npn13G2 (collector on VDD, emitter on Y) speeds up the first part of the rising edge. A parallel PMOS carries Y to the rail and an NMOS pulls it down. QB returns to Y through a bleeder pair that conducts at both levels: a PMOS gated by A, and an NMOS gated by A that also clamps QB to Y as soon as A rises, so the falling edge never relies on a delay in the pre-driver.

`swarf build` draws each cell from its description in cells/CELL.py. The schematic, cells/CELL.cdl, is written by hand apart from the layout, so LVS compares two independent sources.

- PDKMaster 0.12.1 on c4m-pdk-ihpsg13g2 0.1.3 draws the MOS finger strings, contacts, taps and wiring, and pdkmaster-io-klayout exports them into the cell.
- The npn13G2 is the kit's KLayout PCell (library SG13_dev), placed unflattened as a static subcell named after its cell.
- c4m-flexcell 0.4.7 is installed with PDKMaster, but its factory is not used. Its IHP canvas makes single rows 5.31 um tall on a 0.8 um grid with 1.12 um rails, VSS at the bottom and VDD at the top, so it cannot make our VSS-VDD-VSS double row on the 0.48 um grid. An earlier probe, which we did not repeat, found flexcell's transistor Activ merged into the tap with the kit's 0.44 um rails, and LVS failed.
- No part is drawn with a kit MOS PCell.

## Before you start

| Need | What for |
|---|---|
| python3 3.11 or newer | `make install` makes .venv with it (set PYTHON for another interpreter) |
| access to PyPI | `make install` fetches PDKMaster, c4m-pdk-ihpsg13g2, c4m-flexcell, pdkmaster-io-klayout, klayout, gdstk, numpy and pytest at the versions that pyproject.toml pins |
| PDK_ROOT, the folder that holds ihp-sg13g2 | every swarf command and `make test`: the npn13G2 PCell, the kit's cells, DRC deck and ngspice models |
| `signoff` on PATH, with Magic, Netgen, KLayout and ngspice | `make all` and CI; .ci/run stops at once when one of them is missing |
| FLOW_HOME, the folder of OpenROAD-flow-scripts with its ihp-sg13g2 platform, and OpenROAD and Yosys on PATH | `make block`, `swarf qa routed` and signoff's routed check; .ci/run stops at once when one of them is missing |
| make and patch | the Makefile, and signoff's faults; .ci/run installs them from Debian's packages where they are missing |

swarf itself lives in .venv/bin after `make install`, so call it as `.venv/bin/swarf` or put .venv/bin on PATH. It finds the project from the folder it is run in or any folder below the project's root (the folder holding signoff/swarf.toml), and refuses to run anywhere else.

## Commands

The main job installs the tools in .venv, builds every listed cell, extracts and characterises them, runs the abutment gate, places and routes the block and then runs the sign-off:

    make all

The tests:

    make test

| Command | Time on 8 cores | Time on 2 cores | Run that measured it |
|---|---|---|---|
| `make all` in a fresh clone, install included | 739 s | 1108 s | `HOME=$(mktemp -d) CI=true bash .ci/run` in fresh clones, of commit 0f56f56 on this machine's 8 cores and of commit 9acf6e5 under `taskset -c 6,7`; both ended SIGNOFF OPEN with exit 0 |
| `make test` after it | 430 s | 440 s | the same runs, with 973 tests |

doc/ci_budget.rst gives the time of every stage, and of each simulation of one cell.

`make all` signs off the committed views. Its stages write the LEF, Liberty, Verilog, comparison with the kit and datasheets under build/lef, build/lib, build/verilog, build/doc/compare and build/doc/datasheets, and signoff's rebuilt check compares them with lef/, lib/, verilog/, doc/compare/ and doc/datasheets/, so a change to a cell that moves a view fails there until the view is committed again. `make views` writes the committed views and the comparison afresh for that commit. A datasheet names the commit that last changed each of its inputs, so it is written once those are committed, with `make datasheet BUILD_FLAGS=`, and committed after them. Each stage runs again only when one of its inputs has changed, and `swarf build` leaves a GDS, LEF or merged GDS whose bytes have not changed as it was, so a rebuild that draws the same cells extracts nothing again. `make signoff` always runs signoff.

| Stage | Runs again when | Leaves |
|---|---|---|
| `make install` | pyproject.toml changes | .venv/.installed |
| `make build` | a description in cells/ or a module in swarf/ changes | build/stamps/build |
| `make extract` | a cell's GDS, a schematic or signoff/swarf.toml changes | build/stamps/extract |
| `make char` | the extraction, a description, a module or the specification's limits change | build/stamps/char |
| `make datasheet` | the characterisation, the committed Liberty, a schematic, a bench or signoff/swarf.toml changes, or a commit or checkout moves HEAD | build/stamps/datasheet |
| `make qa` | a cell's GDS or LEF, signoff/swarf.toml, the routed block, the deck or a module changes, its gate failed, or a report that its gate judges (build/reports/flips.txt and build/reports/abut.txt, or build/reports/drc.txt) was rewritten or removed after the figures | build/reports/abut_figures.txt and build/reports/deck_figures.txt, each only when its gate passed |
| `make block` | block/, a cell's GDS, a LEF or the typ Liberty changes | build/block/, emptied first, with the routed database and GDS |
| `make signoff` | always | build/signoff/swarf/ |

After `make all`, build/reports holds build_CELL.txt and wells_CELL.txt for each cell, char.txt, flips.txt, abut.txt, drc.txt and the figures of the two qa gates, abut_figures.txt and deck_figures.txt. signoff's verdict is in build/signoff/swarf/report.json, and the abutment verdict that `make qa` read is in build/signoff/swarf-abut/report.json where the whole run was older than the layouts. The benches inside signoff print their figures and write no report, so leakage.txt, lvs_CELL.txt and routed.txt come only from `swarf qa leakage`, `swarf lvs` and `swarf qa routed` run by hand.

Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` comes with exit 0, and means that every check that failed stands in signoff/pending. That list holds every figure not yet met and every cell, check and fault of the design not yet built, each with its reason, so OPEN is the normal result while the family is being built and is never a sign-off. `SIGNOFF FAIL` (exit 1) is a failure that signoff/pending does not hold, and `SIGNOFF ERROR` (exit 2) a configuration that signoff cannot read.

| Command | Writes |
|---|---|
| `swarf build CELL` or `swarf build all` | build/gds/CELL.gds, build/cells.gds, build/lef/CELL.lef copied to lef/CELL.lef, lef/swarf_site.lef, build/reports/build_CELL.txt |
| `swarf build all --keep-committed` | the same, but leaves lef/ as committed, so that signoff's rebuilt check compares it with the fresh LEF |
| `swarf lvs CELL` or `swarf lvs all` | build/reports/lvs_CELL.txt: signoff's LVS verdict for the cell and its npn13G2 emitter counts, from signoff's report.json where it is newer than the cell's GDS, schematic and LEF, and otherwise from `signoff run signoff/swarf.toml --only lvs -D variant=-lvs` in build/signoff/swarf-lvs; then the device checks on build/extracted/CELL.spice against cells/CELL.cdl, each MOS classed as a coupling capacitor (drain, source and body on one net off the supplies, gate on another), a tied MOS on a supply or a switch, and paired after NET__ pieces are folded and fingers merged, each coupling capacitor joining a pre-driver node to an npn13G2 base, and every npn13G2 base with a DC path through switches or resistors to its emitter. Last it lists each part that could not run, with its reason. It prints `device_mismatches`, `base_path_failures` (each only where its checks ran) and `lvs_not_run`, and exits 1 on a mismatch, a base without a path, a signoff item that did not pass or a part that could not run. A name without a description in cells/, or a cell without its extracted netlist, schematic, layout or LEF, is refused before anything runs |
| `swarf lvs CELL --netlist PATH` | the device checks alone on PATH, printing `device_mismatches` and `base_path_failures`, for the bench devices in signoff |
| `swarf qa leakage --corner typ,slow [CELL]` | build/reports/leakage.txt: an operating point of the signed-off netlist in every static input state of each cell at each corner, one ngspice process with one thread per cell and corner, with the supply current and MC's gate current of each state, and each cell's worst state against its budget, twice the worst leakage_power state of its nearest kit cell in the kit's Liberty times the ratio of drives. It removes the report of its previous run before it starts, refuses a netlist that lacks a device model or an npn13G2 emitter of cells/CELL.cdl, and prints each cell's worst state with its ratio to the budget and whether the cell is within or over its budget. It exits 1 when a worst state exceeds its budget. With `--netlist PATH` it prints `leakage_ratio` for the bench leakage in signoff |
| `swarf qa flips` | the kit DRC on every pair of our cells, and each cell beside stacked kit rows, in R0, MX, MY and R180: build/flips/, build/reports/flips.txt |
| `swarf qa abut [--cells CELLS]` | build/reports/abut.txt: each cell's verdict from signoff's abutment check, read from signoff's report.json where it is newer than every cell's layout and LEF, and otherwise from `signoff run signoff/swarf.toml --only abutment -D variant=-abut` in build/signoff/swarf-abut; then, for every arrangement that `swarf qa flips` lays, the kit DRC on the arrays as that command runs it, writing build/flips/ and build/reports/flips.txt, and SW.TAP.1 of the swarf deck on the same arrays, with its markers in build/drc/abut/swarf_flips.lyrdb. A marker fails the arrangement around it, a kit DRC marker that the kit's deck gives once in a cell fails every arrangement that holds the cell, and a marker outside every arrangement fails on its own. The report lists every cell and arrangement with each check's verdict, and every item that could not run with its reason. The command prints one line for each item that failed or could not run, then `kit_drc_violations` (only when every arrangement ran), `abut_failures` and `abut_not_run`, and exits 1 on any failure or item not run. A cell list with a name outside the family or a name given twice, and arrays that hold an arrangement twice or one outside the plan, are refused in one line |
| `swarf drc [GDS ...]` | build/reports/drc.txt: the kit DRC verdict of each cell from signoff's report.json where it is newer than every cell GDS, and otherwise from `signoff run signoff/swarf.toml --only drc -D variant=-drc` in build/signoff/swarf-drc, naming the report it read; then every rule of the swarf double-height deck, decks/swarf_double.py, on each GDS (default build/cells.gds), with its markers in build/drc/GDS.lyrdb for KLayout's marker browser, under as many of the GDS's folders as tell apart layouts of one file name (a/cells.gds and b/cells.gds give build/drc/a/cells.lyrdb and build/drc/b/cells.lyrdb). It prints each violation and each rule it could not run, then `deck_violations` and `deck_not_run`, and exits 1 on any of them or on a kit DRC item that did not pass |
| `swarf drc --deck-only [GDS ...]` | the same without the kit DRC, for `make qa` and the fault middle_rail_vss |
| `signoff extract signoff/swarf.toml -D wells=` | build/extracted/CELL.spice, Magic's netlist |
| `swarf wells CELL` or `swarf wells all` | build/extracted_wells/CELL.spice, Magic's netlist with a capacitor for the junction of each NWell off the supplies, and build/reports/wells_CELL.txt |
| `make extract` | both of the above, for every cell |
| `swarf size CELL` | doc/sizing/CELL.rst, the paper's sizing with the kit's npn13G2, QB's load and MC from the extracted netlist, MC's capacitance over the swing and at QB - X = 0, the standby row, and the cell beside its nearest kit cell, with the decks of each corner in build/size/CELL/CORNER. The standby row is the bench of `swarf qa leakage`, one ngspice process per corner in build/size/CELL/CORNER/leakage, with each static state's power against the budget. The command prints one line per corner with the worst state and whether it is within or over its budget, and writes the report either way, because the report is the sizing record and signoff's row leakage_ratio is the gate. It reads the netlist that `extracted` in signoff/swarf.toml names, and refuses, naming `make extract`, where that netlist is missing. Where the standby row cannot run, it prints one line and exits 1 without a report |
| `swarf char --corner typ,slow,slow_cold [CELL]` | lib/swarf_typ_1p20V_25C.lib, lib/swarf_slow_1p08V_125C.lib, lib/swarf_slow_1p08V_25C.lib, verilog/CELL.v with its specify delays, build/reports/char.txt, and each cell's decks, waveforms and result at each corner in build/char/CELL/CORNER |
| `swarf char --corner typ,slow,slow_cold --keep-committed` | the same under build/lib and build/verilog, leaving lib/ and verilog/ as committed for signoff's rebuilt check |
| `swarf char --corner typ,slow,slow_cold --compare CELL` | also runs, at typ and slow, where the kit ships its Liberty, the cell's nearest kit cell, each kit cell that `compared` in its description names and the kit buffer that `buffer` names through the same bench, extracting each to build/extracted/KITCELL.spice where needed, and keeps each kit cell's result in build/char/CELL/KITCELL_CORNER/result.json. A kit cell's pins and function come from the kit's Liberty, so a buffer beside an inverter keeps its own. It writes doc/compare/CELL.rst, or build/doc/compare/CELL.rst with `--keep-committed`, which leaves doc/compare/CELL.rst as committed, beside the nearest and the compared kit cells |
| `make char` | `swarf char --corner typ,slow,slow_cold --compare --keep-committed` for every cell, after `make extract` |
| `swarf datasheet CELL` or `swarf datasheet all` | doc/datasheets/CELL.rst with its plots, doc/datasheets/CELL_delay_CORNER.svg and CELL_slew_CORNER.svg. It gives delay and output slew against load from 0.1 to 4 times the design load, rising and falling, at typ and slow and, for our cell alone, at slow_cold, the standby current of each input state, area, input capacitance, Nx and emitters, and the safety rows' worst figures with their limits, each beside the kit cells that `swarf char --compare` ran and the kit's own Liberty. Our figures come from the committed Liberty in lib/, the kit cells' from build/char, and the safety rows' from signoff's report.json where it is newer than the cell's netlist, layout, schematic and benches, and otherwise from `signoff run signoff/swarf.toml --only spec -D variant=-datasheet` in build/signoff/swarf-datasheet. Each source names the last commit that changed its files, or says that they have changes not yet committed, so that a datasheet written afresh from the same inputs is the same file. A shallow clone, a missing input, a cell without a description, a kit cell that the kit lacks and an unwritable folder each give one line and exit 1 before anything is written |
| `swarf datasheet all --keep-committed` | the same under build/doc/datasheets, leaving doc/datasheets/ as committed for signoff's rebuilt check |
| `make datasheet` | `swarf datasheet all --keep-committed`, after `make char` |
| `make views` | lef/, lib/, verilog/ and doc/compare/ afresh, from `swarf build all` and `swarf char --corner typ,slow,slow_cold --compare` |
| `make block` | build/block/results/ihp-sg13g2/swarf_block/base/6_final.odb and 6_final.gds, block/ placed and routed by OpenROAD-flow-scripts in one run, with its logs and reports in build/block |
| `swarf qa routed [--odb ODB]` | build/reports/routed.txt: each sw_bnd instance of the routed block on a double row with VSS Metal1 along both outer edges, no VDD Metal1 or VDD via in its middle rail's gaps and no VDD via on its middle band's Metal2, each mapped through the instance's orientation, and the count of instances against block/*.v, with a list of what could not run. It prints each finding, each check not run, `routed_findings` and `routed_not_run`, and exits 1 on any |
| `signoff run signoff/swarf.toml` | build/signoff/swarf/report.json. Its lock check compares signoff/swarf.limits.toml with the specification's lock in ../shared/lock where that folder exists beside the project |

`swarf build` writes every output under a temporary name beside its place and renames them all once the last is written, with the reports last, so an interrupted or failed build leaves the previous one whole. `swarf build CELL` merges into build/cells.gds the cells already built and names those that are not built yet. `swarf qa flips` removes the arrays, result databases and report of its previous run before it starts, so a run that fails never leaves a passing one behind. `swarf qa abut` removes its own report as well. One run of either command at a time holds build/flips/lock, and a second run in the same project refuses while it is held. The kit's run_drc.py and its klayout workers run in a process group of their own. Ctrl-C ends a run with one line and exit 130, and SIGTERM with one line and exit 143. Either kills that group and leaves no report, and the group is also killed when swarf itself is killed outright.

A command that cannot run prints one line saying why and exits 1. Ctrl-C ends any command with one line and exit 130, and SIGTERM with one line and exit 143. A cell name outside the family (sw_bnd_ followed by lower-case letters, digits and underscores) and a description value that the drawing cannot take are refused before anything is read or drawn, and a missing kit names PDK_ROOT, the path it tried and what is missing there. `swarf qa flips` also prints its figures on standard output, `kit_drc_violations` only when every arrangement ran and `arrays_not_run` always. It refuses a cell named twice in `--cells`, since the repeat most likely stands where another cell was meant.

`swarf drc` and `swarf lvs` need no kit while signoff's report.json is newer than the layouts, schematics and LEF that they judge, because they then read the kit DRC and LVS verdicts from it and run the swarf deck and the device checks on the GDS and the netlist alone. Where the report is older or missing, they run signoff, which needs the kit. `swarf drc --deck-only` and `swarf qa routed` never need the kit. Every other swarf command reads the kit under PDK_ROOT.

`swarf char --corner` takes the specification's corners, typ and slow, and slow_cold, a second slow corner at 25 C that signoff/swarf.toml adds because the cell rises more slowly there than at 125 C (doc/design.rst, Supply and corners). `swarf char` runs ngspice on the netlist that signoff signs off on, the one named by `extracted` in signoff/swarf.toml, because signoff's arcs check simulates that same netlist again. Each cell at each corner is one ngspice process with one thread, and the processes run side by side on every core that the command may use. A straight ramp drives each input, with thresholds of 50% for delay and 20% to 80% for slew. The grid is 7 slews from 0.02 to 1.28 ns by 7 loads up to four times the cell's design load. A slew or load is added in the middle of an interval where the curvature of three neighbouring points predicts that reading the table there in a straight line would be more than 5% and 2 ps off, for at most two rounds, so a sharper bend between those points can remain. A point whose output does not come within 1% of its rail in its window, an ngspice error, and a run that ends early each name the cell, corner and point, and then no Liberty or Verilog file is written. Each cell's result at each corner stays in build/char, so that `swarf char CELL` can write libraries holding every cell.

Before any ngspice run, `swarf char` checks that every output folder can take a new file, that the kit's LEF and its Liberty at each corner of the specification hold the cell's nearest kit cell, and that the extracted netlist holds every device model of cells/CELL.cdl and as many npn13G2 emitters. Where a check fails, nothing runs and the cause is the first line on standard error. One run at a time holds build/char/lock, and a second run in the same project refuses while it is held. Each finished cell and corner gives one line on standard error with its count of points. Ctrl-C ends a run with one line and exit 130, and SIGTERM with one line and exit 143. Either ends the workers and their ngspice, and a worker also ends when the main process is killed outright.

Magic's extraction rules for the kit carry no capacitance from an NWell to the substrate, so the junction of MC's well on X would be missing from every bench. signoff therefore signs off on the netlist that `swarf wells` writes, through `extracted` in signoff/swarf.toml, and the benches run on it. `signoff extract` with `-D wells=` writes Magic's own netlist, which `swarf wells` reads. Without it, signoff copies our netlist back into build/extracted, and `swarf wells` refuses to add the wells twice.

## CI

CI runs .ci/run, which installs make and patch from Debian's packages where they are missing, stops at once when signoff, Magic, Netgen, ngspice, KLayout or the kit is missing, and then runs the README's two commands, `make all` and `make test`, as written above. It adds to each stage's first line the time since its command began, lists each stage's time at the end, and prints signoff/pending. It fails when either command fails. `make qa` within `make all` runs `swarf qa abut` and fails on any kit DRC item, SW.TAP.1 marker, abutment item of signoff that did not pass, or item not run. It is the gate for flipped abutment and for SW.TAP.1 across double rows, because signoff's abutment check never lays our cells upside down and signoff voids a command bench that reads no netlist. It then runs `swarf drc --deck-only` on build/cells.gds, the flipped arrays and the routed block's GDS, and fails on any violation of the swarf deck or any rule it could not run. The specification rows flip_kit_drc, deck_violations and deck_not_run therefore stand in signoff without a bench, as 'tool:' rows in signoff/pending. doc/ci_budget.rst gives the measured time of each stage.
