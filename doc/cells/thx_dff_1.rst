.. ---------------------------------------------------------------------------
.. thx_dff_1.rst
.. Datasheet of thx_dff_1, written by tools/datasheets.py
.. ---------------------------------------------------------------------------

===================
thx_dff_1 datasheet
===================

thx_dff_1 (master-slave flip-flop, rising edge, unhardened) is a
single-height cell of 30 sites, 14.40 um wide, with 24 transistors.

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
     - 2.7
     - 2.6
     - -
     - -
   * - D
     - input
     - 3.4
     - 3.3
     - -
     - -
   * - Q
     - output
     - -
     - -
     - 120
     - 120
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
     - 412, 476
     - 621, 726
     - 71, 57
     - 114, 86
   * - 0.1
     - 20
     - 551, 572
     - 842, 867
     - 260, 153
     - 414, 227
   * - 0.1
     - 40
     - 723, 673
     - 1112, 1013
     - 502, 280
     - 800, 413
   * - 0.5
     - 4
     - 475, 536
     - 719, 820
     - 71, 56
     - 114, 86
   * - 0.5
     - 20
     - 614, 631
     - 939, 961
     - 258, 153
     - 412, 227
   * - 0.5
     - 40
     - 785, 733
     - 1209, 1107
     - 500, 279
     - 798, 412
   * - 1.2
     - 4
     - 506, 562
     - 798, 895
     - 72, 57
     - 114, 86
   * - 1.2
     - 20
     - 645, 657
     - 1017, 1035
     - 259, 153
     - 411, 227
   * - 1.2
     - 40
     - 817, 759
     - 1287, 1182
     - 501, 280
     - 798, 412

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
     - 132, 89
     - 211, 149
   * - Setup of D before CLK rises, D rise and fall
     - 0.3
     - 129, 151
     - 224, 162
   * - Setup of D before CLK rises, D rise and fall
     - 3
     - 268, 897
     - 427, 724
   * - Hold of D after CLK rises, D rise and fall
     - 0.02
     - -41, 9
     - -76, 2
   * - Hold of D after CLK rises, D rise and fall
     - 0.3
     - -47, -5
     - -113, 30
   * - Hold of D after CLK rises, D rise and fall
     - 3
     - -164, -472
     - -214, -305
   * - Least pulse of CLK, high and low
     - 0.02
     - 195, 259
     - 295, 419
   * - Least pulse of CLK, high and low
     - 0.3
     - 308, 403
     - 380, 515
   * - Least pulse of CLK, high and low
     - 3
     - 2547, 2945
     - 2635, 2892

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
     - 2.25
     - 280
   * - Leakage, least and greatest state (pW)
     - 1.98, 2.62
     - 247, 349
   * - CLK to Q, Q rise and fall (fJ)
     - 86.9, 107.3
     - 70.1, 86.1
   * - CLK input, rise and fall (fJ)
     - 81.8, 121.9
     - 66.5, 99.0
   * - D input while !CLK, rise and fall (fJ)
     - 69.2, 118.5
     - 55.7, 94.9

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
     - thx_core, 0.48 um by 3.78 um
   * - Width
     - 14.40 um, 30 sites
   * - Height
     - 3.78 um, single height
   * - Area
     - 54.43 um2
   * - LEF class
     - CORE
   * - Recipe kind
     - logic
   * - Placer seed of the recipe
     - 8
   * - Transistors
     - 24

The schematic cells/thx_dff_1.cdl holds the devices below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Model
     - Devices
     - Widths (um)
     - Lengths (um)
   * - sg13_hv_nmos
     - 12
     - 0.40 to 0.64
     - 0.45
   * - sg13_hv_pmos
     - 12
     - 0.50 to 0.93
     - 0.45

The figure shows the layout, build/gds/thx_dff_1.gds, in the kit's layer
colours. ``make datasheets`` draws it into build/datasheets/thx_dff_1.png.

.. figure:: ../../build/datasheets/thx_dff_1.png
   :alt: Layout of thx_dff_1

   Layout of thx_dff_1

6. Sources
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
   * - build/lef/thx_dff_1.lef, committed as lef/thx_dff_1.lef
     - pins, class, width and height
     - ``make layout`` (build/generator/thxgen)
   * - build/lef/thoxgrid_sites.lef, committed as lef/thoxgrid_sites.lef
     - site
     - ``make layout`` (thxgen --sites)
   * - cells/thx_dff_1.cdl
     - description, ports and devices
     - source
   * - cells/thx_dff_1.recipe
     - kind, height and seed
     - source
   * - signoff/thoxgrid.toml
     - corners
     - source
   * - build/datasheets/thx_dff_1.png
     - layout picture
     - ``make datasheets`` (tools/layout_picture.py on build/gds/thx_dff_1.gds)
