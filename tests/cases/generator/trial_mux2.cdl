* trial mux2 for the generator's tests, not a library cell
.SUBCKT trial_mux2 A0 A1 S Y VDD VSS
MN0 sn S VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP0 sn S VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MN1 x A0 n1 VSS sg13_hv_nmos w=0.64u l=0.45u
MN2 n1 sn VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MN3 x A1 n2 VSS sg13_hv_nmos w=0.64u l=0.45u
MN4 n2 S VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP1 x A0 p1 VDD sg13_hv_pmos w=0.93u l=0.45u
MP2 p1 S VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MP3 x A1 p2 VDD sg13_hv_pmos w=0.93u l=0.45u
MP4 p2 sn VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MN5 Y x VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP5 Y x VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
