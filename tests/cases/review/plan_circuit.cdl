* The plan's driver before the second reading: fixed-gate bleeders, and X delayed after A by a NAND with a delay line
.subckt sw_bnd_inv_x8 Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8
XMP Y A VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
XQ1 QC QB QE VSS npn13G2 Nx=2
VQC VDD QC 0
VQE QE Y 0
XMC X QB X X sg13_lv_pmos w=54u l=0.13u ng=12
XMBN QB VDD Y VSS sg13_lv_nmos w=0.3u l=2u
XMBP QB VSS Y VDD sg13_lv_pmos w=0.3u l=2u
* delay line A -> AD, two small inverters
XD1P A1 A VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XD1N A1 A VSS VSS sg13_lv_nmos w=2.0u l=0.13u
CD1 A1 VSS 0.0
XD2P AD A1 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XD2N AD A1 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
CD2 AD VSS 0.0
* X = nand(A, AD): rises at once, falls after the delay line
XPX1 X A VDD VDD sg13_lv_pmos w=7.8u l=0.13u ng=6
XPX2 X AD VDD VDD sg13_lv_pmos w=7.8u l=0.13u ng=6
XNX1 X A NX VSS sg13_lv_nmos w=6.0u l=0.13u ng=6
XNX2 NX AD VSS VSS sg13_lv_nmos w=6.0u l=0.13u ng=6
.ends
