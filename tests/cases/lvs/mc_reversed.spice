* sw_bnd_case_x1, MC with its gate on X and its plate on QB
.subckt sw_bnd_case_x1 Y A VDD VSS
X0 qb x qb qb sg13_lv_pmos w=4.5u l=0.13u
X1 qb x qb qb sg13_lv_pmos w=4.5u l=0.13u
X2 qb x qb qb sg13_lv_pmos w=4.5u l=0.13u
X3 qb x qb qb sg13_lv_pmos w=4.5u l=0.13u
X4 qb x qb qb sg13_lv_pmos w=4.5u l=0.13u
X5 qb x qb qb sg13_lv_pmos w=4.5u l=0.13u
X6 qb x qb qb sg13_lv_pmos w=4.5u l=0.13u
X7 qb x qb qb sg13_lv_pmos w=4.5u l=0.13u
X8 qb x qb qb sg13_lv_pmos w=4.5u l=0.13u
X9 qb x qb qb sg13_lv_pmos w=4.5u l=0.13u
X10 qb x qb qb sg13_lv_pmos w=4.5u l=0.13u
X11 qb x qb qb sg13_lv_pmos w=4.5u l=0.13u
X12 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X13 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
X14 Y A qb VSS sg13_lv_nmos w=0.5u l=0.13u
X15 x A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X16 VSS A x VSS sg13_lv_nmos w=0.3u l=0.13u
XQ1 VDD qb Y VSS npn13g2 nx=2
Cw0 qb x 5.2e-15
.ends sw_bnd_case_x1
