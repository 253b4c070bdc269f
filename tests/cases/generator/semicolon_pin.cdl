* inverter whose input port is named A;B, which LEF cannot hold
.SUBCKT semicolon_pin A;B Y VDD VSS
MN0 Y A;B VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MP0 Y A;B VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
