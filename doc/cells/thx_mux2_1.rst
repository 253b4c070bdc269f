.. ---------------------------------------------------------------------------
.. thx_mux2_1.rst
.. Datasheet of thx_mux2_1, written by tools/datasheets.py
.. ---------------------------------------------------------------------------

====================
thx_mux2_1 datasheet
====================

thx_mux2_1 (two-input multiplexer, drive 1) is a single-height cell of 12
sites, 5.76 um wide, with 12 transistors.

1. Function
===========

The Liberty function of the cell is X = (A0 & !S) | (A1 & S), with the truth
table below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - A0
     - A1
     - S
     - X
   * - 0
     - 0
     - 0
     - 0
   * - 0
     - 0
     - 1
     - 0
   * - 0
     - 1
     - 0
     - 0
   * - 0
     - 1
     - 1
     - 1
   * - 1
     - 0
     - 0
     - 1
   * - 1
     - 0
     - 1
     - 0
   * - 1
     - 1
     - 0
     - 1
   * - 1
     - 1
     - 1
     - 1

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
   * - A0
     - input
     - 4.3
     - 4.2
     - -
     - -
   * - A1
     - input
     - 4.2
     - 4.1
     - -
     - -
   * - S
     - input
     - 7.8
     - 7.6
     - -
     - -
   * - X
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

3.1 A0 to X
-----------

The arc from A0 to X gives the following, each entry as the rise and fall of
X.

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
     - 178, 232
     - 263, 347
     - 75, 68
     - 119, 104
   * - 0.1
     - 20
     - 320, 335
     - 487, 501
     - 262, 171
     - 417, 258
   * - 0.1
     - 40
     - 491, 440
     - 757, 653
     - 505, 295
     - 804, 439
   * - 0.5
     - 4
     - 221, 365
     - 341, 481
     - 83, 80
     - 127, 115
   * - 0.5
     - 20
     - 363, 472
     - 565, 637
     - 266, 180
     - 418, 266
   * - 0.5
     - 40
     - 534, 578
     - 835, 790
     - 503, 301
     - 802, 443
   * - 1.2
     - 4
     - 221, 559
     - 390, 674
     - 95, 97
     - 142, 133
   * - 1.2
     - 20
     - 366, 675
     - 616, 836
     - 276, 196
     - 428, 280
   * - 1.2
     - 40
     - 538, 782
     - 886, 992
     - 510, 313
     - 803, 456

3.2 A1 to X
-----------

The arc from A1 to X gives the following, each entry as the rise and fall of
X.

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
     - 179, 233
     - 265, 349
     - 75, 68
     - 119, 104
   * - 0.1
     - 20
     - 321, 337
     - 488, 503
     - 262, 172
     - 417, 258
   * - 0.1
     - 40
     - 492, 441
     - 758, 655
     - 505, 295
     - 804, 439
   * - 0.5
     - 4
     - 222, 366
     - 342, 483
     - 83, 80
     - 127, 116
   * - 0.5
     - 20
     - 363, 473
     - 565, 639
     - 266, 181
     - 418, 266
   * - 0.5
     - 40
     - 534, 579
     - 836, 792
     - 503, 301
     - 802, 443
   * - 1.2
     - 4
     - 221, 560
     - 391, 676
     - 95, 97
     - 142, 133
   * - 1.2
     - 20
     - 366, 676
     - 616, 838
     - 276, 197
     - 428, 280
   * - 1.2
     - 40
     - 539, 783
     - 887, 994
     - 510, 313
     - 803, 456

3.3 S to X
----------

The arc from S to X gives the following, each entry as the rise and fall of
X.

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
     - 248, 262
     - 364, 404
     - 72, 65
     - 115, 98
   * - 0.1
     - 20
     - 390, 366
     - 587, 557
     - 260, 162
     - 416, 244
   * - 0.1
     - 40
     - 561, 471
     - 858, 710
     - 503, 287
     - 800, 425
   * - 0.5
     - 4
     - 357, 326
     - 474, 439
     - 79, 73
     - 121, 105
   * - 0.5
     - 20
     - 498, 434
     - 697, 592
     - 264, 169
     - 415, 248
   * - 0.5
     - 40
     - 668, 540
     - 966, 744
     - 502, 291
     - 802, 427
   * - 1.2
     - 4
     - 509, 492
     - 621, 580
     - 91, 87
     - 134, 118
   * - 1.2
     - 20
     - 650, 608
     - 843, 745
     - 276, 184
     - 426, 261
   * - 1.2
     - 40
     - 821, 718
     - 1113, 902
     - 512, 301
     - 802, 436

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
     - 1.12
     - 141
   * - Leakage, least and greatest state (pW)
     - 0.928, 1.27
     - 95.7, 202
   * - A0 to X, X rise and fall (fJ)
     - 24.7, 82.6
     - 19.8, 65.5
   * - A1 to X, X rise and fall (fJ)
     - 24.5, 82.9
     - 19.7, 65.8
   * - S to X, X rise and fall (fJ)
     - 69.7, 103.8
     - 55.3, 81.7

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
     - 5.76 um, 12 sites
   * - Height
     - 3.78 um, single height
   * - Area
     - 21.77 um2
   * - LEF class
     - CORE
   * - Recipe kind
     - logic
   * - Placer seed of the recipe
     - 7
   * - Transistors
     - 12

The schematic cells/thx_mux2_1.cdl holds the devices below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Model
     - Devices
     - Widths (um)
     - Lengths (um)
   * - sg13_hv_nmos
     - 6
     - 0.64
     - 0.45
   * - sg13_hv_pmos
     - 6
     - 0.93
     - 0.45

The figure shows the layout, build/gds/thx_mux2_1.gds, in the kit's layer
colours. ``make datasheets`` draws it into build/datasheets/thx_mux2_1.png.

.. figure:: ../../build/datasheets/thx_mux2_1.png
   :alt: Layout of thx_mux2_1

   Layout of thx_mux2_1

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
   * - build/lef/thx_mux2_1.lef, committed as lef/thx_mux2_1.lef
     - pins, class, width and height
     - ``make layout`` (build/generator/thxgen)
   * - build/lef/thoxgrid_sites.lef, committed as lef/thoxgrid_sites.lef
     - site
     - ``make layout`` (thxgen --sites)
   * - cells/thx_mux2_1.cdl
     - description, ports and devices
     - source
   * - cells/thx_mux2_1.recipe
     - kind, height and seed
     - source
   * - signoff/thoxgrid.toml
     - corners
     - source
   * - build/datasheets/thx_mux2_1.png
     - layout picture
     - ``make datasheets`` (tools/layout_picture.py on build/gds/thx_mux2_1.gds)
