* ---------------------------------------------------------------------------
* thx_inv_1.cdl
* Inverter whose *.PININFO names a pin that is no port
* ---------------------------------------------------------------------------
.SUBCKT thx_inv_1 A Y VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
