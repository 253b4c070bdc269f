* A tie made of one 10 kOhm resistor to VDD, for the hand calculation of
* the ties bench
.subckt thx_tiehi HI VDD VSS
r1 VDD HI 10k
.ends
