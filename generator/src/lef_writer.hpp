// ---------------------------------------------------------------------------
// lef_writer.hpp
// LEF 5.8 abstract of one cell, and the thoxgrid sites
// ---------------------------------------------------------------------------
#pragma once

#include "layout.hpp"

#include <string>

namespace thx {

// One MACRO; OBS holds Metal1 of no pin and all Metal2.  Throws
// std::invalid_argument on bad input.
std::string lef_text(const CellLayout& cell);

// Written through PATH.part and renamed, so a failure leaves no file.
void write_lef(const CellLayout& cell, const std::string& path);
void write_lef_text(const std::string& text, const std::string& path);

// SITE thx_core and thx_core_double
std::string site_lef_text();

// -220 nm gives "-0.220"
std::string lef_microns(Coord nm);

}  // namespace thx
