* Ideal flip-flop for the characteriser's search tests: the master node m
* charges through 1 kOhm into 100 fF while CLK is below half the supply, the
* slave node s likewise from a sharp comparator on m while CLK is above it,
* and Q follows s through a sharp buffer
.subckt thx_sdtdff_1 CLK D Q VDD VSS
s1 D m VDD CLK pass
cm m VSS 100f
bm mb VSS v = 1.65 * (1 + tanh(40 * (v(m) - 1.65)))
s2 mb s CLK VSS pass
cs s VSS 100f
bq Q VSS v = 1.65 * (1 + tanh(40 * (v(s) - 1.65)))
.model pass sw vt=1.65 vh=0 ron=1k roff=1e13
.ends
