* ---------------------------------------------------------------------------
* thx_sdtlat_1.spice
* Latch netlist with no D2 port
* ---------------------------------------------------------------------------
.SUBCKT thx_sdtlat_1 D1 G Q VDD VSS
MN Q G D1 VSS sg13_hv_nmos w=0.50u l=0.45u
.ENDS
