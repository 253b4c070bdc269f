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
     - 28
     - 13.44
     - none; sg13g2_dfrbpq_1, which also has a reset, is 12.96

2. Width
========

Each cell is the narrowest that the generator found on the template. A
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
  have three breaks of two columns each, 31 columns and 28 sites. That is
  one site more than sg13g2_dfrbpq_1, which has a reset and 0.13 um gates.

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
