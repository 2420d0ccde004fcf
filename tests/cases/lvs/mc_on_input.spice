* sw_bnd_case_x1, MC with its plate on the input A
.subckt sw_bnd_case_x1 Y A VDD VSS
X0 A qb A A sg13_lv_pmos w=4.5u l=0.13u
X1 A qb A A sg13_lv_pmos w=4.5u l=0.13u
X2 A qb A A sg13_lv_pmos w=4.5u l=0.13u
X3 A qb A A sg13_lv_pmos w=4.5u l=0.13u
X4 A qb A A sg13_lv_pmos w=4.5u l=0.13u
X5 A qb A A sg13_lv_pmos w=4.5u l=0.13u
X6 A qb A A sg13_lv_pmos w=4.5u l=0.13u
X7 A qb A A sg13_lv_pmos w=4.5u l=0.13u
X8 A qb A A sg13_lv_pmos w=4.5u l=0.13u
X9 A qb A A sg13_lv_pmos w=4.5u l=0.13u
X10 A qb A A sg13_lv_pmos w=4.5u l=0.13u
X11 A qb A A sg13_lv_pmos w=4.5u l=0.13u
X12 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X13 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
X14 Y A qb VSS sg13_lv_nmos w=0.5u l=0.13u
X15 x A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X16 VSS A x VSS sg13_lv_nmos w=0.3u l=0.13u
XQ1 VDD qb Y VSS npn13g2 nx=2
Cw0 qb x 5.2e-15
.ends sw_bnd_case_x1
