* Ideal latch for the characteriser's search tests: a switch that opens at
* half the supply, 100 ps of RC on node a and a sharp output buffer
.subckt thx_sdtlat_1 D1 D2 G Q VDD VSS
s1 D1 a G VSS pass
ca a VSS 100f
rd2 D2 VSS 1e9
bq Q VSS v = 1.65 * (1 + tanh(40 * (v(a) - 1.65)))
.model pass sw vt=1.65 vh=0 ron=1k roff=1e13
.ends
