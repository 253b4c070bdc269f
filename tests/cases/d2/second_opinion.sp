* thx_sdtdff_1 gap and chain delay, a second opinion at tt
* {models} and {netlist} are filled in by benches/tests/test_d2.py.  Each
* sense has one 3 ns glitch on D, long enough to pass the chain and to
* settle M_A.  The gap of a 300 ps glitch is the copy's start on M_B less
* the glitch's end on M_A moved 2.7 ns earlier.
.lib {models} mos_tt
.temp 25
.include "{netlist}"

vvdd vdd 0 3.3
vvss vss 0 0
vclk clk 0 0

* 0-1-0 and 1-0-1 on D, edges 33 ps from rail to rail
vhigh dh 0 pwl(0 0 0.4833n 0 0.5167n 3.3 3.4833n 3.3 3.5167n 0)
vlow  dl 0 pwl(0 3.3 0.4833n 3.3 0.5167n 0 3.4833n 0 3.5167n 3.3)
xhigh clk dh qh vdd vss thx_sdtdff_1
xlow  clk dl ql vdd vss thx_sdtdff_1

.option method=gear reltol=1e-4
.control
tran 20p 5.5n 0 20p

meas tran end_h   when v(xhigh.m_a)=1.65 rise=1
meas tran copy_h  when v(xhigh.m_b)=1.65 fall=1
meas tran d1_h    when v(xhigh.m_d1)=1.65 fall=1
meas tran d2_h    when v(xhigh.m_d2)=1.65 fall=1
meas tran end_l   when v(xlow.m_a)=1.65 fall=1
meas tran copy_l  when v(xlow.m_b)=1.65 rise=1
meas tran d1_l    when v(xlow.m_d1)=1.65 rise=1
meas tran d2_l    when v(xlow.m_d2)=1.65 rise=1

let gap_010 = (copy_h - (end_h - 2.7e-9)) * 1e12
let gap_101 = (copy_l - (end_l - 2.7e-9)) * 1e12
let chain_fall = (d2_h - d1_h) * 1e12
let chain_rise = (d2_l - d1_l) * 1e12
print gap_010 gap_101 chain_fall chain_rise
.endc
.end
