.. ---------------------------------------------------------------------------
.. thx_tiehi.rst
.. Datasheet of thx_tiehi, written by tools/datasheets.py
.. ---------------------------------------------------------------------------

===================
thx_tiehi datasheet
===================

thx_tiehi (constant 1 through a PMOS) is a single-height cell of 3 sites,
1.44 um wide, with 2 transistors.

1. Function
===========

The cell has no input, and its Liberty function is HI = 1. The table gives
its output.

.. list-table::
   :header-rows: 1
   :widths: 100

   * - HI
   * - 1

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
   * - HI
     - output
     - -
     - -
     - -
     - -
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

3. Timing and power
===================

The cell has no input, so its Liberty views hold no timing arc and no
switching energy, and the sign-off's arcs check has nothing to simulate.
benches/ties.py, run by the unit tests, checks the output's level, leakage
and recovery from a coupled edge instead. The leakage of the Liberty views
is the following.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - tt (3.3 V, 25 C)
     - ss (3.0 V, 125 C)
   * - Leakage, mean of the states (pW)
     - 0
     - 0

4. Layout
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

The schematic cells/thx_tiehi.cdl holds the devices below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Model
     - Devices
     - Widths (um)
     - Lengths (um)
   * - sg13_hv_nmos
     - 1
     - 0.30
     - 0.45
   * - sg13_hv_pmos
     - 1
     - 0.93
     - 0.45

The figure shows the layout, build/gds/thx_tiehi.gds, in the kit's layer
colours. ``make datasheets`` draws it into build/datasheets/thx_tiehi.png.

.. figure:: ../../build/datasheets/thx_tiehi.png
   :alt: Layout of thx_tiehi

   Layout of thx_tiehi

5. Sources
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
   * - build/lef/thx_tiehi.lef, committed as lef/thx_tiehi.lef
     - pins, class, width and height
     - ``make layout`` (build/generator/thxgen)
   * - build/lef/thoxgrid_sites.lef, committed as lef/thoxgrid_sites.lef
     - site
     - ``make layout`` (thxgen --sites)
   * - cells/thx_tiehi.cdl
     - description, ports and devices
     - source
   * - cells/thx_tiehi.recipe
     - kind, height and seed
     - source
   * - signoff/thoxgrid.toml
     - corners
     - source
   * - build/datasheets/thx_tiehi.png
     - layout picture
     - ``make datasheets`` (tools/layout_picture.py on build/gds/thx_tiehi.gds)
