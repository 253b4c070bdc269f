* thx_sdtdff_1 whose devices name a model that no kit has
.subckt thx_sdtdff_1 CLK D Q VDD VSS
MN1 Q D VSS VSS nokit_nmos w=0.64u l=0.45u
MP1 Q D VDD VDD nokit_pmos w=0.93u l=0.45u
.ends
