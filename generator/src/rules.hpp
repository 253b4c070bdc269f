// ---------------------------------------------------------------------------
// rules.hpp
// SG13G2 layout rules and the thoxgrid template
// ---------------------------------------------------------------------------
#pragma once

#include "layout.hpp"

namespace thx {

// ---------------------------------------------------------------------------
// SG13G2 Layout Rules, in nanometres
// ---------------------------------------------------------------------------

namespace rule {

constexpr Coord grid           = 5;

constexpr Coord act_width      = 150;   // Act.a
constexpr Coord act_space      = 210;   // Act.b
constexpr Coord act_extension  = 230;   // Act.c

constexpr Coord tgo_over_activ = 270;   // TGO.a
constexpr Coord tgo_over_gate  = 340;   // TGO.c
constexpr Coord tgo_space      = 860;   // TGO.e
constexpr Coord tgo_width      = 860;   // TGO.f

constexpr Coord gate_length_hv = 450;   // Gat.a3
constexpr Coord poly_width     = 130;   // Gat.a
constexpr Coord poly_space     = 180;   // Gat.b
constexpr Coord gate_space_hv  = 250;   // Gat.b1
constexpr Coord poly_endcap    = 180;   // Gat.c
constexpr Coord poly_to_activ  = 70;    // Gat.d

constexpr Coord nwell_width    = 620;   // NW.a
constexpr Coord nwell_space    = 620;   // NW.b
constexpr Coord nwell_over_p   = 620;   // NW.c1
constexpr Coord nwell_to_n     = 620;   // NW.d1
constexpr Coord nwell_over_tie = 620;   // NW.e1
constexpr Coord nwell_to_ptie  = 620;   // NW.f1

constexpr Coord psd_width      = 310;   // pSD.a
constexpr Coord psd_space      = 310;   // pSD.b
constexpr Coord psd_over_p     = 180;   // pSD.c
constexpr Coord psd_over_ptie  = 30;    // pSD.c1
constexpr Coord psd_to_n       = 180;   // pSD.d
constexpr Coord psd_to_ntie    = 30;    // pSD.d1
constexpr Coord psd_over_pgate = 400;   // pSD.i1
constexpr Coord psd_to_ngate   = 400;   // pSD.j1

constexpr Coord cont_size      = 160;   // Cnt.a
constexpr Coord cont_space     = 180;   // Cnt.b
constexpr Coord activ_over_cont = 70;   // Cnt.c
constexpr Coord poly_over_cont = 70;    // Cnt.d
constexpr Coord pcont_to_activ = 140;   // Cnt.e
constexpr Coord cont_to_gate   = 110;   // Cnt.f

constexpr Coord m1_width       = 160;   // M1.a
constexpr Coord m1_space       = 180;   // M1.b
constexpr Coord m1_endcap_cont = 50;    // M1.c1
constexpr Coord m1_area        = 90000; // M1.d, in nm^2
constexpr Coord m1_wide_space  = 220;   // M1.e

constexpr Coord via1_size      = 190;   // V1.a
constexpr Coord via1_space     = 220;   // V1.b
constexpr Coord m1_over_via1   = 10;    // V1.c
constexpr Coord m1_endcap_via1 = 50;    // V1.c1

constexpr Coord m2_width       = 200;   // M2.a
constexpr Coord m2_space       = 210;   // M2.b
constexpr Coord m2_wide_space  = 240;   // M2.e
constexpr Coord m2_over_via1   = 5;     // M2.c
constexpr Coord m2_endcap_via1 = 50;    // M2.c1
constexpr Coord m2_area        = 144000;// M2.d, in nm^2

}  // namespace rule

// ---------------------------------------------------------------------------
// Template
// ---------------------------------------------------------------------------

namespace tmpl {

constexpr Coord site_width      = 480;
constexpr Coord row_height      = 3780;

constexpr Coord rail_width      = 440;

constexpr Coord m1_track_first  = 840;
constexpr Coord m1_track_last   = 2940;
constexpr Coord m1_track_pitch  = 420;
constexpr Coord m2_track_pitch  = 480;

constexpr Coord nmos_bottom     = 340;
constexpr Coord nmos_top        = 1110;
constexpr Coord pmos_bottom     = 2510;
constexpr Coord pmos_top        = 3440;

constexpr Coord well_bottom     = 1810;
constexpr Coord well_above_top  = 310;

// Active stays this far inside the left and right edges, half of Act.b
// rounded up to the grid.  Wells, pSD and oxide reach past the edges by
// what their rules ask beyond that.
constexpr Coord activ_side_margin = 110;
constexpr Coord nwell_past_side   = rule::nwell_over_p - activ_side_margin;   // 510
constexpr Coord psd_past_side     = rule::psd_over_p - activ_side_margin;     // 70
constexpr Coord tgo_past_side     = rule::tgo_over_activ - activ_side_margin; // 160

constexpr Coord metal_side_margin = rule::m1_space / 2;                       // 90

constexpr Coord gate_length     = 450;
constexpr Coord column_pitch    = 420;   // contact to gate, Cnt.f

// A finger holds a contact inside Cnt.c on both sides.  This equals the
// kit's least W of sg13_hv_nmos and sg13_hv_pmos.
constexpr Coord least_finger_width = rule::cont_size + 2 * rule::activ_over_cont;   // 300
}  // namespace tmpl

}  // namespace thx
