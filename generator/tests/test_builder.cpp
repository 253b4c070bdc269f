// ---------------------------------------------------------------------------
// test_builder.cpp
// Library cells built in process
// ---------------------------------------------------------------------------
#include "abutment.hpp"
#include "builder.hpp"
#include "check.hpp"
#include "error.hpp"
#include "gds_writer.hpp"
#include "rules.hpp"
#include "screen.hpp"

#include <string>

using namespace thx;

namespace {

const std::string cells = std::string(THX_PROJECT_DIR) + "/cells/";

CellLayout build(const std::string& name, BuildReport& report) {
    auto recipe = read_recipe(cells + name + ".recipe");
    auto netlist = read_cdl(cells + name + ".cdl", recipe.cell);
    return build_cell(netlist, recipe, report);
}

int count_layer(const CellLayout& cell, Layer layer) {
    int count = 0;
    for (const auto& shape : cell.shapes) count += shape.layer == layer;
    return count;
}

bool has_shape(const CellLayout& cell, Layer layer, const Rect& rect) {
    for (const auto& shape : cell.shapes)
        if (shape.layer == layer && shape.rect == rect) return true;
    return false;
}

void test_notches() {
    // A gap of 45 nm over 110 nm of two poly pieces: the fill takes the pad's whole side
    for (bool swapped : {false, true}) {
        CellLayout cell;
        Rect pad{6930, 1950, 7230, 2250}, gate{7275, 2140, 7725, 3190};
        cell.shapes.push_back({Layer::GatPoly, swapped ? gate : pad, "N"});
        cell.shapes.push_back({Layer::GatPoly, swapped ? pad : gate, "N"});
        close_notches(cell, Layer::GatPoly, rule::poly_space, rule::poly_width);
        CHECK(has_shape(cell, Layer::GatPoly, {7230, 1950, 7275, 2250}));
    }

    // Corners 161 nm apart: a bar of the least width across the narrow gap,
    // because another net sits beside the wide one
    for (bool swapped : {false, true}) {
        CellLayout cell;
        Rect lower{14500, 5330, 14660, 5590}, upper{14320, 5750, 14480, 6010};
        cell.shapes.push_back({Layer::Metal1, swapped ? upper : lower, "N"});
        cell.shapes.push_back({Layer::Metal1, swapped ? lower : upper, "N"});
        cell.shapes.push_back({Layer::Metal1, {14775, 5735, 14985, 6025}, "M"});
        close_notches(cell, Layer::Metal1, rule::m1_space, rule::m1_width);
        CHECK(has_shape(cell, Layer::Metal1, {14410, 5430, 14570, 5910}));
        CHECK(cell.shapes.size() == 4);
    }

    // The same corners with the other net gone: the bar across the wide gap
    {
        CellLayout cell;
        cell.shapes.push_back({Layer::Metal1, {14500, 5330, 14660, 5590}, "N"});
        cell.shapes.push_back({Layer::Metal1, {14320, 5750, 14480, 6010}, "N"});
        close_notches(cell, Layer::Metal1, rule::m1_space, rule::m1_width);
        CHECK(has_shape(cell, Layer::Metal1, {14320, 5590, 14660, 5750}));
    }

    // Both bars blocked: nothing is drawn, and the screen reports the gap
    {
        CellLayout cell;
        cell.shapes.push_back({Layer::Metal1, {14500, 5330, 14660, 5590}, "N"});
        cell.shapes.push_back({Layer::Metal1, {14320, 5750, 14480, 6010}, "N"});
        cell.shapes.push_back({Layer::Metal1, {14775, 5735, 14985, 6025}, "M"});
        cell.shapes.push_back({Layer::Metal1, {14060, 5400, 14240, 5900}, "M"});
        close_notches(cell, Layer::Metal1, rule::m1_space, rule::m1_width);
        CHECK(cell.shapes.size() == 4);
    }

    // Corners at exactly the space need no fill
    {
        CellLayout cell;
        cell.shapes.push_back({Layer::Metal1, {0, 0, 160, 160}, "N"});
        cell.shapes.push_back({Layer::Metal1, {340, 0, 500, 160}, "N"});
        cell.shapes.push_back({Layer::Metal1, {160, 340, 320, 500}, "N"});
        close_notches(cell, Layer::Metal1, rule::m1_space, rule::m1_width);
        CHECK(cell.shapes.size() == 3);
    }
}

}  // namespace

int main() {
    test_notches();

    // Inverter at three sites, clean alone and abutted
    BuildReport report;
    auto inverter = build("thx_inv_1", report);
    CHECK(report.width_sites == 3);
    CHECK(inverter.outline.x1 == 1440 && inverter.outline.y1 == tmpl::row_height);
    CHECK(inverter.site == "thx_core");
    CHECK(screen(inverter).empty());
    for (const auto& pair : abutment_pairs(inverter)) CHECK(screen(pair.layout).empty());
    CHECK(inverter.pins.size() == 4 && inverter.pins[0].name == "A" && inverter.pins[1].name == "Y");
    CHECK(inverter.pins[1].direction == PinDirection::Output);
    CHECK(inverter.pins[2].use == PinUse::Power && inverter.pins[3].use == PinUse::Ground);
    CHECK(count_layer(inverter, Layer::GatPoly) >= 1);
    CHECK(inverter.labels.size() == 4);

    // Each signal label sits on a Metal2 track crossing with a Via1 landing
    for (const auto& label : inverter.labels) {
        if (label.text != "A" && label.text != "Y") continue;
        CHECK(label.x % tmpl::m2_track_pitch == 0 && label.x > 0 && label.x < inverter.outline.x1);
        CHECK(label.y >= tmpl::m1_track_first && label.y <= tmpl::m1_track_last &&
              (label.y - tmpl::m1_track_first) % tmpl::m1_track_pitch == 0);
        bool landing = false;
        Coord half_x = rule::via1_size / 2 + rule::m1_over_via1, half_y = rule::via1_size / 2 + rule::m1_endcap_via1;
        for (const auto& shape : inverter.shapes)
            landing |= shape.layer == Layer::Metal1 && shape.net == label.text && shape.rect.x0 <= label.x - half_x &&
                       shape.rect.x1 >= label.x + half_x && shape.rect.y0 <= label.y - half_y &&
                       shape.rect.y1 >= label.y + half_y;
        CHECK(landing);
    }

    // Same input, same bytes
    BuildReport second;
    CHECK(gds_bytes(inverter) == gds_bytes(build("thx_inv_1", second)));

    // Tap: two ties, no gate, clean
    auto tap = build("thx_tap", report);
    CHECK(tap.outline.x1 == 960);
    CHECK(tap.cell_class == CellClass::WellTap);
    CHECK(count_layer(tap, Layer::Activ) == 2 && count_layer(tap, Layer::GatPoly) == 0);
    CHECK(screen(tap).empty());
    for (const auto& pair : abutment_pairs(tap)) CHECK(screen(pair.layout).empty());

    // A width that cannot be met
    auto recipe = read_recipe(cells + "thx_inv_1.recipe");
    recipe.width_sites = 2;
    bool narrow = false;
    try {
        build_cell(read_cdl(cells + "thx_inv_1.cdl", "thx_inv_1"), recipe, report);
    } catch (const GeneratorError& error) {
        narrow = std::string(error.what()).find("cannot be met") != std::string::npos;
    }
    CHECK(narrow);

    return thx::test::finish("test_builder");
}
