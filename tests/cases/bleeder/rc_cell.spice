* Stand-in for sw_bnd_inv_x8 whose QB follows X through one resistor. Y and X follow A inverted, and QB
* rests on X in both states, with 10 pF to VSS. Once A's ramp ends, V(X) - V(QB) decays as
* exp(-t / (rbleed 10 pF)). MC marks X as C1's plate for the bench, and Q1's base never leaves Y by
* more than 0.5 V, so Q1 draws no current that counts beside rbleed's.
.subckt sw_bnd_inv_x8 Y A VDD VSS
ey Y VSS VDD A 1
ex X VSS VDD A 1
cbase qb VSS 10p
rbleed qb X {rbleed}
XMC X qb X X sg13_lv_pmos w=0.15u l=0.13u
XQ1 VDD qb Y VSS npn13g2 nx=1
.ends sw_bnd_inv_x8
