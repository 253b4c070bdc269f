.. ---------------------------------------------------------------------------
.. template.rst
.. Cell template of the thoxgrid library
.. ---------------------------------------------------------------------------

=================
thoxgrid template
=================

Every thoxgrid cell is drawn by the generator (generator/) on the template
below. All devices are sg13_hv_nmos and sg13_hv_pmos under ThickGateOx, and
the template meets the unrelaxed thick-oxide rules (NW.c1 and NW.d1 at
0.62 um), so no DigiBnd marker is needed. Rules are cited from the SG13G2
Layout Rules by section and rule name. The numbers live in
generator/src/rules.hpp (namespace tmpl), which is the one source the
generator reads.

1. Sites and rails
==================

The library's LEF (lef/thoxgrid_sites.lef, written by ``thxgen --sites``)
defines two sites.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Site
     - Size (um)
     - Use
   * - thx_core
     - 0.48 by 3.78, SYMMETRY Y
     - single-height cells
   * - thx_core_double
     - 0.48 by 7.56, SYMMETRY Y
     - double-height cells (two rows)

The rails and routing tracks are the following.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Item
     - Value (um)
     - Rule or reason
   * - Metal1 rails
     - 0.44 wide, centred on each row edge, full cell width
     - M1.e (0.22) to any wire beside them
   * - Double-height rails
     - VSS at 0 and 7.56, VDD at 3.78
     - fits rows that alternate in orientation
   * - Metal1 pin tracks
     - y = 0.84 to 2.94 in 0.42 steps
     - a 0.16 wire on y = 0.42 would lie 0.12 from the rail (M1.b 0.18)
   * - Metal2 pin tracks
     - x = 0.48 n, inside the cell
     - the block's Metal2 tracks (0.48 pitch)
   * - Pin access
     - every signal pin holds a Metal1 landing of 0.21 by 0.29 centred on a
       Metal1 and Metal2 track crossing, where the label is placed
     - V1.a (0.19), V1.c (0.01), V1.c1 (0.05)
   * - Metal1 near the side edges
     - at least 0.09 from the edge
     - half of M1.b

2. Devices
==========

A single-height cell has one NMOS row and one PMOS row. A double-height
cell has four (NMOS, PMOS, PMOS, NMOS from the bottom), the upper band
mirrored about the VDD rail. Devices wider than their row are folded into
equal fingers.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Item
     - Value (um)
     - Rule or reason
   * - NMOS active
     - y = 0.34 to 1.11 (W up to 0.77 a finger), drawn down from 1.11
     - TGO.c (0.34) at a lone cell's lower edge, NW.d1 (0.62) to the NWell
   * - PMOS active
     - y = 2.51 to 3.44 (W up to 0.93 a finger), drawn up from 2.51
     - NW.c1 (0.62) inside the NWell, TGO.c (0.34) at the upper edge
   * - Gate length
     - 0.45 for NMOS and PMOS
     - Gat.a3, so one poly line crosses both actives
   * - Gate end cap
     - 0.18
     - Gat.c
   * - Column pitch
     - 0.42, diffusion and gate columns alternating
     - contact half width 0.08, Cnt.f 0.11 and half the gate 0.225 add to
       0.415
   * - Contacted gate pitch
     - 0.84
     - two column pitches
   * - Diffusion break
     - two columns, actives 0.54 apart
     - Act.b (0.21); one column would leave 0.12
   * - Long gates
     - an odd number of columns from the gate to each contact: one up to
       L = 0.46, three up to 2.14, five up to 3.82
     - Cnt.f (0.11) from the contact to the gate
   * - Active to the side edges
     - at least 0.11
     - half of Act.b, rounded up to the grid
   * - Drain contacts
     - at least 0.45 from the row edge
     - rail half width 0.22, M1.b 0.18, M1.c1 0.05
   * - Poly contact centre
     - 0.22 beyond the active edge (y = 1.33 and 2.29)
     - Cnt.e (0.14)

The cell width is the smallest number of sites that holds all columns, with
the first and last contact centres 0.26 from the edges (0.11, Cnt.c 0.07 and
half a contact), and the columns are centred in it. thx_inv_1 is 1.44 um
(3 sites) wide, the same as the kit's thin-oxide sg13g2_inv_1.

3. Wells, implant and oxide
===========================

Wells, pSD and ThickGateOx reach past the cell's left and right edges by
what their rules ask beyond the 0.11 um active margin. Abutted cells overlap
there and merge, and gaps between cells must be filled with cells of the
same template.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Layer
     - Extent (um)
     - Rule or reason
   * - NWell
     - y = 1.81 to 0.31 above the cell top, 0.51 past the side edges
     - NW.c1 (0.62) around P+ active, NW.d1 (0.62) to N+ active
   * - pSD
     - same rows as the NWell, 0.07 past the side edges
     - pSD.c (0.18), pSD.i1 (0.40) around PFET gates, pSD.j1 (0.40) to
       NFET gates
   * - Double-height NWell and pSD
     - one region from y = 1.81 to 5.75
     - shared by both PMOS rows
   * - ThickGateOx
     - y = 0 to the cell top, 0.16 past the side edges
     - TGO.a (0.27) past every active, TGO.c (0.34) past every gate, TGO.e
       (0.86) merges abutted cells

Note that with ThickGateOx exactly on the cell outline, TGO.a would hold the
actives 0.27 um from the side edges and thx_inv_1 would need 4 sites
(1.92 um). Reaching 0.16 um past the edges saves one site on every cell.

4. Tap
======

thx_tap is 2 sites (0.96 um) wide and carries an N+ tie to VDD in the NWell
and a P+ substrate tie to VSS, each strapped to its rail on Metal1. It is also
the row end cap.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Item
     - Value (um)
     - Rule or reason
   * - N+ tie
     - x = 0.12 to 0.84, y = 2.51 to 3.44
     - NW.e1 (0.62) inside the NWell, pSD.d1 (0.03) to the neighbours' pSD
       and to the mirrored row's pSD, which starts at y = 3.47
   * - N+ tie contacts
     - top at most y = 3.37
     - Cnt.c (0.07), Cnt.g1 (0.09) to the mirrored row's pSD
   * - P+ substrate tie
     - x = 0.185 to 0.775, y = 0.34 to 1.11
     - NW.f1 (0.62) to the NWell
   * - Substrate tie pSD
     - 0.03 around the tie, 0.155 from the side edges
     - pSD.c1 (0.03), half of pSD.b (0.31) against a neighbouring tap
   * - Tap pitch
     - columns every 30.24 (63 sites) in every row, and at both row ends
     - LU.a (20) from any P+ active to a tie, with about 5 of margin

The columns leave 61 free sites between two taps in both rows of a pair.
The widest double-height cell, thx_sdtdff_1, is 59 sites wide, so the pitch
stays at 63 sites, and the block flow's fit check passes it
(doc/block.rst).

5. Confirming run
=================

The values above were run through ``signoff run signoff/thoxgrid.toml``
(signoff 1.6c) on thx_inv_1 and thx_tap as generated by this landing, on
2026-12-19. The checks lock, drc, abutment, lvs, pex, lef, original, rebuilt
and logic passed. The same run, with a copy of thx_inv_1 whose NMOS is
folded into two fingers (tests/cases/generator/wide_nmos.cdl, 5 sites),
passed drc, abutment, lvs and lef.

The generator's trial cells in tests/cases/generator (a NAND2 and a NOR2 of
5 sites, a buffer with a folded output stage of 7 sites and a multiplexer of
14 sites with split gate columns and Metal2) were run through drc, abutment,
lvs, pex and lef of the same command in a scratch folder on the same day,
with thx_tap beside them, and passed. They are not library cells.
