.. ---------------------------------------------------------------------------
.. thx_nor2_1.rst
.. Datasheet of thx_nor2_1, written by tools/datasheets.py
.. ---------------------------------------------------------------------------

====================
thx_nor2_1 datasheet
====================

thx_nor2_1 (two-input NOR, drive 1) is a single-height cell of 5 sites, 2.40
um wide, with 4 transistors.

1. Function
===========

The Liberty function of the cell is Y = !(A | B), with the truth table
below.

.. list-table::
   :header-rows: 1
   :widths: 33 33 33

   * - A
     - B
     - Y
   * - 0
     - 0
     - 1
   * - 0
     - 1
     - 0
   * - 1
     - 0
     - 0
   * - 1
     - 1
     - 0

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
   * - A
     - input
     - 3.5
     - 3.4
     - -
     - -
   * - B
     - input
     - 3.4
     - 3.3
     - -
     - -
   * - Y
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
interpolation. A negative delay means that the output crosses its threshold
before a slow input edge does, which a light load allows.

3.1 A to Y
----------

The arc from A to Y gives the following, each entry as the rise and fall of
Y.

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
     - 152, 65
     - 221, 91
     - 148, 55
     - 233, 70
   * - 0.1
     - 20
     - 419, 154
     - 651, 212
     - 514, 151
     - 826, 216
   * - 0.1
     - 40
     - 751, 255
     - 1180, 355
     - 974, 280
     - 1562, 409
   * - 0.5
     - 4
     - 292, 63
     - 361, 128
     - 201, 128
     - 292, 150
   * - 0.5
     - 20
     - 583, 223
     - 804, 326
     - 548, 243
     - 843, 303
   * - 0.5
     - 40
     - 909, 361
     - 1327, 498
     - 989, 361
     - 1563, 472
   * - 1.2
     - 4
     - 498, -1
     - 560, 106
     - 275, 217
     - 370, 257
   * - 1.2
     - 20
     - 844, 236
     - 1073, 405
     - 652, 385
     - 949, 460
   * - 1.2
     - 40
     - 1201, 432
     - 1614, 645
     - 1079, 525
     - 1631, 643

3.2 B to Y
----------

The arc from B to Y gives the following, each entry as the rise and fall of
Y.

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
     - 153, 73
     - 232, 100
     - 147, 63
     - 232, 81
   * - 0.1
     - 20
     - 422, 160
     - 662, 220
     - 513, 159
     - 826, 227
   * - 0.1
     - 40
     - 753, 261
     - 1190, 364
     - 975, 289
     - 1560, 421
   * - 0.5
     - 4
     - 252, 87
     - 312, 153
     - 195, 145
     - 278, 169
   * - 0.5
     - 20
     - 524, 236
     - 742, 340
     - 537, 254
     - 838, 315
   * - 0.5
     - 40
     - 847, 371
     - 1265, 509
     - 983, 370
     - 1562, 483
   * - 1.2
     - 4
     - 417, 47
     - 461, 158
     - 283, 252
     - 363, 290
   * - 1.2
     - 20
     - 719, 267
     - 916, 433
     - 617, 403
     - 906, 476
   * - 1.2
     - 40
     - 1050, 453
     - 1439, 665
     - 1047, 537
     - 1605, 655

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
     - 0.336
     - 49.9
   * - Leakage, least and greatest state (pW)
     - 0.205, 0.510
     - 33.0, 75.5
   * - A to Y, Y rise and fall (fJ)
     - 34.3, -4.1
     - 27.7, -3.5
   * - B to Y, Y rise and fall (fJ)
     - 42.3, -2.1
     - 34.3, -1.6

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
     - 2.40 um, 5 sites
   * - Height
     - 3.78 um, single height
   * - Area
     - 9.07 um2
   * - LEF class
     - CORE
   * - Recipe kind
     - logic
   * - Placer seed of the recipe
     - 1
   * - Transistors
     - 4

The schematic cells/thx_nor2_1.cdl holds the devices below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Model
     - Devices
     - Widths (um)
     - Lengths (um)
   * - sg13_hv_nmos
     - 2
     - 0.64
     - 0.45
   * - sg13_hv_pmos
     - 2
     - 0.93
     - 0.45

The figure shows the layout, build/gds/thx_nor2_1.gds, in the kit's layer
colours. ``make datasheets`` draws it into build/datasheets/thx_nor2_1.png.

.. figure:: ../../build/datasheets/thx_nor2_1.png
   :alt: Layout of thx_nor2_1

   Layout of thx_nor2_1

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
   * - build/lef/thx_nor2_1.lef, committed as lef/thx_nor2_1.lef
     - pins, class, width and height
     - ``make layout`` (build/generator/thxgen)
   * - build/lef/thoxgrid_sites.lef, committed as lef/thoxgrid_sites.lef
     - site
     - ``make layout`` (thxgen --sites)
   * - cells/thx_nor2_1.cdl
     - description, ports and devices
     - source
   * - cells/thx_nor2_1.recipe
     - kind, height and seed
     - source
   * - signoff/thoxgrid.toml
     - corners
     - source
   * - build/datasheets/thx_nor2_1.png
     - layout picture
     - ``make datasheets`` (tools/layout_picture.py on build/gds/thx_nor2_1.gds)
