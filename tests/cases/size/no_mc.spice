* sw_bnd_inv_x8, extracted by Magic, with the well of MC on VDD
.subckt sw_bnd_inv_x8 Y A VDD VSS
X0 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=12.2304p ps=0.15173m w=2.25u l=0.13u pre_layout=0
X1 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X2 VSS A x VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X3 VSS A Y VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X4 Y A VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X5 VSS A Y VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X6 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X7 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X8 VDD A Y VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X9 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X10 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X11 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X12 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X13 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X14 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X15 VSS A Y VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X16 x qb x VDD sg13_lv_pmos ad=0.765p pd=5.18u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X17 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X18 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X19 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X20 VDD A Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X21 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X22 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X23 Y A VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X24 VDD A x VDD sg13_lv_pmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X25 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X26 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X27 Y A qb VDD sg13_lv_pmos ad=0.102p pd=1.36u as=0.102p ps=1.36u w=0.15u l=1u pre_layout=0
X28 Y A VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2023p ps=1.5u w=1.12u l=0.13u pre_layout=0
X29 VDD A Y VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X30 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X31 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X32 x A VDD VDD sg13_lv_pmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X33 Y A VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X34 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X35 VDD A x VDD sg13_lv_pmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X36 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X37 x A VDD VDD sg13_lv_pmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X38 Y A VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X39 x A VDD VDD sg13_lv_pmos ad=0.1862p pd=1.36u as=0.3332p ps=2.64u w=0.98u l=0.13u pre_layout=0
X40 VDD A x VDD sg13_lv_pmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X41 x A VDD VDD sg13_lv_pmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X42 VDD A x VDD sg13_lv_pmos ad=0.2023p pd=1.5u as=0.1862p ps=1.36u w=0.98u l=0.13u pre_layout=0
X43 x qb x VDD sg13_lv_pmos ad=0.765p pd=5.18u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X44 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X45 VSS A Y VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X46 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X47 x qb x VDD sg13_lv_pmos ad=0.4275p pd=2.63u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X48 VDD A Y VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X49 Y A qb VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X50 Y A VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
XQ1 VDD qb Y VSS npn13g2 nx=2
Cw0 A VDD 1.9098e-15
Cw1 A VSS 1.78074e-15
Cw2 A Y 6.3018e-16
Cw3 A qb 6.203e-17
Cw4 A x 2.4741e-16
Cw5 VDD VSS 2.74826e-15
Cw6 VDD Y 2.91555e-15
Cw7 VDD qb 4.6012e-16
Cw8 VDD x 2.41778e-15
Cw9 VSS Y 1.4648e-15
Cw10 VSS qb 2.03679e-15
Cw11 VSS x 1.2282e-16
Cw12 Y qb 1.65564e-15
Cw13 Y x 1.51193e-15
Cw14 qb x 2.54036e-15
.ends sw_bnd_inv_x8
