The routed block
================

block/ is a small design that places and routes our cells the way a block team would, so that signoff's routed check can run the kit's DRC and LVS on a real routed GDS. It is a register bank of sg13g2 flip-flops whose outputs cross the die to pins on its far side through our drivers. `make block` runs it through OpenROAD-flow-scripts on the ihp-sg13g2 platform in one run of the flow.

Design
------

.. list-table::
   :header-rows: 1

   * - Part
     - Instances
     - Role
   * - sg13g2_dfrbpq_1
     - bank_0 to bank_7
     - the register bank, on one clock with an active-low reset
   * - sw_bnd_inv_x8
     - drive_0 to drive_7
     - each register's output to its pin y[0] to y[7] on the right edge

Inputs enter on the left edge and outputs leave on the right. The clock period is 2.0 ns, with 20% of it as input and output delay, and each output carries the design load of 0.5 pF. Each cell that `[library] cells` in signoff/swarf.toml lists joins the design as instances of block/swarf_block.v and in the LEF and GDS lists of block/config.mk.

Flow set-up
-----------

- ADDITIONAL_SITES adds SwarfDoubleSite, and ADDITIONAL_LEFS reads lef/swarf_site.lef before our cell LEF (design review finding 12).
- ADDITIONAL_TYP_LIBS reads our typ Liberty, and ADDITIONAL_GDS our cell GDS from build/gds.
- PRE_FLOORPLAN_TCL makes the global connections and then marks the sw_bnd instances and their signal nets do-not-touch, because floorplan already repairs timing and global_connect skips a do-not-touch instance. DONT_USE_CELLS holds sw_bnd_*, and CTS_BUF_LIST names sg13g2_buf_2, sg13g2_buf_4 and sg13g2_buf_8 (finding 11).
- PRE_DETAIL_ROUTE_TCL takes the Metal1 VDD followpin out of each of our cells' rail gaps (findings 20 and 21). It reads each master's gaps from the VDD pin's Metal1 on its middle line, maps them through the instance's orientation, places Metal1 blockages over them, redraws the grid with `pdngen -ripup`, the platform's PDN script and `pdngen`, and deletes the blockages.
- The plan also blocks Via1 and Via2 over each instance's middle band before the grid is redrawn. With those blockages pdngen recursed in its channel repair until the flow crashed, so the hook instead removes, after `pdngen`, every VDD via whose bottom layer is Metal1 or Metal2 and that overlaps a middle band (master y 3.26 to 4.30 um). The rest of each stack then ends on the cell's Metal3 VDD bridge.
- The core holds eight double rows, because the platform's TopMetal2 straps do not fit in seven (PDN-0185). Fill is sg13g2_fill_1 and sg13g2_fill_2 only.
- The LEF writer puts each pin net's own Metal2 under its PIN, so the router finds an access point on A (finding 22).

Results
-------

All figures below come from `make all` at commit b0e8fea on 8 cores, read from the flow's reports in build/block and from OpenSTA on 6_final.odb with its SPEF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 199.68 by 98.28 um
   * - core
     - 163.20 by 60.48 um, 8 double rows
   * - utilisation
     - 26.2% of the core, 2589 um2 of cells before fill
   * - routed wire length
     - 2039 um
   * - detailed-route violations
     - 3 after the first pass, 0 at the end
   * - worst setup slack at typ, with our Liberty
     - 0.89 ns
   * - worst hold slack at typ
     - 0.36 ns
   * - cells the flow added
     - 3 sg13g2_buf_8 in the clock tree, 9 sg13g2_buf_1 on inputs, none between a driver and its pin
   * - VDD vias the hook removed
     - 10
   * - signoff's routed check
     - pass, with the kit's DRC clean and 368 devices matched in LVS

Each driver's routed load is the output's 0.5 pF and the wire's capacitance from the SPEF. Y of sw_bnd_inv_x8 has a max_capacitance of 2 pF in both Liberty files.

.. list-table::
   :header-rows: 1

   * - Instance
     - Orientation and double row
     - Wire (fF)
     - Routed load (pF)
   * - drive_0
     - R0, ROW_20
     - 18.0
     - 0.518
   * - drive_1
     - MX, ROW_21
     - 3.0
     - 0.503
   * - drive_2
     - R0, ROW_18
     - 21.2
     - 0.521
   * - drive_3
     - MX, ROW_21
     - 21.7
     - 0.522
   * - drive_4
     - R0, ROW_22
     - 15.9
     - 0.516
   * - drive_5
     - R0, ROW_18
     - 18.0
     - 0.518
   * - drive_6
     - MX, ROW_17
     - 16.1
     - 0.516
   * - drive_7
     - MX, ROW_17
     - 10.6
     - 0.511

Double rows start on even kit rows and alternate R0 and MX, so both kinds of double row hold our cells. The placer chose no MY or R180 in this run. Five instances have kit cells on both sides, and on the right those are always fill cells. drive_0 and drive_3 abut sg13g2_dfrbpq_1 on their left.

Checks on the routed database
-----------------------------

`swarf qa routed` reads 6_final.odb through OpenROAD's Python. It counts the sw_bnd instances against block/swarf_block.v, asks that each lies on a SwarfDoubleSite row with VSS Metal1 along both outer edges, and maps each master's rail gaps and its middle band's Metal2 through the instance's orientation. No VDD Metal1 or VDD via may lie in a gap, and no VDD via on that Metal2. It maps the boxes itself, apart from the hook. tests/test_routed.py runs it on the block and on small cases in all four orientations.

The fault tests/faults/followpin_kept.patch builds the block without the hook. In the same run, signoff's routed LVS found the port VDD shorted to the y ports, and `swarf qa routed` exited 1 with 'VDD Metal1 in the rail gap'.
