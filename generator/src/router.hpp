// ---------------------------------------------------------------------------
// router.hpp
// Grid router on GatPoly, Metal1 and Metal2
// ---------------------------------------------------------------------------
#pragma once

#include "layout.hpp"

#include <map>
#include <string>
#include <vector>

namespace thx {

enum class RouteLayer { Poly = 0, Metal1 = 1, Metal2 = 2 };

// Shape classes that the router keeps apart
enum class Kind { Poly, Metal1, Metal2, DiffusionCont, PolyCont, Via1, Activ };

struct Obstacle {
    Kind kind;
    Rect rect;
    std::string net;       // empty: no net (Activ)
    bool wide = false;     // a rail, which M1.e keeps 220 nm from other nets
    bool keep_out = false; // room kept for the block's via on a pin, never drawn
};

struct GridNode {
    int layer = 0, ix = 0, iy = 0;
};

// A set of nodes of which any one joins the net.  Pin access nodes also
// need a via landing pad, drawn when the route ends there.
struct Terminal {
    std::vector<GridNode> nodes;
    bool pin_access = false;
};

struct NetRequest {
    std::string net;
    std::vector<Terminal> terminals;
};

struct RouteGrid {
    std::vector<Coord> xs, ys;
    std::vector<Coord> gate_xs;                    // poly may run here vertically
    std::vector<Coord> track_xs;                   // Metal2 and Via1 only here
    std::vector<Coord> track_ys;                   // and here
    std::vector<std::pair<Coord, Coord>> poly_bands;   // y ranges for poly routing and contacts
    Coord poly_min_x = 0, poly_max_x = 0;
    std::vector<Coord> blocked_ys;                 // rail rows, Metal1 of rail nets only
};

struct RoutedNet {
    std::string net;
    std::vector<Obstacle> shapes;                  // wires, cuts and pads
    std::vector<int> shape_nodes;                  // grid node that each shape was charged to
    std::vector<GridNode> pin_nodes;
    int vias = 0;
    Coord length = 0;
};

struct RouteResult {
    std::vector<RoutedNet> nets;
    int iterations = 0;
};

// Negotiated rip-up and reroute; throws GeneratorError naming a net that cannot be routed.
// Keep-apart pairs cost extra where their metal comes nearer than
// keep_apart_space, so they avoid adjacent tracks where they can.
constexpr Coord keep_apart_space = 600;

RouteResult route(const RouteGrid& grid, const std::vector<Obstacle>& fixed,
                  const std::vector<NetRequest>& requests,
                  const std::vector<std::pair<std::string, std::string>>& keep_apart = {},
                  int max_iterations = 400);

// Spacing between two shapes that the router and its tests apply.
bool shapes_conflict(const Obstacle& first, const Obstacle& second);

}  // namespace thx
