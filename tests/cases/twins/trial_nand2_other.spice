* trial_nand2 with one PMOS narrower than the layout draws it
.subckt trial_nand2 A B Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos ad=0.3627p pd=2.64u as=0.32085p ps=2.55u w=0.93u l=0.45u pre_layout=0
X1 VDD B Y VDD sg13_hv_pmos ad=0.32085p pd=2.55u as=0.3627p ps=2.64u w=0.70u l=0.45u pre_layout=0
X2 n1 A Y VSS sg13_hv_nmos ad=0.3003p pd=2.32u as=0.2657p ps=2.23u w=0.77u l=0.45u pre_layout=0
X3 VSS B n1 VSS sg13_hv_nmos ad=0.2657p pd=2.23u as=0.3003p ps=2.32u w=0.77u l=0.45u pre_layout=0
Cw0 A VSS 4.2e-17
Cw1 Y VSS 1.1e-16
.ends trial_nand2
