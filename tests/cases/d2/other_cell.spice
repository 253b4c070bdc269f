* A netlist that holds another cell only
.subckt thx_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u
XMP Y A VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ends
