// ---------------------------------------------------------------------------
// lef_writer.hpp
// LEF 5.8 abstract of one cell, and the thoxgrid sites
// ---------------------------------------------------------------------------
#pragma once

#include "layout.hpp"

#include <string>

namespace thx {

// A complete LEF 5.8 file (VERSION, BUSBITCHARS, DIVIDERCHAR, one MACRO,
// END LIBRARY) for cell.  Pins in cell.pins order, each with its rects on
// Metal1; OBS with the Metal1 shapes whose net names no pin and all Metal2
// shapes, Metal1 first, each layer in cell.shapes order; no OBS when empty.
// Coordinates in microns with exactly three decimals.
//
// Throws std::invalid_argument for an invalid cell name (see
// valid_cell_name), an empty site or one other than thx_core and
// thx_core_double, an empty outline or one not at the origin, an empty or
// duplicated pin name or one with a blank or ';' / '#' / '"', a pin with no
// rect, and an empty pin rect.
std::string lef_text(const CellLayout& cell);

// Writes lef_text(cell) to path + ".part" and renames it to path.  Throws
// std::runtime_error naming path on any I/O failure; the ".part" file is
// removed then.
void write_lef(const CellLayout& cell, const std::string& path);

// A complete LEF 5.8 file with SITE thx_core (0.480 BY 3.780) and SITE
// thx_core_double (0.480 BY 7.560), both CLASS CORE, SYMMETRY Y.
std::string site_lef_text();

// nm as microns with sign and exactly three decimals: -220 -> "-0.220".
std::string lef_microns(Coord nm);

}  // namespace thx
