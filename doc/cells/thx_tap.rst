.. ---------------------------------------------------------------------------
.. thx_tap.rst
.. Datasheet of thx_tap, written by tools/datasheets.py
.. ---------------------------------------------------------------------------

=================
thx_tap datasheet
=================

thx_tap (NWell and substrate tie, also the row end cap) is a single-height
cell of 2 sites, 0.96 um wide, with no transistor.

1. Function
===========

thx_tap has no signal pin and no logic function. Its recipe makes it a cell
of kind tap, and its Liberty views hold only its area and mark it dont_use
and dont_touch, so synthesis never picks it. The flow places it in the tap
columns and at both ends of every row.

2. Pins
=======

The cell has the supply pins below and no signal pin.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pin
     - Direction
   * - VDD
     - supply, power
   * - VSS
     - supply, ground

3. Timing and power
===================

The cell has no arc, no switching energy and no leakage in its Liberty
views, which give its area, 3.63 um2, at every corner.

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
     - 0.96 um, 2 sites
   * - Height
     - 3.78 um, single height
   * - Area
     - 3.63 um2
   * - LEF class
     - CORE WELLTAP
   * - Recipe kind
     - tap
   * - Transistors
     - 0

The figure shows the layout, build/gds/thx_tap.gds, in the kit's layer
colours. ``make datasheets`` draws it into build/datasheets/thx_tap.png.

.. figure:: ../../build/datasheets/thx_tap.png
   :alt: Layout of thx_tap

   Layout of thx_tap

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
   * - build/lef/thx_tap.lef, committed as lef/thx_tap.lef
     - pins, class, width and height
     - ``make layout`` (build/generator/thxgen)
   * - build/lef/thoxgrid_sites.lef, committed as lef/thoxgrid_sites.lef
     - site
     - ``make layout`` (thxgen --sites)
   * - cells/thx_tap.cdl
     - description, ports and devices
     - source
   * - cells/thx_tap.recipe
     - kind and height
     - source
   * - signoff/thoxgrid.toml
     - corners
     - source
   * - build/datasheets/thx_tap.png
     - layout picture
     - ``make datasheets`` (tools/layout_picture.py on build/gds/thx_tap.gds)
