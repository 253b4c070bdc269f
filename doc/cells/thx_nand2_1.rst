.. ---------------------------------------------------------------------------
.. thx_nand2_1.rst
.. Datasheet of thx_nand2_1, written by tools/datasheets.py
.. ---------------------------------------------------------------------------

=====================
thx_nand2_1 datasheet
=====================

thx_nand2_1 (two-input NAND, drive 1) is a single-height cell of 5 sites,
2.40 um wide, with 4 transistors.

1. Function
===========

The Liberty function of the cell is Y = !(A & B), with the truth table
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
     - 1
   * - 1
     - 0
     - 1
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
     - 3.4
     - 3.2
     - -
     - -
   * - B
     - input
     - 3.2
     - 3.1
     - -
     - -
   * - Y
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
     - 100, 82
     - 137, 119
     - 82, 76
     - 120, 108
   * - 0.1
     - 20
     - 243, 212
     - 358, 314
     - 267, 236
     - 422, 366
   * - 0.1
     - 40
     - 415, 368
     - 629, 554
     - 509, 448
     - 809, 699
   * - 0.5
     - 4
     - 199, 116
     - 241, 182
     - 150, 148
     - 193, 184
   * - 0.5
     - 20
     - 395, 304
     - 518, 439
     - 338, 312
     - 476, 428
   * - 0.5
     - 40
     - 584, 483
     - 798, 691
     - 554, 501
     - 835, 728
   * - 1.2
     - 4
     - 326, 118
     - 366, 227
     - 245, 245
     - 298, 294
   * - 1.2
     - 20
     - 583, 379
     - 725, 571
     - 465, 449
     - 618, 573
   * - 1.2
     - 40
     - 822, 608
     - 1063, 886
     - 699, 649
     - 967, 872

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
     - 113, 80
     - 154, 120
     - 95, 72
     - 140, 106
   * - 0.1
     - 20
     - 252, 208
     - 373, 315
     - 280, 235
     - 445, 366
   * - 0.1
     - 40
     - 423, 363
     - 642, 554
     - 522, 448
     - 831, 699
   * - 0.5
     - 4
     - 227, 92
     - 274, 158
     - 164, 141
     - 214, 173
   * - 0.5
     - 20
     - 411, 262
     - 538, 395
     - 350, 291
     - 496, 410
   * - 0.5
     - 40
     - 597, 431
     - 814, 642
     - 566, 482
     - 852, 717
   * - 1.2
     - 4
     - 382, 66
     - 424, 172
     - 257, 234
     - 315, 279
   * - 1.2
     - 20
     - 615, 300
     - 757, 481
     - 475, 414
     - 636, 529
   * - 1.2
     - 40
     - 845, 506
     - 1086, 769
     - 709, 601
     - 984, 824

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
     - 0.315
     - 36.8
   * - Leakage, least and greatest state (pW)
     - 0.0453, 0.768
     - 4.76, 109
   * - A to Y, Y rise and fall (fJ)
     - 30.7, -2.1
     - 24.1, -1.6
   * - B to Y, Y rise and fall (fJ)
     - 41.7, -2.6
     - 32.6, -1.7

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

The schematic cells/thx_nand2_1.cdl holds the devices below.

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

The figure shows the layout, build/gds/thx_nand2_1.gds, in the kit's layer
colours. ``make datasheets`` draws it into build/datasheets/thx_nand2_1.png.

.. figure:: ../../build/datasheets/thx_nand2_1.png
   :alt: Layout of thx_nand2_1

   Layout of thx_nand2_1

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
   * - build/lef/thx_nand2_1.lef, committed as lef/thx_nand2_1.lef
     - pins, class, width and height
     - ``make layout`` (build/generator/thxgen)
   * - build/lef/thoxgrid_sites.lef, committed as lef/thoxgrid_sites.lef
     - site
     - ``make layout`` (thxgen --sites)
   * - cells/thx_nand2_1.cdl
     - description, ports and devices
     - source
   * - cells/thx_nand2_1.recipe
     - kind, height and seed
     - source
   * - signoff/thoxgrid.toml
     - corners
     - source
   * - build/datasheets/thx_nand2_1.png
     - layout picture
     - ``make datasheets`` (tools/layout_picture.py on build/gds/thx_nand2_1.gds)
