* sw_bnd_stub_x1 schematic, the CMOS inverter of inverter.spice

.SUBCKT sw_bnd_stub_x1 Y A VDD VSS
MP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u
MN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
.ENDS
