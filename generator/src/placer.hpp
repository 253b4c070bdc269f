// ---------------------------------------------------------------------------
// placer.hpp
// Device order on the symbolic column grid
// ---------------------------------------------------------------------------
#pragma once

#include "frame.hpp"
#include "netlist.hpp"
#include "recipe.hpp"

#include <string>
#include <vector>

namespace thx {

// One finger of a device.  Even columns hold diffusion, odd columns gates.
struct Finger {
    int device = 0;
    int row = 0;
    Coord width = 0;
    bool flipped = false;      // drain on the left
    int gate_column = 0;

    const std::string& left_net(const Netlist& netlist) const;
    const std::string& right_net(const Netlist& netlist) const;
};

struct Placement {
    int columns = 0;           // diffusion and gate columns, always odd
    std::vector<Finger> fingers;
};

// Splits devices into fingers no wider than their row allows.
std::vector<Finger> make_fingers(const Netlist& netlist, const Frame& frame);

// Columns of each finger from an order and flips, packed from the left.
void pack_rows(Placement& placement, const Netlist& netlist, int row_count);

// Seeded annealing over order and flips; deterministic for one seed.
Placement place(const Netlist& netlist, const Recipe& recipe, const Frame& frame);

// Diffusion breaks in one row (adjacent fingers that do not share a net).
int diffusion_breaks(const Placement& placement, const Netlist& netlist, int row);

}  // namespace thx
