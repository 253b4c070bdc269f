* trial_nand3 in the form of sign-off's extracted netlists, widths of trial_nand3.cdl
.subckt trial_nand3 A B C Y VDD VSS
X0 Y A n1 VSS sg13_hv_nmos w=0.77u l=0.45u pre_layout=0
X1 n1 B n2 VSS sg13_hv_nmos w=0.77u l=0.45u pre_layout=0
X2 n2 C VSS VSS sg13_hv_nmos w=0.77u l=0.45u pre_layout=0
X3 Y A VDD VDD sg13_hv_pmos w=0.93u l=0.45u pre_layout=0
X4 VDD B Y VDD sg13_hv_pmos w=0.93u l=0.45u pre_layout=0
X5 Y C VDD VDD sg13_hv_pmos w=0.93u l=0.45u pre_layout=0
Cw0 Y VSS 1.3e-16
.ends trial_nand3
