* CMOS inverter too weak to bring 2 pF within 1% of a rail inside the characterisation window
.subckt sw_bnd_stub_x1 Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.15u l=2u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=2u
.ends
