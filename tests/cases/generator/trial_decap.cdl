* decoupling cell, one MOS capacitor of each type between the supplies
.SUBCKT trial_decap VDD VSS
MN0 VSS VDD VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP0 VDD VSS VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
