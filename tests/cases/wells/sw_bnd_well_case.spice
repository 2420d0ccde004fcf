* sw_bnd_well_case, extracted by Magic
.subckt sw_bnd_well_case Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.2u
X1 x qb x x sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.2u
X2 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u
Cw0 x VSS 1.5e-15
Cw1 Y VDD 2e-16
.ends sw_bnd_well_case
