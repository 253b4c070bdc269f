.. ---------------------------------------------------------------------------
.. block.rst
.. thx_cfgreg16 and its place-and-route flow
.. ---------------------------------------------------------------------------

======================
thx_cfgreg16 datasheet
======================

thx_cfgreg16 is the library's test block, a 16-bit configuration register
with readback built from every thoxgrid cell and placed and routed with
OpenROAD-flow-scripts. It proves that the cells route in a real block, and
its routed GDS and database feed the sign-off command's routed check. The
netlist (block/thx_cfgreg16.v) is structural Verilog, because no synthesis
tool can infer an SDT latch.

1. Function
===========

Sixteen thx_sdtdff_1 form a shift chain from shift_in to shift_out that
moves one bit on every rising edge of shift_clk. A word is shifted in with
its most significant bit first, so the first bit ends in the flip-flop of
cfg[15]. A pulse on update, given while shift_clk is idle, copies the chain
into sixteen thx_sdtlat_1 update latches, which drive cfg and cfg_n and
hold them while the next word is shifted in.

A readback loads the held word into the chain. capture is sampled on a
rising edge of shift_clk, and on the next rising edge every flip-flop takes
the output of its own latch through its thx_mux2_1 instead of the bit
before it. shift_out then carries the held word, most significant bit
first, while the next word is shifted in behind it. Because capture is
registered, the select of the sixteen multiplexers changes just after a
clock edge and never while the chain samples it.

cs_n selects the register. While it is high, update and capture are
ignored, so a pulse meant for another register leaves cfg as it is. The
chain shifts whatever the level of cs_n. id returns the constant
identity code 1010 (binary). The ports are the following.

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
     - serial data from the flip-flop of cfg[15]
   * - update
     - input
     - latches open while high, with cs_n low
   * - capture
     - input
     - readback request, sampled on a rising edge of shift_clk
   * - cs_n
     - input
     - select, active low
   * - cfg[15:0]
     - output
     - the chain's word when update last fell with cs_n low
   * - cfg_n[15:0]
     - output
     - the complement of cfg
   * - id[3:0]
     - output
     - identity code 1010 (binary)

The control inputs act on the register as given below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 50

   * - cs_n
     - update
     - capture at an edge
     - Effect
   * - 0
     - pulse
     - x
     - cfg takes the word in the chain
   * - 0
     - 0
     - 1
     - the next rising edge of shift_clk loads the held word into the chain
   * - 0
     - 0
     - 0
     - the chain shifts
   * - 1
     - x
     - x
     - the chain shifts, cfg holds

The readback select has no reset. After power-up it is defined by the first
rising edge of shift_clk, so one edge with capture low must come before the
first word, or that word's first bit is lost.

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
   * - shift_in, capture, cs_n
     - 10 ns of input delay against shift_clk
   * - shift_out
     - 10 ns of output delay against shift_clk
   * - cfg, cfg_n
     - 10 ns of output delay against update

update falls with the rising edge of shift_clk, so the latches close on the
edge that launches new data into the chain. This is stricter than the
register's use, where update pulses only while shift_clk is idle. cs_n
gates update in thx_nor2_1, and timing analysis checks it there as a clock
gate.

2. Netlist
==========

Every cell of the library has a job in the block. The netlist holds the
instances below, and the flow adds the taps, the fillers and the clock tree
(section 4).

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Cell
     - Instances
     - Job
   * - thx_sdtdff_1
     - 16
     - shift chain (bit0_shift to bit15_shift)
   * - thx_sdtlat_1
     - 16
     - update latches, D1 and D2 from the bit's own flip-flop
   * - thx_mux2_1
     - 16
     - readback, A0 the bit before, A1 the held bit, S the readback select
   * - thx_inv_1
     - 34
     - cfg_n and cfg drivers (32), inversion of cs_n and of update
   * - thx_inv_4
     - 1
     - readback select onto the sixteen multiplexers
   * - thx_buf_2
     - 2
     - update enable onto the sixteen latches, shift_out driver
   * - thx_nand2_1
     - 1
     - readback request, capture with cs_n low
   * - thx_nor2_1
     - 1
     - update enable, update with cs_n low
   * - thx_dff_1
     - 1
     - readback select register on shift_clk
   * - thx_tiehi
     - 2
     - id[1] and id[3]
   * - thx_tielo
     - 2
     - id[0] and id[2]

3. Floorplan
============

The flow runs from block/Makefile (``make -C block flow``) with the
library's platform folder platform/ (section 8). It reads the kit's
technology LEF where it lies, and the LEF, Liberty and GDS of the cells from
one build of the library (build/lef, build/lib and build/gds), so a cell
edit reaches every view that the flow reads. ``make block`` builds those
views first where they are out of date.

A flip-flop (59 sites) needs a whole gap between two tap columns in both
rows of its pair. The core's 7 row pairs offer 28 such gaps, which take the
16 flip-flops, the 16 latches (30 sites, two to a gap) and most of the
single-height cells, and the fifteenth row takes single-height cells only.
With 14 rows the flow also closed, at 92% utilisation, but detailed routing
needed a stubborn-tiles iteration to remove its last violation and the flow
took between 261 s and 336 s of processor time in four runs on 2026-12-20,
too near its budget (section 6). The floorplan is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Die
     - 128.64 um by 64.26 um
   * - Core
     - 121.92 um by 56.70 um, 254 sites by 15 rows, from (3.36 um, 3.78 um),
       the first row unflipped
   * - Sites
     - thx_core, with thx_core_double rows over the row pairs from the
       bottom
   * - Tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, from the first
       row's origin, so they meet the cells' pin access points
   * - Taps
     - thx_tap in columns every 63 sites (30.24 um), aligned in every row,
       and at both ends of every row, placed by
       platform/scripts/tap_columns.tcl, which leaves four gaps of 61 sites
       in every row
   * - Utilisation
     - 87%, the cells and taps cover 6020 um2 of the 6913 um2 of core
       (final report of the run of section 6)
   * - Placement density
     - 0.90 (PLACE_DENSITY)
   * - Power
     - Metal1 followpins, Metal4 straps of 0.6 um over the tap columns
       (VDD and VSS in turn), Metal5 straps of 1.6 um every 15.12 um, supply
       pins on Metal5
   * - Fillers
     - thx_fill_2 and thx_fill_1
   * - Routing
     - Metal2 to Metal5 (cell pins are on Metal1)

4. Flow
=======

The netlist is taken as the synthesis result (SYNTH_NETLIST_FILES), and
every later step of OpenROAD-flow-scripts runs with the library's cells.
thx_buf_2 is the only buffer, so every step that inserts a buffer uses it.
The steps that add or change cells are the following.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Step
     - Setting
     - In the run of section 6
   * - Tie fanout repair
     - TIEHI_CELL_AND_PORT thx_tiehi HI, TIELO_CELL_AND_PORT thx_tielo LO
     - the four ties replaced by one tie per load, named after the block
       (thx_cfgreg16, thx_cfgreg16_1 to thx_cfgreg16_3)
   * - Floorplan timing repair
     - repair_timing -setup
     - no setup violation
   * - Netlist buffers
     - platform/keep_buffers.tcl before global placement
     - 2 buffers set dont_touch, so remove_buffers removed none
   * - Global placement
     - timing-driven and routability-driven
     - placed
   * - Resizing
     - repair_design
     - no change (167 instances before and after)
   * - Clock tree synthesis
     - CTS_BUF_LIST thx_buf_2, leaf fanout limit 6 (pre_cts.tcl)
     - a root and four leaf buffers on shift_clk and on the update enable,
       three thx_inv_1 as dummy loads on shift_clk
   * - Timing repair
     - repair_timing after CTS and after global routing
     - no setup or hold violation
   * - Antenna repair
     - repair_antennas after global and after detailed routing
     - nothing inserted (GRT-0246, no diode cell)
   * - Port buffers
     - DONT_BUFFER_PORTS
     - none, because the netlist drives its outputs with its own cells

Timing-driven global placement first removes every buffer, as a
synthesised netlist would carry buffers that the resizer can place better.
The buffers of a structural netlist are wanted, so the platform sets them
dont_touch just before global placement. It cannot do so earlier, because
global_connect of the power grid leaves the supply pins of a dont_touch
instance unconnected, which LVS of the routed block reported in a run of
the flow on 2026-12-20 as unmatched supply nets of update_driver and serial_driver.

CTS treats the update enable as a clock net, because update is a clock in
the constraints. The repair of clock inverters copies update_invert
(renamed update_invert_4), which has a single load, so no cell is added.

5. Flow checks
==============

Three checks of the platform stop the flow. Each has tests on small
databases in tests/cases/platform, run by
platform/tests/test_platform_checks.py.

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
   * - Antennas (check_antennas.tcl)
     - on the routed database, before fillers
     - check_antennas finds a net over the kit's ratios, a connected input
       carries neither a gate nor a diffusion area in its LEF, or a net of
       two or more pins has no detailed route

OpenROAD places double-height rows from the core's lower edge whatever the
orientation of the first single row, and neither check_placement nor
detailed_route reports a cell on swapped rails. This is why the first row
stays unflipped and the parity check exists.

The library has no diode cell, so repair_antennas inserts nothing, and only
the router's choice of layers keeps a net within the kit's ratios. A net
that is still over them stops the flow with its name, because it cannot be
repaired in the block and a report alone would let it pass. An input that
drives only source and drain, as a pass-gate input would, carries only a
diffusion area, and the check accepts it. The LEF keeps no diffusion area in
a form that OpenROAD's Tcl can read, so the check reads it from the LEF
files.

The Metal4 straps sit over the tap columns because a double-height cell can
cross its inner VDD rail on Metal2 (under its OBS), and pdngen placed its
Metal1 to Metal4 via stacks over that Metal2, which shorted QN1 of a latch
to VDD in a run of this flow with straps every 20.16 um. Over a tap there is
no Metal2, so the via stacks land clear of every cell.

6. Results
==========

The figures below come from a run of the flow (ORFS's Makefile with
block/config.mk, as ``make block`` runs it) on 8 cores in the main checkout
on 2026-12-20, at the commit that gives thx_sdtlat_1 its input inverters,
with its layouts and Liberty already built and six setup searches of
benches/sdt_setup.py sharing the machine, and from the gate-level test of
section 7 on its result.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Instances
     - 367: 16 thx_sdtdff_1, 16 thx_sdtlat_1, 16 thx_mux2_1, 34 thx_inv_1,
       4 thx_inv_4, 12 thx_buf_2, 1 thx_nand2_1, 1 thx_nor2_1, 1 thx_dff_1,
       2 thx_tiehi, 2 thx_tielo, 75 thx_tap, 159 thx_fill_2, 28 thx_fill_1
   * - Detailed routing
     - 0 violations after 4 iterations, the last on guide tiles, 4133 um of
       wire (958 um on Metal2, 2276 um on Metal3, 804 um on Metal4, 95 um
       on Metal5), 678 vias
   * - Antennas
     - 0 net and 0 pin violations after global and after detailed
       routing, on 92 routed nets with 151 inputs carrying a gate area
   * - Clock tree
     - 5 thx_buf_2 on each of shift_clk (17 flip-flops) and the update
       enable (16 latches), leaves of 4 and 5 sinks, 2 buffers on every
       path
   * - Clock skew of shift_clk
     - 0.37 ns on the worst setup path, latency 1.49 ns to 1.86 ns (finish
       report)
   * - Drive
     - no max_capacitance, max_slew or max_fanout violation
   * - Setup
     - met at tt and ss, worst slack 9.21 ns at ss (bit11_shift to
       cfg[11]), 11.39 ns at tt (block/final_figures.tcl)
   * - Hold
     - met at tt and ss, worst slack 1.39 ns at tt (bit6_shift to
       bit6_hold)
   * - Flow time
     - 207.5 s wall, 308.3 s processor (tools/stage.py around the flow)
   * - Gate-level test
     - 777 checks passed

Before the fanout limit, the same flow built leaves of 8 and 9 flip-flops
on shift_clk and of 8 latches on the update enable, and two leaf buffers
drove 0.30 pF against the 0.24 pF limit of thx_buf_2 (the run of commit
9cf1bc8, 3444 um of wire, worst setup slack 8.49 ns at ss). No step of the
flow stopped on it. The smaller leaves also took 0.8 ns off the clock
latency.

The budget of the block flow is 6 core-minutes (360 s). In the run of
commit 9cf1bc8 pin access took 104 s of the processor time, because it ran
once before global routing (55 s) and again in detailed routing (49 s).

6.1 Pin access of thx_dff_1
---------------------------

A first form of the flow with thx_dff_1 at placer seed 4 (28 sites)
stopped before global routing with "[ERROR DRT-0073] No access point for
readback_register/CLK (thx_dff_1)" in either orientation: the seed left CLK
between two Metal2 wires of the cell 1.06 um apart, with more of its Metal2
on both sides. The recipe now takes seed 8 (30 sites), and the platform's
pin access check (section 8) holds every cell of the library to an access
point for every pin in four orientations.

7. Gate-level test
==================

block/gate_level.py runs block/tb_thx_cfgreg16.v in Icarus Verilog on the
routed netlist (build/block/6_final.v) with the cells' Verilog models from
verilog/. Before it compiles, it stops with the name of every cell of the
netlist that no model defines. The testbench gives one clock edge to set the
readback select, checks the identity code, and then writes the words below
at a 50 ns period, each followed by an update pulse with shift_clk idle.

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

Before each word after the first, the complement of the held word is
shifted into the chain and the held word is then read back, so that a bit
the readback fails to load shows on shift_out. The word is shifted in
behind the readback. At the end the register is deselected with cs_n, and
an update pulse and a readback request must leave cfg and the chain as they
were.

The testbench makes 777 checks of four kinds. cfg must equal the word and
cfg_n its complement after every update pulse, and must still hold the last
word before each pulse and after the chain has been filled. Before every
rising edge of shift_clk, shift_out must carry the bit of the chain in the
same position as the bit then on shift_in, which after a readback is the
held word. id must be 1010 (binary).

Its test applies two deliberate test bugs to a copy of verilog/ and requires
the testbench to fail with each. Both are also [[fault]] entries of
signoff/thoxgrid.toml, so the sign-off run plants them in a copy of the
project. tests/faults/inv_model_buffer.patch makes the thx_inv_1 model a
buffer (320 of the 777 checks fail on the routed netlist of section 6).
tests/faults/mux_swapped_model.patch exchanges A0 and A1 in the thx_mux2_1
model, so the chain loads the held word on every edge and shifts only
during a readback (776 of the 777 checks fail). The same patch must also
fail the sign-off's logic check, and tests/faults/mux_swapped_layout.patch,
which draws the multiplexer with the two inputs exchanged, must fail lvs.

8. Platform
===========

The OpenROAD-flow-scripts platform of the library lies in platform/ at the
top of the repository, outside $FLOW_HOME, and any design can name it as
PLATFORM_DIR. Every script of the platform is found from PLATFORM_DIR, so
the flow may run from any folder. The cells' LEF, Liberty and GDS are read
from the lef/, lib/ and gds/ folders under THOXGRID_VIEW_DIR, which is the
build folder beside platform/ unless the design's config.mk or the
environment sets it. The platform stops the flow when a view is missing or
when the cells of lef/ and gds/ differ. The platform sets the variables
below, and a design cannot change them.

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
   * - TIEHI_CELL_AND_PORT, TIELO_CELL_AND_PORT
     - thx_tiehi HI, thx_tielo LO
     - constants in synthesis and tie fanout repair
   * - ABC_DRIVER_CELL
     - thx_buf_2
     - drive of every input in ABC's timing
   * - ABC_LOAD_IN_FF
     - 13 (fF, where the Liberty's unit is pF: 0.013 pF)
     - load of every output in ABC's timing, about four thx_inv_1 inputs
   * - MIN_BUF_CELL_AND_PORTS
     - thx_buf_2 A X
     - buffers that synthesis puts on feedthroughs
   * - FILL_CELLS
     - thx_fill_2 thx_fill_1
     - fillers
   * - DONT_BUFFER_PORTS
     - 1
     - no port buffers
   * - OMP_WAIT_POLICY
     - PASSIVE
     - idle router threads sleep instead of spinning

In two runs of the flow on a 14-row floorplan on 2026-12-20, one with each
setting, the two pin access runs took 57 s and 59 s of processor time with
spinning threads and 45 s each with OMP_WAIT_POLICY set to PASSIVE.

platform/scripts/check_pin_access.tcl places every cell of a library that
has a signal pin in R0, MY, MX and R180 on the platform's tracks, gives
each signal pin a net, and stops when the detailed router's pin access
finds no access point for a pin. The platform's unit tests run it on every
LEF of build/lef, on a thx_dff_1 LEF whose CLK is blocked (which must fail)
and on no cell (which must fail).

A design of a library user points at the platform and at a build of the
library in its config.mk. A structural netlist is taken as the synthesis
result, as for thx_cfgreg16, and keeps its buffers through placement with
THOXGRID_KEEP_BUFFERS, as below. A design from RTL is described in section 9.

.. code-block:: make

   DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

   export DESIGN_NAME         = ctrl_regs
   export PLATFORM            = thoxgrid
   export PLATFORM_DIR        = /opt/thoxgrid/platform
   export THOXGRID_VIEW_DIR   = /opt/thoxgrid/build
   export VERILOG_FILES       = $(DESIGN_DIR)/ctrl_regs.v
   export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
   export SDC_FILE            = $(DESIGN_DIR)/ctrl_regs.sdc
   export THOXGRID_KEEP_BUFFERS = 1

The flow then runs with ``make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=config.mk``. The core area must start on whole sites and rows
from the die origin, and the first row stays unflipped (section 5). The
fit check and the tap columns read TAP_PITCH_SITES, so a wider
double-height cell is met by changing that one value, within LU.a. Buffers
of the netlist stay where they are written, and the flow stops on an
antenna violation, because no diode cell exists to repair it. In a run on
2026-12-20 at commit 1ecb883, before THOXGRID_KEEP_BUFFERS existed (the
platform then kept every buffer), from a folder outside the repository
with a config.mk of this form and the netlist, constraints and floorplan of the
third form of thx_cfgreg16, the platform placed 80 taps in 16 rows and
detailed routing ended with 0 violations.

9. Using the library from RTL
=============================

A design from RTL is synthesised by the flow with Yosys and ABC against the
library's Liberty, with the same platform. The config.mk below takes the
flow's own gcd design (``$FLOW_HOME/designs/src/gcd/gcd.v``, copied beside
it) from RTL to a routed design. The paths of the platform and of the
library's build are those of the user's checkout.

.. code-block:: make

   DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

   export DESIGN_NAME       = gcd
   export PLATFORM          = thoxgrid
   export PLATFORM_DIR      = /opt/thoxgrid/platform
   export THOXGRID_VIEW_DIR = /opt/thoxgrid/build
   export VERILOG_FILES     = $(DESIGN_DIR)/gcd.v
   export SDC_FILE          = $(DESIGN_DIR)/gcd.sdc
   export CORE_UTILIZATION  = 35

The constraints file gcd.sdc beside it sets a 20 ns clock, because the
flow's own gcd constraints ask for 2.8 ns, which a thin-oxide library meets
and a thick-oxide one does not.

.. code-block:: tcl

   create_clock -name clk -period 20.0 [get_ports clk]
   set_input_delay  4.0 -clock clk [all_inputs -no_clocks]
   set_output_delay 4.0 -clock clk [all_outputs]

The flow runs with ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=config.mk``
in that folder. The table below gives a run of it on 2026-12-20 from a
folder under /tmp, with this config.mk (its two paths naming the main
checkout) and the platform that followed commit 5b7bd94, and a second run
with ``export THOXGRID_HARDENED = 1`` added (section 9.1). Synthesis mapped
the same logic in both, and placement and the clock tree changed only the
inverters and buffers.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - gcd
     - gcd, hardened
   * - Flip-flops
     - 35 thx_dff_1
     - 35 thx_sdtdff_1
   * - Other cells of synthesis
     - 223 thx_nand2_1, 194 thx_nor2_1, 68 thx_mux2_1, 70 thx_inv_1,
       1 thx_inv_4, 18 thx_buf_2
     - the same
   * - Final inverters and buffers
     - 74 thx_inv_1, 2 thx_inv_4, 15 thx_buf_2
     - 69 thx_inv_1, 7 thx_inv_4, 18 thx_buf_2
   * - Core area
     - 21305 um2
     - 36832 um2
   * - Detailed routing
     - 0 violations, 13121 um of wire
     - 0 violations, 16012 um of wire
   * - Antennas and drive
     - no net over the antenna ratios, no max_capacitance, max_slew or
       max_fanout violation
     - the same
   * - Worst setup and hold slack
     - 8.06 ns and 0.92 ns
     - 5.15 ns and 1.79 ns
   * - Flow time
     - 112.0 s wall, 190.5 s processor
     - 142.4 s wall, 262.0 s processor

A first run of the hardened gcd without CAP_MARGIN left the Q net of one
thx_sdtdff_1 1% over its max_capacitance of 0.06 pF after routing, because
repair_design had met the limit with the wiring of placement.

9.1 Hardened storage
--------------------

``export THOXGRID_HARDENED = 1`` in the design's config.mk makes thx_dff_1
dont_use in synthesis and in every resizing step, so each flip-flop of the
design becomes thx_sdtdff_1. The SDT flip-flop is 59 sites wide and double
height, about four times the area of thx_dff_1, and its setup is some
2.2 ns at tt and 3.7 ns at ss (doc/sdt.rst), which the clock period must
allow.

9.2 Choices left to the design
------------------------------

ORFS reads the design's config.mk before the platform's, so the platform
gives the settings below only as defaults, and a design's own value wins.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Variable
     - Platform default
     - Use
   * - DONT_USE_CELLS
     - thx_tap thx_fill_1 thx_fill_2
     - cells that synthesis and resizing leave out; THOXGRID_HARDENED adds
       thx_dff_1 to the design's list
   * - CORNERS
     - tt ss
     - the corners of timing repair and reports
   * - PLACE_DENSITY
     - 0.60
     - global placement
   * - CTS_BUF_LIST
     - thx_buf_2
     - clock tree buffers
   * - PRE_GLOBAL_PLACE_TCL
     - platform/keep_buffers.tcl
     - script before global placement
   * - PRE_CTS_TCL, POST_CTS_TCL
     - platform/pre_cts.tcl, platform/post_cts.tcl
     - the leaf fanout limit of the clock tree, set before CTS and taken
       back after it
   * - THOXGRID_CTS_FANOUT
     - 6
     - most flip-flops on one leaf buffer of the clock tree
   * - CAP_MARGIN
     - 10
     - percent that repair_design keeps below each max_capacitance, because
       it sees the wiring of placement and not of routing
   * - THOXGRID_KEEP_BUFFERS
     - 0
     - 1 sets every buffer of the netlist dont_touch before global
       placement, for a hand-written netlist
   * - THOXGRID_HARDENED
     - 0
     - 1 maps every flip-flop to thx_sdtdff_1

TritonCTS gives each leaf buffer as many sinks as the design's fanout
limit allows, 15 where there is none, and looks at no load. A thx_buf_2 may
drive 0.24 pF, and the CLK pin of thx_sdtdff_1 takes 0.030 pF at ss, so
leaves of eight or nine flip-flops with their wire drove 0.30 pF in
thx_cfgreg16 and in the hardened event counter before the limit existed.
pre_cts.tcl sets a fanout limit of THOXGRID_CTS_FANOUT on the design for
the clock tree, unless the design's own limit is tighter, and post_cts.tcl
sets the limit of before again. SDC has no command that removes a fanout
limit, so where there was none the written constraints carry a limit of
1e30, which is what the timer takes for none.

9.3 Limits
----------

The library has no flip-flop with asynchronous set or reset yet, and Yosys
stops on one ("dffs with async set or reset are not supported"). RTL must
use a synchronous reset until the reset variant of the SDT flip-flop
arrives. Yosys also stops on an inferred latch ("D latches are not
supported"), because the only latch, thx_sdtlat_1, needs its two data
inputs driven together and cannot be inferred. tools/map_design.py maps a
design onto each Liberty file with ``synth``, ``dfflibmap -liberty``, ``abc
-liberty`` and ``stat`` and stops on a Yosys or ABC error or on a cell
outside the library. tools/tests/test_map_design.py runs it on
tests/cases/synthesis at tt and ss, plain and with thx_dff_1 left out, and
on the asynchronous reset and latch cases, which must fail.

ABC stops with an assertion on a Liberty table whose index has more or
fewer points than its template's, which OpenSTA and Yosys's own reader
accept. The characteriser adds index points where a table's interpolation
misses ngspice, so it declares one template for each table shape
(delay_8x8, energy_8x8 and so on) and checks every table against its
template before it writes a file.

10. Event counter
=================

The event counter (block/event_counter) is the project's own design from
RTL. It runs through the flow twice in every test run, plain and with
THOXGRID_HARDENED = 1, while thx_cfgreg16 stays the block that uses every
cell. Its ports are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - clock, 20 ns period in event_counter.sdc
   * - reset
     - input
     - synchronous reset: count to 0, limit to ff
   * - count_enable
     - input
     - count one event at the rising edge
   * - write_limit, limit_in[7:0]
     - input
     - load the limit register
   * - read_select
     - input
     - 1 reads the limit, 0 the count
   * - read_data[7:0]
     - output
     - readback multiplexer
   * - match
     - output
     - count equals limit; the next counted event clears the count

The counter and the limit register are 16 flip-flops. The ``rtl`` target of
block/Makefile runs both forms at once, each on half of the cores, into
build/event_counter/plain and build/event_counter/hardened, with a core
utilisation of 35%.

10.1 Results
------------

The figures below come from a run of the ``rtl-plain`` and
``rtl-hardened`` targets of block/Makefile on 8 cores (4 a form) in the
main checkout on 2026-12-20, with the platform that followed commit
5b7bd94, the library already built. The cell
counts are those of the final netlist, and the routed figures are the
flow's own. block/final_figures.tcl read the counts, the slacks and the
wire length again from 6_final.odb in a separate OpenROAD run, which
block/tests/test_final_figures.py compares (section 10.2).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - Plain
     - Hardened
   * - Flip-flops
     - 16 thx_dff_1
     - 16 thx_sdtdff_1
   * - Other cells
     - 54 thx_nand2_1, 36 thx_nor2_1, 17 thx_mux2_1, 30 thx_inv_1,
       5 thx_buf_2 of the clock tree
     - the same
   * - Taps and fillers
     - 80 thx_tap, 67 thx_fill_1, 917 thx_fill_2
     - 150 thx_tap, 83 thx_fill_1, 2120 thx_fill_2
   * - Core area
     - 6024 um2
     - 13227 um2
   * - Clock tree
     - a root and four leaf buffers of 4 flip-flops each
     - the same
   * - Detailed routing
     - 0 violations, 2948 um of wire
     - 0 violations, 3753 um of wire
   * - Antennas
     - 0 nets and 0 pins over the ratios
     - 0 nets and 0 pins over the ratios
   * - Drive
     - no max_capacitance, max_slew or max_fanout violation
     - the same
   * - Worst setup slack
     - 11.53 ns (ss), 11.69 ns (tt)
     - 10.42 ns (ss), 11.68 ns (tt)
   * - Worst hold slack
     - 0.95 ns
     - 1.78 ns
   * - Flow time
     - 55.2 s wall, 67.5 s processor
     - 82.2 s wall, 117.5 s processor
   * - Gate-level test
     - 598 checks passed
     - 598 checks passed

The two forms took 185 s of processor time together, within the plan's
4 core-minutes for the RTL design. In the clean-clone CI of commit 5b7bd94
the stage took 214 s. Synthesis
placed 3 thx_buf_2 on feedthroughs of its netlist, which timing-driven
placement removed because the design leaves THOXGRID_KEEP_BUFFERS at 0.
The hardened form has the same logic and twice the core, because each
thx_sdtdff_1 is four times the area of thx_dff_1 and takes a double-height
row pair between tap columns. The worst setup path at ss runs from
read_select through one multiplexer to read_data[3] in the plain form, and
from a counter bit (count[6]) to the match output in the hardened one. A run of both forms before the
clock tree's fanout limit gave the hardened form leaves of 8 flip-flops,
two of them at 0.30 pF against the 0.24 pF limit of thx_buf_2, 2.9 ns clock
slews and a worst setup slack of 9.53 ns at ss.

10.2 Tests
----------

block/tests/test_event_counter.py runs tb_event_counter.v, which drives 600
cycles of random inputs from a fixed seed and compares read_data and match
with a reference model before every rising edge, on the RTL and on both
final netlists with the cells' Verilog models. The testbench must fail on
four single changes of a copy of the RTL (the reset value of the limit, the
count step, the readback select and the clear on a match) and on the final
netlist with the thx_inv_1 model made a buffer. The same test requires
16 thx_dff_1 and no thx_sdtdff_1 in the plain form and the reverse in the
hardened one, no detailed routing or antenna violation, and no buffer kept
by keep_buffers.tcl.

block/final_figures.py runs block/final_figures.tcl on each form's
6_final.odb with the two Liberty files and the platform's RC. The script
estimates parasitics from global routing, as the flow's final report does
on a platform without extraction rules, and sums the detailed-route centre
lines of every signal net. The cell counts must equal those of 6_final.v
(taps and fillers, which the netlist leaves out, those of 6_final.def), the
wire length must be within 2% and the worst setup slack at ss within 2% or
0.05 ns. The flow reports one setup slack, the worst over its corners, so
the separate run must find ss the worse corner. In the run of section 10.1
the counts were equal, the wire lengths 2948.9 um and 3753.8 um against the
flow's 2948 um and 3753 um, and the ss slacks 11.5299 ns and 10.4172 ns as
the flow's. On the plain form the worst path runs from
read_select through one multiplexer to read_data, where tt and ss differ by
only 0.16 ns, so a slack of the wrong corner passes the tolerance there and
is caught only by the rule on the worse corner.
