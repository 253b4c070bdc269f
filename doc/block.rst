.. ---------------------------------------------------------------------------
.. block.rst
.. thx_cfgreg16 and its place-and-route flow
.. ---------------------------------------------------------------------------

======================
thx_cfgreg16 datasheet
======================

thx_cfgreg16 is the library's test block: a 16-bit configuration register
with readback, built from thoxgrid cells only and placed and routed with
OpenROAD-flow-scripts. It proves that the cells route in a real block, and
its routed GDS and database feed the sign-off command's routed check. The
netlist (block/thx_cfgreg16.v) is structural Verilog, because no synthesis
tool can infer an SDT latch, and it grows as cells are drawn.

1. Function
===========

In its third form thx_cfgreg16 is a 16-bit shift register with an update
latch and two output drivers on every bit. Sixteen thx_sdtdff_1 form a
chain from shift_in to shift_out that moves one bit on every rising edge of
shift_clk. Each bit's thx_sdtlat_1 takes both data inputs from its own
flip-flop and is transparent while update is high, and two thx_inv_1 drive
cfg_n and cfg from the latch. A word is shifted in with its most significant
bit first, so the first bit ends in the flip-flop of cfg[15], and update is
then pulsed while shift_clk is idle. While the next word is shifted in, the
latches hold cfg and cfg_n, and shift_out returns the word in the chain,
most significant bit first. The ports are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - shift_clk
     - input
     - shift clock, the chain moves on its rising edge
   * - shift_in
     - input
     - serial data into the flip-flop of cfg[0]
   * - shift_out
     - output
     - Q of the flip-flop of cfg[15]
   * - update
     - input
     - latches open while high
   * - cfg[15:0]
     - output
     - the chain's word when update last fell
   * - cfg_n[15:0]
     - output
     - the complement of cfg

The constraints of block/thx_cfgreg16.sdc are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Port
     - Constraint
   * - shift_clk
     - clock of 50 ns, rising at 0 ns
   * - update
     - clock of 50 ns, high from 25 ns to 50 ns
   * - shift_in
     - 10 ns of input delay against shift_clk
   * - shift_out
     - 10 ns of output delay against shift_clk
   * - cfg, cfg_n
     - 10 ns of output delay against update

update falls with the rising edge of shift_clk, so the latches close on the
edge that launches new data into the chain. This is stricter than the
register's use, where update pulses only while shift_clk is idle.

The library has no buffer yet, so shift_clk reaches the 16 flip-flops and
update the 16 latches as single unbuffered nets. The readback multiplexer
(thx_mux2_1), which loads the latches' outputs back into the chain, the
clock and output buffers and the tie cells are not in the block yet and join
it as those cells are drawn.

2. Floorplan
============

The flow runs from block/Makefile (``make -C block flow``) with the
library's platform folder platform/ (section 7). It reads the kit's
technology LEF where it lies, and the LEF, Liberty and GDS of the cells from
one build of the library (build/lef, build/lib and build/gds), so a cell
edit reaches every view that the flow reads. ``make block`` builds those
views first where they are out of date.

A flip-flop (59 sites) needs a whole gap between two tap columns in both
rows of its pair, and leaves room beside it for no other cell but a filler.
The core's 12 row pairs offer 48 such gaps for the 16 flip-flops and the
16 latches (26 sites, two to a gap), and in the run of section 5 detailed
placement legalised all 32 double-height cells. The floorplan is given
below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Die
     - 128.64 um by 98.28 um
   * - Core
     - 121.92 um by 90.72 um, 254 sites by 24 rows, from (3.36 um, 3.78 um),
       the first row unflipped
   * - Sites
     - thx_core, with thx_core_double rows over every row pair
   * - Tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, from the first
       row's origin, so they meet the cells' pin access points
   * - Taps
     - thx_tap in columns every 63 sites (30.24 um), aligned in every row,
       and at both ends of every row, placed by
       platform/scripts/tap_columns.tcl, which leaves four gaps of 61 sites
       in every row
   * - Utilisation
     - 48%: the flip-flops, latches and inverters cover 5109 um2 of the
       10625 um2 of core that the taps leave free
   * - Placement density
     - 0.60 (PLACE_DENSITY)
   * - Power
     - Metal1 followpins, Metal4 straps of 0.6 um over the tap columns
       (VDD and VSS in turn), Metal5 straps of 1.6 um every 15.12 um, supply
       pins on Metal5
   * - Fillers
     - thx_fill_2 and thx_fill_1
   * - Routing
     - Metal2 to Metal5 (cell pins are on Metal1)

3. Flow checks
==============

Two checks of the platform stop the flow. Each has tests on small databases
in tests/cases/platform, run by platform/tests/test_platform_checks.py.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Check
     - Runs
     - Fails when
   * - Tap fit (check_tap_fit.tcl)
     - before the taps are placed
     - the widest thx_core_double cell is wider than the 61 sites free
       between two tap columns
   * - Rail parity (check_rail_parity.tcl)
     - after detailed placement
     - a supply pin of a double-height instance lies on a Metal1 followpin
       of another net, or on none

OpenROAD places double-height rows from the core's lower edge whatever the
orientation of the first single row, and neither check_placement nor
detailed_route reports a cell on swapped rails. This is why the first row
stays unflipped and the parity check exists. In the run below the fit
check found thx_sdtdff_1 (59 sites) the widest double-height cell, which
fits the 61 free sites, and the parity check passed all 32 double-height
instances (16 flip-flops and 16 latches).

The Metal4 straps sit over the tap columns because a double-height cell can
cross its inner VDD rail on Metal2 (under its OBS), and pdngen placed its
Metal1 to Metal4 via stacks over that Metal2, which shorted QN1 of a latch
to VDD in a run of this flow with straps every 20.16 um. Over a tap there is no
Metal2, so the via stacks land clear of every cell.

4. Steps left out
=================

The library has no buffer, tie cell, clock buffer or diode yet, so the flow
skips every step that would insert one. These steps are listed in
signoff/pending and return with the cells.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Step
     - How it is left out
   * - Synthesis
     - the netlist is taken as the synthesis result (SYNTH_NETLIST_FILES)
   * - Tie fanout repair
     - SKIP_REPAIR_TIE_FANOUT
   * - Floorplan timing repair and port buffers
     - REMOVE_ABC_BUFFERS, DONT_BUFFER_PORTS
   * - Timing-driven placement
     - GPL_TIMING_DRIVEN = 0
   * - Resizing
     - platform/skip_resize.tcl ends the stage before repair_design
   * - Clock tree synthesis
     - platform/skip_cts.tcl ends the stage, so shift_clk and update stay
       unbuffered
   * - Repair after global routing, antenna repair
     - SKIP_INCREMENTAL_REPAIR, SKIP_ANTENNA_REPAIR,
       SKIP_ANTENNA_REPAIR_POST_DRT

5. Results
==========

The figures below come from ``make block`` with NUM_CORES=3, its layouts
and Liberty already built, and from ``signoff run signoff/thoxgrid.toml
--only routed``, on 2026-12-20 on an 8-core machine at commit bfe5260.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Instances
     - 1741: 16 thx_sdtdff_1, 16 thx_sdtlat_1, 32 thx_inv_1, 120 thx_tap,
       1483 thx_fill_2, 74 thx_fill_1
   * - Detailed routing
     - 0 violations, 1960 um of wire, 383 vias
   * - Setup
     - met at tt and ss, worst slack 11.27 ns at ss (bit3_shift through
       bit3_hold to cfg[3])
   * - Hold
     - met at tt and ss, worst slack 1.34 ns at tt (bit15_shift to
       bit15_hold); 2.81 ns between flip-flops of the chain
   * - Clock skew of shift_clk
     - 0.03 ns (unbuffered net to 16 flip-flops)
   * - Flow time
     - 246.8 s wall, 448.1 s processor
   * - Sign-off routed check
     - passed (DRC and LVS of 6_final.gds with 1696 devices, every row cell
       used)

Pin access took most of the flow's time. It ran once before global routing
and again in detailed routing, each time for about 70 s of wall and 169 s
of processor time, 337 s of the 448 s in all. The flow is therefore 88 s
over its budget of 6 core-minutes (360 s).

6. Gate-level test
==================

block/gate_level.py runs block/tb_thx_cfgreg16.v in Icarus Verilog on the
routed netlist (build/block/6_final.v) with the cells' Verilog models from
verilog/. Before it compiles, it stops with the name of every cell of the
netlist that no model defines. The testbench shifts 21 words in at a 50 ns
period, pulses update after each with shift_clk idle, and checks the words
below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Words, in order
     - Purpose
   * - 0000, ffff
     - all zeros and all ones
   * - 0001 to 8000
     - a walking one, which finds a bit on the wrong output
   * - 5555, aaaa
     - alternating bits, each unlike both neighbours in the chain
   * - 0000
     - shifts the last word out

Three kinds of check make up its 361 checks. After every update pulse, cfg
must equal the word and cfg_n its complement (21). Before every pulse but the
first, after the next word has been shifted in, both must still hold the
word before (20). Before every rising edge of shift_clk after the first
word, shift_out must carry the bit of the word in the chain that sits in
the same position as the bit then on shift_in (320).

Its test also applies tests/faults/inv_model_buffer.patch, a deliberate
test bug that makes the thx_inv_1 model a buffer, to a copy of verilog/,
and requires the testbench to fail. A buffer in place of both inverters of
a bit leaves cfg right, so the cfg_n outputs are what catch it (41 of the
361 checks fail). The same patch is a [[fault]] of signoff/thoxgrid.toml,
so the sign-off run plants it in a copy of the project and requires the
gate-level test to fail there.

7. Platform
===========

The OpenROAD-flow-scripts platform of the library lies in platform/ at the
top of the repository, outside $FLOW_HOME, and any design can name it as
PLATFORM_DIR. Every script of the platform is found from PLATFORM_DIR, so
the flow may run from any folder. The cells' LEF, Liberty and GDS are read
from the lef/, lib/ and gds/ folders under THOXGRID_VIEW_DIR, which is the
build folder beside platform/ unless the design's config.mk or the
environment sets it. The platform stops the flow when a view is missing or
when the cells of lef/ and gds/ differ. The platform sets the variables below.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Variable
     - Value
     - Use
   * - THOXGRID_VIEW_DIR
     - $(PLATFORM_DIR)/../build
     - folder of the library's lef/, lib/ and gds/ views
   * - TAP_CELL_NAME
     - thx_tap
     - tap and row end cap, under the Metal4 straps
   * - TAP_PITCH_SITES
     - 63
     - tap column pitch in thx_core sites, read by the tap columns and the
       fit check
   * - PLACE_SITE, ADDITIONAL_SITES
     - thx_core, thx_core_double
     - single-height and double-height rows

A design of a library user points at the platform and at a build of the
library in its config.mk, as below. The netlist is structural and is taken
as the synthesis result, as for thx_cfgreg16.

.. code-block:: make

   DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

   export DESIGN_NAME         = ctrl_regs
   export PLATFORM            = thoxgrid
   export PLATFORM_DIR        = /opt/thoxgrid/platform
   export THOXGRID_VIEW_DIR   = /opt/thoxgrid/build
   export VERILOG_FILES       = $(DESIGN_DIR)/ctrl_regs.v
   export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
   export SDC_FILE            = $(DESIGN_DIR)/ctrl_regs.sdc

The flow then runs with ``make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=config.mk``. The core area must start on whole sites and rows
from the die origin, and the first row stays unflipped (section 3). The
fit check and the tap columns read TAP_PITCH_SITES, so a wider
double-height cell is met by changing that one value, within LU.a. In a run
on 2026-12-20 at commit 1ecb883, from a folder outside the repository with a
config.mk of this form and thx_cfgreg16's netlist, constraints and
floorplan, the platform placed 80 taps in 16 rows and detailed routing ended
with 0 violations.
