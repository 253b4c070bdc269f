* A tie made of one 10 kOhm resistor to VSS, for the hand calculation of
* the ties bench
.subckt thx_tielo LO VDD VSS
r1 LO VSS 10k
.ends
