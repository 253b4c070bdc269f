* inverter whose gates are tied to VSS, so Y never leaves VDD: a run with no measurement
.subckt thx_inv_1 A Y VDD VSS
X0 Y VSS VDD VDD sg13_hv_pmos w=0.93u l=0.45u
X1 Y VSS VSS VSS sg13_hv_nmos w=0.64u l=0.45u
Cw0 A VSS 2e-15
.ends thx_inv_1
