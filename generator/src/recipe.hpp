// ---------------------------------------------------------------------------
// recipe.hpp
// Generator recipe of one cell
// ---------------------------------------------------------------------------
#pragma once

#include "layout.hpp"
#include "netlist.hpp"

#include <string>
#include <utility>
#include <vector>

namespace thx {

enum class CellKind { Logic, Tap, Fill };

struct Recipe {
    std::string cell;
    CellKind kind = CellKind::Logic;
    int height_rows = 1;                 // 1 single, 2 double
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::string power = "VDD";
    std::string ground = "VSS";
    int width_sites = 0;                 // 0: narrowest legal width
    unsigned seed = 1;
    std::vector<std::pair<std::string, std::string>> twins;
    std::vector<std::string> twin_latches;               // name prefix of each pair's latch, "" for the cell
    std::vector<std::pair<std::string, std::string>> keep_apart;
    std::vector<std::string> upper;                      // devices of the upper band
    std::vector<std::pair<std::string, std::vector<std::string>>> groups;   // left to right in each row
    std::vector<std::vector<std::pair<std::string, int>>> states;   // stored states, net values
    std::vector<std::string> labels;                     // inner nets labelled for probing
};

Recipe read_recipe(const std::string& path);
Recipe parse_recipe(const std::string& text, const std::string& source);

// Checks every name of the recipe against the schematic; throws GeneratorError.
void check_recipe(const Recipe& recipe, const Netlist& netlist);

}  // namespace thx
