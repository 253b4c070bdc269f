* A tie with an input pin, which the ties bench must refuse
.subckt thx_tiehi A HI VDD VSS
r1 VDD HI 10k
.ends
