* sw_bnd_stub_x8 drawing 0.98 of its budget at typ through RLEAK
.subckt sw_bnd_stub_x8 Y A VDD VSS
RLEAK VDD VSS 1.11434e9
RQ QB VSS 1k
CA A VSS 1f
RX X VSS 1k
RY Y VSS 1k
XMC X QB X X sg13_lv_nmos w=1u l=1u
.ends
