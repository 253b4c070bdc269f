* schematic whose subcircuit never ends
.SUBCKT thx_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u
