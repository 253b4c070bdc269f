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
    int reach = 1;             // columns from the gate to each contact, odd
    Coord length = 0;          // gate length, nm
    int group = 0;             // rank of the recipe group, left to right

    const std::string& left_net(const Netlist& netlist) const;
    const std::string& right_net(const Netlist& netlist) const;
};

struct Placement {
    int columns = 0;           // diffusion and gate columns, always odd
    std::vector<Finger> fingers;
};

// Columns from a gate of this length to its contacts, so that Cnt.f holds.
int gate_reach(Coord length);

// Splits devices into fingers no wider than their row allows, each in the
// row of its type in its band (the recipe's upper devices in band 1).
std::vector<Finger> make_fingers(const Netlist& netlist, const Frame& frame, const Recipe& recipe = Recipe{});

// Fingers of each recipe group ahead of the next group's, order kept within one
void order_groups(std::vector<Finger>& fingers);

// Columns of each finger from an order and flips, packed from the left.
void pack_rows(Placement& placement, const Netlist& netlist, int row_count);

// Seeded annealing over order and flips; deterministic for one seed.
Placement place(const Netlist& netlist, const Recipe& recipe, const Frame& frame);

// Diffusion breaks in one row (adjacent fingers that do not share a net).
int diffusion_breaks(const Placement& placement, const Netlist& netlist, int row);

// Channel of a finger, x relative to column 0.
Rect channel_of(const Finger& finger, const Frame& frame);

// True when the segment between the two points passes through the inside of rect.
bool segment_crosses(Coord x0, Coord y0, Coord x1, Coord y1, const Rect& rect);

// Twin pairs with no ON transistor between them in a state where both are OFF.
struct TwinFault {
    std::string first, second;
    int state = 0;
};
std::vector<TwinFault> twin_faults(const Placement& placement, const Netlist& netlist, const Recipe& recipe,
                                   const Frame& frame);

// Least distance between the nearest channel edges of each twin pair.
Coord least_twin_distance(const Placement& placement, const Netlist& netlist, const Recipe& recipe,
                          const Frame& frame);

}  // namespace thx
