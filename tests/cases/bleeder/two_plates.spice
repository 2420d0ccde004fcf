* Stand-in for sw_bnd_inv_x8 with MOS capacitors from Q1's base to two nets
.subckt sw_bnd_inv_x8 Y A VDD VSS
ey Y VSS VDD A 1
ex X VSS VDD A 1
ez Z VSS VDD A 1
XMC X qb X X sg13_lv_pmos w=1u l=1u
XMD Z qb Z Z sg13_lv_pmos w=1u l=1u
rbleed qb Y 100
XQ1 VDD qb Y VSS npn13g2 nx=1
.ends sw_bnd_inv_x8
