* ---------------------------------------------------------------------------
* thx_fill_2.cdl
* Filler of 2 sites, no devices
* ---------------------------------------------------------------------------
.SUBCKT thx_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
