* trial nor2 for the generator's tests, not a library cell
.SUBCKT trial_nor2 A B Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MN1 Y B VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP0 Y A n1 VDD sg13_hv_pmos w=0.93u l=0.45u
MP1 n1 B VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
