* ---------------------------------------------------------------------------
* thx_sdtlat_1.cdl
* SDT latch, transparent while G = 1
* ---------------------------------------------------------------------------
.SUBCKT thx_sdtlat_1 D1 D2 G Q VDD VSS
*.PININFO D1:I D2:I G:I Q:O VDD:B VSS:B

* Half 1: D1 through two inverters to A, keeper of A, C-element CE1 to QN1
MIN_1  D1N D1  VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MIP_1  D1N D1  VDD VDD sg13_hv_pmos w=0.70u l=0.45u
MDN_1  D1A D1N VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MDP_1  D1A D1N VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MCN_1  GN1 G   VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MCP_1  GN1 G   VDD VDD sg13_hv_pmos w=0.70u l=0.45u
MTN_1  A   G   D1A VSS sg13_hv_nmos w=0.50u l=0.45u
MTP_1  A   GN1 D1A VDD sg13_hv_pmos w=0.70u l=0.45u
M1_1   KP1 QN1 VDD VDD sg13_hv_pmos w=0.50u l=0.45u
M2_1   KG1 QN2 KP1 VDD sg13_hv_pmos w=0.50u l=0.45u
MKP_1  A   G   KG1 VDD sg13_hv_pmos w=0.50u l=0.45u
MKN_1  A   GN1 KH1 VSS sg13_hv_nmos w=0.40u l=0.45u
M3_1   KH1 QN1 KN1 VSS sg13_hv_nmos w=0.40u l=0.45u
M4_1   KN1 QN2 VSS VSS sg13_hv_nmos w=0.40u l=0.45u
M5_1   CP1 A   VDD VDD sg13_hv_pmos w=0.70u l=0.45u
M6_1   QN1 B   CP1 VDD sg13_hv_pmos w=0.70u l=0.45u
M7_1   QN1 A   CN1 VSS sg13_hv_nmos w=0.50u l=0.45u
M8_1   CN1 B   VSS VSS sg13_hv_nmos w=0.50u l=0.45u

* Half 2: D2 through two inverters to B, keeper of B, C-element CE2 to QN2
MIN_2  D2N D2  VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MIP_2  D2N D2  VDD VDD sg13_hv_pmos w=0.70u l=0.45u
MDN_2  D2B D2N VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MDP_2  D2B D2N VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MCN_2  GN2 G   VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MCP_2  GN2 G   VDD VDD sg13_hv_pmos w=0.70u l=0.45u
MTN_2  B   G   D2B VSS sg13_hv_nmos w=0.50u l=0.45u
MTP_2  B   GN2 D2B VDD sg13_hv_pmos w=0.70u l=0.45u
M1_2   KP2 QN1 VDD VDD sg13_hv_pmos w=0.50u l=0.45u
M2_2   KG2 QN2 KP2 VDD sg13_hv_pmos w=0.50u l=0.45u
MKP_2  B   G   KG2 VDD sg13_hv_pmos w=0.50u l=0.45u
MKN_2  B   GN2 KH2 VSS sg13_hv_nmos w=0.40u l=0.45u
M3_2   KH2 QN1 KN2 VSS sg13_hv_nmos w=0.40u l=0.45u
M4_2   KN2 QN2 VSS VSS sg13_hv_nmos w=0.40u l=0.45u
M5_2   CP2 A   VDD VDD sg13_hv_pmos w=0.70u l=0.45u
M6_2   QN2 B   CP2 VDD sg13_hv_pmos w=0.70u l=0.45u
M7_2   QN2 A   CN2 VSS sg13_hv_nmos w=0.50u l=0.45u
M8_2   CN2 B   VSS VSS sg13_hv_nmos w=0.50u l=0.45u

* Output C-element on QN1 and QN2
MQP_1  QP  QN1 VDD VDD sg13_hv_pmos w=0.93u l=0.45u
MQP_2  Q   QN2 QP  VDD sg13_hv_pmos w=0.93u l=0.45u
MQN_1  Q   QN1 QM  VSS sg13_hv_nmos w=0.64u l=0.45u
MQN_2  QM  QN2 VSS VSS sg13_hv_nmos w=0.64u l=0.45u
.ENDS
