* trial nand3 for the twins bench tests, devices named with latch prefixes
.SUBCKT trial_nand3 A B C Y VDD VSS
MLA_N0 Y  A n1  VSS sg13_hv_nmos w=0.77u l=0.45u
MLB_N1 n1 B n2  VSS sg13_hv_nmos w=0.77u l=0.45u
MLA_N2 n2 C VSS VSS sg13_hv_nmos w=0.77u l=0.45u
MLA_P0 Y  A VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MLB_P1 Y  B VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MLA_P2 Y  C VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
