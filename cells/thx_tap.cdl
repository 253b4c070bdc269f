* ---------------------------------------------------------------------------
* thx_tap.cdl
* NWell and substrate tie, also the row end cap
* ---------------------------------------------------------------------------
.SUBCKT thx_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
