.. ---------------------------------------------------------------------------
.. sdt.rst
.. SDT latch and flip-flop of the thoxgrid library
.. ---------------------------------------------------------------------------

==============================================
thx_sdtlat_1 and thx_sdtdff_1 datasheet
==============================================

thx_sdtlat_1 is the separate dual-transistor (SDT) latch of "Separate
Dual-Transistor Registers" (Zhao and Dey, section 3.1), re-sized for the
thick-oxide devices of IHP SG13G2. It is transparent while G = 1 and holds
while G = 0. D1 is the data and D2 a delayed copy of it, so a glitch on one
of them finds the other still at the old value, and the latch holds while
D1 and D2 differ. The layout keeps every twin pair apart, with a
transistor that conducts in the stored state between the two twins.

1. Ports
========

The ports are the following.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - D1
     - input
     - data
   * - D2
     - input
     - delayed data, equal to D1 in normal operation
   * - G
     - input
     - enable, transparent while 1
   * - Q
     - output
     - stored value
   * - VDD, VSS
     - supply
     - 3.3 V and ground

2. Circuit
==========

The schematic (cells/thx_sdtlat_1.cdl) has two halves. Half h (h = 1, 2)
buffers Dh with two inverters (MIN_h and MIP_h, then MDN_h and MDP_h),
passes the buffered data through a transmission gate to its node (A for
half 1, B for half 2), makes its own inverted clock GNh from G, restores its
node with a clocked keeper while G = 0, and drives QNh from an inverting
C-element on A and B. Each keeper pulls its node only while QN1 and QN2
agree, through series twins gated by QN1 and QN2. Q comes from an inverting
C-element on QN1 and QN2, so the load never sits on a storage node and a
strike on one of QN1 and QN2 leaves Q unchanged. No node drives both halves.

The inverters keep the charge of A, B and the C-element gates off the D1
and D2 nets. A cell that drives D1 and D2 sees only the gates of the input
inverters, so the timing tables, which are characterised with ideal data
sources, also hold when a library cell drives the data (section 4).

The device names keep the twin pairs of the paper. The table gives each
pair once; the suffix _1 or _2 names the copy.

.. list-table::
   :header-rows: 1
   :widths: 15 20 15 50

   * - Pair
     - Type
     - Gates
     - Role
   * - M1, M2
     - PMOS in series
     - QN1, QN2
     - keeper pull-up of A (_1) and of B (_2)
   * - M3, M4
     - NMOS in series
     - QN1, QN2
     - keeper pull-down of A and of B
   * - M5, M6
     - PMOS in series
     - A, B
     - C-element pull-up of QN1 (_1) and of QN2 (_2)
   * - M7, M8
     - NMOS in series
     - A, B
     - C-element pull-down of QN1 and of QN2

3. Layout
=========

The cell is double height (site thx_core_double, 7.56 um) with the four
device rows NMOS, PMOS, PMOS and NMOS from the bottom. Half 1 and the output
C-element take the lower band and half 2 the upper band. The generator's
placer treats the separation rule as a hard constraint: for both stored
states (A = B = 0 with QN1 = QN2 = 1, and A = B = 1 with QN1 = QN2 = 0), a
twin pair that is OFF must have, on the straight line between the centres
of its two channels, the channel of a transistor of the same latch that is
ON. The router charges extra for metal of A near B and of QN1 near QN2.

The nets A, B, QN1 and QN2 carry Metal1 text labels in the top cell, so
that benches can probe them in a layout fault. The kit's LVS through
``signoff run`` accepts the labels (lvs passed with them).

The figures below come from the sign-off run on 2026-12-20 at the commit
that adds the input inverters, the distances from the twins bench
(benches/twins.py) on the GDS, through the kit's LVS cross reference. The
recipe takes placer seed 17. In a sweep of seeds 1 to 24 on the same day
(not kept), four seeds gave 30 sites with every keep-apart pair 2.0 um
apart or more, and seed 17 gave the shortest G to Q of them in an extracted
run at tt (637 ps for Q rising, against 649 ps to 730 ps).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Width, area
     - 14.40 um (30 sites), 108.86 um2
   * - Twin pairs with no separator (twins.unseparated)
     - 0
   * - Closest channel edges of a twin pair (twins.min_distance_um)
     - 2.070 um (M3_1/M4_1, M7_1/M8_1 and M7_2/M8_2)
   * - Closest drain diffusions of A and B, of QN1 and QN2
     - 2.516 um and 3.278 um (twins.keepapart_min_um 2.516)
   * - Least metal spacing of A and B, of QN1 and QN2 (generator report)
     - 0.220 um and 0.405 um

The separating transistors that the bench found are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pair
     - OFF in
     - Separated by
     - Distance (um)
   * - M1_1, M2_1
     - A = B = 0
     - M6_1
     - 2.910
   * - M3_1, M4_1
     - A = B = 1
     - M8_1
     - 2.070
   * - M5_1, M6_1
     - A = B = 1
     - M2_1
     - 2.910
   * - M7_1, M8_1
     - A = B = 0
     - M4_1
     - 2.070
   * - M1_2, M2_2
     - A = B = 0
     - M5_2
     - 2.910
   * - M3_2, M4_2
     - A = B = 1
     - M7_2
     - 2.910
   * - M5_2, M6_2
     - A = B = 1
     - M1_2
     - 2.910
   * - M7_2, M8_2
     - A = B = 0
     - M4_2
     - 2.070

The planted fault tests/faults/twins_adjacent.patch removes the twin pair
M1_1/M2_1 from the recipe and takes placer seed 1, because at seed 17 the
router does not converge without the pair. The placer then puts the two
keeper transistors side by side on their shared diffusion, and the sign-off
run requires spec:twins_separated to fail on that copy.

4. Timing
=========

The Liberty views (lib/thoxgrid_tt_3p30V_25C.lib and
lib/thoxgrid_ss_3p00V_125C.lib) come from char/characterise.py on the
netlist that ``signoff extract`` writes, with D1 and D2 switching together,
the only legal input (signoff key legal = "!(D1 ^ D2)"). Setup is the
earliest data edge before the falling edge of G at which the data to Q
delay grows by no more than 10%. Hold is the earliest data edge after it
that moves Q by no more than 2% of VDD beyond what the closing edge alone
does. The sign-off run re-simulates every table at one point and requires
the cell to store at the Liberty setup and hold and to fail 30% short of
them. The main figures at 0.1 ns input slew and 4 fF load, from the
characterisation on 2026-12-20 at the commit that adds the input inverters,
are the following.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt (3.3 V, 25 C)
     - ss (3.0 V, 125 C)
   * - D to Q, Q rise and fall
     - 713 ps, 747 ps
     - 1129 ps, 1177 ps
   * - G to Q, Q rise and fall
     - 637 ps, 650 ps
     - 1007 ps, 1033 ps
   * - Least high G pulse at 0.02, 0.3 and 3 ns G slew
     - 322, 347, 2512 ps
     - 510, 534, 2522 ps
   * - Input capacitance D1, D2, G
     - 2.8, 2.8, 12.3 fF
     - 2.7, 2.7, 12.0 fF
   * - Leakage, mean of the states
     - 2.57 pW
     - 317 pW

The characteriser drives D1 and D2 from ideal sources.
benches/driven_data.py holds the tables to a latch whose D1 and D2 are tied
and driven by thx_inv_1, or by Q of thx_sdtdff_1 that also drives A0 of a
thx_mux2_1 (as in thx_cfgreg16), with the data settled more than 5 ns before
G opens. Each G to Q at 0.1 ns and 4 fF must lie within 5% (at least 2 ps)
of the table, and the latch must store both levels at the least G pulse of
each G slew. In the run of that commit every case was met at tt and ss. G to
Q stayed within 0.3% of the table, and the D net moved by at most 0.6% of
VDD when G opened. The unit tests run the bench at both corners
(benches/tests/test_driven_data.py).

The Verilog model (verilog/thx_sdtlat_1.v) takes its delays and timing
checks from the typical Liberty view. It holds a ``$setuphold`` for each
data pin and edge against the falling edge of G, with the negative holds of
the tables, and a ``$width`` on the high pulse of G. Every check names the
same notifier, which a violation toggles, and a toggle stores X in the
latch. The latch reads the delayed copies of G, D1 and D2 that the checks
name, because a simulator that supports negative limits shifts those nets
so that the stored value agrees with the checks.

Icarus Verilog 13 runs no timing check and makes the delayed nets plain
copies, so a violation leaves no X there. The setup testbench
(tests/cases/verilog/sdtlat_setup.v) stores the data there when setup is
met, and its violating case is a listed miss in
char/tests/test_timing_checks.py. Icarus Verilog 12 leaves the delayed nets
undriven, so the model needs version 13.

5. Setup record
===============

The setup of the latch is recorded at tt, ss and the fast corner (mos_ff,
3.6 V, -40 C), which the specification does not characterise. The setup
times below were found by benches/sdt_setup.py with the characteriser's
own search, on the extracted netlist and on the schematic, on 2026-12-20 at
the commit that adds the input inverters. The table gives the extracted
netlist first.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner, netlist
     - D rise, D fall at 0.02 ns data and G slew
     - D rise, D fall at 0.3 ns data and G slew
     - Slower edge at 0.3 ns
   * - tt, extracted
     - 375 ps, 374 ps
     - 367 ps, 466 ps
     - 466 ps
   * - ss, extracted
     - 621 ps, 593 ps
     - 604 ps, 692 ps
     - 692 ps
   * - ff, extracted
     - 268 ps, 283 ps
     - 288 ps, 377 ps
     - 377 ps
   * - tt, schematic
     - 261 ps, 317 ps
     - 276 ps, 392 ps
     - 392 ps
   * - ss, schematic
     - 423 ps, 492 ps
     - 440 ps, 559 ps
     - 559 ps
   * - ff, schematic
     - 202 ps, 244 ps
     - 206 ps, 328 ps
     - 328 ps

Extraction adds some 15% to 45% to the setup. The fast-corner run on the
extracted latch uses the same netlist as tt and ss, simulated with mos_ff at
3.6 V and -40 C, and no Liberty view is written for it. These figures
include the two input inverters, which the latches inside thx_sdtdff_1 do
not have, so the D2 chain of the flip-flop is sized and checked on the
master of its own extracted cell (section 6.4).


6. Flip-flop thx_sdtdff_1
=========================

thx_sdtdff_1 is the SDT flip-flop: a master SDT latch, transparent while
CLK = 0, and a slave SDT latch, transparent while CLK = 1, built as
thx_sdtlat_1 is. Q takes D at the rising edge of CLK. D is inverted once at
the input and reaches the master's D1 directly and its D2 through the D2
delay chain, so a glitch on D reaches the master's two nodes at different
times and the master holds while its copies differ.

6.1 Ports
---------

The ports are the following.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, rising edge
   * - D
     - input
     - data
   * - Q
     - output
     - stored value
   * - VDD, VSS
     - supply
     - 3.3 V and ground

6.2 Circuit
-----------

The schematic (cells/thx_sdtdff_1.cdl) holds 70 transistors. Every device
name carries its stage: MI for the input inverter, MC for the chain, ``MM_`` for
the master, MX for the two inverters from the master to the slave, ``MS_`` for
the slave and MQ for the output C-element. Net names of the master start
with M\_ and those of the slave with S\_.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Stage
     - Circuit
   * - Input inverter
     - D to M_D1, as thx_inv_1 (0.64 um and 0.93 um)
   * - D2 chain
     - two inverters, M_D1 to DC to M_D2, channels of 1.50 um, widths
       0.30 um except the last PMOS (0.50 um)
   * - Master
     - half h takes M_Dh through a transmission gate to M_A or M_B, makes its
       own inverted clock M_GNh from CLK, and drives M_QNh from an inverting
       C-element; the gates pass while CLK = 0 and the keepers pull while
       CLK = 1
   * - Transfer inverters
     - M_A to S_D1 and M_B to S_D2, one each
   * - Slave
     - as thx_sdtlat_1 with G = CLK, its nets S_A, S_B, S_QN1, S_QN2, S_GN1,
       S_GN2
   * - Output
     - inverting C-element on S_QN1 and S_QN2 to Q

No node drives both halves of a latch, and there is no shared inverted
clock. Each latch holds the eight twin pairs of thx_sdtlat_1 (M1 to M8 in
both halves), 16 pairs in all.

6.3 Layout
----------

The cell is double height and 59 sites (28.32 um) wide, 214.1 um2 by the
lvs figure of ``signoff run``, 2.27 times the area of thx_sdtlat_1. The
generator's recipe puts half 1 of both latches, the input inverter, the
first transfer inverter and the output C-element in the lower band, and
half 2 of both latches, the chain and the second transfer inverter in the
upper band. Its groups keep, from left to right, the input inverter and
the chain, the master, the transfer inverters, the slave and the output
C-element, so each latch is wired within its own span (doc/generator.rst,
section 4). The nets M_D1, M_D2, M_A, M_B, M_QN1, M_QN2, S_D1, S_D2, S_A,
S_B, S_QN1 and S_QN2 carry Metal1 labels for the benches.

Each twin pair is judged in its own latch's two stored states, and its
separator must be ON in that state and belong to the same latch (a device
name starting with MM\_ or MS\_). The figures below come from the twins
bench in the sign-off run of 2026-12-20 at commit b6fb902.

.. list-table::
   :header-rows: 1
   :widths: 26 24 26 24

   * - Pair
     - OFF in
     - Separated by
     - Distance (um)
   * - MM_1_1, MM_2_1
     - M_A = M_B = 0
     - MM_5_1
     - 2.910
   * - MM_3_1, MM_4_1
     - M_A = M_B = 1
     - MM_8_1
     - 2.910
   * - MM_5_1, MM_6_1
     - M_A = M_B = 1
     - MM_1_1
     - 2.910
   * - MM_7_1, MM_8_1
     - M_A = M_B = 0
     - MM_4_1
     - 2.910
   * - MM_1_2, MM_2_2
     - M_A = M_B = 0
     - MM_5_2
     - 2.070
   * - MM_3_2, MM_4_2
     - M_A = M_B = 1
     - MM_7_2
     - 2.910
   * - MM_5_2, MM_6_2
     - M_A = M_B = 1
     - MM_2_2
     - 2.910
   * - MM_7_2, MM_8_2
     - M_A = M_B = 0
     - MM_4_2
     - 2.070
   * - MS_1_1, MS_2_1
     - S_A = S_B = 0
     - MS_5_1
     - 2.910
   * - MS_3_1, MS_4_1
     - S_A = S_B = 1
     - MS_8_1
     - 2.910
   * - MS_5_1, MS_6_1
     - S_A = S_B = 1
     - MS_2_1
     - 2.910
   * - MS_7_1, MS_8_1
     - S_A = S_B = 0
     - MS_4_1
     - 2.910
   * - MS_1_2, MS_2_2
     - S_A = S_B = 0
     - MS_5_2
     - 2.910
   * - MS_3_2, MS_4_2
     - S_A = S_B = 1
     - MS_7_2
     - 4.590
   * - MS_5_2, MS_6_2
     - S_A = S_B = 1
     - MS_1_2
     - 2.070
   * - MS_7_2, MS_8_2
     - S_A = S_B = 0
     - MS_4_2
     - 2.070

The keep-apart pairs of both latches are the two nodes, the two C-element
outputs, the two local inverted clocks and the two data inputs. The least
distances between their drain diffusions, from the same run, are the
following.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Pair
     - Master (um)
     - Slave (um)
   * - A, B
     - 8.682
     - 3.299
   * - QN1, QN2
     - 3.504
     - 2.416
   * - GN1, GN2
     - 11.472
     - 4.788
   * - D1, D2
     - 3.743
     - 1.722

The slave's D1 and D2 miss the specification's stretch row of 2.0 um: the
PMOS drains of the two transfer inverters face each other across the PMOS
rows, 1.29 um apart in x and 1.14 um in y. The row stands on
signoff/pending.

6.4 D2 margin
-------------

The D2 chain must delay a glitch on D by more than the master's setup plus
the 300 ps of the glitch. benches/d2.py places a 300 ps glitch on D of the
extracted flip-flop with the master transparent (CLK = 0), in both senses,
and measures at M_A and M_B the gap from the end of the glitch on M_A to
the start of its copy on M_B. The master's own setup is found on the same
netlist, with M_D2 held equal to M_D1 so that the chain is not counted, as
the least lead of D before the rising CLK edge at which Q reaches 10% of
the new rail 2 ns after the clock ramp. The margin is the gap less the
slower setup, for the worse sense. The sign-off run simulates tt and ss.
The ff corner is run by the same script outside sign-off
(``python3 benches/d2.py --corner ff --netlist
build/extracted/thx_sdtdff_1.spice``). The figures below come from that
script on the extracted netlist of commit b6fb902 on 2026-12-20, with 20 ps
edges on D and a 300 ps edge on CLK.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (ps)
     - tt (3.3 V, 25 C)
     - ss (3.0 V, 125 C)
     - ff (3.6 V, -40 C)
   * - Chain delay, faster and slower edge
     - 1530, 1669
     - 2478, 2505
     - 1031, 1169
   * - Gap, 0-1-0 and 1-0-1 glitch
     - 1182, 1565
     - 2136, 2619
     - 687, 959
   * - Master setup, D rise and D fall
     - 297, 434
     - 426, 668
     - 242, 328
   * - Margin (d2.margin_ps)
     - 749
     - 1468
     - 359

The planted fault tests/faults/d2_chain_short.patch cuts the chain's
channels to 0.45 um. In a run of the d2 bench on the extracted netlist of
the faulty copy on 2026-12-20, the chain delay fell to 193 ps at tt, 296 ps
at ss and 145 ps at ff, and the margin to -508, -637 and -453 ps, while the
faulty flip-flop still stored 1, 0, 0, 1. The sign-off run requires
spec:d2_margin to fail on that copy.

The gap is a step-response estimate. Each of its ends comes from a cell
that sees only one edge of D, so the gap is the time by which the chain
delays a lasting change of D. The margin tells how much wider than 300 ps
a glitch could grow, if it passed the chain as a step does, before its
copy reached M_B within a setup time of its end on M_A. A real 300 ps
glitch is filtered by the chain and never reaches M_B. A review's second
opinion saw the chain swing by 14 to 32% of VDD and M_B by 4 to 5%. A
plain ngspice deck on the extracted netlist in the working tree of
200373e, run for this section and not kept, repeated the check: one
300 ps glitch on D in each sense with 20 ps edges and CLK = 0, one 6 ns
transient with 5 ps steps at tt and at ss. The table gives each node's
swing from its highest to its lowest level after the glitch starts, as a
share of VDD, which includes what the edges of D couple onto the node.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Node
     - tt, 0-1-0
     - tt, 1-0-1
     - ss, 0-1-0
     - ss, 1-0-1
   * - M_D1
     - 97.3%
     - 84.4%
     - 93.6%
     - 68.3%
   * - DC, middle of the chain
     - 22.1%
     - 31.7%
     - 16.5%
     - 13.6%
   * - M_D2
     - 3.4%
     - 4.1%
     - 3.2%
     - 3.6%
   * - M_A
     - 80.1%
     - 59.3%
     - 58.7%
     - 42.2%
   * - M_B
     - 4.9%
     - 5.1%
     - 4.6%
     - 4.2%

The chain's middle node and M_B agree with the second opinion. At ss the
glitch takes M_A down to 0.42 VDD in the 0-1-0 sense and up to only
0.41 VDD in the 1-0-1 sense, so there the master's heavy A node (section
6.8) already filters much of it.

The gap picks the 0-1-0 glitch, whose gap is the shorter at every corner,
but which glitch sense limits the flip-flop is still open. In the review's
second opinion, a widened glitch on D broke the flip-flop first in the
1-0-1 sense at tt, from 1.8 ns, while a 0-1-0 glitch of 1.8 ns still
held. By that reading the margin is conservative by 0.6 to 0.9 ns. These
are the review's observations and were not run here. The glitch bench of
section 6.9 settles the sense: 1-0-1 limits the flip-flop at both corners,
and the widest held glitch is given there.


6.5 Timing
----------

The Liberty views come from char/characterise.py on the netlist that
``signoff extract`` writes, as for the latch. Clock to Q is taken on the
rising CLK edge. Setup is the least lead of D before that edge at which
the data is stored with at most 10% more delay. Hold is the least time
after the edge at which a change of D still lets Q, starting from the
opposite level, take the old data with at most 10% more delay. Both are 3
by 3 tables over the D and CLK slews (0.02, 0.3 and 3 ns). The least pulse
widths of CLK high and low are searched likewise. The arcs check of
``signoff run`` re-simulates every table at one point and requires the cell
to store at the setup, hold and pulse width of the tables and to fail 30%
short of them. The main figures are below, from the characterisation of
commit ce0d932 on 2026-12-20; delays are at 0.1 ns CLK slew and 4 fF load,
interpolated in the tables, and constraints at 0.3 ns slews.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt (3.3 V, 25 C)
     - ss (3.0 V, 125 C)
   * - CLK to Q, Q rise and fall
     - 712 ps, 721 ps
     - 1143 ps, 1157 ps
   * - Setup, D rise and fall
     - 2233 ps, 2202 ps
     - 3665 ps, 3510 ps
   * - Hold, D rise and fall
     - -251 ps, -380 ps
     - -283 ps, -537 ps
   * - Least CLK pulse, high and low
     - 396 ps, 1090 ps
     - 630 ps, 1780 ps
   * - Input capacitance CLK, D
     - 30.0 fF, 3.5 fF
     - 29.5 fF, 3.4 fF
   * - Leakage, mean of the states
     - 3.52 pW
     - 460 pW

The setup holds the D2 chain: D must reach the master's second node before
the clock closes the master, so the setup is about the chain's delay plus
the master's own setup. D must then stay until about 0.25 ns before the
edge at tt, so the flip-flop needs D steady for about 2 ns before each
rising edge. Slow-control clocks of a few tens of MHz can afford this.

A change of D between the setup and the hold is stored late: as the new D
up to the latest change of the table below, and as the old D after it. In
the first part of the window Q takes the new D with a CLK to Q of up to 2.5
times the normal one at tt and 3.0 times at ss. A later change
leaves the master's two copies unequal when it closes: M_A has taken the
new D through M_D1, and M_B still holds the old D behind the chain. M_QN1
and M_QN2 still agree, so the master's keepers pull M_A back to the old
level, and the slave passes the old D on once M_A has returned.

benches/late_change.py sweeps this window on the extracted cell. It sets
Q to the old or to the new D through an earlier clock edge, holds D at
the old level, and changes it to the new level at 121 times, in steps of
50 ps from 5 ns before to 1 ns after the rising CLK edge (both at VDD/2),
with 300 ps edges on D and CLK and 4 fF on Q. For each change it reports
whether Q ends at the new D or the old one, glitches by more than 10% of
VDD, or is still undecided 6 ns after the later of the two edges, and the
CLK to Q delay where Q moved. The figures below come from ``python3 benches/late_change.py
--corner tt --jobs 2`` and the same with ``--corner ss``, run on the
working tree of 200373e with build/extracted/thx_sdtdff_1.spice. The
boundary rows take the worse of the two starting levels of Q, which move
it by at most 100 ps.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure, change of D from the CLK edge
     - tt, D rise
     - tt, D fall
     - ss, D rise
     - ss, D fall
   * - Latest change that Q takes as the new D
     - -1950 ps
     - -1750 ps
     - -3150 ps
     - -2750 ps
   * - Earliest change from which Q takes the old D
     - -1900 ps
     - -1650 ps
     - -3000 ps
     - -2650 ps
   * - CLK to Q of the new D, change at -5 ns
     - 747 ps
     - 750 ps
     - 1188 ps
     - 1208 ps
   * - CLK to Q of the new D at the latest change
     - 1890 ps
     - 1709 ps
     - 3527 ps
     - 3248 ps
   * - CLK to Q of the old D at the earliest change
     - 1952 ps
     - 1357 ps
     - 3070 ps
     - 3099 ps
   * - CLK to Q of the old D, change at -1 ns
     - 1592 ps
     - 1065 ps
     - 2610 ps
     - 1586 ps
   * - CLK to Q of the old D, change at +1 ns
     - 750 ps
     - 747 ps
     - 1199 ps
     - 1185 ps
   * - Setup and hold at 10% more delay, read from the sweep
     - 2250, -250 ps
     - 2200, -400 ps
     - 3600, -300 ps
     - 3450, -550 ps

No change made Q glitch or left it undecided, so at these steps Q is never
wrong: it takes the new D or the old one. Near the boundary CLK to Q
climbs steeply, at tt from 827 ps for a D rise at -2200 ps to 1890 ps at
-1950 ps, as it does near a metastable point, so a change that falls
between two steps can push it out further than the table shows. A
review's sweep of late changes over the opposite Q saw the old D taken in
the same way, with CLK to Q pushed out to 1706 ps at tt and 3017 ps at ss
at its boundary. The setup and hold that the sweep gives at 10% more
delay lie within 70 ps of the Liberty tables above. An earlier
characterisation held the hold search to a Q that already showed the old
data, which missed this case and gave holds near -1.9 ns, where the sweep
from the old D's level moves no Q at all. The Verilog model (verilog/thx_sdtdff_1.v) stores the
delayed D on the delayed rising CLK, and carries the CLK to Q delay, a
``$setuphold`` for each D edge and a ``$width`` on each CLK level, all
naming one notifier, as the latch's model does.

6.6 Cost against thx_dff_1
--------------------------

thx_dff_1 (doc/cells.rst) is the plain master-slave flip-flop of the same
template, with the transmission gates, keepers and inverters of
thx_sdtdff_1 at the same widths and no hardening. The table compares the
two from the sign-off's area figures (lvs) and the Liberty views of commit
9cf1bc8; delays are at 0.1 ns CLK slew and 4 fF load, constraints at
0.3 ns slews, and each ratio takes the slower edge of each cell.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - thx_sdtdff_1
     - thx_dff_1
     - Ratio
   * - Area (sdt_area_ratio goal)
     - 214.1 um\ :sup:`2`
     - 54.432 um\ :sup:`2`
     - 3.93
   * - CLK to Q at tt, rise and fall
     - 712 ps, 721 ps
     - 404 ps, 469 ps
     - 1.54
   * - CLK to Q at ss, rise and fall
     - 1143 ps, 1157 ps
     - 612 ps, 717 ps
     - 1.61
   * - Setup at tt, D rise and fall
     - 2233 ps, 2202 ps
     - 150 ps, 143 ps
     - 14.9
   * - CLK input capacitance at tt
     - 30.0 fF
     - 2.7 fF
     - 11.0
   * - Leakage at tt, mean of the states
     - 3.52 pW
     - 2.25 pW
     - 1.57

The SDT flip-flop holds 70 devices against 24, takes 3.9 times the area
and about 1.6 times the clock to Q delay, and its setup is about the D2
chain's delay.

6.7 Simulation time
-------------------

The hardness benches simulate the extracted flip-flop many times, so the
time of one transient sets their budget. One transient of 10 ns with steps
of at most 10 ps, with a glitch on D and one rising clock edge, took 1.5 s
of analysis and 1.7 s of processor time at tt, and 1.7 s and 1.9 s at ss,
with one ngspice thread, on the extracted netlist of commit b6fb902 on
2026-12-20. The schematic-level trial of the plan had taken 0.6 to 1.0 s.

6.8 Wiring of the storage nodes
-------------------------------

A storage node's wiring slows its latch and, in the transparent master,
filters a glitch before it can set the node. The master's A node is
heavy: the extraction gives M_A 9.1 fF of wiring and M_B 10.6 fF, and a
review found that at ss a 300 ps glitch on D reaches only 0.46 to 0.50 VDD
on M_A. In the run of section 6.4, M_A swings by 58.7% and 42.2% of VDD
at ss.

benches/wiring.py sums the capacitors of the extracted netlist on each
named node, as ground (to VDD and VSS) and as coupling to each other net.
The table below comes from ``python3 benches/wiring.py`` on
build/extracted/thx_sdtdff_1.spice in the working tree of 200373e, the
netlist that the sign-off run of build/signoff/thoxgrid/report.json also
read. The twin of A is B and that of QN1 is QN2, in the same latch.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 30

   * - Node
     - Total (fF)
     - Ground (fF)
     - Coupling (fF)
     - To its twin (fF)
     - Largest coupling (fF)
   * - M_A
     - 9.119
     - 1.743
     - 7.375
     - 1.058
     - M_QN2, 1.230
   * - M_B
     - 10.613
     - 1.982
     - 8.631
     - 1.058
     - CLK, 2.577
   * - M_QN1
     - 5.265
     - 0.984
     - 4.281
     - 0.044
     - M_B, 1.280
   * - M_QN2
     - 4.003
     - 1.015
     - 2.989
     - 0.044
     - M_A, 1.230
   * - S_A
     - 5.235
     - 1.350
     - 3.885
     - 0.226
     - S_QN1, 1.106
   * - S_B
     - 8.715
     - 1.914
     - 6.801
     - 0.226
     - S_QN1, 2.222
   * - S_QN1
     - 7.842
     - 1.631
     - 6.211
     - 0.316
     - S_B, 2.222
   * - S_QN2
     - 5.473
     - 1.724
     - 3.749
     - 0.316
     - S_B, 0.772

Ground makes up only a fifth to a third of each node's wiring, and the
rest couples to the cell's other nets. The master's A and B carry the
most. M_B couples 2.58 fF
to CLK and 1.36 fF to M_D2, and M_A couples 1.23 fF to M_QN2 and 0.93 fF
and 0.68 fF to the C-element and keeper nodes M_CP1 and M_KP1. A placement
that shortens the master's span or keeps CLK off M_B would lighten them
first. ``python3 benches/wiring.py`` lists every partner of each node.

The reader's sum over all 385 capacitors of the cell, 73.000 fF, agrees
with the sign-off's figure thx_sdtdff_1.wiring_fF (72.99988 fF) in the same
report.json, and its total of M_A with a sum of the 27 capacitor lines on
m_a taken separately with awk (9.1187 fF).

6.9 Glitch test
---------------

The glitch test is the first acceptance test of the flip-flop: a 300 ps
square glitch on D that thx_dff_1 stores must leave thx_sdtdff_1 holding.
benches/glitch.py drives both extracted flip-flops in one ngspice session a
corner, from the same D and CLK, each with 4 fF on Q. An earlier rising
edge of CLK stores the steady level of D, and a 300 ps glitch (at VDD/2,
with 20 ps edges) is placed at phases 20 ps apart around the next rising
edge (300 ps CLK edges). The phase is the time from the CLK edge to the
glitch's leading edge. An upset is a Q that is wrong, or between the rails,
one clock period (20 ns) after the edge. The phases start at the master's
slower setup (the d2 bench's search on the same netlist) plus the input
inverter's delay plus 300 ps before the edge, and no later than 1.0 ns at
tt and 1.3 ns at ss, and end 100 ps after it. Only after the SDT flip-flop
held at every phase does the bench bisect the width of the glitch in six
probes at six phases before the one where the D2 copy straddles the edge,
up to the chain delay plus 300 ps.

The table gives the run of ``python3 benches/glitch.py --corner tt`` and
``--corner ss`` on build/extracted in the working tree that followed
commit edee4c5, with the driver edges of doc/cells.rst section 4.1.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss
   * - Phases of each sense
     - 56, from -1000 ps to +100 ps
     - 71, from -1300 ps to +100 ps
   * - Upsets of thx_sdtdff_1
     - 0
     - 0
   * - Upsets of thx_dff_1, 0-1-0
     - 10, from -240 ps to -60 ps
     - 7, from -220 ps to -100 ps
   * - Upsets of thx_dff_1, 1-0-1
     - 17, from -320 ps to 0 ps
     - 11, from -260 ps to -60 ps
   * - Widest glitch held, 0-1-0
     - 1782 ps (1806 ps stored)
     - 2740 ps (none stored up to the cap of 2778 ps)
   * - Widest glitch held, 1-0-1
     - 1552 ps (1578 ps stored)
     - 2571 ps (2610 ps stored)
   * - Processor time of the ngspice runs
     - 245 s to 305 s
     - 290 s to 321 s

The window in which thx_dff_1 stores the glitch agrees with its Liberty:
a glitch is stored where it covers the setup and hold of the rising edge,
from the hold of its trailing edge less 300 ps to the setup of its leading
edge before the clock. At tt with 20 ps data and 0.3 ns clock slews that
is -211 ps to -102 ps for 0-1-0 and -317 ps to -17 ps for 1-0-1, against
the simulated -240 ps to -60 ps and -320 ps to 0 ps. The 1-0-1 glitch limits
the SDT flip-flop at both corners, as the review's second opinion saw, and
the widest held glitch (glitch.sdt_width_ps, a stretch row of 400 ps) is
1552 ps at tt and 2571 ps at ss. A wide glitch is stored from phases well
before the one where the D2 copy straddles the edge, with a nearly constant
narrowest width, so the width is searched at several phases and not at the
straddling one alone.

benches/tests/test_glitch.py runs one phase at which thx_dff_1 upsets and
one at which thx_sdtdff_1 holds in a plain ngspice deck of its own
(tests/cases/glitch/second_opinion.sp), and holds the window of thx_dff_1
to the Liberty's within 50 ps at each end, which a swapped D edge or a
doubled setup or hold misses by 77 ps or more.

The bench takes 9 to 10 processor-minutes for both corners, above the
plan's first figure of 7 and below the 16 that the design review's row E1
estimated.

The two planted faults of the D2 chain are not caught by the glitch rows.
tests/faults/d2_wired_to_d1.patch feeds the master's second pass gate from
M_D1, and tests/faults/d2_chain_bypassed.patch cuts the chain to two
minimum inverters. At schematic level at tt such copies stored the 0-1-0
glitch at 11 and 12 phases (-480 ps to -280 ps and -580 ps to -360 ps). On
the extracted copies of the sign-off run, though, the master's own setup
(605.5 ps at tt for the wired copy) is longer than the 300 ps glitch, so
both copies held every 300 ps glitch at tt and ss, and spec:glitch_sdt
passed on them. The faults show in the widest held glitch, which fell to
374.6 ps (wired) and 390.0 ps (bypassed) at tt against 1552.1 ps on the good
cell, and in spec:d2_margin, which both fail in their second sign-off entry
(-1041.7 ps and -560.2 ps at tt). The two glitch entries stay in the
sign-off as listed misses on signoff/pending.
