# thoxgrid

thoxgrid is a 3.3 V standard-cell library on the thick-oxide devices of
IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos) for the slow-control registers of a
detector read-out chip. Its flip-flops are the separate dual-transistor
(SDT) latch and flip-flop of "Separate Dual-Transistor Registers" (Zhao and
Dey, section 3). Every layout comes from the project's own C++17 generator,
which reads a cell's CDL schematic and its recipe and writes GDS and LEF.

## 1. Cells

The library holds the cells below today. The cells of the next release,
and everything else that is not built yet, stand in signoff/pending. The test
block thx_cfgreg16, a 16-bit configuration register with readback that
uses every cell, and its place-and-route flow are described in
doc/block.rst. A design from RTL is synthesised with Yosys and ABC against
the Liberty files through the same platform, plain or with every flip-flop
an SDT flip-flop (doc/block.rst, section 9), as the event counter of
block/event_counter is in every test run.

| Cell | Sites | Width (um) | Function |
|---|---|---|---|
| thx_inv_1 | 3 | 1.44 | Y = !A |
| thx_tap | 2 | 0.96 | NWell tie to VDD and substrate tie to VSS, also the row end cap |
| thx_fill_1 | 1 | 0.48 | filler |
| thx_fill_2 | 2 | 0.96 | filler |
| thx_sdtlat_1 | 30, double height | 14.40 | SDT latch, transparent while G = 1, holds while D1 != D2 (doc/sdt.rst) |
| thx_sdtdff_1 | 59, double height | 28.32 | SDT flip-flop, Q = D at the rising CLK edge, with the D2 delay chain (doc/sdt.rst) |
| thx_dff_1 | 30 | 14.40 | plain master-slave flip-flop, Q = D at the rising CLK edge, the reference of the hardness study |
| thx_inv_4 | 9 | 4.32 | Y = !A, four times the drive of thx_inv_1 |
| thx_buf_2 | 7 | 3.36 | X = A |
| thx_nand2_1 | 5 | 2.40 | Y = !(A & B) |
| thx_nor2_1 | 5 | 2.40 | Y = !(A \| B) |
| thx_mux2_1 | 12 | 5.76 | X = S ? A1 : A0 |
| thx_tiehi | 3 | 1.44 | HI = 1, through a PMOS |
| thx_tielo | 3 | 1.44 | LO = 0, through an NMOS |

doc/cells.rst is the datasheet of the core cells, with each width beside
the kit's thin-oxide counterpart and the rule that makes it wider, and
doc/cells/ holds a generated page for every cell. doc/comparison.rst puts
each cell beside its kit counterpart at one slew and load.
Timing and power are in lib/thoxgrid_tt_3p30V_25C.lib and
lib/thoxgrid_ss_3p00V_125C.lib, written by char/characterise.py with
ngspice on the extracted netlists, each input driven with the edge of
thx_inv_1 (doc/cells.rst, section 4.1), and the Verilog models with specify
delays from those tables are in verilog/. cdl/thoxgrid.cdl holds every
cell's schematic. The sign-off's arcs check has no
arc to simulate on a tie cell, so benches/ties.py, run by the unit tests,
checks the ties' level, leakage and recovery from a coupled edge. The latch model carries timing
checks with a notifier and delayed nets, as the kit's models do. Icarus
Verilog 13, which runs the gate-level test, runs no timing check, so a
violation there leaves no X (doc/sdt.rst, section 4). The template, with
each number and the rule that sets it, is in doc/template.rst, and the
design review of the plan with the test that covers each finding is in
doc/design_review.rst.

## 2. Commands

Six make targets build and test the library. On a prepared machine (see
below), `make` and `make test` take a clean clone to the sign-off verdict,
and `make block`, `make rtl`, `make datasheets` and `make views` run one
step of it.

| Command | What it does |
|---|---|
| `make` | builds the generator (build/generator), every cell's GDS (build/gds) and LEF (build/lef), the extracted netlists (build/extracted, from `signoff extract`), the Liberty and Verilog views (build/lib, build/verilog), the datasheet pages (build/doc/cells), the library CDL (build/cdl) and the comparison with the kit (build/doc/comparison.rst) |
| `make test` | the above, the block flow, the RTL design, the unit tests (ctest, the unittest cases of the characteriser, the platform, the block, the benches and the tools, the gate-level tests, the mapping of RTL at tt and ss), the whole `signoff run signoff/thoxgrid.toml`, and a print of signoff/pending |
| `make block` | places and routes thx_cfgreg16 with OpenROAD-flow-scripts into build/block (6_final.odb, 6_final.gds, 6_final.v), reading the LEF, GDS and Liberty of build/, which it builds first where they are out of date, and prints the flow's wall and processor time |
| `make rtl` | synthesises, places and routes the event counter from RTL twice, plain and hardened, into build/event_counter/plain and build/event_counter/hardened, and prints each run's wall and processor time |
| `make datasheets` | draws each cell's layout from build/gds into build/datasheets/NAME.png with KLayout, for the pictures of the datasheet pages |
| `make views` | copies the built LEF, Liberty, Verilog, datasheet pages, library CDL and comparison into lef/, lib/, verilog/, doc/cells/, cdl/ and doc/, to be committed with the change that moved them |

The machine must provide the items below. tools/setup.sh checks each of
them and stops with a message naming the one that is missing, except the
Debian packages, which it installs.

| Item | Required |
|---|---|
| FLOW_HOME | the flow folder of OpenROAD-flow-scripts, the one that holds its Makefile; without it the block stage of `make block` and `make test` stops |
| PDK_ROOT | a folder that holds the kit, ihp-sg13g2 |
| Tools on PATH | signoff, klayout, magic, netgen, ngspice, openroad, yosys, iverilog and vvp (Icarus Verilog 13, because version 12 leaves the delayed nets of the latch model undriven), python3 |
| Debian packages | cmake, g++, make, libboost-dev, patch |

`make test` prints the wall and processor time of each stage. CI runs
`.ci/run`, which calls tools/setup.sh and then `make test` with a home
folder of its own, so FLOW_HOME and PDK_ROOT must come from the
environment, not from a file in the home folder. The characteriser needs
only Python 3.11's standard library and ngspice.

## 3. Sign-off

The project needs the sign-off command `signoff` on PATH, with the tools it
drives (KLayout, Magic, Netgen, ngspice) and the kit under $PDK_ROOT. It is
the project's sign-off and is used as installed. The last line of its run
gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending with its reason. No
release is cut while signoff/pending holds a row.

signoff/thoxgrid.limits.toml holds the specification's limits and is
locked. It must stay equal to the shared lock, which the sign-off run
compares.

## 4. Repository

| Folder | Contents |
|---|---|
| generator/ | C++17 generator (CMake, Boost.Polygon) and its unit tests |
| cells/ | CDL schematic and recipe of each cell |
| char/ | characteriser and Verilog writer (Python), its cell table, the driver edge of every deck (edge.toml, taken by take_edge.py) and tests |
| lef/, lib/, verilog/, cdl/ | committed views; cdl/thoxgrid.cdl holds every cell's schematic, as the kit ships its CDL |
| signoff/ | thoxgrid.toml, the locked thoxgrid.limits.toml, pending |
| platform/ | the library's OpenROAD-flow-scripts platform (configuration, tracks, power grid, tap columns, and the tap fit, rail parity and antenna checks) and the checks' tests, usable by any block |
| block/ | thx_cfgreg16 netlist, constraints, testbench, design configuration and gate-level test; event_counter/, the RTL design with its testbench |
| benches/ | own benches and their tests: twin separation and keep-apart distances on the GDS (twins.py), setup record of the SDT latch (sdt_setup.py), its timing with D1 and D2 driven by library cells (driven_data.py), D2 chain margin of the SDT flip-flop (d2.py), its response to late D changes (late_change.py), the wiring of its storage nodes from the extraction (wiring.py), and the 300 ps glitch scan of thx_sdtdff_1 against thx_dff_1 (glitch.py) |
| doc/ | template.rst, generator.rst, cells.rst, sdt.rst, block.rst, design_review.rst, comparison.rst (each cell beside its kit counterpart), cells/ (one generated page a cell) |
| tests/ | cases/ (the project's own test inputs), faults/ (deliberate test bugs that the sign-off run applies to a copy) |
| tools/ | set-up check, CI stage timer, the mapping check of RTL onto the Liberty files (map_design.py), the writers of the datasheet pages, the layout pictures, the library CDL and the comparison with the kit, a reader of one table point of two Liberty files (table_shift.py), and their tests |
