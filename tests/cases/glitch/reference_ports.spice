* thx_dff_1 with QN in place of Q
.subckt thx_dff_1 CLK D QN VDD VSS
XMN QN D VSS VSS sg13_hv_nmos w=0.64u l=0.45u
XMP QN D VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ends
