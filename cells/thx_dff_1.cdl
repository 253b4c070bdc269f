* ---------------------------------------------------------------------------
* thx_dff_1.cdl
* Master-slave flip-flop, rising edge, unhardened
* ---------------------------------------------------------------------------
.SUBCKT thx_dff_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B

* Input inverter
MI_N  DN D   VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MI_P  DN D   VDD VDD sg13_hv_pmos w=0.93u l=0.45u

* Clock inverters
MC_N1 CN CLK VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MC_P1 CN CLK VDD VDD sg13_hv_pmos w=0.70u l=0.45u
MC_N2 CP CN  VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MC_P2 CP CN  VDD VDD sg13_hv_pmos w=0.70u l=0.45u

* Master, transparent while CLK = 0
MM_TN M1 CN  DN  VSS sg13_hv_nmos w=0.50u l=0.45u
MM_TP M1 CP  DN  VDD sg13_hv_pmos w=0.70u l=0.45u
MM_N  M2 M1  VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MM_P  M2 M1  VDD VDD sg13_hv_pmos w=0.70u l=0.45u
MM_KP1 MP M2  VDD VDD sg13_hv_pmos w=0.50u l=0.45u
MM_KP2 M1 CN  MP  VDD sg13_hv_pmos w=0.50u l=0.45u
MM_KN2 M1 CP  MN  VSS sg13_hv_nmos w=0.40u l=0.45u
MM_KN1 MN M2  VSS VSS sg13_hv_nmos w=0.40u l=0.45u

* Slave, transparent while CLK = 1
MS_TN S1 CP  M2  VSS sg13_hv_nmos w=0.50u l=0.45u
MS_TP S1 CN  M2  VDD sg13_hv_pmos w=0.70u l=0.45u
MS_N  S2 S1  VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MS_P  S2 S1  VDD VDD sg13_hv_pmos w=0.70u l=0.45u
MS_KP1 SP S2  VDD VDD sg13_hv_pmos w=0.50u l=0.45u
MS_KP2 S1 CP  SP  VDD sg13_hv_pmos w=0.50u l=0.45u
MS_KN2 S1 CN  SN  VSS sg13_hv_nmos w=0.40u l=0.45u
MS_KN1 SN S2  VSS VSS sg13_hv_nmos w=0.40u l=0.45u

* Output inverter
MQ_N  Q  S2  VSS VSS sg13_hv_nmos w=0.64u l=0.45u
MQ_P  Q  S2  VDD VDD sg13_hv_pmos w=0.93u l=0.45u
.ENDS
