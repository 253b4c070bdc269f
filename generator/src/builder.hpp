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

}  // namespace thx
