* thx_sdtdff_1 cut off in the middle of a device line, with no .ends
.subckt thx_sdtdff_1 CLK D Q VDD VSS
X0 m_gn2 CLK VSS VSS sg13_hv_nmos ad=0.1725p pd=1.69u as=0.1725p ps=1.69u w=0.5u l=0.45u pre_layout=0
X1 m_cp1 m_a VDD VDD sg13_hv_pmos ad=0.2415p pd=2.09u as=0.2
