* ---------------------------------------------------------------------------
* thx_fill_1.cdl
* Filler of 1 site, no devices
* ---------------------------------------------------------------------------
.SUBCKT thx_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
