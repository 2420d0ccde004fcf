# swarf

swarf is a set of sign-off decks and QA programs for double-height BiNMOS driver cells on IHP SG13G2. The kit checks single-height CMOS cells well, but it has no check that a double-height cell keeps its rails in order, that its npn13G2 keeps clear of whatever abuts it, that a MOS used as a coupling capacitor is recognised as one, or that a driver's standby current stays within budget. swarf adds those checks and proves them on a family of our own cells, the sw_bnd cells, which block teams use to drive clock spines and long bus wires harder than sg13g2_stdcell does.

## Design

Every cell is two kit rows tall (7.56 um) on its own site, SwarfDoubleSite (0.48 by 7.56 um, lef/swarf_site.lef). VSS runs on Metal1 along the top and bottom edges over ptaps, and VDD along the middle over an ntap and the shared NWell, so the cell abuts kit rows above and below. The middle rail is broken over the bipolar column, where the npn13G2's emitter pad lies across it, and a Metal3 bridge carries VDD over the column. The npn13G2 sits at the left with its emitter centre at y = 3.55 um, in a column filled with pSD between its substrate ring and the ptaps. Its TRANS layer keeps 1.45 um from the side edges and 1.21 um from every NWell.

The driver circuit follows "A new BiCMOS circuit for driving large capacitive loads", sections 3 and 4, ported to BiNMOS. A pre-driver node X rises when the output must rise and couples charge into the npn13G2's base QB through MC, a PMOS in its own NWell with its gate on QB and its drain, source and well on X. The npn13G2 (collector on VDD, emitter on Y) speeds up the first part of the rising edge. A parallel PMOS carries Y to the rail and an NMOS pulls it down. QB returns to Y through a bleeder pair that conducts at both levels: a long PMOS, and an NMOS gated by A that also clamps QB to Y as soon as A rises, so the falling edge never relies on a delay in the pre-driver.

`swarf build` draws each cell from its description in cells/CELL.py. The schematic, cells/CELL.cdl, is written by hand apart from the layout, so LVS compares two independent sources.

- PDKMaster 0.12.1 on c4m-pdk-ihpsg13g2 0.1.3 draws the MOS finger strings, contacts, taps and wiring, and pdkmaster-io-klayout exports them into the cell.
- The npn13G2 is the kit's KLayout PCell (library SG13_dev), placed unflattened as a static subcell named after its cell.
- c4m-flexcell 0.4.7 is installed with PDKMaster, but its factory is not used. Its IHP canvas makes single rows 5.31 um tall on a 0.8 um grid with 1.12 um rails, VSS at the bottom and VDD at the top, so it cannot make our VSS-VDD-VSS double row on the 0.48 um grid. The plan also records a probe in which flexcell's transistor Activ merged into the tap with the kit's 0.44 um rails and LVS failed. We read the canvas but did not repeat that probe.
- No part is drawn with a kit MOS PCell.

The cells, their views and the checks are described in the plan. The design review findings and where each is handled are in doc/design_review.rst.

## Commands

The main job installs the tools in .venv, builds every listed cell, extracts them and runs the sign-off:

    make all

The tests:

    make test

`make all` needs `signoff`, the sign-off command installed on the machine at /usr/local/bin/signoff, with the IHP SG13G2 kit under $PDK_ROOT and the Magic, Netgen, KLayout and ngspice that it calls. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every figure not yet met and every cell, check and fault of the plan not yet built.

| Command | Writes |
|---|---|
| `swarf build CELL` or `swarf build all` | build/gds/CELL.gds, build/cells.gds, build/lef/CELL.lef copied to lef/CELL.lef, lef/swarf_site.lef, build/reports/build_CELL.txt |
| `swarf build all --keep-committed` | the same, but leaves lef/ as committed, so that signoff's rebuilt check compares it with the fresh LEF |
| `swarf qa flips` | the kit DRC on every pair of our cells, and each cell beside stacked kit rows, in R0, MX, MY and R180: build/flips/, build/reports/flips.txt |
| `signoff extract signoff/swarf.toml` | build/extracted/CELL.spice |
| `signoff run signoff/swarf.toml` | build/signoff/swarf/report.json |

CI runs .ci/run, which installs everything, builds with `--keep-committed`, extracts, runs `make test` and `make qa`, runs `signoff run signoff/swarf.toml` whole and prints signoff/pending. `make qa` runs `swarf qa flips` and fails on any kit DRC item. It stands in for a signoff bench, because signoff's abutment check never lays our cells upside down and signoff voids a bench command that reads no netlist (both are 'tool:' rows in signoff/pending).
