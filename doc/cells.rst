.. ---------------------------------------------------------------------------
.. cells.rst
.. Core cells of the thoxgrid library
.. ---------------------------------------------------------------------------

=============================
thoxgrid core cells datasheet
=============================

The core cells are the drivers, the logic gates, the multiplexer, the ties
and the plain flip-flop that a block needs around the SDT registers of
doc/sdt.rst. Every one is a single-height cell on the template of
doc/template.rst, drawn by the generator from its schematic (cells/NAME.cdl)
and recipe (cells/NAME.recipe) with sg13_hv_nmos and sg13_hv_pmos only.
Every channel is 0.45 um long, and a drive-1 output stage has the devices of
thx_inv_1 (NMOS 0.64 um, PMOS 0.93 um wide).

1. Cells
========

The cells and their widths are the following. The kit's width is that of
the thin-oxide sg13g2 cell of the same function and drive.

.. list-table::
   :header-rows: 1
   :widths: 16 26 10 10 12 26

   * - Cell
     - Function
     - Devices
     - Sites
     - Width (um)
     - Kit's width (um)
   * - thx_inv_1
     - Y = !A
     - 2
     - 3
     - 1.44
     - 1.44 (sg13g2_inv_1)
   * - thx_inv_4
     - Y = !A, four times the drive of thx_inv_1
     - 2
     - 9
     - 4.32
     - 2.88 (sg13g2_inv_4)
   * - thx_buf_2
     - X = A
     - 4
     - 7
     - 3.36
     - 2.40 (sg13g2_buf_2)
   * - thx_nand2_1
     - Y = !(A & B)
     - 4
     - 5
     - 2.40
     - 1.92 (sg13g2_nand2_1)
   * - thx_nor2_1
     - Y = !(A | B)
     - 4
     - 5
     - 2.40
     - 1.92 (sg13g2_nor2_1)
   * - thx_mux2_1
     - X = S ? A1 : A0
     - 12
     - 12
     - 5.76
     - 4.80 (sg13g2_mux2_1)
   * - thx_tiehi
     - HI = 1
     - 2
     - 3
     - 1.44
     - 1.92 (sg13g2_tiehi)
   * - thx_tielo
     - LO = 0
     - 2
     - 3
     - 1.44
     - 1.92 (sg13g2_tielo)
   * - thx_dff_1
     - Q = D at the rising CLK edge
     - 24
     - 30
     - 14.40
     - none; sg13g2_dfrbpq_1, which also has a reset, is 12.96

2. Width
========

Each cell is the narrowest that the generator found on the template with
every pin open to the router. A
template column is 0.42 um, and a gate with its contact column takes two,
so the contacted gate pitch is 0.84 um where the kit's is 0.48 um. This
pitch is set by the 0.45 um thick-oxide gate (Gat.a3) and the 0.11 um space
from a contact to a gate (Cnt.f) on each side of a 0.16 um contact. A cell
of n gates in one unbroken diffusion needs 2n + 1 columns, and the first
and last contact centres lie 0.26 um inside the edges, so every cell with
two or more gates is wider than its kit counterpart. The seed counts below
come from runs of the generator of commit 1102132 on 2026-12-20, one run a
seed. The reason for each cell is the following.

* thx_inv_4 folds each device into four fingers, because a finger is at
  most 0.77 um wide in the NMOS row and 0.93 um in the PMOS row (TGO.c and
  NW.c1 fix the rows). Four gates take 9 columns and 9 sites.
* thx_buf_2 has one gate for its input stage and two fingers for its output
  stage, 7 columns and 7 sites.
* thx_nand2_1 and thx_nor2_1 have two gates, 5 columns and 5 sites.
* thx_mux2_1 has six gates in each row. The placer orders them in one
  unbroken diffusion of 13 columns, the least for six gates, so its 12
  sites are the least that the template allows for this circuit. Of 24
  seeds, three (7, 21 and 24) found 13 columns. The recipe takes seed 7.
* thx_dff_1 has twelve gates in each row, which would fit in 25 columns
  without a diffusion break. The best placements of 48 seeds (4 and 24)
  have three breaks of two columns each, 31 columns and 28 sites, but both
  leave CLK between Metal2 wires of the cell where the detailed router
  finds no access point, and the pin access check of the platform
  (platform/scripts/check_pin_access.tcl) refuses them. No seed gave 29
  sites. The recipe takes seed 8, the first of the 30-site placements, at
  33 columns, and its pins are open. That is three sites more than
  sg13g2_dfrbpq_1, which has a reset and 0.13 um gates.
  The generator does not yet steer its wiring clear of the pins.

The ties are narrower than the kit's, because each has one gate column,
shared by its two devices.

3. Circuits
===========

The circuits are plain static CMOS. The table gives what each schematic
holds beyond its function.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Circuit
   * - thx_inv_4
     - one NMOS of 2.56 um and one PMOS of 3.72 um, four times thx_inv_1
   * - thx_buf_2
     - an input inverter of thx_inv_1's size and an output inverter of twice its size
   * - thx_nand2_1, thx_nor2_1
     - two series and two parallel devices of thx_inv_1's widths; the series stack of
       thx_nor2_1 drives up at about half the strength of thx_inv_1
   * - thx_mux2_1
     - a select inverter, two clocked-inverter branches onto an inner node (A0 while
       S = 0, A1 while S = 1) and an output inverter, so the output load never sits on
       a data input
   * - thx_tiehi, thx_tielo
     - the pin is the drain of one transistor whose gate a diode-connected transistor
       of the other kind holds at its rail, so no pin is wired to a rail and no gate
       of the cell is tied to one
   * - thx_dff_1
     - an input inverter, two clock inverters, a master that is transparent while
       CLK = 0 (transmission gate, inverter and clocked keeper), a slave transparent
       while CLK = 1, and an output inverter on the slave's inner node; transmission
       gates, keepers and inverters have the widths of those of thx_sdtdff_1, with no
       hardening

4. Timing and power
===================

The Liberty views come from char/characterise.py on the netlists that
``signoff extract`` writes, at tt (3.3 V, 25 C) and ss (3.0 V, 125 C). The
table gives the main figures of the characterisation with the driver edge of
section 4.1, made by ``make characterise`` on 2026-12-20 in the main
checkout at the working tree that followed commit ec4944d: delays at 0.1 ns
input slew and 4 fF load, interpolated in the tables by
tools/table_shift.py, the mean input capacitance of each pin, and the mean
leakage over the input states. The page of each cell in doc/cells/ gives
more points. The load axis of each table is that of thx_inv_1 times
the cell's drive (4 for thx_inv_4, 2 for thx_buf_2, 0.5 for thx_nor2_1,
whose output would otherwise leave the slew axis at ss, and 1 for the
others).

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 20 14 14

   * - Cell
     - Arc
     - Rise, fall at tt (ps)
     - Rise, fall at ss (ps)
     - Input (fF)
     - Leakage at tt (pW)
   * - thx_inv_1
     - A to Y
     - 94, 57
     - 125, 81
     - 3.3
     - 0.32
   * - thx_inv_4
     - A to Y
     - 60, 31
     - 77, 48
     - 13.6
     - 1.27
   * - thx_buf_2
     - A to X
     - 126, 152
     - 176, 213
     - 3.6
     - 0.95
   * - thx_nand2_1
     - A, B to Y
     - 100, 82 and 113, 80
     - 137, 119 and 154, 120
     - 3.4, 3.2
     - 0.32
   * - thx_nor2_1
     - A, B to Y
     - 152, 65 and 153, 73
     - 222, 91 and 232, 100
     - 3.5, 3.4
     - 0.34
   * - thx_mux2_1
     - A0, A1 to X
     - 178, 232 and 179, 233
     - 264, 347 and 265, 349
     - 4.3, 4.2
     - 1.12
   * - thx_mux2_1
     - S to X
     - 248, 262
     - 364, 404
     - 7.8
     -
   * - thx_dff_1
     - CLK to Q
     - 412, 476
     - 621, 726
     - CLK 2.7, D 3.4
     - 2.25

The combinational arcs are simulated with the same gear steps as the
latch (doc/sdt.rst, section 4). On a multiplexer arc these were within
2.2% of steps held under a tenth of the input ramp and five times faster.
The Verilog models carry one specify delay for each arc, taken at 0.1 ns
and the third load of the typical table, or at the next heavier load where
the slow corner's table does not reach that delay.

4.1 Input edge
--------------

Every deck of the characteriser drives its inputs with the edge of a
library cell rather than a straight ramp, as a cell's input is driven in a
block. char/take_edge.py took the edge once from the extracted thx_inv_1 at
tt, driving four thx_inv_1 inputs from a 0.1 ns ramp, averaged its falling
and rising output, and wrote it to char/edge.toml in units of the 20% to
80% time from the 50% point. Each input of a deck is that edge scaled to the
table's slew. The edge starts 0.87 slews before its 50% point and ends 2.00
slews after it, where a straight ramp spans 0.83 slews on either side. Both
Liberty files carry the edge as normalized_driver_waveform, and the [models]
waveform of signoff/thoxgrid.toml gives the same points, so that the arcs
check simulates with it. The least pulse searches still shape their pulses
as trapezoids of straight ramps, because a pulse shorter than its edges is
built from the search's own variable there.

The d2 bench and the late-change bench of doc/sdt.rst build their inputs
with the same functions, so they drive the driver edge as well. The figures
of doc/sdt.rst sections 6.4 and 6.5 come from the runs that they name, made
with straight ramps before this change.

The driver edge made the tables slower. The table below gives the move at
0.1 ns input slew and 4 fF load at tt, one arc of each kind of cell, as
``python3 tools/table_shift.py`` printed it for the Liberty of commit ec4944d
(straight ramp) against that of section 4. A comparison of a straight-ramp
characteriser with the kit's own tables had found it 3% fast at the median
and up to 13% fast where input and output slews are alike, and the move
here is of that size.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Arc
     - Rise delay
     - Fall delay
     - Rise transition
     - Fall transition
   * - thx_inv_1, A to Y
     - +6.7%
     - +5.0%
     - +8.6%
     - +3.7%
   * - thx_inv_4, A to Y
     - +3.7%
     - +5.3%
     - +3.6%
     - -0.3%
   * - thx_buf_2, A to X
     - +4.1%
     - +6.1%
     - +2.3%
     - +3.1%
   * - thx_nand2_1, A to Y
     - +6.9%
     - +4.9%
     - +8.2%
     - +4.9%
   * - thx_nor2_1, A to Y
     - +6.0%
     - +4.7%
     - +3.6%
     - +4.6%
   * - thx_mux2_1, S to X
     - +2.2%
     - +1.0%
     - -0.1%
     - +0.1%
   * - thx_dff_1, CLK to Q
     - +1.8%
     - +1.5%
     - -0.1%
     - 0.0%
   * - thx_sdtlat_1, G to Q
     - +1.5%
     - +1.0%
     - 0.0%
     - +0.1%
   * - thx_sdtdff_1, CLK to Q
     - +0.9%
     - +0.9%
     - +0.1%
     - -0.1%

A cell whose output follows its input within about one input slew moves
most, because the edge's slow approach to the rail reaches the output's
50% point. The sequential cells move by 1% to 2%, because their clock to
output delay is many input slews long. Input capacitance and leakage did not
move at their printed precision.

5. Ties
=======

thx_tiehi and thx_tielo have an output and no input. Their Liberty cells
carry the constant function ("1" or "0"), the area and the leakage, and no
arc. The sign-off's logic check simulates each tie and finds its output
within 10% of the rail that the function names. Its arcs check has no arc
to simulate on a tie and says so in a note. The supplies of a tie have no
path between them, so ngspice gives a supply power of a few aW of either
sign, and the characteriser writes a leakage within 1 fW of zero as zero.
No check judges how many gates a tie can hold or how fast its output
recovers from a coupled edge. The block flow uses the ties through its tie
insertion (doc/block.rst).

6. thx_dff_1
============

thx_dff_1 is the reference flip-flop of the hardness study. It stores D on
the rising edge of CLK. The table gives its constraints from the
characterisation of commit 9cf1bc8, at 0.3 ns slews.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt (3.3 V, 25 C)
     - ss (3.0 V, 125 C)
   * - Setup, D rise and fall
     - 150 ps, 143 ps
     - 252 ps, 153 ps
   * - Hold, D rise and fall
     - -75 ps, 2 ps
     - -105 ps, -4 ps
   * - Least CLK pulse, high and low
     - 321 ps, 396 ps
     - 393 ps, 506 ps

Setup and hold follow the definitions of thx_sdtdff_1 (doc/sdt.rst,
section 6.5), and its Verilog model (verilog/thx_dff_1.v) has the same
form, with the delayed D stored on the delayed rising CLK, a
``$setuphold`` for each D edge and a ``$width`` on each CLK level.
