* Stand-in for sw_bnd_inv_x8 whose Q1 base has no MOS capacitor, only an ideal one
.subckt sw_bnd_inv_x8 Y A VDD VSS
ey Y VSS VDD A 1
ex X VSS VDD A 1
cc1 X qb 10p
rbleed qb Y 100
XQ1 VDD qb Y VSS npn13g2 nx=1
.ends sw_bnd_inv_x8
