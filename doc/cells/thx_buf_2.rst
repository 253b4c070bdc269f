.. ---------------------------------------------------------------------------
.. thx_buf_2.rst
.. Datasheet of thx_buf_2, written by tools/datasheets.py
.. ---------------------------------------------------------------------------

===================
thx_buf_2 datasheet
===================

thx_buf_2 (buffer, drive 2) is a single-height cell of 7 sites, 3.36 um
wide, with 4 transistors.

1. Function
===========

The Liberty function of the cell is X = A, with the truth table below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - A
     - X
   * - 0
     - 0
   * - 1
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
   * - A
     - input
     - 3.6
     - 3.4
     - -
     - -
   * - X
     - output
     - -
     - -
     - 240
     - 240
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

3.1 A to X
----------

The arc from A to X gives the following, each entry as the rise and fall of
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
     - 125, 152
     - 175, 213
     - 42, 38
     - 64, 55
   * - 0.1
     - 20
     - 197, 205
     - 289, 292
     - 134, 87
     - 213, 129
   * - 0.1
     - 40
     - 283, 259
     - 426, 371
     - 255, 148
     - 405, 219
   * - 0.5
     - 4
     - 164, 274
     - 246, 340
     - 51, 50
     - 74, 68
   * - 0.5
     - 20
     - 237, 332
     - 361, 425
     - 139, 98
     - 217, 140
   * - 0.5
     - 40
     - 322, 389
     - 497, 506
     - 256, 156
     - 406, 226
   * - 1.2
     - 4
     - 162, 438
     - 287, 501
     - 63, 64
     - 89, 83
   * - 1.2
     - 20
     - 241, 503
     - 408, 593
     - 150, 114
     - 228, 156
   * - 1.2
     - 40
     - 327, 564
     - 544, 679
     - 264, 170
     - 412, 239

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
     - 0.952
     - 109
   * - Leakage, least and greatest state (pW)
     - 0.883, 1.02
     - 90.9, 127
   * - A to X, X rise and fall (fJ)
     - 42.3, 88.1
     - 32.5, 68.5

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
     - 3.36 um, 7 sites
   * - Height
     - 3.78 um, single height
   * - Area
     - 12.70 um2
   * - LEF class
     - CORE
   * - Recipe kind
     - logic
   * - Placer seed of the recipe
     - 1
   * - Transistors
     - 4

The schematic cells/thx_buf_2.cdl holds the devices below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Model
     - Devices
     - Widths (um)
     - Lengths (um)
   * - sg13_hv_nmos
     - 2
     - 0.64 to 1.28
     - 0.45
   * - sg13_hv_pmos
     - 2
     - 0.93 to 1.86
     - 0.45

The figure shows the layout, build/gds/thx_buf_2.gds, in the kit's layer
colours. ``make datasheets`` draws it into build/datasheets/thx_buf_2.png.

.. figure:: ../../build/datasheets/thx_buf_2.png
   :alt: Layout of thx_buf_2

   Layout of thx_buf_2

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
   * - build/lef/thx_buf_2.lef, committed as lef/thx_buf_2.lef
     - pins, class, width and height
     - ``make layout`` (build/generator/thxgen)
   * - build/lef/thoxgrid_sites.lef, committed as lef/thoxgrid_sites.lef
     - site
     - ``make layout`` (thxgen --sites)
   * - cells/thx_buf_2.cdl
     - description, ports and devices
     - source
   * - cells/thx_buf_2.recipe
     - kind, height and seed
     - source
   * - signoff/thoxgrid.toml
     - corners
     - source
   * - build/datasheets/thx_buf_2.png
     - layout picture
     - ``make datasheets`` (tools/layout_picture.py on build/gds/thx_buf_2.gds)
