Sizing attempt 2: QB short on Metal1
====================================

The second attempt keeps the MC of attempt 1 and moves it so that QB runs short on the lowest metal. It was drawn at commit db2b419.

Layout
------

MC now stands at the left end of the cell, left of the npn13G2, and the CMOS rows follow the npn13G2 on its right, so the bleeder pair at the left end of the CMOS rows sits beside the npn column. QB is one Metal1 wire. It leaves MC's poly bar through one contact over the last finger, rises beside MC's last plate column to the height of the base bar, runs through the base bar and ends on the bleeder's QB column. The Metal2 run along MC's poly bar is gone. X crosses the npn column on Metal2 above the collector bar. MC's well keeps 2.04 um from the left edge, 1.80 um from a neighbour's VDD well (NW.b1) plus the 0.24 um by which the kit's wells reach past a cell's side.

A single contact leaves MC's poly bar unstrapped. The netlists here carry capacitance only, so the bar's resistance is not in these figures.

==========================  =============================
Item                        Value
==========================  =============================
Width                       69 sites, 33.12 um
Area                        250.39 um2
MC                          48 fingers, 14.04 um2 of gate
Q1                          Nx = 2
MPX                         7.84 um in 8 fingers
MC's well on X              84.03 um2, 39.80 um, 19.92 fF
==========================  =============================

QB's capacitance
----------------

The wiring comes from the netlist that `swarf wells` writes, and the rest from `swarf size` on this layout, both at typ.

====================================  ======
Part of QB's load                     fF
====================================  ======
wiring to VSS                         2.061
wiring to VDD                         0.966
wiring to Y                           0.531
wiring to A                           0.062
Q1's C_BE and C_BC                    11.25
total, X excluded                     15.57
====================================  ======

Results
-------

The ratio is the 50% rise with Q1 over the rise without it, from the bench rise. The share and the peaks come from the bench safety, the share at 0.5 pF and each peak the worst over its loads.

================================  ======  ======
Figure                            typ     slow
================================  ======  ======
rise ratio at 1 pF                0.878   0.862
rise ratio at 2 pF                0.832   0.825
Q1's share at 0.5 pF (%)          5.70    7.54
peak VCE (V)                      1.268   1.174
peak reverse VEB (V)              0.445   0.366
peak collector current (mA)       2.060   1.262
================================  ======  ======

The ratio now meets 0.85 at 2 pF but still misses it at 1 pF, and the share misses 10% at both corners. The peaks meet their rows.

Before drawing attempt 3 we tried Magic's netlist of this layout with changes made in the netlist only, at typ and 1 pF, with a capacitor of 20 fF on X for the well junction where the change names it. Without the junction the ratio was 0.830 and with it 0.878, so the junction, which slows X, costs about 0.05. With the junction at 20.9 fF, a pre-driver PMOS of 1.5 and 2 times its width gave 0.851 and 0.836, and Nx = 1 gave 0.846 at 1.5 times the width.

Runs
----

We checked out main at a6336fb, took cells/ and swarf/generator.py from db2b419, and ran `swarf build all`, `signoff extract signoff/swarf.toml -D wells=` and `swarf wells all`. The figures come from `signoff sim signoff/swarf.toml rise --corner CORNER` and `signoff sim signoff/swarf.toml safety --corner CORNER` on that copy. `signoff run signoff/swarf.toml --only drc,lvs,pex` passed on the layout. The netlist variants ran through a probe deck with the same 50 ps input that is not kept. On this layout with 20 fF on X it gave 0.878 at typ and 0.862 at slow, at 1 pF, as the bench did.
