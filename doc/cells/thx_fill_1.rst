.. ---------------------------------------------------------------------------
.. thx_fill_1.rst
.. Datasheet of thx_fill_1, written by tools/datasheets.py
.. ---------------------------------------------------------------------------

====================
thx_fill_1 datasheet
====================

thx_fill_1 (filler of 1 site, no devices) is a single-height cell of 1 site,
0.48 um wide, with no transistor.

1. Function
===========

thx_fill_1 has no signal pin and no logic function. Its recipe makes it a
cell of kind fill, and its Liberty views hold only its area and mark it
dont_use and dont_touch, so synthesis never picks it. The flow fills the
gaps that placement leaves in each row with it.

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
views, which give its area, 1.81 um2, at every corner.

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
     - 0.48 um, 1 site
   * - Height
     - 3.78 um, single height
   * - Area
     - 1.81 um2
   * - LEF class
     - CORE SPACER
   * - Recipe kind
     - fill
   * - Transistors
     - 0

The figure shows the layout, build/gds/thx_fill_1.gds, in the kit's layer
colours. ``make datasheets`` draws it into build/datasheets/thx_fill_1.png.

.. figure:: ../../build/datasheets/thx_fill_1.png
   :alt: Layout of thx_fill_1

   Layout of thx_fill_1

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
   * - build/lef/thx_fill_1.lef, committed as lef/thx_fill_1.lef
     - pins, class, width and height
     - ``make layout`` (build/generator/thxgen)
   * - build/lef/thoxgrid_sites.lef, committed as lef/thoxgrid_sites.lef
     - site
     - ``make layout`` (thxgen --sites)
   * - cells/thx_fill_1.cdl
     - description, ports and devices
     - source
   * - cells/thx_fill_1.recipe
     - kind and height
     - source
   * - signoff/thoxgrid.toml
     - corners
     - source
   * - build/datasheets/thx_fill_1.png
     - layout picture
     - ``make datasheets`` (tools/layout_picture.py on build/gds/thx_fill_1.gds)
