* trial nand2 with device parameters on continuation lines
.SUBCKT trial_nand2 A B Y VDD VSS
MN0 Y A n1 VSS sg13_hv_nmos w=0.77u l=0.45u
MN1 n1 B VSS VSS sg13_hv_nmos
+ w=0.77u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MP1 Y B VDD VDD sg13_hv_pmos
+ w=0.93u
+ l=0.45u
.ENDS
