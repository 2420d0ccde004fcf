* sw_bnd_inv_x8 schematic, written by hand apart from the layout

.SUBCKT sw_bnd_inv_x8 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

* output stage
MN Y A VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8
MP Y A VDD VDD sg13_lv_pmos w=7.84u l=0.13u ng=8

* pull-up boost
Q1 VDD QB Y VSS npn13G2 le=900e-9 we=70.0n m=2

* coupling capacitor C1, a PMOS in its own well on X
MC X QB X X sg13_lv_pmos w=12.54u l=5.59u ng=6

* bleeder pair; MBN also clamps QB to Y while A is high
MBP QB A Y VDD sg13_lv_pmos w=0.3u l=0.13u
MBN QB A Y VSS sg13_lv_nmos w=1.48u l=0.13u ng=2

* pre-driver
MPX X A VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
MNX X A VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MNXY X A Y VSS sg13_lv_nmos w=2.22u l=0.13u ng=3
.ENDS
