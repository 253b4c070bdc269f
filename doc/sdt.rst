.. ---------------------------------------------------------------------------
.. sdt.rst
.. SDT latch of the thoxgrid library
.. ---------------------------------------------------------------------------

=======================
thx_sdtlat_1 datasheet
=======================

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
takes Dh through a transmission gate to its node (A for half 1, B for half
2), makes its own inverted clock GNh from G, restores its node with a
clocked keeper while G = 0, and drives QNh from an inverting C-element on A
and B. Each keeper pulls its node only while QN1 and QN2 agree, through
series twins gated by QN1 and QN2. Q comes from an inverting C-element on
QN1 and QN2, so the load never sits on a storage node and a strike on one
of QN1 and QN2 leaves Q unchanged. No node drives both halves.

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

The figures below come from ``make test`` on 2026-12-19 at the commit that
adds this file, the distances from the twins bench on the GDS, through the
kit's LVS cross reference. The bench now lies in benches/twins.py, and the
CI run of 2026-12-20 at commit 1ecb883 gave the same twin and keep-apart
distances (2.07 um and 3.522 um at least).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Width, area
     - 12.48 um (26 sites), 94.35 um2
   * - Twin pairs with no separator (twins.unseparated)
     - 0
   * - Closest channel edges of a twin pair (twins.min_distance_um)
     - 2.070 um (M7_1/M8_1)
   * - Closest drain diffusions of A and B, of QN1 and QN2
     - 4.898 um and 3.522 um (twins.keepapart_min_um 3.522)
   * - Least metal spacing of A and B, of QN1 and QN2 (generator report)
     - 2.235 um and 0.220 um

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
     - M5_1
     - 2.910
   * - M3_1, M4_1
     - A = B = 1
     - M7_1
     - 2.910
   * - M5_1, M6_1
     - A = B = 1
     - M1_1
     - 2.910
   * - M7_1, M8_1
     - A = B = 0
     - M4_1
     - 2.070
   * - M1_2, M2_2
     - A = B = 0
     - M6_2
     - 2.910
   * - M3_2, M4_2
     - A = B = 1
     - M8_2
     - 2.910
   * - M5_2, M6_2
     - A = B = 1
     - M2_2
     - 2.910
   * - M7_2, M8_2
     - A = B = 0
     - M4_2
     - 2.910

The planted fault tests/faults/twins_adjacent.patch removes the twin pair
M1_1/M2_1 from the recipe. The placer then puts the two keeper transistors
side by side on their shared diffusion, and the sign-off run requires
spec:twins_separated to fail on that copy.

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
them. The main figures at 0.1 ns input slew and 4 fF load are the following.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt (3.3 V, 25 C)
     - ss (3.0 V, 125 C)
   * - D to Q, Q rise and fall
     - 457 ps, 520 ps
     - 716 ps, 831 ps
   * - G to Q, Q rise and fall
     - 505 ps, 541 ps
     - 783 ps, 859 ps
   * - Input capacitance D1, D2, G
     - 12.2, 13.1, 12.6 fF
     - 12.0, 12.9, 12.3 fF
   * - Leakage, mean of the states
     - 1.26 pW
     - 168 pW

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

The D2 delay chain of thx_sdtdff_1 must exceed the latch's setup time plus
the 300 ps glitch at every corner, including the fast corner (mos_ff,
3.6 V, -40 C), which the specification does not characterise. The setup
times below were found by benches/sdt_setup.py with the characteriser's
own search, on the extracted netlist and on the schematic, each at tt, ss
and ff, on 2026-12-19 at commit fd307f7, which added this section. The
table gives the extracted netlist first. The slower edge (D falling) sets
the chain.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner, netlist
     - D rise, D fall at 0.02 ns data and G slew
     - D rise, D fall at 0.3 ns data and G slew
     - Slower edge at 0.3 ns
   * - tt, extracted
     - 146 ps, 245 ps
     - 210 ps, 306 ps
     - 306 ps
   * - ss, extracted
     - 245 ps, 366 ps
     - 277 ps, 446 ps
     - 446 ps
   * - ff, extracted
     - 115 ps, 197 ps
     - 193 ps, 255 ps
     - 255 ps
   * - tt, schematic
     - 115 ps, 182 ps
     - 205 ps, 270 ps
     - 270 ps
   * - ss, schematic
     - 175 ps, 283 ps
     - 237 ps, 350 ps
     - 350 ps
   * - ff, schematic
     - 86 ps, 151 ps
     - 204 ps, 233 ps
     - 233 ps

Extraction adds some 10% to 30% to the setup. The fast-corner run on the
extracted latch uses the same netlist as tt and ss, simulated with mos_ff
at 3.6 V and -40 C; the specification's limits hold no ff corner, so no
Liberty view is written for it. With a 300 ps glitch, the D2 chain of
thx_sdtdff_1 must therefore exceed about 555 ps at ff (255 ps + 300 ps),
746 ps at ss and 606 ps at tt at these slews, and is checked again on the
flip-flop's own extracted cell.
