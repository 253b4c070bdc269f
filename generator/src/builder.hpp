// ---------------------------------------------------------------------------
// builder.hpp
// Cell layout from schematic and recipe
// ---------------------------------------------------------------------------
#pragma once

#include "layout.hpp"
#include "netlist.hpp"
#include "recipe.hpp"

#include <string>
#include <vector>

namespace thx {

struct BuildReport {
    int width_sites = 0;
    int columns = 0;
    int route_iterations = 0;
    std::vector<std::string> lines;   // per-net wiring summary
};

CellLayout build_cell(const Netlist& netlist, const Recipe& recipe, BuildReport& report);

// Joins shapes of one net on a layer that come nearer than its space,
// with fills no thinner than its least width where other nets allow.
void close_notches(CellLayout& cell, Layer layer, Coord space, Coord width);

}  // namespace thx
