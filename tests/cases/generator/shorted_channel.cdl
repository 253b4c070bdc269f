* inverter with an NMOS whose drain and source are both on the output Y
.SUBCKT thx_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MN1 Y A Y VSS sg13_hv_nmos w=0.64u l=0.45u
.ENDS
