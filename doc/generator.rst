.. ---------------------------------------------------------------------------
.. generator.rst
.. Layout generator of the thoxgrid library
.. ---------------------------------------------------------------------------

==================
thoxgrid generator
==================

The generator (generator/, C++17, build/generator/thxgen) reads a cell's
CDL schematic and its recipe, places the devices on the symbolic grid of
doc/template.rst, routes the nets on GatPoly, Metal1 and Metal2, screens the
result with Boost.Polygon and writes GDS and LEF. It is deterministic: the
placer and the router draw from fixed seeds, and the same inputs give the
same bytes. A cell that cannot be placed, routed or screened stops the build
with the reason, and neither view is written.

1. Recipe
=========

The recipe holds what the schematic does not. Its keys are listed below.
Keys marked as repeatable may be given on several lines.

.. list-table::
   :header-rows: 1
   :widths: 14 60 12

   * - Key
     - Meaning
     - Repeatable
   * - cell, kind
     - cell name (must equal the schematic's) and logic, tap or fill
     - no
   * - height
     - single or double
     - no
   * - inputs, outputs, power, ground
     - pin directions and the two supplies; every port must be named once
     - no
   * - width
     - sites, where a cell must be wider than its placement
     - no
   * - seed
     - seed of the placer's annealing
     - no
   * - upper
     - devices of the upper band of a double-height cell
     - yes
   * - group NAME DEVICE ...
     - devices placed left of every later group in each row; when groups
       are given, every device is in exactly one
     - yes
   * - state NET=0 ...
     - one stored state; a device whose gate the state does not set is
       neither ON nor OFF in it
     - yes
   * - twin A B [latch=PREFIX]
     - twin pair; a separator must be ON in a state where both twins are OFF
       and its name must start with PREFIX
     - yes
   * - keepapart A B
     - nets whose drains and wires are kept apart
     - yes
   * - label NET ...
     - inner nets labelled on Metal1 in the top cell, for the benches
     - yes

2. Placer
=========

Each device is folded into fingers that fit its row, and a seeded annealing
orders and flips the fingers of each row. It runs 4,000 moves a finger, at
most 200,000, cooling from 8 to 0.02. After every move the fingers are
sorted by group, keeping their order within a group, so groups stay in
recipe order from left to right. The cost below is minimised. Twin
separation is also a hard rule: a placement that leaves a pair unseparated
stops the build with the pair's name.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Term
     - Weight
   * - columns of the widest row
     - 10 a column
   * - twin pairs unseparated in a stored state
     - 500 each
   * - least twin distance under 2.0 um
     - 1 per 200 nm short
   * - keep-apart drains nearer than 2.0 um, each pair
     - 1 per 100 nm short
   * - gates of different nets in one column of a band
     - 15 each
   * - column span of every net
     - 1 a column

The annealing evaluates the cost some 200,000 times for a flip-flop, so it
works on net and device numbers that are set up once. The plain functions
that take names (twin_faults, least_twin_distance) give the final verdict
and are tested against hand-made orders.

3. Router
=========

The router searches a grid of the diffusion and gate columns, the Metal2
tracks (0.48 um in x, 0.42 um in y) and the contact rows with A*. It
negotiates: every net is routed in each iteration, nets in conflict go
first in the next, the penalty for crossing another net grows by 1.3 a round
up to 200,000, and each conflict adds history at the node where its shape
was charged. When the number of nets in conflict has not fallen for 15
iterations, the order is shuffled with a fixed seed and the penalty starts
again at 400. After 400 iterations the build stops with the nets still in
conflict. Keep-apart nets pay 300 for metal nearer than 0.6 um to their
partner. Before each net is routed the shapes of the other nets are indexed
once, and the net's own shapes again before each of its connections.

After routing, gaps narrower than the layer's space between shapes of one
net are filled. A fill that would be thinner than the layer's least width
takes the whole side of the narrower shape, and two corners of one net that
come nearer than the space are joined by a bar of the least width across the
wider gap, or across the other gap where another net is too near. Pieces
under the least area then grow along a free side.

4. SDT flip-flop
================

thx_sdtdff_1 holds 70 devices in four rows. A first trial of it, with half 2
of both latches in the upper band and no groups, placed it in about a minute
and did not route in 400 iterations, at 2 to 3 s an iteration. Three
changes made it route, and the first two left the layouts of every other cell
unchanged byte for byte.

* The placement cost was computed on names, and string compares took most of
  the run. It now works on numbers and places the flip-flop in about 7 s.
* The index of routed shapes was rebuilt for every connection, and each query
  searched its list of seen shapes linearly. The index is now built once a
  net, and a mark per shape removes the repeats, so an iteration takes about
  0.5 s.
* The recipe groups the devices by stage from left to right: the input
  inverter with the chain, the master, the transfer inverters, the slave and
  the output C-element. Each latch is then wired within its own span, and
  no latch's nets cross the other's.

A run of the flip-flop alone on 2026-12-20, with the generator of commit
f6812ec and the first schematic (chain gates of 1.70 um), ended its first routing iteration after 8.1 s, converged after
15.7 s and wrote both views after 19.5 s of wall time.

The notch fills of section 3 were changed in the same work, because the
routed flip-flop left a poly neck of 110 nm and two Metal1 corners of one net
0.161 um apart, which the screen refused. That change redraws some Metal1 of
thx_sdtlat_1.

The table below gives the generator on thx_sdtdff_1 for four seeds, with and
without the groups, from a run on 2026-12-20 with the generator of commit
f6812ec and the schematic of commit 10eaea7, each run limited to 150 s of
wall time, six runs sharing the machine. The recipe takes seed 2.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 14 16

   * - Groups
     - Seed
     - Sites
     - Iterations
     - Processor (s)
   * - yes
     - 1
     - not routed in 150 s
     -
     -
   * - yes
     - 2
     - 59
     - 14
     - 20.0
   * - yes
     - 3
     - 58
     - 21
     - 25.2
   * - yes
     - 4
     - not routed in 150 s
     -
     -
   * - no
     - 1
     - not routed in 150 s
     -
     -
   * - no
     - 2
     - 59
     - 73
     - 45.1

The router still fails to converge for some placements (seeds 1 and 4
above), so a new cell may need another seed. The flip-flop is 59 sites (28.32 um) wide,
which fits the 61 free sites between the tap columns, and its area is
214.1 um\ :sup:`2` (signoff lvs figure), 1.97 times that of thx_sdtlat_1
(30 sites, 108.86 um\ :sup:`2`).

Two probes of another grouping on 2026-12-20, with the first transfer
inverter in the master's group and the second in the slave's, found layouts
that the screen refused, so no views were written: seed 3 left two Metal1
shapes 0.080 um apart (M1.b), and with seed 2 the chain cut to 0.45 um
channels, as the planted fault d2_chain_short cuts it, left a contact
0.070 um from a gate (Cnt.f). Seed 2 of that grouping routed the flip-flop
itself in 58 sites with every keep-apart pair at least 3.22 um apart, but it
was not taken, because the faulty copy could not be built. These faults of
the wiring stand with the slave's D1 and D2 distance on signoff/pending.

5. LEF abstract
===============

Every signal pin of a cell's LEF carries, on Metal1, the drawn gate area of
its net (GatPoly over Activ) as ANTENNAGATEAREA under ANTENNAMODEL OXIDE1 and
the drawn area of the diffusion regions that its contacts land on (Activ
outside GatPoly) as ANTENNADIFFAREA, each cut to 0.0001 um\ :sup:`2`. The
kit's technology LEF defines OXIDE1 alone, and the antenna rules of the
SG13G2 Layout Rules (section 7.1) apply to both types of oxide, so
thick-oxide gates have no ratios of their own. Note that those rules are
stricter than the technology LEF in two places for either oxide: Ant.c allows
a Cont area of 20 times the gate area where the LEF allows 30, and Ant.d
takes the via ratio of 20 over the cumulative area of all vias where the LEF
takes it one via layer at a time.

6. Input limits
===============

The generator refuses an input that breaks a limit, and neither view is
written. The message names the cell, the file and line where there is one,
and the offending name, with each byte outside printable ASCII written as
``\xNN``. The table below gives each limit with its rule or reason.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Input
     - Limit
     - Rule or reason
   * - gate length
     - at least 0.45 um, on the 5 nm grid
     - Gat.a3, applied to the PMOS as well because one poly line crosses
       both actives (doc/template.rst), and the kit's grid
   * - width of a finger
     - at least 0.30 um, on the 5 nm grid
     - a finger holds a contact inside its Activ (Cnt.a and twice Cnt.c),
       which is also the kit's least W of sg13_hv_nmos and sg13_hv_pmos
   * - width of a device
     - at most 64 fingers of its row (0.77 um NMOS, 0.93 um PMOS)
     - the most fingers the placer folds a device into, so ng above 64 is
       refused as well
   * - length or width as written
     - at most 1 mm
     - catches a missing unit suffix, as in w=0.5
   * - cell width (recipe)
     - 1 to 200 sites
     - catches a mistyped value, as the widest cell, thx_sdtdff_1, takes 59
   * - seed (recipe)
     - 0 to 1,000,000
     - catches a mistyped value
   * - cell name
     - 1 to 32 letters, digits or underscores
     - structure name of GDSII Release 6.0, checked when the GDS is written
   * - any other name
     - at most 128 bytes
     - a pin name reaches the Liberty file, and the ABC of Yosys 0.69 fails on
       one of 232 bytes, while KLayout, OpenROAD, OpenSTA and netgen read 512
   * - devices in a cell
     - at most 256
     - refuses a block's netlist given as a cell before the placer starts,
       as the largest cell, thx_sdtdff_1, holds 70

The readers also refuse a net that differs from a port or another net only in
letter case, since SPICE takes them for one net. A transistor may have its
drain and source on one net only when that net is a supply, as a MOS capacitor
of a decoupling cell has. A state line may give each net one value, and the
schematic and recipe paths must name readable files, not folders.
