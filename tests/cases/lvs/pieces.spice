* sw_bnd_case_x1, MC in 12 fingers of 4.5 um on the net pieces of an rc extraction
.subckt sw_bnd_case_x1 Y A VDD VSS
X0 x__w_408_148t34 qb__w_3701_216t2 x__w_408_148t34 x__w_408_148t8 sg13_lv_pmos w=4.5u l=0.13u
X1 x qb__w_3701_216t2 x x__w_408_148t8 sg13_lv_pmos w=4.5u l=0.13u
X2 x__w_408_148t34 qb__w_3701_216t2 x__w_408_148t34 x__w_408_148t8 sg13_lv_pmos w=4.5u l=0.13u
X3 x qb__w_3701_216t2 x x__w_408_148t8 sg13_lv_pmos w=4.5u l=0.13u
X4 x__w_408_148t34 qb__w_3701_216t2 x__w_408_148t34 x__w_408_148t8 sg13_lv_pmos w=4.5u l=0.13u
X5 x qb__w_3701_216t2 x x__w_408_148t8 sg13_lv_pmos w=4.5u l=0.13u
X6 x__w_408_148t34 qb__w_3701_216t2 x__w_408_148t34 x__w_408_148t8 sg13_lv_pmos w=4.5u l=0.13u
X7 x qb__w_3701_216t2 x x__w_408_148t8 sg13_lv_pmos w=4.5u l=0.13u
X8 x__w_408_148t34 qb__w_3701_216t2 x__w_408_148t34 x__w_408_148t8 sg13_lv_pmos w=4.5u l=0.13u
X9 x qb__w_3701_216t2 x x__w_408_148t8 sg13_lv_pmos w=4.5u l=0.13u
X10 x__w_408_148t34 qb__w_3701_216t2 x__w_408_148t34 x__w_408_148t8 sg13_lv_pmos w=4.5u l=0.13u
X11 x qb__w_3701_216t2 x x__w_408_148t8 sg13_lv_pmos w=4.5u l=0.13u
X12 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X13 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
X14 Y A qb VSS sg13_lv_nmos w=0.5u l=0.13u
X15 x A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X16 VSS A x VSS sg13_lv_nmos w=0.3u l=0.13u
XQ1 VDD qb Y VSS npn13g2 nx=2
Rw0 x x__w_408_148t34 12.5
Rw1 x x__w_408_148t8 3.1
Rw2 qb qb__w_3701_216t2 40.2
Cw0 qb x 5.2e-15
.ends sw_bnd_case_x1
