* ---------------------------------------------------------------------------
* slow_hi.spice
* High tie of one 50 kOhm resistor
* ---------------------------------------------------------------------------
.subckt thx_tiehi HI VDD VSS
r1 VDD HI 50k
.ends
