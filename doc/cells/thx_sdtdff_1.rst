.. ---------------------------------------------------------------------------
.. thx_sdtdff_1.rst
.. Datasheet of thx_sdtdff_1, written by tools/datasheets.py
.. ---------------------------------------------------------------------------

======================
thx_sdtdff_1 datasheet
======================

thx_sdtdff_1 (SDT flip-flop, rising edge, with the D2 delay chain) is a
double-height cell of 59 sites, 28.32 um wide, with 70 transistors.

1. Function
===========

The cell is a flip-flop. Its Liberty view stores D at the rising edge of CLK
(clocked_on CLK, next_state D), and Q = IQ gives the stored value. The truth
table follows.

.. list-table::
   :header-rows: 1
   :widths: 33 33 33

   * - CLK
     - D
     - Q
   * - rising
     - 0
     - 0
   * - rising
     - 1
     - 1
   * - 0, 1 or falling
     - any
     - unchanged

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
   * - CLK
     - input, clock
     - 30.1
     - 29.5
     - -
     - -
   * - D
     - input
     - 3.5
     - 3.4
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

3.1 CLK rising to Q
-------------------

The arc from CLK to Q gives the following, each entry as the rise and fall
of Q.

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
     - 718, 727
     - 1150, 1165
     - 162, 129
     - 260, 208
   * - 0.1
     - 20
     - 1008, 930
     - 1613, 1486
     - 513, 303
     - 825, 480
   * - 0.1
     - 40
     - 1343, 1114
     - 2147, 1773
     - 970, 501
     - 1546, 787
   * - 0.5
     - 4
     - 782, 778
     - 1247, 1249
     - 162, 130
     - 258, 208
   * - 0.5
     - 20
     - 1071, 980
     - 1710, 1569
     - 513, 303
     - 824, 480
   * - 0.5
     - 40
     - 1407, 1163
     - 2244, 1856
     - 970, 500
     - 1547, 787
   * - 1.2
     - 4
     - 778, 796
     - 1298, 1317
     - 162, 131
     - 257, 208
   * - 1.2
     - 20
     - 1068, 998
     - 1760, 1636
     - 513, 303
     - 821, 480
   * - 1.2
     - 40
     - 1403, 1180
     - 2295, 1921
     - 964, 499
     - 1548, 786

3.2 Timing checks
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
   * - Setup of D before CLK rises, D rise and fall
     - 0.02
     - 2256, 2112
     - 3679, 3367
   * - Setup of D before CLK rises, D rise and fall
     - 0.3
     - 2243, 2204
     - 3680, 3527
   * - Setup of D before CLK rises, D rise and fall
     - 3
     - 2686, 3888
     - 4133, 4953
   * - Hold of D after CLK rises, D rise and fall
     - 0.02
     - -139, -206
     - -239, -343
   * - Hold of D after CLK rises, D rise and fall
     - 0.3
     - -262, -396
     - -297, -555
   * - Hold of D after CLK rises, D rise and fall
     - 3
     - -534, -1362
     - -743, -1598
   * - Least pulse of CLK, high and low
     - 0.02
     - 370, 1086
     - 624, 1753
   * - Least pulse of CLK, high and low
     - 0.3
     - 404, 1060
     - 606, 1705
   * - Least pulse of CLK, high and low
     - 3
     - 2528, 3091
     - 2631, 3250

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
     - 3.52
     - 460
   * - Leakage, least and greatest state (pW)
     - 2.60, 4.51
     - 319, 635
   * - CLK to Q, Q rise and fall (fJ)
     - 385.6, 324.9
     - 309.7, 270.1
   * - CLK input, rise and fall (fJ)
     - -69.1, 244.5
     - -59.2, 200.1
   * - D input while !CLK, rise and fall (fJ)
     - 520.8, 637.6
     - 420.1, 507.5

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
     - 28.32 um, 59 sites
   * - Height
     - 7.56 um, double height
   * - Area
     - 214.10 um2
   * - LEF class
     - CORE
   * - Recipe kind
     - logic
   * - Placer seed of the recipe
     - 2
   * - Transistors
     - 70

The schematic cells/thx_sdtdff_1.cdl holds the devices below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Model
     - Devices
     - Widths (um)
     - Lengths (um)
   * - sg13_hv_nmos
     - 35
     - 0.30 to 0.64
     - 0.45, 1.50
   * - sg13_hv_pmos
     - 35
     - 0.30 to 0.93
     - 0.45, 1.50

The figure shows the layout, build/gds/thx_sdtdff_1.gds, in the kit's layer
colours. ``make datasheets`` draws it into
build/datasheets/thx_sdtdff_1.png.

.. figure:: ../../build/datasheets/thx_sdtdff_1.png
   :alt: Layout of thx_sdtdff_1

   Layout of thx_sdtdff_1

6. Hardening
============

The recipe names 16 twin pairs. In a stored state where both twins of a pair
are off, the placer must put a transistor that is on between them. The
recipe also names 8 pairs of nets whose drains and wires the generator keeps
apart. The pairs are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Rule
     - Devices or nets
   * - Twin pairs
     - MM_1_1 and MM_2_1, MM_3_1 and MM_4_1, MM_5_1 and MM_6_1, MM_7_1 and MM_8_1, MM_1_2 and MM_2_2, MM_3_2 and MM_4_2, MM_5_2 and MM_6_2, MM_7_2 and MM_8_2, MS_1_1 and MS_2_1, MS_3_1 and MS_4_1, MS_5_1 and MS_6_1, MS_7_1 and MS_8_1, MS_1_2 and MS_2_2, MS_3_2 and MS_4_2, MS_5_2 and MS_6_2, MS_7_2 and MS_8_2
   * - Nets kept apart
     - M_A and M_B, M_QN1 and M_QN2, M_GN1 and M_GN2, M_D1 and M_D2, S_A and S_B, S_QN1 and S_QN2, S_GN1 and S_GN2, S_D1 and S_D2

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
   * - build/lef/thx_sdtdff_1.lef, committed as lef/thx_sdtdff_1.lef
     - pins, class, width and height
     - ``make layout`` (build/generator/thxgen)
   * - build/lef/thoxgrid_sites.lef, committed as lef/thoxgrid_sites.lef
     - site
     - ``make layout`` (thxgen --sites)
   * - cells/thx_sdtdff_1.cdl
     - description, ports and devices
     - source
   * - cells/thx_sdtdff_1.recipe
     - kind, height, seed, twin pairs and nets kept apart
     - source
   * - signoff/thoxgrid.toml
     - corners
     - source
   * - build/datasheets/thx_sdtdff_1.png
     - layout picture
     - ``make datasheets`` (tools/layout_picture.py on build/gds/thx_sdtdff_1.gds)
