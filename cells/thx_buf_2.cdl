* ---------------------------------------------------------------------------
* thx_buf_2.cdl
* Buffer, drive 2
* ---------------------------------------------------------------------------
.SUBCKT thx_buf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 AN A  VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP0 AN A  VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MN1 X  AN VSS VSS sg13_hv_nmos w=1.28u l=0.45u
MP1 X  AN VDD VDD sg13_hv_pmos w=1.86u l=0.45u
.ENDS
