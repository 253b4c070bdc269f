* thx_sdtdff_1 and thx_dff_1 under one glitch on D, a second opinion at tt
* {models}, {sdt} and {ref} are filled in by benches/tests/test_glitch.py.
* D holds 0 and carries a 0-1-0 glitch of 300 ps at VDD/2 whose leading
* edge is 160 ps before the second rising CLK edge.  Edges are straight
* ramps, 20 ps (D) and 300 ps (CLK) from 20% to 80%.
.lib {models} mos_tt
.temp 25
.include "{sdt}"
.include "{ref}"

vvdd vdd 0 3.3
vvss vss 0 0

* CLK rises at 1 ns, falls at 3 ns and rises at 5 ns (VDD/2)
vclk clk 0 pwl(0 0 0.75n 0 1.25n 3.3 2.75n 3.3 3.25n 0 4.75n 0 5.25n 3.3)
vd   d   0 pwl(0 0 4.823333n 0 4.856667n 3.3 5.123333n 3.3 5.156667n 0)

xsdt clk d qsdt vdd vss thx_sdtdff_1
xref clk d qref vdd vss thx_dff_1
csdt qsdt 0 4f
cref qref 0 4f

.option method=gear reltol=1e-4
.control
tran 10p 25.2n 0 10p

* Q before the edge under test and one 20 ns period after it
meas tran sdt_set find v(qsdt) at=4.7n
meas tran ref_set find v(qref) at=4.7n
meas tran sdt_end find v(qsdt) at=25n
meas tran ref_end find v(qref) at=25n
print sdt_set
print ref_set
print sdt_end
print ref_end
.endc
.end
