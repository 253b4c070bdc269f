.. ---------------------------------------------------------------------------
.. thx_sdtlat_1.rst
.. Datasheet of thx_sdtlat_1, written by tools/datasheets.py
.. ---------------------------------------------------------------------------

======================
thx_sdtlat_1 datasheet
======================

thx_sdtlat_1 (SDT latch, transparent while G = 1) is a double-height cell of
26 sites, 12.48 um wide, with 32 transistors.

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
     - 12.3
     - 12.0
     - -
     - -
   * - D2
     - input
     - 13.2
     - 12.9
     - -
     - -
   * - G
     - input, clock
     - 12.7
     - 12.4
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
     - 469, 530
     - 729, 841
     - 153, 118
     - 246, 188
   * - 0.1
     - 20
     - 753, 711
     - 1182, 1127
     - 510, 283
     - 818, 449
   * - 0.1
     - 40
     - 1086, 884
     - 1716, 1397
     - 966, 482
     - 1550, 759
   * - 0.5
     - 4
     - 567, 677
     - 860, 987
     - 161, 124
     - 249, 190
   * - 0.5
     - 20
     - 849, 861
     - 1312, 1272
     - 512, 287
     - 820, 449
   * - 0.5
     - 40
     - 1183, 1035
     - 1846, 1543
     - 968, 484
     - 1550, 759
   * - 1.2
     - 4
     - 640, 902
     - 1017, 1233
     - 176, 144
     - 267, 207
   * - 1.2
     - 20
     - 926, 1098
     - 1471, 1528
     - 520, 307
     - 822, 464
   * - 1.2
     - 40
     - 1260, 1277
     - 2003, 1802
     - 969, 498
     - 1549, 769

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
     - 469, 530
     - 729, 841
     - 153, 118
     - 246, 188
   * - 0.1
     - 20
     - 753, 711
     - 1182, 1127
     - 510, 283
     - 818, 449
   * - 0.1
     - 40
     - 1086, 884
     - 1716, 1397
     - 966, 482
     - 1550, 759
   * - 0.5
     - 4
     - 567, 677
     - 860, 987
     - 161, 124
     - 249, 190
   * - 0.5
     - 20
     - 849, 861
     - 1312, 1272
     - 512, 287
     - 820, 449
   * - 0.5
     - 40
     - 1183, 1035
     - 1846, 1543
     - 968, 484
     - 1550, 759
   * - 1.2
     - 4
     - 640, 902
     - 1017, 1233
     - 176, 144
     - 267, 207
   * - 1.2
     - 20
     - 926, 1098
     - 1471, 1528
     - 520, 307
     - 822, 464
   * - 1.2
     - 40
     - 1260, 1277
     - 2003, 1802
     - 969, 498
     - 1549, 769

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
     - 513, 547
     - 794, 866
     - 154, 119
     - 247, 190
   * - 0.1
     - 20
     - 799, 729
     - 1249, 1153
     - 511, 284
     - 818, 448
   * - 0.1
     - 40
     - 1133, 902
     - 1782, 1423
     - 969, 482
     - 1547, 759
   * - 0.5
     - 4
     - 559, 572
     - 880, 928
     - 155, 118
     - 246, 189
   * - 0.5
     - 20
     - 844, 754
     - 1335, 1214
     - 508, 283
     - 818, 447
   * - 0.5
     - 40
     - 1177, 926
     - 1868, 1484
     - 967, 480
     - 1549, 758
   * - 1.2
     - 4
     - 546, 539
     - 913, 950
     - 155, 119
     - 246, 189
   * - 1.2
     - 20
     - 831, 721
     - 1367, 1235
     - 509, 284
     - 813, 446
   * - 1.2
     - 40
     - 1165, 893
     - 1900, 1503
     - 963, 481
     - 1543, 756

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
     - 146, 246
     - 246, 367
   * - Setup of D1 before G falls, D1 rise and fall
     - 0.3
     - 218, 344
     - 287, 462
   * - Setup of D1 before G falls, D1 rise and fall
     - 3
     - 1926, 1896
     - 1997, 2173
   * - Setup of D2 before G falls, D2 rise and fall
     - 0.02
     - 146, 246
     - 246, 367
   * - Setup of D2 before G falls, D2 rise and fall
     - 0.3
     - 218, 344
     - 287, 462
   * - Setup of D2 before G falls, D2 rise and fall
     - 3
     - 1926, 1896
     - 1997, 2173
   * - Hold of D1 after G falls, D1 rise and fall
     - 0.02
     - -98, -130
     - -151, -183
   * - Hold of D1 after G falls, D1 rise and fall
     - 0.3
     - -131, -246
     - -201, -297
   * - Hold of D1 after G falls, D1 rise and fall
     - 3
     - -289, -1540
     - -555, -1662
   * - Hold of D2 after G falls, D2 rise and fall
     - 0.02
     - -98, -130
     - -151, -183
   * - Hold of D2 after G falls, D2 rise and fall
     - 0.3
     - -131, -246
     - -201, -297
   * - Hold of D2 after G falls, D2 rise and fall
     - 3
     - -289, -1540
     - -555, -1662
   * - Least pulse of G, high and low
     - 0.02
     - 264, -
     - 418, -
   * - Least pulse of G, high and low
     - 0.3
     - 314, -
     - 463, -
   * - Least pulse of G, high and low
     - 3
     - 2544, -
     - 2554, -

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
     - 1.26
     - 168
   * - Leakage, least and greatest state (pW)
     - 0.915, 1.95
     - 94.9, 214
   * - D1 to Q, Q rise and fall (fJ)
     - 22.4, 132.6
     - 17.8, 108.1
   * - D2 to Q, Q rise and fall (fJ)
     - 22.4, 132.6
     - 17.8, 108.1
   * - G to Q, Q rise and fall (fJ)
     - 62.2, 262.1
     - 50.1, 212.4
   * - D1 input while !G, rise and fall (fJ)
     - -6.8, 6.9
     - -5.8, 6.0
   * - D2 input while !G, rise and fall (fJ)
     - -6.8, 6.9
     - -5.8, 6.0
   * - G input, rise and fall (fJ)
     - -25.7, 110.8
     - -21.8, 88.1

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
     - 12.48 um, 26 sites
   * - Height
     - 7.56 um, double height
   * - Area
     - 94.35 um2
   * - LEF class
     - CORE
   * - Recipe kind
     - logic
   * - Placer seed of the recipe
     - 1
   * - Transistors
     - 32

The schematic cells/thx_sdtlat_1.cdl holds the devices below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Model
     - Devices
     - Widths (um)
     - Lengths (um)
   * - sg13_hv_nmos
     - 16
     - 0.40 to 0.64
     - 0.45
   * - sg13_hv_pmos
     - 16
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
