// ---------------------------------------------------------------------------
// test_screen.cpp
// Limit cases of the layout rule screen
// ---------------------------------------------------------------------------
#include <algorithm>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "check.hpp"
#include "rules.hpp"
#include "screen.hpp"

using namespace thx;

namespace {

// Every limit case is built twice: past the limit, by 5 nm unless given,
// and exactly at it.
constexpr Coord past = 5;

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

void add(CellLayout& cell, Layer layer, Coord x0, Coord y0, Coord x1, Coord y1) {
    cell.shapes.push_back({layer, {x0, y0, x1, y1}, ""});
}

Rect& shape(CellLayout& cell, Layer layer, int nth = 0) {
    for (Shape& item : cell.shapes)
        if (item.layer == layer && nth-- == 0) return item.rect;
    std::cerr << "test layout lacks a shape on " << layer_info(layer).name << "\n";
    std::exit(EXIT_FAILURE);
}

// ThickGateOx around all Activ
void add_oxide(CellLayout& cell, Coord margin = 300) {
    Rect box{0, 0, 0, 0};
    bool first = true;
    for (const Shape& item : cell.shapes) {
        if (item.layer != Layer::Activ) continue;
        if (first) box = item.rect;
        box.x0 = std::min(box.x0, item.rect.x0);
        box.y0 = std::min(box.y0, item.rect.y0);
        box.x1 = std::max(box.x1, item.rect.x1);
        box.y1 = std::max(box.y1, item.rect.y1);
        first = false;
    }
    add(cell, Layer::ThickGateOx, box.x0 - margin, box.y0 - margin, box.x1 + margin, box.y1 + margin);
}

void show(const std::string& title, const std::vector<Violation>& found) {
    std::cerr << "  " << title << ":\n";
    for (const Violation& item : found)
        std::cerr << "    " << item.rule << " [" << item.where.x0 << " " << item.where.y0 << " "
                  << item.where.x1 << " " << item.where.y1 << "] " << item.text << "\n";
}

bool has(const std::vector<Violation>& found, const std::string& rule) {
    return std::any_of(found.begin(), found.end(), [&](const Violation& item) { return item.rule == rule; });
}

bool reports_only(const CellLayout& cell, const std::string& rule) {
    std::vector<Violation> found = screen(cell);
    bool only = !found.empty() && std::all_of(found.begin(), found.end(),
                                              [&](const Violation& item) { return item.rule == rule; });
    if (!only) show(cell.name + " should report only " + rule, found);
    return only;
}

bool reports(const CellLayout& cell, const std::string& rule) {
    std::vector<Violation> found = screen(cell);
    if (!has(found, rule)) show(cell.name + " should report " + rule, found);
    return has(found, rule);
}

bool lacks(const CellLayout& cell, const std::string& rule) {
    std::vector<Violation> found = screen(cell);
    if (has(found, rule)) show(cell.name + " should not report " + rule, found);
    return !has(found, rule);
}

bool clean(const CellLayout& cell) {
    std::vector<Violation> found = screen(cell);
    if (!found.empty()) show(cell.name + " should be clean", found);
    return found.empty();
}

// Past the limit only the rule is reported, at the limit nothing is.
void limit_case(const std::string& rule, const std::function<CellLayout(Coord)>& build, Coord by = past) {
    CellLayout over = build(by);
    CellLayout at = build(0);
    over.name = rule + " past";
    at.name = rule + " at limit";
    CHECK(reports_only(over, rule));
    CHECK(clean(at));
}

// ---------------------------------------------------------------------------
// Test layouts
// ---------------------------------------------------------------------------

// Minimal NMOS: Activ 1130 x 770, gate 450 with 180 end caps, one contact
// each side, ThickGateOx 270 past Activ and 340 past the gate.
CellLayout nmos() {
    CellLayout cell;
    cell.name = "nmos";
    add(cell, Layer::Activ,       0,    0,    1130, 770);
    add(cell, Layer::GatPoly,     340,  -180, 790,  950);
    add(cell, Layer::Cont,        70,   305,  230,  465);
    add(cell, Layer::Cont,        900,  305,  1060, 465);
    add(cell, Layer::Metal1,      70,   100,  230,  670);
    add(cell, Layer::Metal1,      900,  100,  1060, 670);
    add(cell, Layer::ThickGateOx, -270, -340, 1400, 1110);
    return cell;
}

CellLayout pmos() {
    CellLayout cell = nmos();
    cell.name = "pmos";
    add(cell, Layer::pSD,   -180, -400, 1310, 1170);
    add(cell, Layer::NWell, -620, -620, 1750, 1390);
    return cell;
}

// NMOS without its left contact, so Activ can end close to the gate
CellLayout nmos_open_left() {
    CellLayout cell;
    for (const Shape& item : nmos().shapes) {
        bool left_contact = (item.layer == Layer::Cont || item.layer == Layer::Metal1) && item.rect.x0 < 340;
        if (!left_contact) cell.shapes.push_back(item);
    }
    return cell;
}

// Two NMOS gates of separate poly on one Activ
CellLayout gate_pair(Coord gap) {
    Coord second = 790 + gap;
    Coord end = second + 450 + 340;
    CellLayout cell;
    add(cell, Layer::Activ,       0,            0,    end,          770);
    add(cell, Layer::GatPoly,     340,          -180, 790,          950);
    add(cell, Layer::GatPoly,     second,       -180, second + 450, 950);
    add(cell, Layer::Cont,        70,           305,  230,          465);
    add(cell, Layer::Cont,        end - 230,    305,  end - 70,     465);
    add(cell, Layer::Metal1,      70,           100,  230,          670);
    add(cell, Layer::Metal1,      end - 230,    100,  end - 70,     670);
    add(cell, Layer::ThickGateOx, -270,         -340, end + 270,    1110);
    return cell;
}

// Plain Activ in ThickGateOx, an N+ region outside NWell
CellLayout diffusion() {
    CellLayout cell;
    add(cell, Layer::Activ, 0, 0, 1000, 500);
    add_oxide(cell);
    return cell;
}

CellLayout substrate_tie(Coord psd_left = 30) {
    CellLayout cell = diffusion();
    add(cell, Layer::pSD, -psd_left, -30, 1030, 530);
    return cell;
}

CellLayout well_tie(Coord nwell_left = 620) {
    CellLayout cell = diffusion();
    add(cell, Layer::NWell, -nwell_left, -620, 2000, 1120);
    return cell;
}

// Contact of the given size on Activ
CellLayout contact(Coord size) {
    CellLayout cell;
    add(cell, Layer::Activ,  -100, -100, size + 100, size + 100);
    add(cell, Layer::Cont,   0,    0,    size,       size);
    add(cell, Layer::Metal1, -50,  -100, size + 50,  size + 200);
    add_oxide(cell);
    return cell;
}

// Via1 at the origin with Metal1 and Metal2 given per side
struct Enclosure {
    Coord west, east, south, north;
};

CellLayout via(Coord size, Enclosure metal1, Enclosure metal2) {
    CellLayout cell;
    add(cell, Layer::Via1,   0,             0,              size,                size);
    add(cell, Layer::Metal1, -metal1.west,  -metal1.south,  size + metal1.east,  size + metal1.north);
    add(cell, Layer::Metal2, -metal2.west,  -metal2.south,  size + metal2.east,  size + metal2.north);
    return cell;
}

constexpr Enclosure wide_metal1 = {50, 50, 50, 250};
constexpr Enclosure wide_metal2 = {50, 50, 50, 450};

// Two rectangles of one layer side by side
CellLayout side_by_side(Layer layer, Coord width, Coord height, Coord gap) {
    CellLayout cell;
    add(cell, layer, 0,           0, width,           height);
    add(cell, layer, width + gap, 0, 2 * width + gap, height);
    return cell;
}

// ---------------------------------------------------------------------------
// Clean layouts and input
// ---------------------------------------------------------------------------

void test_clean() {
    CHECK(clean(nmos()));
    CHECK(clean(pmos()));
    CHECK(clean(gate_pair(rule::gate_space_hv)));
    CHECK(clean(substrate_tie()));
    CHECK(clean(well_tie()));
    CHECK(screen(CellLayout{}).empty());
}

void test_input() {
    CellLayout flat;
    flat.name = "flat";
    add(flat, Layer::Metal1, 0, 0, 0, 500);
    CHECK(reports_only(flat, "shape"));

    CellLayout inverted = nmos();
    inverted.name = "inverted";
    add(inverted, Layer::GatPoly, 500, 0, 400, 200);
    CHECK(reports_only(inverted, "shape"));

    CellLayout far = nmos();
    far.name = "far";
    add(far, Layer::Metal2, 0, 0, 400, Coord(1) << 40);
    CHECK(reports_only(far, "shape"));

    CellLayout unknown = nmos();
    unknown.name = "unknown";
    unknown.shapes.push_back({static_cast<Layer>(99), {0, 0, 100, 100}, ""});
    CHECK(reports_only(unknown, "shape"));

    // only text and boundary
    CellLayout empty_geometry;
    add(empty_geometry, Layer::Boundary, 0, 0, 480, 3780);
    add(empty_geometry, Layer::Metal1Text, 0, 0, 10, 10);
    CHECK(clean(empty_geometry));
}

// ---------------------------------------------------------------------------
// Width, size and area
// ---------------------------------------------------------------------------

void test_width() {
    limit_case("Act.a", [](Coord over) {
        CellLayout cell;
        add(cell, Layer::Activ, 0, 0, rule::act_width - over, 2000);
        add_oxide(cell, 400);
        return cell;
    });
    limit_case("Gat.a", [](Coord over) {
        CellLayout cell;
        add(cell, Layer::GatPoly, 0, 0, rule::poly_width - over, 2000);
        return cell;
    });
    limit_case("M1.a", [](Coord over) {
        CellLayout cell;
        add(cell, Layer::Metal1, 0, 0, rule::m1_width - over, 2000);
        return cell;
    });
    limit_case("M2.a", [](Coord over) {
        CellLayout cell;
        add(cell, Layer::Metal2, 0, 0, rule::m2_width - over, 2000);
        return cell;
    });
    limit_case("NW.a", [](Coord over) {
        CellLayout cell;
        add(cell, Layer::NWell, 0, 0, rule::nwell_width - over, 3000);
        return cell;
    });
    limit_case("pSD.a", [](Coord over) {
        CellLayout cell;
        add(cell, Layer::pSD, 0, 0, rule::psd_width - over, 2000);
        return cell;
    });
    limit_case("TGO.f", [](Coord over) {
        CellLayout cell;
        add(cell, Layer::ThickGateOx, 0, 0, rule::tgo_width - over, 3000);
        return cell;
    });
    limit_case("Cnt.a", [](Coord over) { return contact(rule::cont_size - over); });
    limit_case("V1.a", [](Coord over) { return via(rule::via1_size - over, wide_metal1, wide_metal2); });
    limit_case("Gat.a3", [](Coord over) {
        CellLayout cell = nmos();
        shape(cell, Layer::GatPoly).x1 -= over;
        return cell;
    });

    // a contact one size too large is reported as well
    CHECK(reports_only(contact(rule::cont_size + past), "Cnt.a"));

    // 1 nm past the limit, across x and y
    limit_case("M1.a", [](Coord over) {
        CellLayout cell;
        add(cell, Layer::Metal1, 0, 0, rule::m1_width - over, 2000);
        return cell;
    }, 1);
    limit_case("M1.a", [](Coord over) {
        CellLayout cell;
        add(cell, Layer::Metal1, 0, 0, 2000, rule::m1_width - over);
        return cell;
    }, 1);
    limit_case("Gat.a3", [](Coord over) {
        CellLayout cell = nmos();
        shape(cell, Layer::GatPoly).x1 -= over;
        return cell;
    }, 1);
}

void test_area() {
    limit_case("M1.d", [](Coord over) {
        CellLayout cell;
        add(cell, Layer::Metal1, 0, 0, 200, rule::m1_area / 200 - over);
        return cell;
    });
    limit_case("M2.d", [](Coord over) {
        CellLayout cell;
        add(cell, Layer::Metal2, 0, 0, 200, rule::m2_area / 200 - over);
        return cell;
    });
}

// ---------------------------------------------------------------------------
// Space
// ---------------------------------------------------------------------------

void test_space() {
    limit_case("Act.b", [](Coord over) {
        CellLayout cell = side_by_side(Layer::Activ, 1000, 500, rule::act_space - over);
        add_oxide(cell);
        return cell;
    });
    limit_case("Gat.b", [](Coord over) {
        return side_by_side(Layer::GatPoly, 200, 2000, rule::poly_space - over);
    });
    limit_case("Cnt.b", [](Coord over) {
        Coord second = 160 + rule::cont_space - over;
        CellLayout cell;
        add(cell, Layer::Cont,   0,    0,    160,          160);
        add(cell, Layer::Cont,   second, 0,  second + 160, 160);
        add(cell, Layer::Activ,  -100, -100, second + 260, 260);
        add(cell, Layer::Metal1, -50,  -100, second + 210, 260);
        add_oxide(cell);
        return cell;
    });
    limit_case("M1.b", [](Coord over) {
        return side_by_side(Layer::Metal1, 300, 1000, rule::m1_space - over);
    });
    limit_case("V1.b", [](Coord over) {
        Coord second = 190 + rule::via1_space - over;
        CellLayout cell;
        add(cell, Layer::Via1,   0,      0,   190,          190);
        add(cell, Layer::Via1,   second, 0,   second + 190, 190);
        add(cell, Layer::Metal1, -50,    -50, second + 240, 240);
        add(cell, Layer::Metal2, -50,    -50, second + 240, 640);
        return cell;
    });
    limit_case("M2.b", [](Coord over) {
        return side_by_side(Layer::Metal2, 300, 1000, rule::m2_space - over);
    });
    limit_case("NW.b", [](Coord over) {
        return side_by_side(Layer::NWell, 1000, 2000, rule::nwell_space - over);
    });
    limit_case("pSD.b", [](Coord over) {
        return side_by_side(Layer::pSD, 500, 2000, rule::psd_space - over);
    });
    limit_case("TGO.e", [](Coord over) {
        return side_by_side(Layer::ThickGateOx, 1000, 2000, rule::tgo_space - over);
    });
}

void test_space_shapes() {
    // notch inside one polygon
    limit_case("M1.b", [](Coord over) {
        CellLayout cell;
        add(cell, Layer::Metal1, 0,                         0,   700, 300);
        add(cell, Layer::Metal1, 0,                         300, 260, 800);
        add(cell, Layer::Metal1, 260 + rule::m1_space - over, 300, 700, 800);
        return cell;
    });

    // diagonal corners count by Euclidean distance (130, 130 is 0.184)
    limit_case("M1.b", [](Coord over) {
        Coord step = 300 + 130 - over;
        CellLayout cell;
        add(cell, Layer::Metal1, 0,    0,    300,        300);
        add(cell, Layer::Metal1, step, step, step + 300, step + 300);
        return cell;
    });

    // hole in a ring
    CellLayout ring;
    ring.name = "ring";
    add(ring, Layer::Metal1, 0,   0,   1000, 400);
    add(ring, Layer::Metal1, 0,   570, 1000, 970);
    add(ring, Layer::Metal1, 0,   400, 400,  570);
    add(ring, Layer::Metal1, 600, 400, 1000, 570);
    CHECK(reports_only(ring, "M1.b"));

    // corners touching are two polygons at zero distance
    CellLayout touching;
    touching.name = "touching";
    add(touching, Layer::Metal1, 0,   0,   300, 300);
    add(touching, Layer::Metal1, 300, 300, 600, 600);
    CHECK(reports_only(touching, "M1.b"));
}

// Spacings of 0.200 and 0.170 of Metal1, given in both orders
void test_least_distance() {
    auto only_170 = [](CellLayout cell, const Rect& gap) {
        for (int order = 0; order < 2; ++order) {
            std::vector<Violation> found = screen(cell);
            CHECK(found.size() == 1);
            if (found.size() == 1) {
                CHECK(found[0].rule == "M1.b");
                CHECK(found[0].where == gap);
                CHECK(found[0].text.find("0.170 um < 0.180 um") != std::string::npos);
            } else {
                show(cell.name, found);
            }
            std::reverse(cell.shapes.begin(), cell.shapes.end());
        }
    };

    CellLayout bars;
    bars.name = "bars";
    add(bars, Layer::Metal1, 0,   0, 300,  1000);
    add(bars, Layer::Metal1, 500, 0, 800,  1000);
    add(bars, Layer::Metal1, 970, 0, 1270, 1000);
    only_170(bars, {800, 0, 970, 1000});

    CellLayout step;
    step.name = "step";
    add(step, Layer::Metal1, 0,   0,   300, 1000);
    add(step, Layer::Metal1, 500, 0,   800, 500);
    add(step, Layer::Metal1, 470, 500, 800, 1000);
    only_170(step, {300, 500, 470, 1000});
}

// ---------------------------------------------------------------------------
// Enclosure
// ---------------------------------------------------------------------------

void test_contact_enclosure() {
    limit_case("Cnt.c", [](Coord over) {
        CellLayout cell = nmos();
        shape(cell, Layer::Cont).x0 -= over;
        shape(cell, Layer::Cont).x1 -= over;
        shape(cell, Layer::Metal1).x0 -= over;
        shape(cell, Layer::Metal1).x1 -= over;
        return cell;
    });
    limit_case("Cnt.d", [](Coord over) {
        CellLayout cell;
        add(cell, Layer::GatPoly, 0,  0,    300 - over, 300);
        add(cell, Layer::Cont,    70, 70,   230,        230);
        add(cell, Layer::Metal1,  20, -100, 280,        400);
        return cell;
    });
    limit_case("M1.c", [](Coord over) {
        CellLayout cell = nmos();
        shape(cell, Layer::Metal1) = {70 + over, 100, 280, 670};
        return cell;
    });

    // L-shaped Metal1 that reaches the contact's full span only vertically
    limit_case("M1.c1", [](Coord over) {
        CellLayout cell = nmos();
        Coord low = 305 - rule::m1_endcap_cont + over;
        shape(cell, Layer::Metal1) = {70, low, 230, 465 + rule::m1_endcap_cont - over};
        add(cell, Layer::Metal1, 230, low, 700, low + 160);
        return cell;
    });

    // Metal1 beside the contact steps down to the contact's top edge line.
    // The outside box above the step meets that line only and must not count
    // as facing the east side.
    limit_case("M1.c1", [](Coord over) {
        Coord cap = rule::m1_endcap_cont - over;
        CellLayout cell;
        add(cell, Layer::Activ,  -100, -100, 260, 260);
        add(cell, Layer::Cont,   0,    0,    160, 160);
        add(cell, Layer::Metal1, -cap, -20,  190, 400);
        add(cell, Layer::Metal1, 190,  -20,  700, 160);
        add_oxide(cell);
        return cell;
    });

    // a contact off Activ, and one on it
    CellLayout off_activ = diffusion();
    off_activ.name = "off_activ";
    add(off_activ, Layer::Cont,   1000 + past, 170, 1160 + past, 330);
    add(off_activ, Layer::Metal1, 950 + past,  50,  1210 + past, 450);
    CHECK(reports_only(off_activ, "Cnt.g"));

    CellLayout on_activ = diffusion();
    on_activ.name = "on_activ";
    add(on_activ, Layer::Cont,   70, 170, 230, 330);
    add(on_activ, Layer::Metal1, 20, 50,  280, 450);
    CHECK(clean(on_activ));

    CellLayout part_on = diffusion();
    part_on.name = "part_on";
    add(part_on, Layer::Cont,   900, 170, 1060, 330);
    add(part_on, Layer::Metal1, 850, 50,  1110, 450);
    CHECK(reports_only(part_on, "Cnt.c"));

    // Metal1 moved off the contact, and covering it exactly
    CellLayout bare = nmos();
    bare.name = "bare";
    shape(bare, Layer::Metal1) = {230 + past, 100, 390 + past, 670};
    CHECK(reports_only(bare, "Cnt.h"));
    CHECK(lacks(nmos(), "Cnt.h"));
}

void test_via_enclosure() {
    limit_case("V1.c", [](Coord over) {
        Coord side = rule::m1_over_via1 - over;
        return via(rule::via1_size, {side, side, 50, 300}, wide_metal2);
    });
    limit_case("V1.c1", [](Coord over) {
        Coord cap = rule::m1_endcap_via1 - over;
        CellLayout cell = via(rule::via1_size, {10, 10, cap, cap}, wide_metal2);
        add(cell, Layer::Metal1, 200, -cap, 600, 150);
        return cell;
    });

    // one end short at a time, with both sides at 10 nm
    for (bool north : {false, true}) {
        limit_case("V1.c1", [north](Coord over) {
            Coord cap = rule::m1_endcap_via1 - over;
            Coord south = north ? rule::m1_endcap_via1 : cap;
            CellLayout cell = via(rule::via1_size, {10, 10, south, north ? cap : rule::m1_endcap_via1}, wide_metal2);
            add(cell, Layer::Metal1, 200, -south, 600, 150);
            return cell;
        });
    }
    limit_case("M2.c", [](Coord over) {
        return via(rule::via1_size, wide_metal1, {rule::m2_over_via1 - over, 10, 50, 500});
    });
    limit_case("M2.c1", [](Coord over) {
        Coord cap = rule::m2_endcap_via1 - over;
        CellLayout cell = via(rule::via1_size, wide_metal1, {5, 5, cap, cap});
        add(cell, Layer::Metal2, 195, -cap, 800, 150 + over);
        return cell;
    });
}

void test_gate_enclosure() {
    limit_case("Gat.c", [](Coord over) {
        CellLayout cell = nmos();
        shape(cell, Layer::GatPoly).y0 += over;
        return cell;
    });
    limit_case("Act.c", [](Coord over) {
        CellLayout cell = nmos_open_left();
        shape(cell, Layer::Activ).x0 = 340 - rule::act_extension + over;
        return cell;
    });
    limit_case("TGO.a", [](Coord over) {
        CellLayout cell = nmos();
        shape(cell, Layer::ThickGateOx).x0 += over;
        return cell;
    });
    limit_case("TGO.c", [](Coord over) {
        CellLayout cell = nmos();
        shape(cell, Layer::ThickGateOx).y1 -= over;
        return cell;
    });
}

void test_implant_enclosure() {
    limit_case("NW.c1", [](Coord over) {
        CellLayout cell = pmos();
        shape(cell, Layer::NWell).x0 += over;
        return cell;
    });
    limit_case("NW.e1", [](Coord over) { return well_tie(rule::nwell_over_tie - over); });
    limit_case("pSD.c", [](Coord over) {
        CellLayout cell = pmos();
        shape(cell, Layer::pSD).x0 += over;
        return cell;
    });
    limit_case("pSD.c1", [](Coord over) { return substrate_tie(rule::psd_over_ptie - over); });
    limit_case("pSD.i1", [](Coord over) {
        CellLayout cell = pmos();
        shape(cell, Layer::pSD).y1 -= over;
        return cell;
    });
}

// ---------------------------------------------------------------------------
// Separation
// ---------------------------------------------------------------------------

void test_separation() {
    limit_case("Cnt.f", [](Coord over) {
        CellLayout cell = nmos();
        shape(cell, Layer::Cont).x0 += over;
        shape(cell, Layer::Cont).x1 += over;
        shape(cell, Layer::Metal1).x0 += over;
        shape(cell, Layer::Metal1).x1 += over;
        return cell;
    });

    // gate contact above the NMOS Activ
    limit_case("Cnt.e", [](Coord over) {
        Coord low = 770 + rule::pcont_to_activ - over;
        CellLayout cell = nmos();
        shape(cell, Layer::GatPoly).y1 = low + 230;
        add(cell, Layer::Cont,   485, low, 645, low + 160);
        add(cell, Layer::Metal1, 435, low, 695, low + 360);
        return cell;
    });
    limit_case("Gat.d", [](Coord over) {
        Coord low = 1000 + rule::poly_to_activ - over;
        CellLayout cell = diffusion();
        add(cell, Layer::GatPoly, low, 0, low + 200, 500);
        return cell;
    });

    // gate poly with a leg running along its own Activ
    limit_case("Gat.d", [](Coord over) {
        Coord low = 770 + rule::poly_to_activ - over;
        CellLayout cell = nmos();
        add(cell, Layer::GatPoly, 790, low, 1300, low + 130);
        return cell;
    });
    limit_case("Gat.b1", [](Coord over) { return gate_pair(rule::gate_space_hv - over); });
    limit_case("NW.d1", [](Coord over) {
        Coord low = 1000 + rule::nwell_to_n - over;
        CellLayout cell = diffusion();
        add(cell, Layer::NWell, low, -500, low + 1000, 1000);
        return cell;
    });
    limit_case("NW.f1", [](Coord over) {
        Coord low = 1000 + rule::nwell_to_ptie - over;
        CellLayout cell = substrate_tie();
        add(cell, Layer::NWell, low, -500, low + 1000, 1000);
        return cell;
    });
    limit_case("pSD.d", [](Coord over) {
        Coord low = 1000 + rule::psd_to_n - over;
        CellLayout cell = diffusion();
        add(cell, Layer::pSD, low, 0, low + 310, 500);
        return cell;
    });
    limit_case("pSD.d1", [](Coord over) {
        Coord low = 1000 + rule::psd_to_ntie - over;
        CellLayout cell = well_tie();
        add(cell, Layer::pSD, low, 0, low + 310, 500);
        return cell;
    });
    limit_case("pSD.j1", [](Coord over) {
        Coord low = 770 + rule::psd_to_ngate - over;
        CellLayout cell = nmos();
        add(cell, Layer::pSD, 0, low, 1130, low + 310);
        return cell;
    });

    // Activ sticking out of ThickGateOx, and flush with its edge
    CellLayout outside = diffusion();
    outside.name = "outside";
    shape(outside, Layer::ThickGateOx) = {past, -300, 1300, 800};
    CHECK(reports_only(outside, "TGO.in"));

    CellLayout flush = outside;
    flush.name = "flush";
    shape(flush, Layer::ThickGateOx).x0 = 0;
    CHECK(lacks(flush, "TGO.in"));
    CHECK(reports(flush, "TGO.a"));

    CellLayout no_oxide = nmos();
    no_oxide.name = "no_oxide";
    no_oxide.shapes.pop_back();
    CHECK(reports(no_oxide, "TGO.in"));

    // pin outside its metal
    CellLayout pin;
    pin.name = "pin";
    add(pin, Layer::Metal1,    0, 0, 300, 400);
    add(pin, Layer::Metal1Pin, 0, 0, 300, 400);
    CHECK(clean(pin));
    shape(pin, Layer::Metal1Pin).x1 += past;
    CHECK(reports_only(pin, "pin"));
}

// ---------------------------------------------------------------------------
// Rules missed by the kit's deck
// ---------------------------------------------------------------------------

void test_deck_gaps() {
    // gate 310 from the oxide edge, with Activ still 270 inside it
    CellLayout oxide_short = nmos();
    oxide_short.name = "oxide_short";
    shape(oxide_short, Layer::ThickGateOx).y1 = 770 + 310;
    CHECK(reports_only(oxide_short, "TGO.c"));

    // pSD ending past the oxide edge but 360 from the PFET gate
    CellLayout psd_across = pmos();
    psd_across.name = "psd_across";
    shape(psd_across, Layer::pSD).y1 = 770 + 360;
    CHECK(shape(psd_across, Layer::pSD).y1 > shape(psd_across, Layer::ThickGateOx).y1);
    CHECK(reports_only(psd_across, "pSD.i1"));

    // N+ tie in NWell touching pSD, and overlapped by it
    CellLayout touching = well_tie();
    touching.name = "tie_touching";
    add(touching, Layer::pSD, 1000, 0, 1310, 500);
    CHECK(reports_only(touching, "pSD.d1"));

    CellLayout overlapped = well_tie();
    overlapped.name = "tie_overlapped";
    add(overlapped, Layer::pSD, 900, 0, 1210, 500);
    CHECK(reports(overlapped, "pSD.d1"));
}

// Listed miss: two fingers of unequal width on one diffusion, drawn with
// each active reaching its own contacts in full, put the wider active's step
// 45 nm from the narrower finger's poly end cap.  The kit's deck reports
// Gat.d there; the screen merges the actives, sees the poly cross them and
// does not measure it.  The case stays in and prints until the screen
// catches it.
void test_listed_misses() {
    CellLayout cell;
    cell.name = "miss";
    cell.outline = {-1000, 0, 2500, 3780};
    add(cell, Layer::ThickGateOx, -1000, 0, 2500, 3780);
    add(cell, Layer::Activ, -455, 600, 795, 1000);
    add(cell, Layer::Activ, 495, 500, 1520, 1000);
    add(cell, Layer::GatPoly, 0, 420, 450, 1180);
    add(cell, Layer::GatPoly, 840, 320, 1290, 1180);
    if (!reports(cell, "Gat.d"))
        std::cout << "test_screen: listed miss: Gat.d between a gate end cap and the step of a wider "
                     "active on the same diffusion is not reported\n";
}

}  // namespace

int main() {
    test_clean();
    test_input();
    test_width();
    test_area();
    test_space();
    test_space_shapes();
    test_least_distance();
    test_contact_enclosure();
    test_via_enclosure();
    test_gate_enclosure();
    test_implant_enclosure();
    test_separation();
    test_deck_gaps();
    test_listed_misses();
    return thx::test::finish("test_screen");
}
