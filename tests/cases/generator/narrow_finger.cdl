* inverter whose NMOS of 0.295 um is 5 nm below the least finger width
.SUBCKT thx_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.295u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
