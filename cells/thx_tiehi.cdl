* ---------------------------------------------------------------------------
* thx_tiehi.cdl
* Constant 1 through a PMOS
* ---------------------------------------------------------------------------
.SUBCKT thx_tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B

* Diode-connected NMOS holds the gate low
MN0 NL NL VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MP0 HI NL VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
