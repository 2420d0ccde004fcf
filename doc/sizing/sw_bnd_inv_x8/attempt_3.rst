Sizing attempt 3: pre-driver against the well junction
======================================================

The third attempt keeps the layout of attempt 2 and doubles the pre-driver PMOS, MPX, so that X rises quickly enough despite MC's well junction. It was drawn at commit 3746da4 and is sw_bnd_inv_x8 on main.

Layout
------

MPX grows from 8 fingers of 0.98 um to 14 fingers of 1.12 um, 15.68 um in all. It fills the upper PMOS row with MNX below it, so the output stage, 8 fingers each of MP and MN, moves wholly into the lower half beside the bleeder pair. Y then needs no Metal2 in the upper half. The cell grows to 71 sites.

==========================  =============================
Item                        Value
==========================  =============================
Width                       71 sites, 34.08 um
Area                        257.64 um2
MC                          48 fingers, 14.04 um2 of gate
Q1                          Nx = 2
MPX                         15.68 um in 14 fingers
MC's well on X              84.03 um2, 39.80 um, 19.92 fF
==========================  =============================

QB's capacitance
----------------

The wiring comes from the netlist that `swarf wells` writes, and the rest from `swarf size`, both at typ.

====================================  ======
Part of QB's load                     fF
====================================  ======
wiring to VSS                         2.061
wiring to VDD                         0.966
wiring to Y                           0.530
wiring to A                           0.062
Q1's C_BE and C_BC                    11.25
total, X excluded                     15.56
====================================  ======

Results
-------

The ratio is the 50% rise with Q1 over the rise without it, from the bench rise. The share and the peaks come from the bench safety, the share at 0.5 pF and each peak the worst over its loads.

================================  ======  ======
Figure                            typ     slow
================================  ======  ======
rise ratio at 1 pF                0.838   0.825
rise ratio at 2 pF                0.811   0.805
Q1's share at 0.5 pF (%)          13.42   14.35
peak VCE (V)                      1.270   1.176
peak reverse VEB (V)              0.388   0.315
peak collector current (mA)       2.383   1.616
================================  ======  ======

Every row is met at both corners.

Nx
--

We drew the same cell with Nx = 1 and ran both benches on it. The collector current per emitter reached 3.885 mA at typ and 2 pF, past the 3.5 mA row, while the ratio improved only to 0.831 at typ and 1 pF. So the cell keeps Nx = 2, where the worst is 2.383 mA.

What the MOS capacitor costs
----------------------------

The bench rise ran on this layout's netlist with MC replaced by a linear capacitor or by the kit's cap_cmim, with `benches/rise_ratio.py --coupling`, at two values. One is C1 by equation (5) from the size report, the other MC's own capacitance over its swing from the same report. The cap_cmim is a square sized for the value from the kit's typical figures, so at slow its wcs figures make it about 10% larger. The netlist keeps MC's well junction on X in every row, which a real cap_cmim would not bring.

==========================  ===========  ===========  ===========  ===========
Coupling                    typ, 1 pF    typ, 2 pF    slow, 1 pF   slow, 2 pF
==========================  ===========  ===========  ===========  ===========
MC as drawn                 0.838        0.811        0.825        0.805
linear, C1 by equation (5)  0.913        0.891        0.831        0.811
cap_cmim, same value        0.913        0.891        0.815        0.794
linear, MC's value          0.837        0.810        0.825        0.805
cap_cmim, MC's value        0.837        0.810        0.809        0.788
==========================  ===========  ===========  ===========  ===========

C1 by equation (5) is 52.03 fF at typ and 76.61 fF at slow, and MC gives 82.44 fF and 79.30 fF over its swing. At its own value MC does as well as a linear capacitor. Its cost lies in its well junction on X and in area. A cap_cmim of 82.44 fF needs a square of 7.36 um, 54.2 um2, where MC takes 14.04 um2 of gate in a well of 84.03 um2.

Runs
----

We checked out main at a6336fb, took cells/ and swarf/generator.py from 3746da4, and ran `swarf build all`, `signoff extract signoff/swarf.toml -D wells=` and `swarf wells all`. The ratio, share and peaks come from `signoff sim signoff/swarf.toml rise --corner CORNER` and `signoff sim signoff/swarf.toml safety --corner CORNER` on that copy, and the Nx = 1 figures from the same runs on a copy with Nx = 1 in the description and m = 1 in the schematic, whose LVS passed. The coupling rows come from `.venv/bin/python benches/rise_ratio.py --netlist build/extracted_wells/sw_bnd_inv_x8.spice --corner CORNER --cload LOAD --coupling KIND:VALUE`, at C1's values on that copy and at MC's values on main at 4b9bbc6, whose layout is that of 3746da4. `signoff run signoff/swarf.toml --only drc,lvs,pex` passed on the layout.
