// ---------------------------------------------------------------------------
// test_router.cpp
// Router spacing rules and negotiation
// ---------------------------------------------------------------------------
#include "check.hpp"
#include "error.hpp"
#include "router.hpp"
#include "rules.hpp"

#include <string>

using namespace thx;

namespace {

Obstacle shape(Kind kind, Coord x0, Coord y0, Coord x1, Coord y1, const std::string& net, bool wide = false) {
    return {kind, {x0, y0, x1, y1}, net, wide};
}

// Two wires of the given kind, the second starting gap nm right of the first
bool conflict_at(Kind first, Kind second, Coord gap, const std::string& first_net = "A",
                 const std::string& second_net = "B", bool wide = false) {
    return shapes_conflict(shape(first, 0, 0, 160, 1000, first_net, wide),
                           shape(second, 160 + gap, 0, 320 + gap, 1000, second_net));
}

// A grid of columns 0..4 and rows 0..4 at 420 nm
RouteGrid small_grid() {
    RouteGrid grid;
    for (int i = 0; i < 5; ++i) {
        grid.xs.push_back(1000 + 420 * i);
        grid.ys.push_back(1000 + 420 * i);
    }
    grid.track_xs = {grid.xs[1], grid.xs[3]};
    return grid;
}

Terminal at(int layer, int ix, int iy) {
    Terminal terminal;
    terminal.nodes.push_back({layer, ix, iy});
    return terminal;
}

}  // namespace

int main() {
    // Distances, in both orders
    Rect left{0, 0, 100, 100}, right{400, 500, 500, 600};
    CHECK(rect_distance(left, right) == 500.0);
    CHECK(rect_distance(right, left) == 500.0);
    CHECK(rect_distance(left, {100, 0, 200, 100}) == 0.0);

    // Each spacing, just inside and just past its limit
    CHECK(!conflict_at(Kind::Metal1, Kind::Metal1, rule::m1_space));
    CHECK(conflict_at(Kind::Metal1, Kind::Metal1, rule::m1_space - 5));
    CHECK(!conflict_at(Kind::Metal1, Kind::Metal1, rule::m1_wide_space, "A", "B", true));
    CHECK(conflict_at(Kind::Metal1, Kind::Metal1, rule::m1_wide_space - 5, "A", "B", true));
    CHECK(!conflict_at(Kind::Metal2, Kind::Metal2, rule::m2_space));
    CHECK(conflict_at(Kind::Metal2, Kind::Metal2, rule::m2_space - 5));
    CHECK(!conflict_at(Kind::Poly, Kind::Poly, rule::poly_space));
    CHECK(conflict_at(Kind::Poly, Kind::Poly, rule::poly_space - 5));
    CHECK(!conflict_at(Kind::Poly, Kind::Activ, rule::poly_to_activ, "A", ""));
    CHECK(conflict_at(Kind::Poly, Kind::Activ, rule::poly_to_activ - 5, "A", ""));
    CHECK(!conflict_at(Kind::PolyCont, Kind::Activ, rule::pcont_to_activ, "A", ""));
    CHECK(conflict_at(Kind::PolyCont, Kind::Activ, rule::pcont_to_activ - 5, "A", ""));
    CHECK(!conflict_at(Kind::Poly, Kind::DiffusionCont, rule::cont_to_gate));
    CHECK(conflict_at(Kind::Poly, Kind::DiffusionCont, rule::cont_to_gate - 5));
    CHECK(!conflict_at(Kind::Via1, Kind::Via1, rule::via1_space, "A", "A"));
    CHECK(conflict_at(Kind::Via1, Kind::Via1, rule::via1_space - 5, "A", "A"));
    CHECK(conflict_at(Kind::PolyCont, Kind::DiffusionCont, rule::cont_space - 5));

    // One net: touching wires merge, a narrow gap is a notch
    CHECK(!conflict_at(Kind::Metal1, Kind::Metal1, 0, "A", "A"));
    CHECK(conflict_at(Kind::Metal1, Kind::Metal1, 20, "A", "A"));
    CHECK(conflict_at(Kind::Metal1, Kind::Metal1, 0, "A", "B"));
    CHECK(!conflict_at(Kind::Metal1, Kind::Poly, 0, "A", "B"));

    // Two crossing nets on one layer negotiate onto Metal2
    auto grid = small_grid();
    NetRequest across{"A", {at(1, 0, 2), at(1, 4, 2)}};
    NetRequest up{"B", {at(1, 2, 0), at(1, 2, 4)}};
    auto result = route(grid, {}, {across, up});
    CHECK(result.nets.size() == 2);
    bool clean = true;
    for (const auto& first : result.nets[0].shapes)
        for (const auto& second : result.nets[1].shapes) clean &= !shapes_conflict(first, second);
    CHECK(clean);
    CHECK(result.nets[0].vias + result.nets[1].vias >= 2);

    // A terminal walled in by another net's fixed metal cannot be reached
    std::vector<Obstacle> wall{shape(Kind::Metal1, 0, 0, 5000, 2100, "C"), shape(Kind::Metal1, 0, 2600, 5000, 5000, "C")};
    RouteGrid bare = small_grid();
    bare.track_xs.clear();
    bool failed = false;
    try {
        route(bare, wall, {NetRequest{"A", {at(1, 0, 0), at(1, 4, 4)}}});
    } catch (const GeneratorError& error) {
        failed = std::string(error.what()).find("net A cannot be routed") != std::string::npos;
    }
    CHECK(failed);

    return thx::test::finish("test_router");
}
