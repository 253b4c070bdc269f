.. ---------------------------------------------------------------------------
.. comparison.rst
.. thoxgrid cells beside the kit's thin-oxide cells
.. ---------------------------------------------------------------------------

==========================================
thoxgrid beside the kit's thin-oxide cells
==========================================

Each thoxgrid cell stands here beside the thin-oxide sg13g2 cell of the same
function and drive, thoxgrid at 3.3 V and 25 C from
thoxgrid_tt_3p30V_25C.lib and the kit at 1.2 V and 25 C from
sg13g2_stdcell_typ_1p20V_25C.lib. tools/comparison.py writes this page from
the two Liberty files, and it is written anew whenever either of them
changes, so it is not edited by hand.

thx_dff_1 and thx_sdtdff_1 stand beside sg13g2_dfrbpq_1, the kit's nearest
flip-flop, which also has an active-low reset, RESET_B, that they lack.
thx_sdtlat_1 stands beside sg13g2_dlhq_1, the kit's plain latch, transparent
while GATE = 1, and each of its data inputs D1 and D2 is set beside the
kit's D. The kit has no tap cell, so thx_tap stands alone.

1. Libraries
============

The two files are the following. Their delay and slew thresholds are the
same, so their delays compare directly. The script stops on two files whose
thresholds differ.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - thoxgrid
     - Kit
   * - Liberty file
     - thoxgrid_tt_3p30V_25C.lib
     - sg13g2_stdcell_typ_1p20V_25C.lib
   * - Supply (V)
     - 3.3
     - 1.2
   * - Temperature (C)
     - 25
     - 25
   * - Time unit
     - 1ns
     - 1ns
   * - Capacitance unit
     - 1pf
     - 1pf
   * - Leakage unit
     - 1pW
     - 1pW
   * - Energy unit
     - 1pJ
     - 1pJ
   * - Input threshold, rise and fall
     - 50%, 50%
     - 50%, 50%
   * - Output threshold, rise and fall
     - 50%, 50%
     - 50%, 50%
   * - Rising slew
     - 20% to 80%
     - 20% to 80%
   * - Falling slew
     - 20% to 80%
     - 20% to 80%

Liberty has no energy unit, and the script reads internal energy in the
capacitance unit times the square of the voltage unit. The page gives delays
in ps, capacitances in fF, leakage in pW and energies in fJ, converted from
each file's units.

2. Comparison point
===================

Delays and energies are read at an input slew of 0.1 ns and an output load
of 0.01 pF. Each table is interpolated bilinearly between its grid points,
as a timing tool reads it. The point lies inside every table that the page
reads in both files, and the script refuses a point outside one rather than
extrapolate. The slew is that of the datasheet of the core cells
(doc/cells.rst), and the load is about three inputs of either library.

Around the point the load axes step at their widest from 1 fF to 93.6 fF in
the kit (sg13g2_inv_4) and from 8 fF to 20 fF in thoxgrid (thx_inv_1).

3. Area and leakage
===================

The area is each cell's area attribute in square micrometres, and the
leakage its cell_leakage_power, where a cell without one takes the library's
default.

.. list-table::
   :header-rows: 1
   :widths: 18 20 15 15 16 16

   * - Cell
     - Kit cell
     - Area (um2)
     - Kit's area (um2)
     - Leakage (pW)
     - Kit's leakage (pW)
   * - thx_inv_1
     - sg13g2_inv_1
     - 5.44
     - 5.44
     - 0.32
     - 63.00
   * - thx_inv_4
     - sg13g2_inv_4
     - 16.33
     - 10.89
     - 1.27
     - 251.89
   * - thx_buf_2
     - sg13g2_buf_2
     - 12.70
     - 9.07
     - 0.95
     - 181.54
   * - thx_nand2_1
     - sg13g2_nand2_1
     - 9.07
     - 7.26
     - 0.32
     - 81.25
   * - thx_nor2_1
     - sg13g2_nor2_1
     - 9.07
     - 7.26
     - 0.34
     - 82.92
   * - thx_mux2_1
     - sg13g2_mux2_1
     - 21.77
     - 18.14
     - 1.12
     - 246.34
   * - thx_tiehi
     - sg13g2_tiehi
     - 5.44
     - 7.26
     - 0.00
     - 58.07
   * - thx_tielo
     - sg13g2_tielo
     - 5.44
     - 7.26
     - 0.00
     - 57.85
   * - thx_dff_1
     - sg13g2_dfrbpq_1
     - 54.43
     - 48.99
     - 2.25
     - 510.52
   * - thx_sdtdff_1
     - sg13g2_dfrbpq_1
     - 214.10
     - 48.99
     - 3.52
     - 510.52
   * - thx_sdtlat_1
     - sg13g2_dlhq_1
     - 108.86
     - 30.84
     - 2.57
     - 368.54
   * - thx_fill_1
     - sg13g2_fill_1
     - 1.81
     - 1.81
     - 0.00
     - 0.00
   * - thx_fill_2
     - sg13g2_fill_2
     - 3.63
     - 3.63
     - 0.00
     - 0.00
   * - thx_tap
     - none
     - 3.63
     - none
     - 0.00
     - none

4. Input capacitance
====================

Each input's capacitance attribute stands beside that of the kit's pin of
the same role.

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 14 28

   * - Cell
     - Pin
     - Input (fF)
     - Kit's pin
     - Kit's input (fF)
   * - thx_inv_1
     - A
     - 3.35
     - A
     - 2.87
   * - thx_inv_4
     - A
     - 13.61
     - A
     - 11.22
   * - thx_buf_2
     - A
     - 3.56
     - A
     - 2.62
   * - thx_nand2_1
     - A
     - 3.37
     - A
     - 2.89
   * - thx_nand2_1
     - B
     - 3.24
     - B
     - 2.98
   * - thx_nor2_1
     - A
     - 3.54
     - A
     - 3.04
   * - thx_nor2_1
     - B
     - 3.39
     - B
     - 2.92
   * - thx_mux2_1
     - A0
     - 4.29
     - A0
     - 2.78
   * - thx_mux2_1
     - A1
     - 4.22
     - A1
     - 2.88
   * - thx_mux2_1
     - S
     - 7.83
     - S
     - 5.05
   * - thx_dff_1
     - CLK
     - 2.73
     - CLK
     - 2.77
   * - thx_dff_1
     - D
     - 3.41
     - D
     - 1.42
   * - thx_sdtdff_1
     - CLK
     - 30.08
     - CLK
     - 2.77
   * - thx_sdtdff_1
     - D
     - 3.51
     - D
     - 1.42
   * - thx_sdtlat_1
     - D1
     - 2.82
     - D
     - 2.28
   * - thx_sdtlat_1
     - D2
     - 2.83
     - D
     - 2.28
   * - thx_sdtlat_1
     - G
     - 12.30
     - GATE
     - 2.28

5. Delay
========

The table gives cell rise and cell fall at the comparison point. A gate with
more than one input gives its slowest arc for each edge, over every input
and, in the kit, over every state condition of an arc, and section 7 names
that arc. The flip-flops give CLK to Q and the latch its enable to Q, each
at the rising edge of the clock or enable.

.. list-table::
   :header-rows: 1
   :widths: 18 22 15 15 15 15

   * - Cell
     - Arc
     - Rise (ps)
     - Kit's rise (ps)
     - Fall (ps)
     - Kit's fall (ps)
   * - thx_inv_1
     - A to Y
     - 149
     - 76
     - 94
     - 72
   * - thx_inv_4
     - A to Y
     - 78
     - 41
     - 45
     - 41
   * - thx_buf_2
     - A to X
     - 153
     - 109
     - 174
     - 111
   * - thx_nand2_1
     - A, B to Y
     - 166
     - 86
     - 133
     - 103
   * - thx_nor2_1
     - A, B to Y
     - 255
     - 122
     - 108
     - 81
   * - thx_mux2_1
     - A0, A1, S to X
     - 302
     - 178
     - 306
     - 199
   * - thx_dff_1
     - CLK to Q
     - 465
     - 221
     - 516
     - 215
   * - thx_sdtdff_1
     - CLK to Q
     - 833
     - 221
     - 817
     - 215
   * - thx_sdtlat_1
     - G to Q, kit's GATE to Q
     - 749
     - 212
     - 732
     - 219

A thick-oxide cell at 3.3 V is slower than a thin-oxide cell at 1.2 V. Its
oxide is 7.4 nm thick against 2.2 nm (TOXO of sg13_hv_nmos and sg13_lv_nmos
in the kit's sg13g2_moshv_parm.lib and sg13g2_moslv_parm.lib), so with its
higher threshold and its 0.45 um channel a device at 3.3 V drives about the
same current per micrometre of width as a 0.13 um thin-oxide device at 1.2
V, at most a third more in ngspice on the kit's tt models, while each edge
must swing 2.75 times the voltage.

6. Energy
=========

The energy of one output edge is read at the comparison point from the
internal power tables of the output pin, rise_power for a rising output and
fall_power for a falling one, over the arcs of section 5, and a gate with
more than one input gives its greatest. Internal energy leaves out the
energy that charges the load, C V squared, which at 3.3 V is 7.6 times that
at 1.2 V. A thoxgrid fall energy can be slightly negative, as the header of
its Liberty file explains.

.. list-table::
   :header-rows: 1
   :widths: 18 22 15 15 15 15

   * - Cell
     - Arc
     - Rise (fJ)
     - Kit's rise (fJ)
     - Fall (fJ)
     - Kit's fall (fJ)
   * - thx_inv_1
     - A to Y
     - 27.41
     - 1.60
     - -5.73
     - 1.56
   * - thx_inv_4
     - A to Y
     - 113.17
     - 5.66
     - -25.86
     - 4.70
   * - thx_buf_2
     - A to X
     - 42.16
     - 9.59
     - 87.32
     - 9.38
   * - thx_nand2_1
     - A, B to Y
     - 41.18
     - 1.83
     - -1.95
     - 3.98
   * - thx_nor2_1
     - A, B to Y
     - 42.83
     - 4.23
     - -2.33
     - 1.86
   * - thx_mux2_1
     - A0, A1, S to X
     - 69.75
     - 9.34
     - 102.92
     - 9.52
   * - thx_dff_1
     - CLK to Q
     - 86.75
     - 24.83
     - 106.93
     - 25.83
   * - thx_sdtdff_1
     - CLK to Q
     - 386.56
     - 24.83
     - 325.98
     - 25.83
   * - thx_sdtlat_1
     - G to Q, kit's GATE to Q
     - 344.00
     - 12.38
     - 299.72
     - 13.69

7. Arcs behind the figures
==========================

The table names the input that gives each figure of sections 5 and 6 for the
gates with more than one input. A condition in brackets is the state under
which the kit's arc is characterised.

.. list-table::
   :header-rows: 1
   :widths: 25 25 20 30

   * - Cell
     - Figure
     - Input
     - Kit's input
   * - thx_nand2_1
     - Cell rise
     - B
     - B
   * - thx_nand2_1
     - Cell fall
     - A
     - B
   * - thx_nand2_1
     - Rise energy
     - B
     - B
   * - thx_nand2_1
     - Fall energy
     - A
     - B
   * - thx_nor2_1
     - Cell rise
     - B
     - A
   * - thx_nor2_1
     - Cell fall
     - B
     - A
   * - thx_nor2_1
     - Rise energy
     - B
     - A
   * - thx_nor2_1
     - Fall energy
     - B
     - A
   * - thx_mux2_1
     - Cell rise
     - S
     - S (A0 * !A1)
   * - thx_mux2_1
     - Cell fall
     - S
     - S (A0 * !A1)
   * - thx_mux2_1
     - Rise energy
     - S
     - S (A0 * !A1)
   * - thx_mux2_1
     - Fall energy
     - S
     - S (A0 * !A1)
