* ---------------------------------------------------------------------------
* thx_sdtdff_1.cdl
* SDT flip-flop, rising edge, with the D2 delay chain
* ---------------------------------------------------------------------------
.SUBCKT thx_sdtdff_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B

* Input inverter
MI_N   M_D1 D    VSS  VSS sg13_hv_nmos w=0.64u l=0.45u
MI_P   M_D1 D    VDD  VDD sg13_hv_pmos w=0.93u l=0.45u

* D2 chain, two long-channel inverters
MC_N1  DC   M_D1 VSS  VSS sg13_hv_nmos w=0.30u l=1.50u
MC_P1  DC   M_D1 VDD  VDD sg13_hv_pmos w=0.30u l=1.50u
MC_N2  M_D2 DC   VSS  VSS sg13_hv_nmos w=0.30u l=1.50u
MC_P2  M_D2 DC   VDD  VDD sg13_hv_pmos w=0.50u l=1.50u

* Master half 1, transparent while CLK = 0
MM_CN_1  M_GN1 CLK   VSS   VSS sg13_hv_nmos w=0.50u l=0.45u
MM_CP_1  M_GN1 CLK   VDD   VDD sg13_hv_pmos w=0.70u l=0.45u
MM_TN_1  M_A   M_GN1 M_D1  VSS sg13_hv_nmos w=0.50u l=0.45u
MM_TP_1  M_A   CLK   M_D1  VDD sg13_hv_pmos w=0.70u l=0.45u
MM_1_1   M_KP1 M_QN1 VDD   VDD sg13_hv_pmos w=0.50u l=0.45u
MM_2_1   M_KG1 M_QN2 M_KP1 VDD sg13_hv_pmos w=0.50u l=0.45u
MM_KP_1  M_A   M_GN1 M_KG1 VDD sg13_hv_pmos w=0.50u l=0.45u
MM_KN_1  M_A   CLK   M_KH1 VSS sg13_hv_nmos w=0.40u l=0.45u
MM_3_1   M_KH1 M_QN1 M_KN1 VSS sg13_hv_nmos w=0.40u l=0.45u
MM_4_1   M_KN1 M_QN2 VSS   VSS sg13_hv_nmos w=0.40u l=0.45u
MM_5_1   M_CP1 M_A   VDD   VDD sg13_hv_pmos w=0.70u l=0.45u
MM_6_1   M_QN1 M_B   M_CP1 VDD sg13_hv_pmos w=0.70u l=0.45u
MM_7_1   M_QN1 M_A   M_CN1 VSS sg13_hv_nmos w=0.50u l=0.45u
MM_8_1   M_CN1 M_B   VSS   VSS sg13_hv_nmos w=0.50u l=0.45u

* Master half 2
MM_CN_2  M_GN2 CLK   VSS   VSS sg13_hv_nmos w=0.50u l=0.45u
MM_CP_2  M_GN2 CLK   VDD   VDD sg13_hv_pmos w=0.70u l=0.45u
MM_TN_2  M_B   M_GN2 M_D2  VSS sg13_hv_nmos w=0.50u l=0.45u
MM_TP_2  M_B   CLK   M_D2  VDD sg13_hv_pmos w=0.70u l=0.45u
MM_1_2   M_KP2 M_QN1 VDD   VDD sg13_hv_pmos w=0.50u l=0.45u
MM_2_2   M_KG2 M_QN2 M_KP2 VDD sg13_hv_pmos w=0.50u l=0.45u
MM_KP_2  M_B   M_GN2 M_KG2 VDD sg13_hv_pmos w=0.50u l=0.45u
MM_KN_2  M_B   CLK   M_KH2 VSS sg13_hv_nmos w=0.40u l=0.45u
MM_3_2   M_KH2 M_QN1 M_KN2 VSS sg13_hv_nmos w=0.40u l=0.45u
MM_4_2   M_KN2 M_QN2 VSS   VSS sg13_hv_nmos w=0.40u l=0.45u
MM_5_2   M_CP2 M_A   VDD   VDD sg13_hv_pmos w=0.70u l=0.45u
MM_6_2   M_QN2 M_B   M_CP2 VDD sg13_hv_pmos w=0.70u l=0.45u
MM_7_2   M_QN2 M_A   M_CN2 VSS sg13_hv_nmos w=0.50u l=0.45u
MM_8_2   M_CN2 M_B   VSS   VSS sg13_hv_nmos w=0.50u l=0.45u

* Inverters from the master to the slave
MX_N1  S_D1 M_A  VSS  VSS sg13_hv_nmos w=0.50u l=0.45u
MX_P1  S_D1 M_A  VDD  VDD sg13_hv_pmos w=0.70u l=0.45u
MX_N2  S_D2 M_B  VSS  VSS sg13_hv_nmos w=0.50u l=0.45u
MX_P2  S_D2 M_B  VDD  VDD sg13_hv_pmos w=0.70u l=0.45u

* Slave half 1, transparent while CLK = 1
MS_CN_1  S_GN1 CLK   VSS   VSS sg13_hv_nmos w=0.50u l=0.45u
MS_CP_1  S_GN1 CLK   VDD   VDD sg13_hv_pmos w=0.70u l=0.45u
MS_TN_1  S_A   CLK   S_D1  VSS sg13_hv_nmos w=0.50u l=0.45u
MS_TP_1  S_A   S_GN1 S_D1  VDD sg13_hv_pmos w=0.70u l=0.45u
MS_1_1   S_KP1 S_QN1 VDD   VDD sg13_hv_pmos w=0.50u l=0.45u
MS_2_1   S_KG1 S_QN2 S_KP1 VDD sg13_hv_pmos w=0.50u l=0.45u
MS_KP_1  S_A   CLK   S_KG1 VDD sg13_hv_pmos w=0.50u l=0.45u
MS_KN_1  S_A   S_GN1 S_KH1 VSS sg13_hv_nmos w=0.40u l=0.45u
MS_3_1   S_KH1 S_QN1 S_KN1 VSS sg13_hv_nmos w=0.40u l=0.45u
MS_4_1   S_KN1 S_QN2 VSS   VSS sg13_hv_nmos w=0.40u l=0.45u
MS_5_1   S_CP1 S_A   VDD   VDD sg13_hv_pmos w=0.70u l=0.45u
MS_6_1   S_QN1 S_B   S_CP1 VDD sg13_hv_pmos w=0.70u l=0.45u
MS_7_1   S_QN1 S_A   S_CN1 VSS sg13_hv_nmos w=0.50u l=0.45u
MS_8_1   S_CN1 S_B   VSS   VSS sg13_hv_nmos w=0.50u l=0.45u

* Slave half 2
MS_CN_2  S_GN2 CLK   VSS   VSS sg13_hv_nmos w=0.50u l=0.45u
MS_CP_2  S_GN2 CLK   VDD   VDD sg13_hv_pmos w=0.70u l=0.45u
MS_TN_2  S_B   CLK   S_D2  VSS sg13_hv_nmos w=0.50u l=0.45u
MS_TP_2  S_B   S_GN2 S_D2  VDD sg13_hv_pmos w=0.70u l=0.45u
MS_1_2   S_KP2 S_QN1 VDD   VDD sg13_hv_pmos w=0.50u l=0.45u
MS_2_2   S_KG2 S_QN2 S_KP2 VDD sg13_hv_pmos w=0.50u l=0.45u
MS_KP_2  S_B   CLK   S_KG2 VDD sg13_hv_pmos w=0.50u l=0.45u
MS_KN_2  S_B   S_GN2 S_KH2 VSS sg13_hv_nmos w=0.40u l=0.45u
MS_3_2   S_KH2 S_QN1 S_KN2 VSS sg13_hv_nmos w=0.40u l=0.45u
MS_4_2   S_KN2 S_QN2 VSS   VSS sg13_hv_nmos w=0.40u l=0.45u
MS_5_2   S_CP2 S_A   VDD   VDD sg13_hv_pmos w=0.70u l=0.45u
MS_6_2   S_QN2 S_B   S_CP2 VDD sg13_hv_pmos w=0.70u l=0.45u
MS_7_2   S_QN2 S_A   S_CN2 VSS sg13_hv_nmos w=0.50u l=0.45u
MS_8_2   S_CN2 S_B   VSS   VSS sg13_hv_nmos w=0.50u l=0.45u

* Output C-element on the slave's QN1 and QN2
MQ_P1  Q_P  S_QN1 VDD  VDD sg13_hv_pmos w=0.93u l=0.45u
MQ_P2  Q    S_QN2 Q_P  VDD sg13_hv_pmos w=0.93u l=0.45u
MQ_N1  Q    S_QN1 Q_N  VSS sg13_hv_nmos w=0.64u l=0.45u
MQ_N2  Q_N  S_QN2 VSS  VSS sg13_hv_nmos w=0.64u l=0.45u
.ENDS
