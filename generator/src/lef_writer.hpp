// ---------------------------------------------------------------------------
// lef_writer.hpp
// LEF 5.8 abstract of one cell, and the thoxgrid sites
// ---------------------------------------------------------------------------
#pragma once

#include "layout.hpp"

#include <map>
#include <string>

namespace thx {

// Drawn areas on one net, nm^2
struct NetAntenna {
    Coord gate_area = 0;        // GatPoly over Activ
    Coord diffusion_area = 0;   // Activ outside GatPoly, in regions with a contact of the net
};

// Areas of every net that reaches a gate or a contacted diffusion.  Throws
// std::invalid_argument for a gate or a contact on diffusion with no net and
// for a diffusion region with contacts of two nets.
std::map<std::string, NetAntenna> antenna_areas(const CellLayout& cell);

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

// 706500 nm^2 gives "0.7065"
std::string lef_area(Coord nm2);

}  // namespace thx
