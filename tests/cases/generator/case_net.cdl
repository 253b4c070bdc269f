* inverter whose NMOS drain is written y, which SPICE takes for the output port Y
.SUBCKT thx_inv_1 A Y VDD VSS
MN0 y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
