Sizing attempt 1: MC of 14 um2
==============================

The first attempt doubles MC and changes nothing else. It was drawn at commit 91fbac4.

Layout
------

MC grows from 12 to 24 fingers in each half, 48 fingers of 2.25 by 0.13 um, so that its gate reaches 14.04 um2, the most that the plan allows. The columns stay in their first order, the npn13G2 at the left, then MC, then the CMOS rows, and QB keeps its Metal2 run from the base along MC's poly bar to the bleeder at the left end of the CMOS rows. The cell grows from 56 to 69 sites.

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

The wiring comes from the netlist that `swarf wells` writes, and the rest from `swarf size` on this layout, both at typ. X is left out, because the wiring to X couples as MC does.

====================================  ======
Part of QB's load                     fF
====================================  ======
wiring to VSS                         2.929
wiring to Y                           2.138
wiring to VDD                         0.777
wiring to A                           0.062
Q1's C_BE and C_BC                    11.25
total, X excluded                     17.85
====================================  ======

Results
-------

The ratio is the 50% rise with Q1 over the rise without it, from the bench rise. The share and the peaks come from the bench safety, the share at 0.5 pF and each peak the worst over its loads.

================================  ======  ======
Figure                            typ     slow
================================  ======  ======
rise ratio at 1 pF                0.910   0.893
rise ratio at 2 pF                0.862   0.853
Q1's share at 0.5 pF (%)          2.97    4.77
peak VCE (V)                      1.268   1.172
peak reverse VEB (V)              0.428   0.349
peak collector current (mA)       1.684   1.058
================================  ======  ======

The ratio misses 0.85 at every point and the share misses 10% at both corners. The peaks meet their rows.

Runs
----

We checked out main at a6336fb, which has both benches and `swarf wells`, took cells/ and swarf/generator.py from 91fbac4, and ran `swarf build all`, `signoff extract signoff/swarf.toml -D wells=` and `swarf wells all`. The figures come from `signoff sim signoff/swarf.toml rise --corner CORNER` and `signoff sim signoff/swarf.toml safety --corner CORNER` on that copy. `signoff run signoff/swarf.toml --only drc,lvs,pex` passed on it.
