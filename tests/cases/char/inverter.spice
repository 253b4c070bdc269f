* inverter netlist in the form that 'signoff extract' writes, for the characteriser's tests
.subckt thx_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos w=0.93u l=0.45u
X1 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u
Cw0 A VSS 2e-16
.ends thx_inv_1
