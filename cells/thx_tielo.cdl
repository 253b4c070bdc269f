* ---------------------------------------------------------------------------
* thx_tielo.cdl
* Constant 0 through an NMOS
* ---------------------------------------------------------------------------
.SUBCKT thx_tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B

* Diode-connected PMOS holds the gate high
MP0 NH NH VDD VDD sg13_hv_pmos w=0.30u l=0.45u
MN0 LO NH VSS VSS sg13_hv_nmos w=0.64u l=0.45u
.ENDS
