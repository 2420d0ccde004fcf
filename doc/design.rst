Design of the sw_bnd cells
==========================

The sw_bnd cells are BiNMOS drivers on IHP SG13G2 for clock spines and long bus wires, where block teams need more drive than sg13g2_stdcell gives. All of them share one double-height frame, and sw_bnd_inv_x8 is the first cell built on it.

Template
--------

Every cell is 7.56 um tall, two stacked kit rows of 3.78 um, so it abuts sg13g2_stdcell rows above and below. It stands on its own site, SwarfDoubleSite, which is as tall as the cell and 0.48 um wide like the kit's CoreSite. The site is declared in lef/swarf_site.lef, which every LEF list names before any cell LEF. sw_bnd_inv_x8 is 80 sites wide.

- VSS runs on Metal1 rails 0.44 um wide along the top and bottom edges, each over a contacted ptap, as in the kit's own cells.
- VDD runs on a Metal1 rail of the same width along the middle, over a contacted ntap. The VDD NWell around it holds the PMOS of both rows and merges with the kit's wells above and below.
- The NMOS sit near the VSS rails and the PMOS in the NWell, and the upper half mirrors the lower one.

The npn13G2 forms a bipolar column with its emitter centre at y = 3.55 um. The kit does not allow the device to be flattened or changed. Its substrate ring cannot merge with the ptaps within the kit's rules, so pSD fills the column between the ring and both ptaps and never enters TRANS. TRANS keeps these distances, and the generator refuses a floorplan that breaks one of them.

- 1.45 um from the left and right edges, because a neighbour's NWell may reach past the abutting edge.
- 0.82 um from the top and bottom edges, because the kit draws NMOS Activ close to its VSS edge.
- 1.21 um from every NWell in the cell, the VDD well and MC's well alike (npnG2.d).

MC's well on X keeps 2.04 um from the left edge, 1.80 um from a neighbour's VDD well (NW.b1) plus the 0.24 um by which the kit's wells reach past a cell's side. It keeps 0.90 um, half of NW.b1, from the top and bottom edges, so that two of our cells in adjacent double rows hold their MC wells 1.80 um apart in any orientation. A kit row there puts its NWell at its far edge: in the kit's GDS every cell's NWell starts at least 1.595 um from its VSS edge, the edge it shares with us.

Wherever the npn13G2 sits, its emitter's Metal1 pad lies across the middle of the cell. The middle rail therefore stops on both sides of the column, and a Metal3 strip along the middle, across the full width, carries VDD over it. Via1 and Via2 stacks join the strip to both Metal1 pieces and to the collector bar.

The signal pins are Metal1 outside the bipolar column, so the router never reaches into it, and the LEF marks the rest of the metal as an obstruction. VDD and VSS keep their rails and the Metal3 strip as pins. Both VSS rails carry a label, because they are joined only outside the cell.

Driver circuit
--------------

The circuit follows "A new BiCMOS circuit for driving large capacitive loads", sections 3 and 4. SG13G2 gives us no vertical pnp, so we port it as BiNMOS. The pre-driver inverts A onto node X, which rises whenever Y must rise. MPX pulls X up, and MNXY and MNX pull it down, onto Y and onto VSS. X couples charge through MC into QB, the base of Q1, and Q1 with its collector on VDD drives the first part of the rising edge of Y. An emitter follower alone stops about one VBE short of VDD, so MP carries Y to the rail, and MN pulls Y down.

MC has only X and QB on its plates. It sees less than a threshold voltage, and with its body on a supply it would couple through its overlap alone, so Q1 would never turn on. MC is therefore a PMOS in its own NWell with its gate on QB and its drain, source and well on X. That well keeps 1.8 um from the VDD well (NW.b1).

The bleeder returns QB to Y, never to VSS, so that the emitter-base junction never sees the whole supply in reverse. The npn13G2's minimum BVEBO is 1.0 V. The bleeder is a pair that conducts at both levels. MBP conducts while A is low. MBN conducts while A is high, and since A drives it together with MN, it clamps QB to Y as soon as A rises. The falling edge thus never rests on a delay of X.

Equation (1) of the paper sizes the bleeder so that C1 decays to 10% within half the shortest period, T_min = 2 ns. MBP works against the boost, because it conducts during the rise and drains QB while Q1 needs it high, so it stays a PMOS of 0.3 um at the least length. After a fall, X and QB relax together through the pre-driver's NMOS and MBN. MBN is two fingers of 0.74 um, since a third loads QB until Q1's share at typ falls under its row.

X falls through MNXY, three fingers of 0.74 um from X to Y, and through MNX, one finger of 0.54 um to VSS. Into 2 pF, Y is still falling when a pulse of A of 1.1 to 1.5 ns ends, with QB near it. An X already at VSS would then couple its whole swing onto QB from that higher start and drive Q1 past 3.5 mA per emitter. MNXY holds X near Y while Y falls, so a shorter high phase of A leaves X a smaller swing and Q1 less current, not more. At light loads, where Y falls fast, MNXY brings X down with it. MNX takes X the rest of the way to VSS, so that X's swing, and with it Q1's share on the later rises of a T_min clock, stays close to that of a settled edge. MNXY adds to A's capacitance and to the energy of a cycle, as doc/compare/sw_bnd_inv_x8.rst gives. C1 comes within 10% of its rest within T_min / 2 after a fall at 10 fF at every corner and at 0.5 pF at typ, and after no rise. signoff/pending gives the decay at each load.

====  =========  ======================================
Port  Direction  Function
====  =========  ======================================
A     input      gates of the pre-driver, MP, MN and the bleeder pair
Y     output     Y = !A, design load 0.5 pF
VDD   power      middle rail and Metal3 strip
VSS   ground     top and bottom rails
====  =========  ======================================

The sizes below are those of the schematic, with L = 0.13 um where no length is given.

======  ============  ========================  ==================================  =======================
Device  Kit device    Terminals                 Size                                Role
======  ============  ========================  ==================================  =======================
Q1      npn13G2       C VDD, B QB, E Y          Nx = 2 of 0.07 by 0.9 um            pull-up boost
MC      sg13_lv_pmos  G QB, D, S and well X     6 fingers of 2.09 um, L = 5.59 um   coupling capacitor C1
MBP     sg13_lv_pmos  QB to Y, G A              0.3 um                              bleeder while A is low
MBN     sg13_lv_nmos  QB to Y, G A              1.48 um in 2 fingers                bleeder and clamp
MP      sg13_lv_pmos  Y to VDD, G A             7.84 um in 8 fingers                full swing
MN      sg13_lv_nmos  Y to VSS, G A             5.92 um in 8 fingers                pull-down
MPX     sg13_lv_pmos  X to VDD, G A             8.96 um in 8 fingers                pre-driver
MNXY    sg13_lv_nmos  X to Y, G A               2.22 um in 3 fingers                pre-driver onto Y
MNX     sg13_lv_nmos  X to VSS, G A             0.54 um                             pre-driver
======  ============  ========================  ==================================  =======================

Supply and corners
------------------

Q1's VCE reaches VDD whenever Y is low, and its base sits behind the bleeder, close to an open base. We therefore run the cells from the core supply and keep every corner below the npn13G2's minimum BVCEO of 1.4 V. For the same reason the 1.5 V corners of sg13g2_stdcell are not used.

=========  =======  ======  ===========  ===============================
Corner     Process  VDD     Temperature  Liberty
=========  =======  ======  ===========  ===============================
typ        tt       1.20 V  25 C         lib/swarf_typ_1p20V_25C.lib
slow       ss       1.08 V  125 C        lib/swarf_slow_1p08V_125C.lib
slow_cold  ss       1.08 V  25 C         lib/swarf_slow_1p08V_25C.lib
=========  =======  ======  ===========  ===============================

The cells are specified from 1.08 to 1.20 V and from 25 to 125 C on tt and ss silicon, the span of the typ and slow corners. The rows rise_over_slow_views and fall_over_slow_views find the shipped slow views bounding the cell at every corner of that range and at 75 C, so no part of it is known to fail. The specification names typ and slow. signoff/swarf.toml adds slow_cold, because on slow silicon the cell rises more slowly at 25 C than at 125 C. At 1.08 V QB's coupled peak stays below VDD at any temperature while Q1's VBE rises as the die cools, so Q1 does less of the rise the colder the die, and at 25 C the rise rests almost on MP alone. The usual hot slow corner therefore does not bound the cell, and a block team times maximum delay with both slow views. The standby budget and the boost's rows hold at typ and slow, since the kit ships no Liberty at slow_cold and Q1 does little work there.

Building a cell
---------------

`swarf build CELL`, or `swarf build all`, draws a cell from its description in cells/CELL.py. The description names Q1 with its Nx and terminals, MC with its finger width, count and length, and every MOS with its kind, gate and finger size. Finger strings such as "Y MN VSS MN Y" set the order of diffusions and gates in each half and read like the schematic. The generator lays the columns from left to right, first MC in its own well, then the npn13G2, then the CMOS rows with the bleeder pair at their left end. It routes QB on Metal1 alone, from MC's poly bar through the base bar to the bleeder, and Y, A and X on Metal1 and Metal2. X crosses the bipolar column on Metal2 above the collector bar. MC's gate poly narrows to 0.5 um between its halves, where it passes the VDD rail, and its gate bar keeps 0.18 um below the lower half's Activ whatever the finger width. The generator refuses MC's well nearer than 1.8 um (NW.b1) to the VDD well or to the well of a kit cell abutting on either side, which reaches 0.24 um past that cell's edge, nearer than 0.90 um to the cell's top or bottom edge, and nearer than 1.21 um to TRANS (npnG2.d).

- PDKMaster 0.12.1 with the c4m-pdk-ihpsg13g2 0.1.3 technology draws the MOS finger strings, contacts, taps and wiring, and pdkmaster-io-klayout exports them to KLayout.
- The npn13G2 is the kit's KLayout PCell from the SG13_dev library, placed whole as a static subcell named after its cell.
- KLayout assembles these parts with the template's rails, taps, wells and Metal3 strip, and with the pin labels.
- No part is drawn with a kit MOS PCell. c4m-flexcell comes with PDKMaster, but its factory makes single rows with VSS at the bottom and VDD at the top, so we do not use it.

We write the schematic, cells/CELL.cdl, by hand and apart from the layout, so that LVS compares two independent sources. Every subcell carries its cell's name as a prefix, because the flow's GDS merge superimposes static cells of the same name from different files. The build merges every cell into build/cells.gds as the flow does and refuses a cell that then differs from its own file. It also writes the cell LEF, the site LEF and a build report.

Checks
------

What signoff judges
~~~~~~~~~~~~~~~~~~~

`signoff run signoff/swarf.toml` is the sign-off, and only a run whose last line is SIGNOFF PASS signs a cell off. signoff runs the kit's DRC on each cell, lays it beside a list of sg13g2_stdcell cells, and runs LVS against the schematic with the npn13G2 emitter counts compared. It also checks the LEF, simulates the extracted netlist against the Verilog and Liberty in ngspice at both corners, reads our Liberty with OpenSTA and Yosys, simulates its tables again at a grid point and at each sharp bend, compares the committed LEF, Liberty and Verilog with fresh ones, and makes sure no cell equals a kit cell. Its routed check takes the block of block/, placed and routed with our cells, and runs the kit's DRC and LVS on its GDS. swarf never reimplements or rejudges any of these checks.

Our own figures enter as benches with specification rows, and our faults as entries that must turn a passing item into a failing one. The fault npn_nx_changed alters Q1's emitter count and must fail LVS. The safety bench runs on the extracted netlist at each corner, over loads from 10 fF to 2 pF, input slews of 20, 100 and 400 ps, and periods of 2 and 6 ns, with every falling edge after a rising one. At T_min, 2 ns, A runs as a clock from each of its resting states, first for four periods and then for twice as many while the last period raised the peak collector current by more than 1%. A run whose last period still raises it at 32 periods leaves the bench without peaks. From rest low, A also gives one pulse at each period of 2.2, 2.4, 2.5, 2.6, 2.8 and 3 ns, high for half of it, and the run ends where the next period would start. The rise after such a pulse depends only on how long A was high, and it meets Y still falling at 2 pF with X and QB where the pulse left them. It measures the cell's own Q1 through 0 V sources that it puts in series with Q1's collector, base and emitter in a copy of the netlist, and divides the collector current by the emitters that the netlist gives Q1, Nx times m. A netlist without one npn13G2, or whose npn13G2 gives no whole Nx, fails the bench with one line.

===================  ==================================  ===================================
Row                  Limit                               Basis
===================  ==================================  ===================================
vce_peak             at most 1.35 V                      minimum BVCEO less 0.05 V
veb_reverse_peak     at most 0.90 V                      minimum BVEBO less 0.1 V
ic_peak_per_emitter  at most 3.5 mA                      the kit's maximum for one emitter
q1_share             at least 10% at the design load     the npn must do measurable work
q1_share_tmin        at least 10% at the design load     the same on a rise T_min after the last
npn_rise_ratio       at most 0.85 at 1 and 2 pF          the npn must shorten the rise
c1_decay_after_rise  at most 1 ns at 10 fF to 2 pF       equation (1), C1 decays in T_min / 2
c1_decay_after_fall  at most 1 ns at 10 fF to 2 pF       equation (1), C1 decays in T_min / 2
rise_over_slow_views at most 1.05 over the range         the slow views bound the cell
fall_over_slow_views at most 1.05 over the range         the slow views bound the cell
===================  ==================================  ===================================

The device-safety rows and the decay of C1 run at all three corners. q1_share, q1_share_tmin, npn_rise_ratio and leakage_ratio run at typ and slow, and the bench views at typ and slow over its temperatures.

The bench bleeder drives A at 20 and 400 ps slews and gives each output edge 16 ns, eight times T_min, failing a decay that does not end within it. It times V(X) - V(QB) from the input's 50% crossing until it stays within 10% of its peak excursion from rest, the rest being the operating point of the state after the edge. It finds X as the plate of the MOS capacitor on Q1's base in the netlist. The safety bench takes q1_share_tmin on the rise that follows A's second fall in each 2 ns run, from either resting state, as it takes q1_share on that of its 6 ns runs. It takes no share on the later rises. A probe deck of 16 periods at 0.5 pF, from both resting states and at the bench's three slews, run by ngspice on the extracted netlist and not committed, found the least share on those rises at 11.10% at typ and 14.37% at slow.

The bench rise runs the extracted netlist and a copy without Q1 side by side, with a 50 ps input, and divides the 50% rise with Q1 by the rise without it. 2 pF is four times the design load.

The bench views holds the slow views to the cell over the whole range of the corners. At typ and slow it runs at 25, 75 and 125 C and at 1.08 and 1.2 V, every crossing of the corners' process, supply and temperature, and at 0.5 and 2 pF. It times the 50% rise and fall at swarf char's 0.08 ns slew, each after a settled opposite edge, and divides each by the slowest of lib/swarf_slow_1p08V_125C.lib and lib/swarf_slow_1p08V_25C.lib at that slew and load. The rows rise_over_slow_views and fall_over_slow_views hold each ratio at 1.05 at most, the Liberty's own 5%, which at these delays of over 40 ps is tighter than its 2 ps. The bench takes the cell's pins and function from these views.

Each bench of a cell takes the cell's name from its [[bench]] entry, its ports from the netlist, and its inputs and function from the cell's Liberty view that the entry names, since loading the description brings in PDKMaster and the kit's technology, some 4 s of every run. For each input in turn, the safety and rise benches drive that input and hold every other input where the output follows it, so a cell of two inputs runs the single-input edge of each, and the row takes the greatest peak or ratio and the least share over the inputs. Both benches time the rise of the output on a fall of the input, so they refuse a function that does not invert each input. signoff/swarf.toml holds one set of benches and rows for each cell, under the cell's name in capitals.

The swarf checks
~~~~~~~~~~~~~~~~

swarf adds four checks that the kit lacks, and all four are built.

- The double-height deck, `swarf drc`, is a KLayout deck of our own for the merged GDS and for arrays of abutted cells. SW.RAIL.1 to SW.RAIL.3 keep VSS on the outer rails, VDD on the middle rail joined across the cell, and other nets off the rail bands. SW.NPN.1 to SW.NPN.4 measure TRANS against the cell edges, every NWell and ntap, and every tap contact. SW.TAP.1 bounds the distance from each diffusion to its tap across double rows, which signoff's abutment check leaves out. `swarf drc` gives signoff's kit DRC verdict beside the deck's, and `swarf drc --deck-only` runs the deck alone on any layouts.
- The LVS device checks, `swarf lvs`, classify every MOS in the extracted netlist and in the schematic. A MOS whose drain, source and body form one net other than a supply, with its gate on another net, is a coupling capacitor, and any other MOS is a switch. Net pieces are folded back and fingers merged before the two sides are paired device by device. Each coupling capacitor must join a pre-driver node to an npn13G2 base, and every base needs a DC path through a switch or resistor to its emitter. The bench devices runs these checks on the signed-off netlist inside signoff, under the rows device_mismatches and base_path_failures.
- The standby leakage check, `swarf qa leakage`, solves an operating point on the extracted netlist for every static input state at both corners. The worst state must stay within twice the worst state of the nearest kit cell, scaled by drive, since the kit's cell_leakage_power is a mean over states. sw_bnd_inv_x8 draws 0.826 and 0.959 of its budget at typ and slow.
- The flips check, `swarf qa flips`, covers flipped abutment. signoff lays a double-height cell only upright and mirrored left to right, while the placer puts our cells in R0 and MX on alternate double rows. The check lays every pair of our cells, and each cell beside stacked kit rows, in R0, MX, MY and R180, and runs the kit's DRC deck on the arrays.

The abutment check, `swarf qa abut`, gathers every abutment verdict in one report. It reads each cell's verdict from signoff's abutment check, runs the flips check, and runs SW.TAP.1 of the deck on the same arrays. The arrangements lie 21 um apart, beyond the rule's 20 um, so no tap serves two of them, and each marker of the kit DRC or of SW.TAP.1 fails the arrangement around it. The kit's deck runs in deep mode, which reports a marker that every instance of a cell shares once, in that cell, so such a marker fails every arrangement that holds the cell. signoff's report is read only where it is newer than every cell's layout and LEF, and otherwise the check runs signoff's abutment check alone, into build/signoff/swarf-abut. signoff lays every row cell of the library in one array and names its items after the row height, so each item judges every cell, and a cell whose layout is not among the run's inputs gets no verdict from it.

`make qa` runs the abutment check and fails on any item that failed or could not run, and it is the gate for flipped abutment and for SW.TAP.1 across double rows. It then runs the deck alone on build/cells.gds, the flipped arrays and the routed block, and fails on any violation or any rule that could not run. signoff voids a command bench that never reads a netlist, so the specification rows flip_kit_drc, deck_violations and deck_not_run stay open with their 'tool:' rows in signoff/pending.

signoff 1.6c reports that nothing fails under a pending row for its abutment check, because its array passes the kit's DRC. That array still holds sw_bnd_inv_x8 only upright and mirrored left to right. In both whole runs at commit 2d8a496, every one of the 28 TRANS boxes in build/signoff/swarf/abutment/placed.gds lay 1.12 to 6.43 um above its row pair, where an upside-down cell puts its TRANS 1.13 to 6.44 um above it. So the flips check stays the gate for the upside-down orientations, and the limitation stands in the reason of the 'tool:' row for flip_kit_drc.

The routed block adds what neither array gives. Its floorplan hook fixes one driver in each double row, in R0, MX, MY and R180 in turn, with a kit flip-flop against its left side and fill or clock buffers of the kit around it, under the platform's power grid and the router's wires. signoff's routed check runs the kit's DRC and LVS on that GDS, which is how the followpin over the emitter pads shows, and `swarf qa routed` checks each instance's rows and rails on the database. The block holds only the neighbours that its one placement gives, so the flips check still covers all four orientations against every cell and kit row.

Characterisation
~~~~~~~~~~~~~~~~

`swarf char` writes our Liberty at typ, slow and slow_cold from ngspice runs on the netlist that signoff signs off on. Each file is named as the kit names its own, by process, supply and temperature. A straight ramp drives the input, and delay is taken at 50% and slew from 20% to 80%. The grid has 7 slews, 0.02 to 1.28 ns, and 7 loads scaled to the cell's design load, up to four times it, which for sw_bnd_inv_x8 is 2 pF, the largest load of the safety bench too. The run adds the middle of an interval as a new slew or load where the curvature of three neighbouring points predicts that a straight line would miss it by more than 5% and 2 ps, for at most two rounds. That prediction sees only those three points, so a sharper bend between them can remain in the tables. Each point first raises the input and then lowers it, and each edge has a window of its ramp and 3 ns per pF of load, at least 1 ns, at whose end the output must lie within 1% of its rail.

- Leakage is the static power from every source in each input state, the input's source too, and cell_leakage_power is the worst state.
- Internal energy is the supplies' energy over an edge's window, less their static current over the window and, on a rising output, less the load's C VDD squared.
- Pin capacitance is the charge into the input over its swing at an input slew of 0.08 ns and the design load, with the range over the grid.
- The Verilog specify delays are the typ Liberty's at the same point.

`swarf char --compare` runs the nearest kit cell through the same bench, extracted at run time by signoff extract, and writes doc/compare/CELL.rst with the kit's Liberty beside its own cell, at typ and slow, where the kit ships its Liberty. With `--keep-committed` it writes build/doc/compare/CELL.rst and leaves the committed note alone. It also runs each kit cell that the description compares and the kit buffer that it names, and keeps every kit cell's result in build/char/CELL/KITCELL_CORNER/result.json for the datasheet. Each kit cell takes its pins and function from the kit's Liberty, since the buffer beside an inverter has neither ours. `make char` runs it so, and signoff's rebuilt check compares the note with the committed one.

Datasheets
~~~~~~~~~~

`swarf datasheet CELL` writes doc/datasheets/CELL.rst and four SVG plots beside it, delay and output slew against load at typ and slow. A table of our cell alone gives its delay and slew at slow_cold. It types no figure of its own. Our cell's delays, slews, standby power, input capacitance and area come from the committed Liberty in lib/, the kit cells' from the runs that `swarf char --compare` keeps in build/char, the kit's own figures from its Liberty, Nx from the description, and the device-safety figures from signoff's spec rows. Each cell stands beside three kit cells, each extracted by signoff extract and run through our bench.

- The nearest cell of the same function and drive, the description's `nearest`, is sg13g2_inv_8 for sw_bnd_inv_x8.
- The kit cell nearest in input capacitance, `compared`, is sg13g2_inv_16.
- The nearest kit buffer, `buffer`, is sg13g2_buf_8.

A buffer's output follows its input the other way from an inverter's, so the datasheet lines the cells up by the output. Our rising Y stands beside the buffer's rising X, and the state that holds Y high beside the one that holds X high.

The figures are read at an input slew of 0.08 ns and at loads of 0.1 to 4 times the design load. The grid holds each of these loads but the first, which the datasheet reads by bilinear interpolation as a timer does, and it refuses a table that does not span them. The standby current of a state is its leakage power over VDD, which counts the input's driver as the kit's Liberty does. The safety figures are each row's worst at each corner, from signoff's report.json and its values.csv, read as `swarf lvs` reads its verdict, from the whole run where it is newer than the netlist, layout, schematic and benches, and otherwise from a run of the spec group alone with `-D variant=-datasheet`. A datasheet gives Z enable and disable times only for a cell with an enable input. sw_bnd_inv_x8 has none, and the command refuses a cell with an EN input until swarf char writes three-state arcs.

Each source names the commit that last changed its files, read with git. These are the Liberty file itself, swarf/char.py and the description for the kit cells' runs, and the description, schematic and benches for the spec rows. A datasheet written afresh at a later commit from the same inputs is therefore the same file. `make datasheet` writes it under build/doc/datasheets, and signoff's rebuilt check compares text and plots with the committed ones. The plots come from a small SVG writer of our own, swarf/svg.py, whose text depends on the figures alone.

Three tests read the committed datasheet back. The delay of Y at 0.05 pF and typ, between two grid loads, equals the Liberty table read in a straight line by hand within the datasheet's 0.1 ps, where rise and fall lie 9% apart. sg13g2_buf_8's rising X stands in the row of our rising Y. The standby current with A = 1 at typ equals swarf qa leakage's operating point of the same state within 1%, where the other state draws less than half of it.

Special cases
-------------

- In a routed block, the kit's power grid draws a Metal1 followpin across every row boundary, which would short Q1's emitter to VDD. The block's PRE_DETAIL_ROUTE_TCL hook redraws the grid with Metal1 blockages over each cell's rail gaps, and then removes the VDD vias from Metal1 and Metal2 that land in a cell's middle band. doc/block.rst gives the block and why the vias are removed rather than blocked.
- sw_bnd_tbuf_x8 will follow "Digital ternary BiCMOS electronic circuits with high impedance output state", section 4. While EN is 0, an NMOS ties QB to Y and X follows Y, so Q1 stays off and MC holds no voltage whatever another driver puts on the bus.

Built and pending
-----------------

signoff/pending is the one list of what is not yet built or met, each row with its reason, and it is authoritative over this summary. No release is cut while it holds a row.

==========================  =======================================  ============================================
Group                       Built                                    Pending
==========================  =======================================  ============================================
Cells                       sw_bnd_inv_x8, with layout, schematic,   the other cells of groups 1 to 4
                            LEF, Liberty and Verilog
Checks of sw_bnd_inv_x8     kit DRC, abutment, LVS, LEF, logic,
                            Liberty, its arcs, the rebuilt views
                            and the routed block in signoff
Figures                     every row of the table above at its      c1_decay_after_rise and
                            corners, but the decay of C1             c1_decay_after_fall, unmet
Commands                    `swarf build`, `swarf drc`,
                            `swarf lvs`, `swarf qa flips`,
                            `swarf qa abut`,
                            `swarf qa leakage`, `swarf qa routed`,
                            `swarf wells`, `swarf size`,
                            `swarf char`, `swarf datasheet`
Faults                      npn_nx_changed, followpin_kept,          bleeder_contact_removed on the base-path
                            middle_rail_vss,                         row, a 'tool:' row
                            bleeder_contact_removed on lvs
Where signoff cannot serve  `make qa` on the flipped arrays and      the 'tool:' rows for flipped abutment
                            the deck                                 and the deck
==========================  =======================================  ============================================

Sizing after extraction
-----------------------

The first layout gave Q1 2.41% of the charge at the design load after extraction, where the schematic gave 13.4%. QB cannot rise above VDD, and C1 was small beside the load that Q1's junctions and the wiring put on QB. `swarf size` writes the paper's sizing with the kit's npn13G2 into doc/sizing/sw_bnd_inv_x8.rst, with QB's load and MC's capacitance read from the extracted netlist. Seven attempts followed, each drawn, extracted and measured, and each recorded in doc/sizing/sw_bnd_inv_x8/.

- Attempt 1 doubled MC to 48 fingers, 14.04 um2 of gate, the most the plan allows.
- Attempt 2 moved MC left of the npn13G2 and wired QB short on Metal1, with the bleeder beside the npn column.
- Attempt 3 doubled the pre-driver PMOS, because the junction of MC's well slows X. It met every row at both corners but drew 1.077 and 1.385 times the standby budget at typ and slow.
- Attempt 4 drew MC in 8 fingers 3.9 um long and halved MPX. It met the budget, but QB's wiring to the supplies grew along the long gate poly and Q1's share fell to 8.02% at typ.
- Attempt 5 moved 1.12 um of PMOS width from MP to MPX at the same leakage, and met every row with both of the kit's MOS models for MC.
- Attempt 6 took MC's fingers to 5.2 um, where the kit's rfmode = 1 model and the default one agree on the share at typ, and necked MC's gate poly between the halves. It met every row at both corners, with the worst standby state at 0.794 and 0.954 of the budget, and its rise at 0.5 pF was 1.12 times attempt 3's at typ. Its MC well lay 0.74 um from the top and bottom edges, so two such cells in adjacent double rows held their MC wells 1.48 um apart, under NW.b1.
- Attempt 7 keeps MC's well 0.90 um from both edges, which leaves each half 2.09 um of finger width, and lengthens MC's fingers to 5.59 um to keep 70.10 um2 of gate, in 80 sites. It met every row at both corners with both models, with the same standby figures.

The cell now is attempt 7 with the bleeder and MNX of the table above, sized against equation (1). The size report gives the bleeder's resistance in each static state beside R_max.

Magic's extraction rules for the kit give no capacitance from an NWell to the substrate. `swarf wells` adds one capacitor from each NWell off the supplies to VSS, sized from the well's drawn area and perimeter with the kit's junction figures for the isolbox's outer junction, the only NWell junction the kit models. signoff signs off on that netlist through its `extracted` setting, and every bench runs on it. The kit has no figure for a plain NWell, whose junction may be shallower than the isolbox's, so the value is an estimate.

The size report carries the standby budget as a row beside the figures of the boost. It gives the power of each static state at typ and slow from the bench of `swarf qa leakage`, the budget, and whether the worst state is within or over it. `swarf size` writes the report over budget too, since it records an attempt, and signoff's row leakage_ratio remains the gate. The report also gives MC's capacitance at QB - X = 0, the slope of the ramp's charge at zero, which tests/test_size.py holds within 10% of an AC run of MC's devices taken from the extracted netlist.
