* two series PMOS twins and no transistor that could ever be ON between them
.SUBCKT twins_unmet X Y Z VDD VSS
MP1 K X VDD VDD sg13_hv_pmos w=0.5u l=0.45u
MP2 Z Y K VDD sg13_hv_pmos w=0.5u l=0.45u
MN1 Z X VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ENDS
