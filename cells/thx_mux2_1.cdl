* ---------------------------------------------------------------------------
* thx_mux2_1.cdl
* Two-input multiplexer, drive 1
* ---------------------------------------------------------------------------
.SUBCKT thx_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B

* Select inverter
MN0 SN S  VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP0 SN S  VDD VDD sg13_hv_pmos w=0.93u l=0.45u

* A0 branch, on while S = 0
MP1 P0 S  VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MP2 XN A0 P0  VDD sg13_hv_pmos w=0.93u l=0.45u
MN2 XN A0 N0  VSS sg13_hv_nmos w=0.64u l=0.45u
MN1 N0 SN VSS VSS sg13_hv_nmos w=0.64u l=0.45u

* A1 branch, on while S = 1
MP3 P1 SN VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MP4 XN A1 P1  VDD sg13_hv_pmos w=0.93u l=0.45u
MN4 XN A1 N1  VSS sg13_hv_nmos w=0.64u l=0.45u
MN3 N1 S  VSS VSS sg13_hv_nmos w=0.64u l=0.45u

* Output inverter
MN5 X  XN VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP5 X  XN VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
