..
   ===========================================================================
   design_review.rst
   Design review findings and the tests that cover them
   ===========================================================================

======================
thoxgrid design review
======================

This document lists every finding of the design review of the thoxgrid plan
with its failing case, its severity, the fix that it caused in the plan and the
test or run that covers it in the project. Section numbers in this document
refer to the thoxgrid architecture.

The library today holds the central cells (thx_inv_1, thx_tap,
thx_fill_1, thx_fill_2, the SDT latch thx_sdtlat_1 and the SDT flip-flop
thx_sdtdff_1) and the core cells (thx_dff_1, thx_inv_4, thx_buf_2,
thx_nand2_1, thx_nor2_1, thx_mux2_1, thx_tiehi and thx_tielo) from the
C++17 generator, their Liberty and Verilog views from the characteriser, and
thx_cfgreg16, a configuration register with readback that uses every cell,
with its OpenROAD flow, and the event counter, a design from RTL routed
plain and hardened. CI runs the unit tests and
``signoff run signoff/thoxgrid.toml``. The status column names the part of
the library that brings each test, or says that the test is in part or not
built yet. Section 5 gives the repairs that a review of the landed library
asked for, each with its test, section 6 the review of the flip-flop plan,
section 7 the repairs for designs from RTL, section 8 those of a second
review of the landed library and section 9 findings from use.


1. Trial findings
=================

Trial runs made outside the project, before and after the review, found the
five cases in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
     - Status
   * - T1
     - High
     - One C-element whose QN drove both keepers. At ss, 41 fC on the slave's
       QN flipped both keepers and the stored state, where a plain flip-flop
       needed 47 fC.
     - Two C-elements drive QN1 and QN2, and each keeper pulls only while QN1
       and QN2 agree (section 6.1).
     - qcrit bench (qcrit_sdt).
     - In part. thx_sdtlat_1 has both C-elements and keepers that pull only
       while QN1 and QN2 agree (cells/thx_sdtlat_1.cdl). The qcrit bench comes
       with thx_sdtdff_1.
   * - T2
     - High
     - With the first single row flipped (``-flip_sites thx_core``), 16 of 16
       flip-flops sat with their VSS pins on VDD followpins, and neither
       check_placement nor detailed_route reported it.
     - The first single row stays unflipped, and a rail-parity check after
       detailed placement stops the flow (section 9).
     - Tests of the parity check, and the routed check.
     - In this landing. The flow keeps the first row unflipped, and the
       parity check (platform/scripts/check_rail_parity.tcl) runs after detailed
       placement; it passed the 16 flip-flops and 16 latches of
       thx_cfgreg16. Its tests in platform/tests/test_platform_checks.py fail
       a double-height test cell on a flipped row pair and pass it on the
       right one, and the routed check passes the block.
   * - T3
     - Medium
     - The kit's KLayout deck passed a trial inverter with a gate 0.31 um from
       the oxide edge (TGO.c asks 0.34 um). It also passes pSD that crosses
       the oxide edge (pSD.i1) and a tie that touches pSD (pSD.d1).
     - The template follows the written rules, the generator's screen checks
       the three rules, and signoff/pending carries a 'tool:' row for each
       (section 3.1).
     - Unit tests of the generator's screen.
     - In this landing. The screen checks TGO.c, pSD.i1 and pSD.d1 in full,
       with ctest cases in generator/tests/test_screen.cpp, and
       signoff/pending carries a 'tool:' row for each rule.
   * - T4
     - Low
     - The trial inverter's height figure was 4.31 um, because it includes
       the NWell 0.31 um above the top edge and the rail 0.22 um below the
       bottom. A row of exactly 3.78 um fails on a correct cell.
     - No specification row is written on a height. The lef check holds the
       heights against the library's SITE definitions (section 10.1).
     - lef check of ``signoff run``.
     - In this landing. There is no height row, and signoff's lef check holds
       the heights of thx_inv_1 and thx_tap against the SITE definitions in
       lef/thoxgrid_sites.lef. Double-height cells come with thx_sdtlat_1.
   * - T5
     - Medium
     - With Q taken from an inverter on QN1, 48.7 fC on the slave's QN1 at ss
       made Q cross VDD/2 while the stored value recovered.
     - Q is driven by an inverting C-element on QN1 and QN2 (section 6.1).
     - qcrit bench, which counts output pulses apart from upsets
       (qcrit.sdt_output_min_fc).
     - In part. Q of thx_sdtlat_1 comes from an inverting C-element on QN1
       and QN2. The qcrit bench comes with thx_sdtdff_1.


2. Review findings
==================

The first round of the design review found the nine cases in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
     - Status
   * - R1
     - High
     - About 76 devices put 19 PMOS gates in one row, about 21.6 um with
       diffusion breaks. Taps every 20 um, staggered by tapcell, leave under
       19 um free in both rows of a pair, and a 12 um double-height cell
       already failed with DPL-0036 at a 19.2 um in-row pitch.
     - Taps stand in aligned columns every 30.24 um (63 sites), placed by the
       flow's own script, which checks that the widest double-height cell fits
       (sections 3 and 9).
     - Block with thx_sdtdff_1 passing the routed check, and tests of the fit
       check.
     - In this landing. platform/scripts/tap_columns.tcl places aligned
       columns every 63 sites and end caps, and the fit check stops the flow
       for a double-height cell wider than 61 sites; its tests pass a 61-site
       cell and fail a 62-site one. In the block it passed thx_sdtdff_1
       (59 sites), and thx_cfgreg16 with its 16 flip-flops passes the routed
       check (doc/block.rst, section 6).
   * - R2
     - High
     - At ss with Q = 0 stored, CLK = 1 and D = 1, a 100 ohm, 500 ps short
       across the OFF PMOS of a shared !CLK inverter opened both transmission
       gates and turned off both keepers. Q was wrong 3 ns later.
     - No node drives both halves of a latch. Each half takes CLK and makes
       its own inverted clock (section 6.3).
     - tshort bench (short_sdt, short_coverage).
     - In part. Each half of thx_sdtlat_1 makes its own inverted clock
       (GN1, GN2) from G, and each half of both latches of thx_sdtdff_1
       makes its own from CLK (M_GN1, M_GN2, S_GN1, S_GN2 in
       cells/thx_sdtdff_1.cdl), so no node drives both halves of a latch
       there. The tshort bench, which shorts each clock device, comes with
       thx_dff_1.
   * - R3
     - High
     - The stage budgets added to 58 minutes on 8 cores, and the parallel
       stages take four times as long on 2 cores. Charge injection alone
       needed about 4,000 runs of 0.55 s (37 core-minutes).
     - Budgets are in core-minutes (about 100 in all), with 8 bisection steps,
       nodes struck while their latch holds, 3 by 3 constraint tables, and CI
       printing processor and wall time per stage (section 12).
     - CI stage times at every landing, and one CI run restricted to 2 cores.
     - In part. CI prints each stage's processor and wall time. A clean-clone
       CI run restricted to 2 cores took 7.7 minutes on 2026-12-19, with the
       characterisation (156 s wall, 297 s processor) and the block flow, but
       without the glitch, short and charge benches that carry most of the
       budget, so the 2-core run is repeated once they exist.
   * - R4
     - Medium
     - A 589 ps chain at tt scales to about 409 ps at mos_ff (3.6 V, -40 C)
       and the setup to about 144 ps, so the margin against the 300 ps glitch
       is about -35 ps.
     - The chain is sized for the fast corner now, with an even number of
       inverters, and that run is recorded with the design (section 6.3).
     - d2 bench at tt and ss (d2.margin_ps), and the recorded fast-corner run.
     - In this landing. The chain of two inverters with 1.50 um channels
       gives d2.margin_ps of 749 ps at tt and 1468 ps at ss in the sign-off
       run of the clean-clone CI of commit 60a00a8, and 359 ps at mos_ff (3.6 V, -40 C) in the recorded run of the
       same script on the same extracted netlist (doc/sdt.rst, section 6.4).
   * - R5
     - Medium
     - thx_cfgreg16 needs thx_mux2_1 and the ties. Two cells two sites apart
       leave their NWells 0.38 um apart (NW.b asks 0.62 um), and one site
       apart leaves the oxide 0.48 um apart (TGO.e asks 0.86 um).
     - thx_fill_1 and thx_fill_2 join the central cells, and the block starts
       with central cells only before it grows into thx_cfgreg16
       (sections 1 and 9).
     - Routed check on the first block.
     - In this landing. thx_fill_1 and thx_fill_2 exist, and thx_cfgreg16,
       now with thx_mux2_1, the ties and every other cell, passes the routed
       check (doc/block.rst, section 6).
   * - R6
     - Medium
     - One inverter in place of the D2 chain makes D2 = !D1. The C-elements
       then never pass a value, and the glitch test fails on a dead cell.
     - The bypass uses two minimum inverters, and every faulty copy must
       still work as a flip-flop (section 11).
     - Fault d2_chain_bypassed, or a listed miss if the glitch test does not
       catch it.
     - Listed miss. The copy with two minimum inverters still works as a
       flip-flop (logic and lvs pass) and holds every 300 ps glitch on the
       extracted cell, so spec:glitch_sdt passes on it; its widest held
       glitch falls to 390.0 ps at tt, and its entry on spec:d2_margin is
       caught (-560.2 ps at tt, -719.5 ps at ss). doc/sdt.rst, section 6.9.
   * - R7
     - Medium
     - With D2 wired to D1 the master stores a 300 ps glitch only within about
       104 ps at tt (300 ps less a 196 ps setup) and never at ss. Phase steps
       of 100 ps can miss that window.
     - Glitch phases are 20 ps apart (section 8.2). Their range was widened
       later under D1.
     - Fault d2_wired_to_d1.
     - Listed miss. The phases are 20 ps apart, but on the extracted cell
       the master's setup with D2 on D1 is 605.5 ps at tt, longer than the
       glitch, so the copy stores no 300 ps glitch at any phase and
       spec:glitch_sdt passes; its entry on spec:d2_margin is caught
       (-1041.7 ps at tt, -1478.5 ps at ss). doc/sdt.rst, section 6.9.
   * - R8
     - Medium
     - Under a layout fault the sign-off command probes only nets labelled in
       the top cell. The chain's nets are inner nets, so the d2 measurement is
       void, and a void run is no catch.
     - The generator labels the probed nets in the top cell. A later trial
       showed that such labels pass lvs, pex and lef (sections 8.1 and 11).
     - Fault d2_chain_short.
     - In this landing. The generator labels M_D1, M_D2, M_A, M_B, M_QN1,
       M_QN2 and the slave's six nets of thx_sdtdff_1 in the top cell, lvs,
       pex and lef pass with them, and the d2 bench probes M_A, M_B, M_D1 and
       M_D2 through those labels. The sign-off entry d2_chain_short requires
       spec:d2_margin to fail on the copy whose chain has 0.45 um channels,
       and in the clean-clone CI of commit 60a00a8 that copy gave -508.1 ps
       at tt and -637 ps at ss, so the fault was caught.
   * - R9
     - Low
     - Actives of two contacted columns 0.48 um apart are 0.18 um apart, and
       Act.b asks 0.21 um.
     - A diffusion break costs two columns in the grid and in the placer's
       cost (section 5.1).
     - The screen's Act.b test, and a generator unit test in generator/tests/
       with actives one and two columns apart.
     - In this landing. The grid's column pitch is 0.42 um (doc/template.rst),
       so a break of two columns leaves the actives 0.54 um apart.
       generator/tests/test_placer.cpp checks that a break costs two columns
       and that the screen reports Act.b for actives one column apart and
       not for two.


3. Review of the changed SDT parts
==================================

Sections 6 and 8 of the plan changed after the first round, and one more
reviewer of those sections found the four cases in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
     - Status
   * - D1
     - High
     - With D2 wired to D1 the master is a plain latch with the SDT latch's
       setup (446 ps at tt, 709 ps at ss), while the scan started 400 ps
       before the edge. Both d2_wired_to_d1 and d2_chain_bypassed would pass.
     - Phases run from the latch's setup plus the input inverter plus 300 ps
       before the edge to 100 ps after it. Both faults also get an entry on
       spec:d2_margin (sections 8.2 and 11).
     - Faults d2_wired_to_d1 and d2_chain_bypassed.
     - In part. The phases start 1000 ps before the edge at tt and 1300 ps
       at ss (the measured setup, inverter and glitch gave 896 ps and
       1207 ps), and both faults fail spec:d2_margin. Neither fails
       spec:glitch_sdt on the extracted cell, because the faulty master's
       setup exceeds the glitch, so both glitch entries are listed misses.
   * - D2
     - High
     - At tt with an 1125 ps chain no width up to about one clock period is
       stored, so widening in 50 ps steps runs some 10,000 transients in one
       session. That passes the 30 minute run limit and fails a good cell.
     - The width is found by bisection at the few phases where the D2 copy
       straddles the edge, capped at the chain delay plus 300 ps, and the
       search is budgeted (sections 8.2 and 12).
     - Run time of the glitch bench in CI.
     - In this landing. Six bisection probes at each of six phases before
       the straddling one; the bench took 245 s to 305 s of processor time
       at tt and 290 s to 321 s at ss, of which the width search took
       110 s to 114 s (doc/sdt.rst, section 6.9).
   * - D3
     - Medium
     - Contacts four columns apart leave 1.92 - 0.16 - 2 x 0.11 = 1.54 um for
       the gate, so an L = 1.7 um chain gate fails Cnt.f.
     - Long gates take as many columns as Cnt.f needs, and the chain is sized
       again on the extracted cell (sections 5.1 and 6.3).
     - drc on thx_sdtdff_1, and the d2 bench.
     - In part. The generator gives a long gate as many columns as Cnt.f
       needs (with the template's 0.42 um column pitch, up to 2.14 um in
       three columns each side); generator/tests/test_placer.cpp checks the
       limits, and a pair of 1.7 um inverters (tests/cases/generator) passed
       drc, abutment and lvs of the sign-off command in a scratch folder. The
       chain of thx_sdtdff_1 and the d2 bench come with that cell.
   * - D4
     - Medium
     - In a double-height cell the two PMOS rows face each other 0.68 um
       apart, and the rule forbade only adjacent columns within a row. A
       strike shared by the drains of A and B, or of QN1 and QN2, can still
       flip the doubled latch.
     - Keep-apart is a distance measured on the GDS across all rows, printed
       by the twins bench with a reported row at 2.0 um. The qcrit bench
       reports strikes shared by A and B and by QN1 and QN2 (sections 5.2,
       8.1 and 8.4).
     - twins bench (keepapart_distance) and qcrit bench (qcrit_twin_pairs).
     - In part. The twins bench measures the drain diffusions of A and B and
       of QN1 and QN2 across all rows of thx_sdtlat_1 (3.52 um at least,
       doc/sdt.rst), and the placer and router keep the pairs apart. The
       qcrit bench comes with thx_sdtdff_1.


4. Second review of the plan
============================

A later reading of the plan, in which nothing was simulated, found the case in
the table below. Master and slave of the flip-flop both contain M1 to M8, and
the separation rule of section 6.2 accepts any device that is ON in the stored
state without naming its latch.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
     - Status
   * - S1
     - Medium
     - With the master's M5 between the slave's M1 and M2, the measurement
       counts that pair as separated. Yet with CLK = 0, the slave holding
       A = B = 0 and D = 0, the transparent master has A = B = 1 and its M5 is
       OFF.
     - A separator must belong to the same latch as its twins, both in the
       placer's constraint and in the layout measurement.
     - Separation bench of thx_sdtlat_1, applied to both latches of
       thx_sdtdff_1.
     - In this landing. The placer (a twin line's latch=PREFIX, with tests in
       generator/tests/test_placer.cpp) and the twins bench (a pair's latch
       prefix in benches/twins.toml, with tests in benches/tests) both
       refuse a separator of another latch. In this landing both apply the
       rule to both latches of thx_sdtdff_1 (latch=MM\_ and latch=MS\_ in
       its recipe and in benches/twins.toml, the states given per latch):
       the sign-off run of the clean-clone CI of commit 60a00a8 found all
       16 pairs separated by a device of their
       own latch (doc/sdt.rst, section 6.3), and benches/tests holds cases in
       which a separator of the other latch, or a device whose gate the state
       does not set, does not count.


5. Review of the landed library
===============================

A review of what had landed probed the generator with bad input, read the
block flow and the views against the kit's and the flow's own, and started
the project as a new user would. Its findings were repairs, each of which
has the test or run in the table below. The runs are those of ``make
test`` through .ci/run on a clean clone at commit 1ecb883 on 2026-12-20,
with its ctest (51 of 51 passed), its unittest suites (one listed miss),
the block flow, the gate-level test and the whole sign-off run, which ended
SIGNOFF OPEN with the spec and goals rows that stood before. No check was
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - L1
     - The generator accepted, with exit 0 or a file left behind, two
       devices of one name, a floating gate, a channel from VDD to VSS,
       ``ng=1.5`` and ``m=1.5``, a control byte in a name, a PININFO entry
       that is no port, a device in two twin pairs, a twin pair of an NMOS
       and a PMOS, and a pin name that the LEF writer refused after the GDS
       was written. A line with three or five terminals was reported as a
       bad model, and ``w=0.5`` was blamed on the 5 nm grid.
     - The CDL reader and the recipe check refuse each case with its cause,
       PININFO must agree with the recipe, lengths above 1 mm are refused as
       a missing unit, and both views are made before either file is
       written.
     - One ctest case a class in generator/tests/commands.cmake
       (cli_duplicate_device to cli_unwritable_lef, 18 cases), each of which
       failed with the generator of the landing before and passes now, and
       unit cases in test_netlist.cpp and test_recipe.cpp. The GDS and LEF
       of every library cell and every trial cell are byte-identical to
       those of the landing before.
   * - L2
     - The block flow read LEF and Liberty from the committed views and GDS
       from build/gds, so after a cell edit it placed the old LEF with the
       new GDS.
     - The platform reads LEF, Liberty and GDS from one view folder
       (THOXGRID_VIEW_DIR, build/ in this repository) and stops when the
       cells of its LEF and GDS differ. ``make block`` builds the Liberty
       first.
     - platform/tests/test_platform_views.py (a missing sites LEF or
       Liberty, LEF and GDS that differ either way, no cell LEF, an absent
       folder), and the block flow of ``make test``.
   * - L3
     - The flow's platform lay inside block/ and found its scripts relative
       to the repository root, so no other design could use it.
     - platform/ at the top, with TAP_CELL_NAME and TAP_PITCH_SITES of its
       own and every script found through PLATFORM_DIR. doc/block.rst,
       section 8, shows a user's design configuration.
     - The block flow, the gate-level test and the routed check of
       ``make test``, all from platform/, and the tap-column and fit tests
       in platform/tests with a garbled or missing pitch and tap cell.
   * - L4
     - The block stage stopped when FLOW_HOME was unset, and neither the
       README nor tools/setup.sh said so. The README's command text did not
       match its table.
     - tools/setup.sh stops with a message when FLOW_HOME is unset or holds
       no Makefile, or when PDK_ROOT lacks the kit, and the README lists
       what the machine must provide.
     - tools/tests/test_setup.py (FLOW_HOME unset or without a Makefile,
       PDK_ROOT unset or without the kit), and .ci/run with an empty home
       folder.
   * - L5
     - ``$setuphold`` and ``$width`` of the latch model carried no notifier,
       so a gate-level simulation never turned a violation into X.
     - The model follows the kit's form, with a notifier in every check and
       the function on the delayed nets, and a toggle stores X.
     - char/tests/test_verilog.py holds the text. The setup testbench
       tests/cases/verilog/sdtlat_setup.v stores the data when setup is met
       (char/tests/test_timing_checks.py). Its violating case is a listed
       miss on signoff/pending (plan:verilog:timing_check_x), because no
       simulator on this machine runs timing checks. The gate-level test
       passes with the new models.
   * - L6
     - The benches lay in two folders, both Liberty files held a doubled
       word, doc/sdt.rst section 5 mixed its rows, and pins and directions
       were read from the recipe a second time, more loosely, by the
       characteriser.
     - Every bench is under benches/, the header and the table are mended,
       and the characteriser takes pins, directions and supplies from the
       LEF that the generator wrote for the same build.
     - char/tests/test_lefread.py (a good LEF, a pin with no DIRECTION, a
       garbled SIZE, two power pins, a missing file, another cell's macro),
       and the rebuilt check of the sign-off run, which holds lib/ and
       verilog/ to the views built from the LEF.
   * - L7
     - A mutation draw of 62 small changes in the own checks and
       measurements (seed 20261220) left 31 that no unit test noticed, 21
       of which change behaviour.
     - A short case for each real gap, with no change to product code.
     - Section 5.1.

5.1 Mutation survivors
----------------------

The table below gives each survivor of the draw with the test that now
fails on it. Each mutant was applied to a scratch copy, the named test was
run there and failed, and the copy was restored. The rows marked equivalent
change no verdict or figure.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Mutant
     - Test that fails on it
     - Note
   * - twins-06
     - benches/tests/test_twins.py, test_state_value_other_than_0_or_1_fails
     -
   * - twins-07, twins-08
     - benches/tests/test_twins.py, test_continuation_lines_join_their_device
     -
   * - twins-14
     - none
     - Equivalent, because layout widths lie on the 1 nm grid.
   * - twins-15
     - benches/tests/test_twins.py,
       test_only_files_of_an_earlier_run_are_removed
     -
   * - measure-01, measure-06, measure-07
     - none
     - Equivalent. Simulated on 2026-12-20 in scratch copies of the
       characteriser (measure.py as at fbe61fc), at four table points of
       thx_inv_1, the largest relative changes of a figure were 1.1e-6,
       3.5e-3 and none at the printed precision.
   * - measure-02
     - char/tests/test_measure.py, LatchPointTest
     - The inverter settles inside the shorter window, so one point of the
       latch's data arc catches it.
   * - measure-03
     - char/tests/test_measure.py, test_every_thread_gets_its_own_folder
     -
   * - measure-04
     - char/tests/test_measure.py, test_ten_steps_per_ramp_between_floor_and_cap
     -
   * - measure-05
     - char/tests/test_measure.py, test_numerics_replace_the_fine_steps
     -
   * - measure-09
     - char/tests/test_measure.py, InverterPointTest.test_capacitance
     - One point of thx_inv_1 through the real decks, against the committed
       tt Liberty within 1%.
   * - measure-10
     - char/tests/test_measure.py, InverterPointTest and LatchPointTest
     -
   * - tables-01
     - char/tests/test_tables.py, test_axes_rise_strictly
     -
   * - tables-02
     - char/tests/test_tables.py, test_axes_are_those_of_the_committed_library
     -
   * - tables-03, tables-04
     - char/tests/test_tables.py, test_bilinear_picks_the_cell_of_the_point
     - A table in the square of the load, because a plane cannot show the
       wrong cell.
   * - liberty-04, liberty-07
     - none
     - Equivalent, because only the indent changes.
   * - tcl-01
     - none
     - Equivalent in practice, because the pin's x extent only widens and
       followpins span the row.
   * - tcl-02
     - platform/tests/test_platform_checks.py, test_rotated_cell_passes
     -
   * - tcl-03
     - platform/tests/test_platform_checks.py, test_taps_are_not_counted
     -
   * - tcl-04
     - platform/tests/test_platform_checks.py,
       test_metal2_supply_shape_is_left_out
     -
   * - tcl-05
     - none
     - Equivalent, because only the log message changes.
   * - screen-01, screen-07
     - none
     - Equivalent, because the frame pads only the outside and a tie changes
       only the box that is named.
   * - screen-02
     - generator/tests/test_screen.cpp, test_contact_enclosure (Metal1 step
       flush with the contact's top edge)
     -
   * - screen-04
     - generator/tests/test_screen.cpp, test_width (M1.a and Gat.a3 1 nm
       short)
     -
   * - screen-06
     - generator/tests/test_screen.cpp, test_via_enclosure (one end short,
       in both orders)
     -
   * - placer-01
     - generator/tests/test_placer.cpp, twin_faults with twin_latches empty
     - The mutant reads past an empty list and the test crashes, which
       fails it.

check_tap_fit.tcl had no mutant in the draw. Its tests now also hold a wide
single-height cell in both read orders, a pitch of 64 and 62 sites, a
three-site tap, a missing tap cell and a garbled pitch.


6. Review of the flip-flop plan
===============================

A reviewer read the plan again after the first landing, when it recorded
what was built and a trial of the flip-flop on the landed generator, and
found the five cases in the table below. Their tests came with
thx_sdtdff_1 in this landing.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
     - Status
   * - E1
     - High
     - A fault whose row is a bench's re-runs that bench at every corner on
       a rebuilt copy. The five glitch and d2 entries cost two glitch
       benches, three d2 benches and five rebuilds of thx_sdtdff_1, more than
       the 20 core-minutes that were left.
     - A faults row of 20 core-minutes, the glitch width search only after
       the SDT flip-flop held every phase, and one transient's time recorded
       at the first flip-flop landing (section 12).
     - The 2-core CI run with every bench.
     - In part. One transient of the extracted flip-flop (10 ns, 10 ps
       steps) took 1.7 s of processor time at tt and 1.9 s at ss, against
       0.6 to 1.0 s in the schematic-level trial (doc/sdt.rst, section 6.7),
       so the glitch bench's 270 runs a corner would take some 16
       core-minutes for both corners, not 7. The d2 bench took about 21 s a
       corner and the generator 21.4 s for the flip-flop, and in the
       clean-clone CI run of commit 6c3e4f8 the faults group, with the
       rebuild and d2 runs of d2_chain_short, took 129 s of wall time. The
       glitch bench now takes 9 to 10 processor-minutes for both corners,
       and in the sign-off run of its landing the faults group, with its two
       glitch entries, took 860 s of wall time on 8 cores. The short and
       charge benches and the 2-core run are still to come.
   * - E2
     - Medium
     - The master has the other clock polarity, its node A also drives the
       slave's inverter, and the input inverter's unequal edges widen a
       300 ps glitch. All three shrink the margin that a setup taken from
       thx_sdtlat_1 gives.
     - The d2 bench glitches D of the extracted flip-flop, measures at the
       master's A and B, and subtracts the master's own setup found on the
       same netlist (sections 6.3 and 8).
     - d2 bench, and a second opinion at one point.
     - In this landing. benches/d2.py does so at tt and ss in the sign-off
       run of the clean-clone CI of commit 60a00a8 (748.5 ps and 1468.3 ps). Its tests compare the ends of one glitch
       with a separate plain ngspice deck, which agrees within 1 ps at tt,
       and check the arithmetic of the margin with cases just past zero.
   * - E3
     - Medium
     - With D2 of the master rewired to D1, a margin measured between the
       nets D1 and D2 still reads the chain's delay, and with D2 merged into
       D1 the probe of a vanished net voids the run.
     - The chain is measured at A and B, which are labelled in every variant
       (sections 6.3 and 11).
     - Fault entry d2_wired_to_d1 on spec:d2_margin.
     - In part. The bench measures at M_A and M_B. A scratch netlist with the
       master's half-2 gate fed from M_D1, run on 2026-12-20 while the bench
       was written and not kept,
       gave a margin of -839 ps at tt, -1141 ps at ss and -703 ps at ff. The
       fault entry comes with the glitch bench and stands on
       signoff/pending.
   * - E4
     - Medium
     - The glitch, short and charge benches need thx_dff_1, so the central
       cells could not pass every check before it existed.
     - The hardness benches come after the rest of the core; the central
       cells pass the drawn and model checks and the d2 and twins benches
       first (section 1).
     - The order of the issues.
     - In this landing. thx_sdtdff_1 passes the drawn checks, the d2 bench
       and the twins bench; the glitch, short and charge rows stand on
       signoff/pending until thx_dff_1 lands.
   * - E5
     - Medium
     - With the master holding, a strike that raises the drains of both
       local inverted clocks, facing each other 0.68 um apart across the
       PMOS rows, opens both pass gates and turns off both keepers. The
       slave's D1 and D2 inverters near the falling edge are alike.
     - The two inverted clocks of each latch, the slave's D1 and D2 and the
       master's D1 and D2 are keep-apart pairs, measured by the twins bench
       and struck together by the qcrit bench (section 6.3).
     - keepapart_distance and qcrit_twin_pairs.
     - In part. The recipe and benches/twins.toml hold all eight pairs, and
       the twins bench measures them: the inverted clocks are 11.472 um
       (master) and 4.788 um (slave) apart, the master's D1 and D2
       3.743 um, and the slave's D1 and D2 1.722 um, which misses the
       stretch row of 2.0 um and stands on signoff/pending. The qcrit bench
       comes with thx_dff_1.


7. Review of the library from RTL
=================================

A review tried the library as a new user would, with the flow's gcd design
and a counter of 64 flip-flops written in RTL, through the project's
platform. Synthesis stopped at once, and the platform lacked what synthesis
reads. The repairs are listed in the table below, each with its test. M7
to M9 were found while the repairs were made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - M1
     - Yosys's ABC stopped with an assertion on both Liberty files, because
       66 of the 90 delay and energy tables carried 8 to 11 index points
       under templates of 7. OpenSTA and Yosys's own reader accept such a
       file, so the sign-off's liberty check passed it.
     - The characteriser declares one template a table shape (delay_8x8,
       energy_8x8 and so on), keeps the index points that refinement adds,
       and refuses to write a table whose counts differ from its template's.
       The values of every table are unchanged.
     - char/tests/test_liberty.py (two shapes, a table with a point more
       and one fewer than its template, an undeclared template, a template
       without an index), and tools/tests/test_map_design.py, which maps
       tests/cases/synthesis/readback.v with ``synth``, ``dfflibmap``,
       ``abc`` and ``stat`` at tt and ss and fails on a copy of the tt file
       whose first delay template is one point short. The sign-off's
       liberty, arcs and rebuilt checks pass on the rebuilt files.
   * - M2
     - The platform set no ABC driver, ABC load or minimum buffer, which
       the flow's synthesis reads.
     - ABC_DRIVER_CELL thx_buf_2, ABC_LOAD_IN_FF 13 (fF, 0.013 pF in the
       Liberty's unit), MIN_BUF_CELL_AND_PORTS thx_buf_2 A X.
     - platform/tests/test_platform_choices.py, which also holds the ABC
       load to three to five thx_inv_1 inputs read from the Liberty, and
       the gcd run of doc/block.rst, section 9.
   * - M3
     - The platform set DONT_USE_CELLS, CORNERS, CTS_BUF_LIST and
       PRE_GLOBAL_PLACE_TCL outright, and ORFS reads it after the design, so
       a design's own choice was lost.
     - Each is a default (``?=``), and PLACE_DENSITY gets one (0.60).
     - platform/tests/test_platform_choices.py reads a design file and then
       the platform as ORFS does, with and without the design's settings.
   * - M4
     - keep_buffers.tcl set every buffer dont_touch in every design, so a
       synthesised design kept the buffers that placement should remove.
     - THOXGRID_KEEP_BUFFERS, which block/config.mk sets to 1 for the
       hand-written thx_cfgreg16 and a synthesised design leaves at 0.
     - block/tests/test_event_counter.py finds the message of the skipped
       step in both forms' placement logs, and the block flow's log keeps
       its 2 buffers.
   * - M5
     - No design could choose hardened storage.
     - THOXGRID_HARDENED = 1 adds thx_dff_1 to DONT_USE_CELLS.
     - test_platform_choices.py (with and without a design list),
       test_map_design.py (thx_dff_1 left out maps every flip-flop to
       thx_sdtdff_1), and the hardened event counter.
   * - M6
     - No design from RTL ran in CI.
     - The event counter (doc/block.rst, section 10) is synthesised, placed
       and routed plain and hardened at every test run.
     - block/tests/test_event_counter.py (gate-level tests of the RTL and of
       both final netlists, four RTL changes and a model fault that must
       fail, the flip-flops of each form, no routing or antenna violation),
       and block/tests/test_final_figures.py, which reads the cell counts,
       the ss slack and the wire length again from each final database.
   * - M7
     - The gate-level runner took ``else if (`` of an RTL file for an
       instance of a cell named else and refused to run.
     - Verilog's behavioural keywords are no instance.
     - block/tests/test_gate_level.py, test_behavioural_code_is_no_instance.
   * - M8
     - Clock tree synthesis gave each leaf thx_buf_2 eight flip-flops, so in
       thx_cfgreg16 and in the hardened event counter two leaf buffers drove
       0.30 pF against their 0.24 pF limit, and no step of the flow
       stopped on it.
     - TritonCTS sizes its leaves by the design's fanout limit, so the
       platform sets a limit of 6 (THOXGRID_CTS_FANOUT) while the clock tree
       is built and takes it back after it. Sink clustering of 4 or 5 sinks
       (CTS_CLUSTER_SIZE) left the leaves at 8 and 9 sinks in a trial of CTS
       alone on thx_cfgreg16's placed database.
     - platform/tests/test_cts_fanout.py (no limit of the design, a tighter
       and a looser one, a limit just past the design's in both orders, a
       garbled limit), and block/tests/test_event_counter.py, which holds
       the finish report of every routed design to no max_capacitance and
       no max_slew violation.
   * - M9
     - In the hardened gcd, the routed wire took the Q net of one
       thx_sdtdff_1 1% past its max_capacitance of 0.06 pF, which
       repair_design had met with the wiring of placement.
     - CAP_MARGIN 10 in the platform.
     - The hardened gcd of doc/block.rst, section 9.1, with no drive
       violation, and the drive test of block/tests/test_event_counter.py
       on every routed design of the test run.

8. Second review of the landed library
======================================

A second review probed the landed work with a fresh set of bad generator
inputs, a mutation draw with seed 20261221 over the benches, the
characteriser and the platform checks, and a second opinion on
thx_sdtdff_1. The cells held up. The rows below give what fell short, each
with its test or run. N7 was found while the tests of the draw were
written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - N1
     - A net that differs from a port or another net only in letter case
       was drawn as a net of its own, so a drain on y was routed apart from
       port Y and the cell only pulled up.
     - The schematic reader refuses it with file, line, cell and both names.
     - cli_case_net, and cases in test_netlist.cpp.
   * - N2
     - A transistor with drain and source on one signal net was built.
     - Refused unless the net is a supply, as for a MOS capacitor of a
       decoupling cell.
     - cli_shorted_channel, cli_trial_decap (which must still build), and
       cases in test_recipe.cpp and test_netlist.cpp.
   * - N3
     - A state line that gives one net two values was taken.
     - The recipe reader refuses it, also where the cell line follows the
       state line.
     - cli_state_twice, and cases in test_recipe.cpp.
   * - N4
     - A folder given as the schematic was reported as "no subcircuit", and
       an unreadable file as an empty one.
     - Both files are read through stdio and refused as a folder or with
       the system's reason.
     - cli_folder_cdl, cli_folder_recipe, cli_unreadable_cdl,
       cli_unreadable_recipe.
   * - N5
     - A name too long for a GDS record stopped the writer with "GDS record
       too long (70008 bytes)", naming no pin or cell.
     - Names are limited to 128 bytes (doc/generator.rst, section 6),
       because the ABC of Yosys 0.69 fails on a Liberty pin name of 232
       bytes, and the GDS writer refuses a label past 512 bytes.
     - cli_limit_pin (128 bytes, must build), cli_long_pin and cli_long_net
       (129 bytes), and cases in test_netlist.cpp, test_recipe.cpp and
       test_gds_writer.cpp.
   * - N6
     - A gate length or width off the rules was reported as "below Gat.a3
       or off the 5 nm grid", without the cell.
     - The message names the cell and the one rule that failed, and a
       finger narrower than 0.30 um, the kit's least W, is refused before
       placement.
     - cli_short_gate, cli_offgrid_gate, cli_narrow_finger,
       cli_offgrid_width, cli_too_wide, and cases in test_netlist.cpp and
       test_placer.cpp.
   * - N7
     - The pin access check built its die with ``odb::Rect``, which leaves
       an empty box, so make_tracks.tcl made no track and the check never
       ran on the flow's tracks.
     - The die is built with ``odb::new_Rect``.
     - platform/tests/test_platform_checks.py,
       test_tracks_over_every_placement (Metal1 to Metal5 tracks), and
       every library cell still has an access point for every pin.
   * - N8
     - doc/sdt.rst section 6.4 gave the D2 gap as if a 300 ps glitch
       reached M_B, and named no limiting glitch sense.
     - The section says that the gap is a step-response estimate, that a
       300 ps glitch dies in the chain, and that the widest held glitch
       waits for the glitch bench.
     - In part. A plain ngspice deck on the extracted cell (one 300 ps
       glitch in each sense, CLK = 0, tt and ss, not kept) gave a swing of
       4.2% to 5.1% of VDD on M_B and 13.6% to 31.7% in the middle of the
       chain. The limiting sense comes with the glitch bench.
   * - N9
     - Section 6.5 said that a D change between setup and hold leaves the
       slave at its previous value.
     - The section gives what a sweep of late D changes shows: Q takes the
       old D, late, and never goes wrong.
     - benches/late_change.py (run of section 6.5).(doc/sdt.rst, section 6.5), and
       benches/tests/test_late_change.py, whose plain ngspice point agrees
       with the bench within 0.01 ps.
   * - N10
     - M_A carries 9.1 fF of wiring and M_B 10.6 fF, and the datasheet gave
       no wiring of the storage nodes.
     - doc/sdt.rst section 6.8 tables the wiring of the eight storage nodes
       with their twin coupling, for a later placement to shorten.
     - benches/wiring.py and benches/tests/test_wiring.py; the reader's
       total over the cell, 73.000 fF, matches the sign-off's wiring figure
       of 72.99988 fF. The placement is still to come.

8.1 Mutation survivors of the second draw
-----------------------------------------

The draw left 25 of 70 mutants alive, 18 of which change behaviour. The
table below gives each survivor with the test that now fails on it. Each
mutant was applied to a scratch copy, the named test was run there and
failed, and the copy was restored and compared with the product.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Mutant
     - Test that fails on it
     - Note
   * - d2-05, d2-10
     - benches/tests/test_d2.py,
       test_setup_search_reads_q_after_the_check_time
     - Q is read at 5.2 ns, two print steps before the run's end.
   * - d2-12
     - benches/tests/test_d2.py, test_decks_land_in_the_given_folder
     -
   * - ties-01
     - benches/tests/test_ties.py, test_load_and_coupling
     -
   * - ties-03
     - benches/tests/test_ties.py, test_tie_still_out_of_band_at_the_stop
     - A tie that has not recovered when the run ends stops the bench as a
       bench error (exit 2), not as a missed limit (exit 1).
   * - ties-04
     - benches/tests/test_ties.py,
       test_recovery_half_a_picosecond_past_the_limit
     -
   * - ties-06, ties-07
     - benches/tests/test_ties.py, test_command_exits_1_on_a_slow_tie
     - A 50 kOhm tie misses the recovery limit at tt, and the command must
       exit 1 with "ties: 1 limit missed".
   * - twins-07
     - benches/tests/test_twins.py, test_every_suffix
     -
   * - twins-08
     - none
     - Equivalent. Only a .SUBCKT line with no name tells the two apart.
   * - flipflop-01, flipflop-02
     - char/tests/test_flipflop.py, test_data_windows_hold_the_chain
     - The data windows of the decks handed to the workers must be 5 ns
       longer than the clock windows.
   * - flipflop-06
     - char/tests/test_flipflop.py,
       test_capacitance_edges_start_where_the_charge_is_counted
     -
   * - flipflop-07
     - char/tests/test_flipflop.py, test_setup_search_outlasts_a_slow_data_edge
     -
   * - flipflop-08
     - none
     - Equivalent. The hold search sets the data source with alter before
       every transient.
   * - measure-04
     - char/tests/test_measure.py, test_one_job_runs_one_ngspice_at_a_time
     - Four decks through one worker, which must leave worker_1 alone and
       never run two ngspice at once.
   * - access-01, access-02
     - platform/tests/test_platform_checks.py, test_tap_alone_fails, and the
       cell count of test_every_library_cell
     -
   * - access-03
     - platform/tests/test_platform_checks.py,
       test_placements_on_rows_and_apart
     -
   * - access-05, access-06
     - none
     - Equivalent. The rows serve only as the origin of the tracks, which
       stay the same, also with the tracks of N7.
   * - antennas-01
     - none
     - Equivalent. ANTENNADIFFAREA stands only inside a PIN.
   * - antennas-05
     - platform/tests/test_platform_checks.py,
       test_lone_terminal_without_wire_passes
     -
   * - lef-01, lef-02
     - none
     - Equivalent. overlaps() only filters the contacts before the exact
       Boolean AND.

The placements of the access check's R0, MY, MX and R180 copies lie on
rows and apart, but the MY and R180 copies of the last cell run past the
end of the rows. The router reads the rows only for the track origin, so
the test holds the y edges alone.

9. Findings from use of the library
===================================

Two findings came from use of the library after the second review. The rows
below give each with its test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - P1
     - Cells driving D1 and D2 recharged A and B through the transmission
       gates, so G to Q ran 59% over the table and the least G pulse
       stored nothing.
     - Two inverters feed each gate.
     - benches/driven_data.py at tt and ss.
   * - P2
     - Section 6.5 of doc/sdt.rst had every change after the setup store
       the old D, and the Liberty headers gave the flip-flops the latch's
       hold definition.
     - Both follow the late-change table and hold_search.
     - benches/late_change.py (run of section 6.5).
