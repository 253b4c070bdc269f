* inverter whose NMOS of 49.285 um needs 65 fingers of the 0.77 um row
.SUBCKT thx_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=49.285u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
