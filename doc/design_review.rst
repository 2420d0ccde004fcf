Design review table
===================

This table follows the findings of the plan's design review, one row each, and the cases of a second reading of the plan. Each row gives the failing case in short, its severity, our fix, and the test or run that covers it. A row marked *pending* has a matching row in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 30 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - A MOS coupling capacitor with its body on a supply couples only through its overlap, and Q1 never turns on.
     - high
     - MC has only X and QB on its plates. It is a PMOS in its own NWell on X with its gate on QB, drawn so in the layout and written so in cells/sw_bnd_inv_x8.cdl.
     - signoff lvs matches MC device by device in every whole run. The row q1_share runs the safety bench on the extracted netlist with MC's well junction and is met at typ and slow since the third sizing attempt (doc/sizing/sw_bnd_inv_x8/attempt_3.rst). `swarf size` measures MC's capacitance over its swing on its extracted devices. `swarf lvs` reports a MOS with drain and source tied and its body on a supply as coupling only through its overlap, with a case for each supply in tests/cases/lvs, and the spec row device_mismatches runs it on the signed-off netlist.
     - built
   * - 2
     - With the emitter centre at y = 3.33 um the npn13G2 substrate ring breaks Act.b against the lower ptap.
     - high
     - Emitter centre at y = 3.55 um, pSD filling the bipolar column between ring and ptaps, never inside TRANS.
     - The kit DRC of signoff run on sw_bnd_inv_x8. tests/test_template.py checks the origin, the TRANS extent and that no pSD lies inside TRANS. Template slices with Nx of 1, 2 and 4 were clean in the kit's full deck while the template was drawn; that run is not part of CI, and no template slice is kept in tests/cases yet.
     - built (cell), pending (slice case)
   * - 3
     - When X falls, MC kicks QB about 1 V below Y while Y is still high, past the npn13G2's 1.0 V minimum BVEBO.
     - high
     - An NMOS gated by A clamps QB to Y as soon as A rises (MBN), so the falling edge does not rest on a delay of X. See case 2 of the second reading.
     - veb_reverse_peak, run by benches/safety.py on the extracted netlist at typ and slow in every whole signoff run, met at every load by each of the three sizing attempts. `swarf size` gives the coupled swing of QB that the kick follows from. The fast corner belongs to the second release.
     - built
   * - 4
     - The standby budget was twice a mean leakage that the kit's own sg13g2_nand2_2 exceeds in its worst state.
     - high
     - The budget is twice the worst input state of the nearest kit cell, scaled by drive.
     - `swarf qa leakage` reads the kit's leakage_power groups, and tests/test_leakage.py checks sg13g2_nand2_2's mean of 160.6 pW and worst state of 326.3 pW with A = B = 1 in the kit's typ Liberty. The spec row leakage_ratio runs it on the signed-off netlist at typ and slow in every whole run. sw_bnd_inv_x8 meets it since sizing attempt 7 (doc/sizing/sw_bnd_inv_x8/attempt_7.rst), and with its bleeder resized at 0.851 and 0.960 of the budget (doc/sizing/sw_bnd_inv_x8.rst).
     - built
   * - 5
     - A disabled three-state buffer leaks through MC with the bus high and X held at VSS.
     - medium
     - X follows Y while EN = 0.
     - sw_bnd_tbuf_x8 is not built, and `swarf qa leakage` has no states with a disabled output held by a source until it is.
     - pending
   * - 6
     - The VCE row of 1.30 V lay below the fast corner's 1.32 V supply.
     - medium
     - The row is 1.35 V, BVCEO minimum less 0.05 V.
     - vce_peak at typ and slow in every whole signoff run, met at every load by each of the three sizing attempts. The fast corner, where the row has 0.03 V of margin, belongs to the second release.
     - built
   * - 7
     - With the bleeder's contact on QB removed, the device classification still passes.
     - medium
     - A rule in `swarf lvs` asks for a DC path from every npn13G2 base to its emitter.
     - tests/test_lvs.py runs the rule on a floating base, which fails, and on a base reached only through an rppd, which passes. The spec row base_path_failures runs it on the signed-off netlist in every whole run. The fault bleeder_contact_removed fails signoff's lvs. Its entry on base_path_failures is not caught, because no netlist of the faulted layout reaches the bench, and stands as a 'tool:' row in signoff/pending.
     - built, tool row open
   * - 8
     - CI would run the kit DRC three times, and commands running side by side would empty each other's report.
     - medium
     - CI runs one whole `signoff run`. swarf reads a fresh report.json or runs a named variant in its own folder.
     - `make all` runs signoff once, and doc/ci_budget.rst keeps the measured stage times. `swarf drc` reads the whole run's report.json where it is newer than every cell GDS, and otherwise runs `signoff run --only drc -D variant=-drc`, which signoff names swarf-drc and writes to build/signoff/swarf-drc. tests/test_drc.py covers both, with signoff stood in. `make qa` runs the deck alone and no kit DRC. `swarf lvs` reads the LVS result the same way, with `-D variant=-lvs`, and tests/test_lvs.py covers it.
     - built
   * - 9
     - With Nx = 1 the peak collector current reaches 4.1 to 4.7 mA per emitter at 2 pF.
     - low
     - Each cell's Nx is chosen for the largest characterisation load. sw_bnd_inv_x8 keeps Nx = 2.
     - ic_peak_per_emitter, the worst of both edges over loads up to 2 pF, in every whole signoff run. The third sizing attempt, drawn again with Nx = 1, reached 3.885 mA at typ and 2 pF, and with Nx = 2 it meets the row at both corners (doc/sizing/sw_bnd_inv_x8/attempt_3.rst). `swarf char` takes the same 2 pF as its largest load, the max_capacitance of Y in both Liberty files.
     - built
   * - 10
     - An NMOS bleeder gated by VDD leaves QB 0.1 to 0.4 V below a high Y, and the first edge after the operating point under-reads VEB.
     - high
     - The bleeder is a pair that conducts at both levels, a PMOS gated by A and the clamping NMOS. Benches measure each fall after a rise at T_min.
     - signoff lvs matches both devices. benches/safety.sp measures every fall after a rise, at T_min and at a settled 6 ns period, and benches/rise_ratio.py measures each edge after the opposite one. tests/test_safety_bench.py checks that the deck keeps the worst run in either order and prints no figure from a failed run. `swarf size` gives equation (1) for the bleeder beside the value corrected for C_BE and C_BC and 2.30 time constants.
     - built
   * - 11
     - The clock-tree step takes sw_bnd_clkbuf_x16 as its buffer, and port buffers cut our drivers off the pins.
     - high
     - DONT_USE_CELLS, CTS_BUF_LIST of kit buffers, do-not-touch cells and nets in PRE_FLOORPLAN_TCL.
     - block/config.mk and block/pre_floorplan.tcl. `swarf qa routed`, run by tests/test_routed.py on the block that `make all` routes, counts 8 sw_bnd instances in the routed database against 8 in the Verilog. In the run of doc/block.rst the clock tree used sg13g2_buf_8 only, and no buffer stood between a driver and its pin.
     - built
   * - 12
     - A site LEF read after a cell LEF makes detailed placement fail with DPL-0036.
     - medium
     - The site LEF comes first in every LEF list. signoff/swarf.toml and ADDITIONAL_LEFS in block/config.mk list lef/swarf_site.lef first.
     - `make block` in every whole run, whose detailed placement places all 8 instances on SwarfDoubleSite rows.
     - built
   * - 13
     - The flow's GDS merge superimposes same-named static subcells from different cell files.
     - medium
     - Every subcell that the generator makes starts with its cell's name. `swarf build` merges every cell GDS as the flow does and refuses a cell that then differs from its own file.
     - tests/test_build.py checks the prefix, merges every built cell, and plants two files with a subcell named "sub", which the merge refuses. The flow's own merge of ADDITIONAL_GDS into the routed block passes signoff's routed DRC and LVS in every whole run.
     - built
   * - 14
     - Extracted net pieces (NET__*) and fingers would flip MC's classification.
     - medium
     - Fold the pieces and merge fingers before pairing.
     - tests/test_lvs.py pairs MC as 24 fingers of 2.25 um against 12 of 4.5 um, with and without NET__ pieces. Magic's rc extraction of sw_bnd_inv_x8 puts MC's gate and body on such pieces, and the checks pass on it once the pieces are folded.
     - built

Findings of the second review round
-----------------------------------

The second review round read the changed plan against the first measured cell.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 30 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 15
     - The bleeder is a pair, so a fault that cuts one device's contact on QB leaves a path through the other, the base-path rule rightly passes, and signoff rejects a fault that turns no passing item into a failing one.
     - medium
     - tests/faults/bleeder_contact_removed.patch cuts QB from both bleeder devices.
     - tests/test_lvs.py applies the patch to a copy, builds and extracts it, and asserts that QB reaches neither MBN nor MBP. signoff's lvs catches the fault in every whole run.
     - built
   * - 16
     - `swarf size` writes doc/sizing/CELL.rst, and the study would have kept its three attempts in the same file, so every run of the command would overwrite them.
     - medium
     - Each attempt has its own file, doc/sizing/sw_bnd_inv_x8/attempt_1.rst to attempt_3.rst, and the generated report stays apart.
     - tests/test_size.py runs `swarf size` and checks that it writes the report alone and leaves the attempt files as they were.
     - built
   * - 17
     - signoff voids a command bench that never reads $SIGNOFF_NETLIST, so a deck row on the GDS could never pass, and middle_rail_vss could never turn it from passing to failing.
     - high
     - The rows deck_violations and deck_not_run stand without a bench as 'tool:' rows in signoff/pending, `make qa` is the gate, and the fault uses signoff's own-test form with the deck run alone.
     - `make qa` runs `swarf drc --deck-only` on the cells, the flipped arrays and the routed block in every whole run. The fault middle_rail_vss runs it on the faulted build/cells.gds and must print SW.RAIL.2, and middle_rail_vss_lvs must fail signoff's lvs, in every whole signoff run.
     - built, tool rows open
   * - 18
     - On 2 cores the spec group of the first cell took 552 s, most of it the safety bench, so ten cells would spend about 50 minutes there before characterisation and the new benches.
     - high
     - A budget of 1 core-minute per cell and corner for the spec benches, reached by efficient decks and never by dropping loads, slews or corners. Every per-cell simulation stage is measured and projected to ten cells.
     - doc/ci_budget.rst, from the 2-core .ci/run at commit 27c6a26 and separate runs of each bench on one core. The safety and rise benches step by truncation error, and the safety bench alters its input in place of resetting the circuit, ends its 6 ns runs 1.5 ns after the last edge and caps the step at 40 ps. At 2a9d494 the spec benches took at most 26.7 core-s per corner, and 0.66 to 0.68 of the previous safety deck's time beside it. Projected to ten cells on 2 cores the spec benches take 260 s against 10 min, characterisation 471 s against 12 min, and signoff's logic and arcs 93 s. `make qa` took 133 s on 2 cores for one cell, but its arrangements grow with the square of the cell count and are not yet pruned.
     - built
   * - 19
     - The rise ratio on the extracted netlist compared with the schematic's differs by what the study measures, so any tolerance that passes correct code also passes the fall ratio.
     - medium
     - A second deck, written apart, on the same extracted netlist.
     - tests/test_rise_ratio.py compares the bench's rise ratio at 1 pF and typ with a plain .meas deck on the extracted netlist and its copy without Q1, within 1%, and asserts that the fall ratio is 1.00 within 0.01.
     - built

Findings of the third review round
----------------------------------

The third review round read the plan's Block section against the flow and platform on this machine, with single flow steps on the LEF of sw_bnd_inv_x8. Its findings came with the routed block of doc/block.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 30 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 20
     - pdngen does not see a placed cell's obstructions, so a redrawn VDD stack's Metal2 can land on the cell's own Metal2 on X or A in the middle band.
     - high
     - The plan blocks Via1 and Via2 over each instance's middle band. With those blockages pdngen's channel repair recursed until the flow crashed, so the PRE_DETAIL_ROUTE_TCL hook removes, after the grid is redrawn, every VDD via from Metal1 or Metal2 that overlaps a middle band. It removed 16 in the run of doc/block.rst.
     - `swarf qa routed` finds no VDD via on a middle band's Metal2 of another net in the routed block. tests/test_routed.py plants a via on such Metal2 in a small case, which it catches.
     - built
   * - 21
     - A test of the followpin against Y's pin shapes cannot fail, because the emitter pads are obstructions in the LEF.
     - medium
     - The test maps each master's rail gap, read from the VDD pin's Metal1 on its middle line, through the instance's orientation and asks that no VDD Metal1 or via lies in it.
     - `swarf qa routed` and tests/test_routed.py, with cases in all four orientations. The fault followpin_kept builds the block without the hook, and both signoff's routed LVS and `swarf qa routed` fail on it in every whole run.
     - built
   * - 22
     - `pin_access` stops with DRT-0073 on A, whose Metal1 pads lie under A's own Metal2 written as an obstruction.
     - high
     - The LEF writer puts each pin net's own Metal2 under its PIN, and the committed LEF was rebuilt.
     - tests/test_build.py asks that no pin's Metal2 stands in OBS. The block routes with 0 violations in every whole run.
     - built
   * - 23
     - Detailed placement ends with mirroring, so a test that asks for R0 and MX instances can fail on a correct block.
     - medium
     - The test reads the kind of each instance's double row from the row, and the hook and `swarf qa routed` map all four orientations.
     - tests/test_routed.py asks for instances on both R0 and MX double rows and in all four orientations, and checks the mapping in R0, MX, MY and R180 on small cases. In the run of doc/block.rst the floorplan hook fixed two instances in each of R0, MX, MY and R180.
     - built

Findings of the fourth review round
-----------------------------------

The fourth round read the plan's section "Leakage in the sizing loop" and its probe on edited netlists. Finding 25 belongs to sw_bnd_nand2_x4, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 30 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 24
     - A long MC is judged on the kit's default MOS model, which has no gate, well or bulk resistance. The kit's rfmode = 1 model cut Q1's share from 34.0% to 28.1% on the probe's schematic.
     - high
     - Each sizing attempt also runs the share and rise benches on a copy of its netlist with rfmode = 1 on MC's devices alone, written by benches/rfmode.py. The cell takes L = 5.59 um, where the two models agree on the share within 1.8% at typ.
     - Attempts 4 to 7 in doc/sizing/sw_bnd_inv_x8/ give both models. Attempt 7, drawn at 08df667, gave q1_share 13.66% and 13.56% at typ and 16.00% and 16.68% at slow, default and rfmode = 1, and npn_rise_ratio at 2 pF 0.743 and 0.722 at typ. The cell with MNXY gives q1_share 11.11% and 10.76% at typ and 14.87% and 15.61% at slow, and q1_share_tmin 11.10% and 10.66% at typ, from benches/safety.py on the netlist and its rfmode = 1 copy. tests/test_rfmode.py checks that only MC's lines change and that a netlist without MC fails.
     - built
   * - 26
     - The template gives MC at most 2.25 um of finger width in each half, so the probe's 5 um fingers cannot be drawn as they were simulated.
     - low
     - MC is drawn as poly columns through both halves with its width in each half, its length and its column count from the description, and every attempt takes its well junction from its own floorplan through `swarf wells`.
     - Attempt 7 draws 3 columns of 2.09 by 5.59 um in each half, 70.10 um2 of gate, in a well of 112.26 um2 that `swarf wells` gives as 25.55 fF, and the cell is 80 sites wide. The datasheet that should give the drawn area is not built yet (plan:command:swarf_datasheet).
     - built (cell), pending (datasheet)

Cases found in our own runs
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30 6

   * - #
     - Case
     - Run and fix
     - Test that keeps it
     - State
   * - 1
     - MC's well reached 0.74 um from the cell's top and bottom edges, so two of our cells in adjacent double rows put wells of different nets 1.48 um apart, under NW.b1 (1.80 um). The routed block stacks its drivers so. Neither signoff's kit DRC nor `swarf qa flips` reported it, because the kit deck builds its nets straight through MOS channels and so joins X with the supplies.
     - A KLayout space check of the merged NWell found 16 pairs at 1.480 um in the flipped arrays of attempt 6 and four in the routed block of attempt 3. The generator now keeps MC's well 0.90 um, half of NW.b1, from the top and bottom edges. The same checks find none in attempt 7's arrays and its routed block.
     - tests/test_stacked_wells.py lays all 16 orientation pairs of our cells one above the other and finds no NWell pair under 1.80 um, and tests/cases/stack/mc_well_at_074.patch, a deliberate test bug, puts the well back and is caught.
     - fixed
   * - 2
     - On slow silicon at 25 C the cell rose up to 21% slower than the slow view, characterised at 125 C.
     - A second slow view at 25 C, slow_cold.
     - rise_over_slow_views and fall_over_slow_views.
     - fixed
   * - 3
     - C1 took 31 ns (typ) and 54 ns (slow) to decay after a rise, against T_min / 2.
     - MBP, MBN and MNX widened, to 5 and 8 ns. Wider, they broke the share or reverse-VEB rows.
     - c1_decay_after_rise, c1_decay_after_fall, q1_share_tmin.
     - pending
   * - 4
     - A T_min clock into 2 pF after A rested low drove Q1 to 3.98 mA per emitter at typ.
     - The safety bench clocks from both resting states until the peak stops growing. MNX cut to one 0.54 um finger.
     - ic_peak_per_emitter.
     - fixed
   * - 5
     - One pulse of A of 1.1 to 1.5 ns from rest low drove Q1 to 3.86 mA per emitter at typ into 2 pF.
     - The safety bench adds these pulses. MNXY now resets X onto Y.
     - ic_peak_per_emitter.
     - fixed

Cases of the second reading
---------------------------

A second reading of the plan, with no simulation, found four cases. The decks in tests/cases/review hold the shortest runs of cases 1 and 2 at typ, on the schematic: plan_circuit.cdl is the plan's driver before this reading (bleeders with fixed gates, X falling 112 ps after A at a 100 ps slew), and cell_probe.cdl is our schematic with 0 V sources at Q1's collector and emitter. Each deck runs one rising edge of Y and then one falling edge. We ran them with the kit's .spiceinit beside them, PDK=ihp-sg13g2, and `ngspice -b`.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30 6

   * - #
     - Case
     - Run and fix
     - Row that keeps it
     - State
   * - 1
     - At a light load, MN pulls Y down while a delayed X still holds QB up through MC, so Q1 conducts into MN. The collector-current row looked only at the largest load.
     - At 10 fF and a 20 ps input slew, Q1's peak collector current on the falling edge is 1.22 mA in plan_circuit.cdl and 0.16 mA in our schematic, with a peak forward VBE of 0.86 V and 0.69 V. We fixed it with MBN, which A drives as it drives MN, so it clamps QB to Y as soon as A rises.
     - ic_peak_per_emitter in signoff/swarf.toml, the worst of both edges over loads from 10 fF to 2 pF and slews from 20 to 400 ps.
     - fixed
   * - 2
     - A delay on X alone stops protecting Q1 at heavy load. At 2 pF, Y has hardly fallen when X falls, so the reverse VEB passes the 0.90 V row. The row named no load.
     - At 2 pF and a 400 ps slew, with Y settled high before the fall, the peak reverse VEB is 1.12 V in plan_circuit.cdl and 0.72 V in our schematic. The same fix holds. A 2 ns period under-reads the reverse VEB from 1 pF up, because Y has not reached VDD when it falls, so the bench also runs a settled 6 ns period.
     - veb_reverse_peak in signoff/swarf.toml, over the same grid.
     - fixed
   * - 3
     - No bench covers a disabled sw_bnd_tbuf_x8 while another driver moves the bus, or enabling it onto a bus at the opposite level. QB and the pre-driver node lag, and most of 1.2 V can appear as reverse VEB on a rising bus edge.
     - The cell is not built. The rule is kept with it: fast bus edges both ways while disabled, and enabling to each level from the opposite bus level, under the same VEB, VCE and current limits.
     - plan:cell:sw_bnd_tbuf_x8 in signoff/pending.
     - not built yet
   * - 4
     - signoff lays our cells only upright and mirrored left to right, so top edges never meet top edges. Only the flipped arrays of `swarf qa abut` would catch GatPoly 0.08 um from a top edge, and CI did not run them.
     - `swarf qa flips` lays every pair of our cells and each cell beside stacked kit cells in R0, MX, MY and R180 and runs the kit's DRC on the arrays.
     - flip_kit_drc in signoff/swarf.toml. signoff voids a bench command that reads no netlist, so the row stays open as a 'tool:' row in signoff/pending, and `make qa` in .ci/run fails CI on any kit DRC item in the arrays.
     - fixed in CI, tool row open
