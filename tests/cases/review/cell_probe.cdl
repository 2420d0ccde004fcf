* sw_bnd_inv_x8 schematic, written by hand apart from the layout

.SUBCKT sw_bnd_inv_x8 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

* output stage
XMN Y A VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8
XMP Y A VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8

* pull-up boost
XQ1 QC QB QE VSS npn13G2 Nx=2
VQC VDD QC 0
VQE QE Y 0

* coupling capacitor C1, a PMOS in its own well on X
XMC X QB X X sg13_lv_pmos w=54u l=0.13u ng=12

* bleeder pair; MBN also clamps QB to Y while A is high
XMBP QB A Y VDD sg13_lv_pmos w=0.15u l=1u
XMBN QB A Y VSS sg13_lv_nmos w=0.5u l=0.13u

* pre-driver
XMPX X A VDD VDD sg13_lv_pmos w=7.8u l=0.13u ng=6
XMNX X A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ENDS
