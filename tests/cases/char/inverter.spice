* CMOS inverter that settles within the characterisation window at 0.1 pF
.subckt sw_bnd_stub_x1 Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
CY Y VSS 2f
.ends
