* two inverters with long channels, as in the D2 delay chain
.SUBCKT long_gate_pair A Y VDD VSS
MN0 M A VSS VSS sg13_hv_nmos w=0.5u l=1.7u
MP0 M A VDD VDD sg13_hv_pmos w=0.8u l=1.7u
MN1 Y M VSS VSS sg13_hv_nmos w=0.5u l=1.7u
MP1 Y M VDD VDD sg13_hv_pmos w=0.8u l=1.7u
.ENDS
