* inverter whose NMOS gate of 0.452 um is off the 5 nm grid
.SUBCKT thx_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.452u
MP0 Y A VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
