.. ---------------------------------------------------------------------------
.. thx_inv_1.rst
.. Datasheet of thx_inv_1, written by tools/datasheets.py
.. ---------------------------------------------------------------------------

===================
thx_inv_1 datasheet
===================

thx_inv_1 (inverter, drive 1) is a single-height cell of 3 sites, 1.44 um
wide, with 2 transistors.

1. Function
===========

The Liberty function of the cell is Y = !A, with the truth table below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - A
     - Y
   * - 0
     - 1
   * - 1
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
     - 3.3
     - 3.2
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
     - 94, 57
     - 125, 81
     - 76, 51
     - 110, 65
   * - 0.1
     - 20
     - 235, 148
     - 345, 203
     - 260, 147
     - 413, 209
   * - 0.1
     - 40
     - 407, 249
     - 617, 347
     - 500, 276
     - 800, 402
   * - 0.5
     - 4
     - 201, 64
     - 235, 119
     - 136, 121
     - 178, 143
   * - 0.5
     - 20
     - 393, 221
     - 510, 318
     - 328, 238
     - 466, 297
   * - 0.5
     - 40
     - 581, 358
     - 788, 492
     - 546, 356
     - 824, 465
   * - 1.2
     - 4
     - 351, 28
     - 378, 118
     - 215, 205
     - 266, 240
   * - 1.2
     - 20
     - 599, 255
     - 728, 409
     - 443, 374
     - 598, 447
   * - 1.2
     - 40
     - 833, 444
     - 1061, 648
     - 682, 514
     - 952, 635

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
     - 0.319
     - 36.4
   * - Leakage, least and greatest state (pW)
     - 0.255, 0.384
     - 18.3, 54.6
   * - A to Y, Y rise and fall (fJ)
     - 28.0, -5.7
     - 21.4, -5.2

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
     - 1.44 um, 3 sites
   * - Height
     - 3.78 um, single height
   * - Area
     - 5.44 um2
   * - LEF class
     - CORE
   * - Recipe kind
     - logic
   * - Placer seed of the recipe
     - 1
   * - Transistors
     - 2

The schematic cells/thx_inv_1.cdl holds the devices below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Model
     - Devices
     - Widths (um)
     - Lengths (um)
   * - sg13_hv_nmos
     - 1
     - 0.64
     - 0.45
   * - sg13_hv_pmos
     - 1
     - 0.93
     - 0.45

The figure shows the layout, build/gds/thx_inv_1.gds, in the kit's layer
colours. ``make datasheets`` draws it into build/datasheets/thx_inv_1.png.

.. figure:: ../../build/datasheets/thx_inv_1.png
   :alt: Layout of thx_inv_1

   Layout of thx_inv_1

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
   * - build/lef/thx_inv_1.lef, committed as lef/thx_inv_1.lef
     - pins, class, width and height
     - ``make layout`` (build/generator/thxgen)
   * - build/lef/thoxgrid_sites.lef, committed as lef/thoxgrid_sites.lef
     - site
     - ``make layout`` (thxgen --sites)
   * - cells/thx_inv_1.cdl
     - description, ports and devices
     - source
   * - cells/thx_inv_1.recipe
     - kind, height and seed
     - source
   * - signoff/thoxgrid.toml
     - corners
     - source
   * - build/datasheets/thx_inv_1.png
     - layout picture
     - ``make datasheets`` (tools/layout_picture.py on build/gds/thx_inv_1.gds)
