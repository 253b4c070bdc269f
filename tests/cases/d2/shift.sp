* thx_sdtdff_1 storing 1, 0, 0, 1 on four rising CLK edges at tt
* {models} and {netlist} are filled in by benches/tests/test_d2.py.
.lib {models} mos_tt
.temp 25
.include "{netlist}"

vvdd vdd 0 3.3
vvss vss 0 0
vclk clk 0 pulse(0 3.3 2.9n 0.2n 0.2n 2.8n 6n)
vd d 0 pwl(0 0 0.3n 0 0.33n 3.3 6.3n 3.3 6.33n 0 18.3n 0 18.33n 3.3)
xdut clk d q vdd vss thx_sdtdff_1
cload q 0 5f

.option method=gear reltol=1e-3
.control
tran 20p 24n 0 20p
meas tran q1 find v(q) at=5.5n
meas tran q2 find v(q) at=11.5n
meas tran q3 find v(q) at=17.5n
meas tran q4 find v(q) at=23.5n
print q1 q2 q3 q4
.endc
.end
