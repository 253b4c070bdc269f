* ---------------------------------------------------------------------------
* unrecovered_hi.spice
* High tie of one 150 kOhm resistor
* ---------------------------------------------------------------------------
.subckt thx_tiehi HI VDD VSS
r1 VDD HI 150k
.ends
