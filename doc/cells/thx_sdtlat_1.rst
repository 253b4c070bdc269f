.. ---------------------------------------------------------------------------
.. thx_sdtlat_1.rst
.. Datasheet of thx_sdtlat_1, written by tools/datasheets.py
.. ---------------------------------------------------------------------------

======================
thx_sdtlat_1 datasheet
======================

thx_sdtlat_1 (SDT latch, transparent while G = 1) is a double-height cell of
30 sites, 14.40 um wide, with 40 transistors.

1. Function
===========

The cell is a latch. Its Liberty view passes D1 while G = 1 and holds while
G = 0 (enable G, data_in D1), and Q = IQ gives the stored value. The truth
table follows.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - G
     - D1
     - D2
     - Q
   * - 1
     - 0
     - 0
     - 0
   * - 1
     - 0
     - 1
     - outside the legal input
   * - 1
     - 1
     - 0
     - outside the legal input
   * - 1
     - 1
     - 1
     - 1
   * - 0
     - any
     - any
     - unchanged

The sign-off allows only the inputs for which !(D1 ^ D2) holds (key legal of
signoff/thoxgrid.toml), so D1 and D2 switch together, and the Liberty views
describe the cell on those inputs only. doc/sdt.rst tells how the cell holds
while they differ.

2. Pins
=======

The pins are the following, in the order of the schematic. Input
capacitances and the load limit of each output (max_capacitance) come from
the Liberty views.

.. list-table::
   :header-rows: 1
   :widths: 12 16 18 18 18 18

   * - Pin
     - Direction
     - Capacitance at tt (fF)
     - Capacitance at ss (fF)
     - Load limit at tt (fF)
     - Load limit at ss (fF)
   * - D1
     - input
     - 2.8
     - 2.7
     - -
     - -
   * - D2
     - input
     - 2.8
     - 2.7
     - -
     - -
   * - G
     - input, clock
     - 12.3
     - 12.0
     - -
     - -
   * - Q
     - output
     - -
     - -
     - 60
     - 60
   * - VDD
     - supply, power
     - -
     - -
     - -
     - -
   * - VSS
     - supply, ground
     - -
     - -
     - -
     - -

3. Timing
=========

The corners are tt (3.3 V, 25 C) and ss (3.0 V, 125 C). Delays run from 50%
of the supply on the input to 50% on the output, and transitions from 20% to
80% of the output edge. Each table gives the output's rise and fall at 3
input slews and 3 loads, read from the Liberty tables by bilinear
interpolation.

3.1 D1 to Q
-----------

The arc from D1 to Q gives the following, each entry as the rise and fall of
Q.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 20 20

   * - Slew (ns)
     - Load (fF)
     - Delay at tt (ps)
     - Delay at ss (ps)
     - Transition at tt (ps)
     - Transition at ss (ps)
   * - 0.1
     - 4
     - 713, 747
     - 1129, 1177
     - 157, 121
     - 251, 193
   * - 0.1
     - 20
     - 998, 936
     - 1584, 1474
     - 510, 290
     - 819, 458
   * - 0.1
     - 40
     - 1333, 1113
     - 2119, 1750
     - 966, 488
     - 1550, 768
   * - 0.5
     - 4
     - 738, 866
     - 1184, 1300
     - 156, 121
     - 252, 193
   * - 0.5
     - 20
     - 1023, 1055
     - 1640, 1597
     - 511, 290
     - 822, 458
   * - 0.5
     - 40
     - 1358, 1231
     - 2175, 1873
     - 968, 487
     - 1550, 767
   * - 1.2
     - 4
     - 725, 1030
     - 1208, 1461
     - 157, 121
     - 251, 193
   * - 1.2
     - 20
     - 1010, 1219
     - 1662, 1757
     - 509, 290
     - 817, 457
   * - 1.2
     - 40
     - 1345, 1395
     - 2196, 2032
     - 964, 486
     - 1545, 766

3.2 D2 to Q
-----------

The arc from D2 to Q gives the following, each entry as the rise and fall of
Q.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 20 20

   * - Slew (ns)
     - Load (fF)
     - Delay at tt (ps)
     - Delay at ss (ps)
     - Transition at tt (ps)
     - Transition at ss (ps)
   * - 0.1
     - 4
     - 713, 747
     - 1129, 1177
     - 157, 121
     - 251, 193
   * - 0.1
     - 20
     - 998, 936
     - 1584, 1474
     - 510, 290
     - 819, 458
   * - 0.1
     - 40
     - 1333, 1113
     - 2119, 1750
     - 966, 488
     - 1550, 768
   * - 0.5
     - 4
     - 738, 866
     - 1184, 1300
     - 156, 121
     - 252, 193
   * - 0.5
     - 20
     - 1023, 1055
     - 1640, 1597
     - 511, 290
     - 822, 458
   * - 0.5
     - 40
     - 1358, 1231
     - 2175, 1873
     - 968, 487
     - 1550, 767
   * - 1.2
     - 4
     - 725, 1030
     - 1208, 1461
     - 157, 121
     - 251, 193
   * - 1.2
     - 20
     - 1010, 1219
     - 1662, 1757
     - 509, 290
     - 817, 457
   * - 1.2
     - 40
     - 1345, 1395
     - 2196, 2032
     - 964, 486
     - 1545, 766

3.3 G rising to Q
-----------------

The arc from G to Q gives the following, each entry as the rise and fall of
Q.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 20 20

   * - Slew (ns)
     - Load (fF)
     - Delay at tt (ps)
     - Delay at ss (ps)
     - Transition at tt (ps)
     - Transition at ss (ps)
   * - 0.1
     - 4
     - 637, 650
     - 1007, 1033
     - 158, 122
     - 252, 194
   * - 0.1
     - 20
     - 923, 839
     - 1462, 1330
     - 512, 290
     - 816, 459
   * - 0.1
     - 40
     - 1257, 1016
     - 1997, 1606
     - 970, 487
     - 1550, 769
   * - 0.5
     - 4
     - 705, 699
     - 1112, 1118
     - 156, 122
     - 252, 193
   * - 0.5
     - 20
     - 990, 887
     - 1569, 1415
     - 511, 290
     - 822, 459
   * - 0.5
     - 40
     - 1324, 1064
     - 2104, 1691
     - 966, 488
     - 1550, 767
   * - 1.2
     - 4
     - 709, 703
     - 1170, 1176
     - 157, 123
     - 250, 195
   * - 1.2
     - 20
     - 993, 893
     - 1624, 1473
     - 508, 291
     - 818, 458
   * - 1.2
     - 40
     - 1327, 1070
     - 2158, 1748
     - 964, 488
     - 1546, 768

3.4 Timing checks
-----------------

The setup, hold and least pulse widths of the Liberty views are the
following, with the data and clock slews equal. A dash stands for a check
that the view does not hold.

.. list-table::
   :header-rows: 1
   :widths: 44 12 22 22

   * - Check
     - Slews (ns)
     - tt (ps)
     - ss (ps)
   * - Setup of D1 before G falls, D1 rise and fall
     - 0.02
     - 375, 374
     - 621, 593
   * - Setup of D1 before G falls, D1 rise and fall
     - 0.3
     - 367, 466
     - 604, 692
   * - Setup of D1 before G falls, D1 rise and fall
     - 3
     - 571, 1433
     - 666, 1704
   * - Setup of D2 before G falls, D2 rise and fall
     - 0.02
     - 375, 374
     - 621, 593
   * - Setup of D2 before G falls, D2 rise and fall
     - 0.3
     - 367, 466
     - 604, 692
   * - Setup of D2 before G falls, D2 rise and fall
     - 3
     - 571, 1433
     - 666, 1704
   * - Hold of D1 after G falls, D1 rise and fall
     - 0.02
     - -296, -291
     - -497, -461
   * - Hold of D1 after G falls, D1 rise and fall
     - 0.3
     - -311, -403
     - -483, -563
   * - Hold of D1 after G falls, D1 rise and fall
     - 3
     - 190, -716
     - -222, -1048
   * - Hold of D2 after G falls, D2 rise and fall
     - 0.02
     - -296, -291
     - -497, -461
   * - Hold of D2 after G falls, D2 rise and fall
     - 0.3
     - -311, -403
     - -483, -563
   * - Hold of D2 after G falls, D2 rise and fall
     - 3
     - 190, -716
     - -222, -1048
   * - Least pulse of G, high and low
     - 0.02
     - 322, -
     - 510, -
   * - Least pulse of G, high and low
     - 0.3
     - 347, -
     - 534, -
   * - Least pulse of G, high and low
     - 3
     - 2512, -
     - 2522, -

4. Power
========

Leakage is the mean over the input states (cell_leakage_power), with the
least and greatest state beside it. Energies are internal, per edge, at 0.1
ns input slew and 4 fF load, without the C V^2 of the load. A small negative
entry is charge that returns to the supply. The power figures are the
following.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - tt (3.3 V, 25 C)
     - ss (3.0 V, 125 C)
   * - Leakage, mean of the states (pW)
     - 2.57
     - 317
   * - Leakage, least and greatest state (pW)
     - 2.08, 3.12
     - 219, 380
   * - D1 to Q, Q rise and fall (fJ)
     - 206.1, 203.3
     - 165.9, 163.9
   * - D2 to Q, Q rise and fall (fJ)
     - 206.1, 203.3
     - 165.9, 163.9
   * - G to Q, Q rise and fall (fJ)
     - 343.1, 298.6
     - 274.8, 243.5
   * - D1 input while !G, rise and fall (fJ)
     - 31.9, 59.6
     - 25.3, 46.9
   * - D2 input while !G, rise and fall (fJ)
     - 31.9, 59.6
     - 25.3, 46.9
   * - G input, rise and fall (fJ)
     - -15.4, 113.2
     - -13.5, 90.6

5. Layout
=========

The generator drew the cell from its schematic and recipe on the template of
doc/template.rst. The LEF gives the size below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Site
     - thx_core_double, 0.48 um by 7.56 um
   * - Width
     - 14.40 um, 30 sites
   * - Height
     - 7.56 um, double height
   * - Area
     - 108.86 um2
   * - LEF class
     - CORE
   * - Recipe kind
     - logic
   * - Placer seed of the recipe
     - 17
   * - Transistors
     - 40

The schematic cells/thx_sdtlat_1.cdl holds the devices below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Model
     - Devices
     - Widths (um)
     - Lengths (um)
   * - sg13_hv_nmos
     - 20
     - 0.40 to 0.64
     - 0.45
   * - sg13_hv_pmos
     - 20
     - 0.50 to 0.93
     - 0.45

The figure shows the layout, build/gds/thx_sdtlat_1.gds, in the kit's layer
colours. ``make datasheets`` draws it into
build/datasheets/thx_sdtlat_1.png.

.. figure:: ../../build/datasheets/thx_sdtlat_1.png
   :alt: Layout of thx_sdtlat_1

   Layout of thx_sdtlat_1

6. Hardening
============

The recipe names 8 twin pairs. In a stored state where both twins of a pair
are off, the placer must put a transistor that is on between them. The
recipe also names 2 pairs of nets whose drains and wires the generator keeps
apart. The pairs are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Rule
     - Devices or nets
   * - Twin pairs
     - M1_1 and M2_1, M3_1 and M4_1, M5_1 and M6_1, M7_1 and M8_1, M1_2 and M2_2, M3_2 and M4_2, M5_2 and M6_2, M7_2 and M8_2
   * - Nets kept apart
     - A and B, QN1 and QN2

doc/sdt.rst gives the measured twin separation and keep-apart distances, the
figures of the hardness study and the circuit behind them.

7. Sources
==========

tools/datasheets.py generates this page, so a change belongs in the files
below and not here. ``make`` writes the page to build/doc/cells/ from the
built views, ``make views`` copies it to doc/cells/, and every landing
compares the two byte for byte. The page takes its figures from the
following files.

.. list-table::
   :header-rows: 1
   :widths: 36 30 34

   * - File
     - Figures
     - Made by
   * - build/lib/thoxgrid_tt_3p30V_25C.lib, committed as lib/thoxgrid_tt_3p30V_25C.lib
     - function, pin capacitance, timing and power at tt
     - ``make characterise`` (char/characterise.py on the netlist of ``signoff extract``)
   * - build/lib/thoxgrid_ss_3p00V_125C.lib, committed as lib/thoxgrid_ss_3p00V_125C.lib
     - function, pin capacitance, timing and power at ss
     - ``make characterise`` (char/characterise.py on the netlist of ``signoff extract``)
   * - build/lef/thx_sdtlat_1.lef, committed as lef/thx_sdtlat_1.lef
     - pins, class, width and height
     - ``make layout`` (build/generator/thxgen)
   * - build/lef/thoxgrid_sites.lef, committed as lef/thoxgrid_sites.lef
     - site
     - ``make layout`` (thxgen --sites)
   * - cells/thx_sdtlat_1.cdl
     - description, ports and devices
     - source
   * - cells/thx_sdtlat_1.recipe
     - kind, height, seed, twin pairs and nets kept apart
     - source
   * - signoff/thoxgrid.toml
     - corners and legal input
     - source
   * - build/datasheets/thx_sdtlat_1.png
     - layout picture
     - ``make datasheets`` (tools/layout_picture.py on build/gds/thx_sdtlat_1.gds)
