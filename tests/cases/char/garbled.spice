* garbled netlist: the subcircuit line is cut off
.sub thx_inv_1 A Y
X0 Y A VDD VDD sg13_hv_pmos w=0.93u l=0.45u
