* ---------------------------------------------------------------------------
* thx_nand2_1.cdl
* Two-input NAND, drive 1
* ---------------------------------------------------------------------------
.SUBCKT thx_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y  A N1  VSS sg13_hv_nmos w=0.64u l=0.45u
MN1 N1 B VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP0 Y  A VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MP1 Y  B VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
