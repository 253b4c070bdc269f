.. ---------------------------------------------------------------------------
.. thx_inv_4.rst
.. Datasheet of thx_inv_4, written by tools/datasheets.py
.. ---------------------------------------------------------------------------

===================
thx_inv_4 datasheet
===================

thx_inv_4 (inverter, drive 4) is a single-height cell of 9 sites, 4.32 um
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
     - 13.6
     - 13.1
     - -
     - -
   * - Y
     - output
     - -
     - -
     - 480
     - 480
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
     - 60, 31
     - 77, 48
     - 41, 31
     - 57, 37
   * - 0.1
     - 20
     - 103, 64
     - 140, 90
     - 86, 57
     - 126, 73
   * - 0.1
     - 40
     - 149, 94
     - 210, 129
     - 142, 86
     - 219, 117
   * - 0.5
     - 4
     - 147, 14
     - 161, 54
     - 87, 81
     - 108, 95
   * - 0.5
     - 20
     - 215, 76
     - 256, 135
     - 148, 130
     - 197, 153
   * - 0.5
     - 40
     - 280, 131
     - 347, 203
     - 210, 169
     - 290, 205
   * - 1.2
     - 4
     - 274, -41
     - 276, 25
     - 154, 145
     - 183, 164
   * - 1.2
     - 20
     - 370, 46
     - 405, 143
     - 230, 219
     - 287, 258
   * - 1.2
     - 40
     - 454, 123
     - 521, 243
     - 305, 279
     - 396, 330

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
     - 1.27
     - 145
   * - Leakage, least and greatest state (pW)
     - 1.01, 1.53
     - 73.0, 217
   * - A to Y, Y rise and fall (fJ)
     - 114.9, -25.1
     - 85.5, -25.0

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
     - 4.32 um, 9 sites
   * - Height
     - 3.78 um, single height
   * - Area
     - 16.33 um2
   * - LEF class
     - CORE
   * - Recipe kind
     - logic
   * - Placer seed of the recipe
     - 1
   * - Transistors
     - 2

The schematic cells/thx_inv_4.cdl holds the devices below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Model
     - Devices
     - Widths (um)
     - Lengths (um)
   * - sg13_hv_nmos
     - 1
     - 2.56
     - 0.45
   * - sg13_hv_pmos
     - 1
     - 3.72
     - 0.45

The figure shows the layout, build/gds/thx_inv_4.gds, in the kit's layer
colours. ``make datasheets`` draws it into build/datasheets/thx_inv_4.png.

.. figure:: ../../build/datasheets/thx_inv_4.png
   :alt: Layout of thx_inv_4

   Layout of thx_inv_4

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
   * - build/lef/thx_inv_4.lef, committed as lef/thx_inv_4.lef
     - pins, class, width and height
     - ``make layout`` (build/generator/thxgen)
   * - build/lef/thoxgrid_sites.lef, committed as lef/thoxgrid_sites.lef
     - site
     - ``make layout`` (thxgen --sites)
   * - cells/thx_inv_4.cdl
     - description, ports and devices
     - source
   * - cells/thx_inv_4.recipe
     - kind, height and seed
     - source
   * - signoff/thoxgrid.toml
     - corners
     - source
   * - build/datasheets/thx_inv_4.png
     - layout picture
     - ``make datasheets`` (tools/layout_picture.py on build/gds/thx_inv_4.gds)
