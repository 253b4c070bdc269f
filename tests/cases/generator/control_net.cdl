* buffer whose inner net name holds the control byte 0x01
.SUBCKT control_net A Y VDD VSS
MN0 n1 A VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP0 n1 A VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MN1 Y n1 VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP1 Y n1 VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
