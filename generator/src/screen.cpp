// ---------------------------------------------------------------------------
// screen.cpp
// Layout rule screen of a cell with Boost.Polygon
// ---------------------------------------------------------------------------
#include "screen.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>
#include <utility>

#include <boost/polygon/polygon.hpp>

#include "rules.hpp"

namespace thx {
namespace {

namespace bp = boost::polygon;
using namespace boost::polygon::operators;

using Box     = bp::rectangle_data<Coord>;
using Boxes   = std::vector<Box>;
using Region  = bp::polygon_90_set_data<Coord>;
using Polygon = bp::polygon_90_with_holes_data<Coord>;

// Geometry is held at twice the drawn scale, so that half of every rule value
// is a whole unit and a shape exactly at a width limit survives the erosion.
constexpr Coord scale        = 2;
constexpr Coord coord_limit  = 10000000;
constexpr Coord frame_margin = 4000 * scale;
constexpr Coord far_away     = std::numeric_limits<Coord>::max() / 4;

constexpr int layer_count = static_cast<int>(Layer::Boundary) + 1;

// ---------------------------------------------------------------------------
// Boxes
// ---------------------------------------------------------------------------

Coord left(const Box& box)   { return bp::xl(box); }
Coord right(const Box& box)  { return bp::xh(box); }
Coord bottom(const Box& box) { return bp::yl(box); }
Coord top(const Box& box)    { return bp::yh(box); }
Coord width(const Box& box)  { return right(box) - left(box); }
Coord height(const Box& box) { return top(box) - bottom(box); }

bool degenerate(const Box& box) { return width(box) <= 0 || height(box) <= 0; }

Coord units(Coord nanometres) { return nanometres * scale; }
Coord square(Coord value) { return value * value; }

Coord floor_div(Coord value, Coord divisor) {
    Coord quotient = value / divisor;
    return (value % divisor != 0 && value < 0) ? quotient - 1 : quotient;
}

Rect drawn(const Box& box) {
    return {floor_div(left(box), scale), floor_div(bottom(box), scale),
            -floor_div(-right(box), scale), -floor_div(-top(box), scale)};
}

Coord axis_gap(Coord low_a, Coord high_a, Coord low_b, Coord high_b) {
    return std::max<Coord>({0, low_b - high_a, low_a - high_b});
}

Coord squared_gap(const Box& a, const Box& b) {
    return square(axis_gap(left(a), right(a), left(b), right(b))) +
           square(axis_gap(bottom(a), top(a), bottom(b), top(b)));
}

// Overlap of two boxes, or the gap between them where they are apart
Box between(const Box& a, const Box& b) {
    auto span = [](Coord low_a, Coord high_a, Coord low_b, Coord high_b) {
        Coord low = std::max(low_a, low_b);
        Coord high = std::min(high_a, high_b);
        return std::make_pair(std::min(low, high), std::max(low, high));
    };
    auto x = span(left(a), right(a), left(b), right(b));
    auto y = span(bottom(a), top(a), bottom(b), top(b));
    return Box(x.first, y.first, x.second, y.second);
}

enum class Side { West, East, South, North };

// Strip of the given depth outside one side of a box
Box beside(const Box& box, Side side, Coord depth) {
    switch (side) {
    case Side::West:  return Box(left(box) - depth, bottom(box), left(box), top(box));
    case Side::East:  return Box(right(box), bottom(box), right(box) + depth, top(box));
    case Side::South: return Box(left(box), bottom(box) - depth, right(box), bottom(box));
    case Side::North: return Box(left(box), top(box), right(box), top(box) + depth);
    }
    return box;
}

// Free run from one side of a box to the nearest outside box facing it
Coord reach(const Box& box, Side side, const Boxes& outside) {
    Coord best = far_away;
    for (const Box& other : outside) {
        bool facing_x = bottom(other) < top(box) && top(other) > bottom(box);
        bool facing_y = left(other) < right(box) && right(other) > left(box);
        if (side == Side::West && facing_x && right(other) <= left(box))
            best = std::min(best, left(box) - right(other));
        else if (side == Side::East && facing_x && left(other) >= right(box))
            best = std::min(best, left(other) - right(box));
        else if (side == Side::South && facing_y && top(other) <= bottom(box))
            best = std::min(best, bottom(box) - top(other));
        else if (side == Side::North && facing_y && bottom(other) >= top(box))
            best = std::min(best, bottom(other) - top(box));
    }
    return best;
}

// ---------------------------------------------------------------------------
// Regions
// ---------------------------------------------------------------------------

Region region_of(const Box& box) {
    Region region;
    region.insert(box);
    return region;
}

Boxes boxes_of(const Region& region) {
    Boxes boxes;
    region.get_rectangles(boxes);
    return boxes;
}

Region both(const Region& a, const Region& b) {
    Region result = a;
    result &= b;
    return result;
}

Region minus(const Region& a, const Region& b) {
    Region result = a;
    result -= b;
    return result;
}

bool overlaps(const Region& a, const Region& b) { return !both(a, b).empty(); }
bool inside(const Region& a, const Region& b) { return minus(a, b).empty(); }

Box extent_of(const Region& region) {
    Box extent;
    region.extents(extent);
    return extent;
}

// Dilation is done box by box because it distributes over a union, which
// keeps it exact where Boost's own polygon resize is not for concave shapes.
Region dilated(const Region& region, Coord west, Coord east, Coord south, Coord north) {
    Region result;
    for (const Box& box : boxes_of(region))
        result.insert(Box(left(box) - west, bottom(box) - south, right(box) + east, top(box) + north));
    return result;
}

Region eroded(const Region& region, Coord x, Coord y) {
    if (region.empty()) return Region();
    Box frame = extent_of(region);
    frame = Box(left(frame) - x - scale, bottom(frame) - y - scale,
                right(frame) + x + scale, top(frame) + y + scale);
    Region outside = minus(region_of(frame), region);
    return minus(region_of(frame), dilated(outside, x, x, y, y));
}

Region shifted(const Region& region, Coord dx, Coord dy) {
    Region result;
    for (const Box& box : boxes_of(region))
        result.insert(Box(left(box) + dx, bottom(box) + dy, right(box) + dx, top(box) + dy));
    return result;
}

bool touches(const Region& region, const Region& other, Side side) {
    Region strip = dilated(region, side == Side::West ? 1 : 0, side == Side::East ? 1 : 0,
                           side == Side::South ? 1 : 0, side == Side::North ? 1 : 0);
    return overlaps(minus(strip, region), other);
}

// One merged polygon of a layer
struct Piece {
    Region region;
    Boxes boxes;
    Box extent;
};

std::vector<Piece> pieces_of(const Region& region) {
    std::vector<Polygon> polygons;
    region.get(polygons);
    std::vector<Piece> pieces;
    for (const Polygon& polygon : polygons) {
        Piece piece;
        piece.region.insert(polygon);
        piece.boxes = boxes_of(piece.region);
        piece.extent = extent_of(piece.region);
        pieces.push_back(std::move(piece));
    }
    return pieces;
}

// ---------------------------------------------------------------------------
// Distances
// ---------------------------------------------------------------------------

struct Nearest {
    Coord squared = far_away;
    Box where;

    bool under(Coord limit) const { return squared < square(units(limit)); }
    double distance() const { return std::sqrt(static_cast<double>(squared)); }
};

Nearest nearest(const Boxes& from, const Boxes& to) {
    Nearest best;
    for (const Box& a : from) {
        for (const Box& b : to) {
            Coord squared = squared_gap(a, b);
            if (squared >= best.squared) continue;
            best.squared = squared;
            Box gap = between(a, b);
            best.where = degenerate(gap) ? a : gap;
        }
    }
    return best;
}

// Open space between two boxes of one polygon.  Boxes level with each other
// leave only a line between them, which is open where both sides of it are.
Region open_between(const Box& a, const Box& b, const Region& body) {
    Box gap = between(a, b);
    if (!degenerate(gap)) return minus(region_of(gap), body);

    if (height(gap) == 0) {
        Region below = minus(region_of(Box(left(gap), bottom(gap) - 1, right(gap), bottom(gap))), body);
        Region above = minus(region_of(Box(left(gap), bottom(gap), right(gap), bottom(gap) + 1)), body);
        return both(shifted(below, 0, 1), above);
    }
    Region west = minus(region_of(Box(left(gap) - 1, bottom(gap), left(gap), top(gap))), body);
    Region east = minus(region_of(Box(left(gap), bottom(gap), left(gap) + 1, top(gap))), body);
    return both(shifted(west, 1, 0), east);
}

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

std::string microns(double length_units) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f", length_units / scale / 1000.0);
    return buffer;
}

std::string measured(const char* quantity, double value_units, Coord limit) {
    return std::string(quantity) + " " + microns(value_units) + " um < " +
           microns(static_cast<double>(units(limit))) + " um";
}

// ---------------------------------------------------------------------------
// Rule tables
// ---------------------------------------------------------------------------

struct LayerRule {
    Layer layer;
    const char* rule;
    Coord value;
};

const LayerRule width_rules[] = {
    {Layer::Activ,       "Act.a",  rule::act_width},
    {Layer::GatPoly,     "Gat.a",  rule::poly_width},
    {Layer::Metal1,      "M1.a",   rule::m1_width},
    {Layer::Metal2,      "M2.a",   rule::m2_width},
    {Layer::NWell,       "NW.a",   rule::nwell_width},
    {Layer::pSD,         "pSD.a",  rule::psd_width},
    {Layer::ThickGateOx, "TGO.f",  rule::tgo_width},
};

const LayerRule space_rules[] = {
    {Layer::Activ,       "Act.b",  rule::act_space},
    {Layer::GatPoly,     "Gat.b",  rule::poly_space},
    {Layer::Cont,        "Cnt.b",  rule::cont_space},
    {Layer::Metal1,      "M1.b",   rule::m1_space},
    {Layer::Via1,        "V1.b",   rule::via1_space},
    {Layer::Metal2,      "M2.b",   rule::m2_space},
    {Layer::NWell,       "NW.b",   rule::nwell_space},
    {Layer::pSD,         "pSD.b",  rule::psd_space},
    {Layer::ThickGateOx, "TGO.e",  rule::tgo_space},
};

const LayerRule area_rules[] = {
    {Layer::Metal1,      "M1.d",   rule::m1_area},
    {Layer::Metal2,      "M2.d",   rule::m2_area},
};

// ---------------------------------------------------------------------------
// Screen
// ---------------------------------------------------------------------------

class Screen {
public:
    explicit Screen(const CellLayout& cell) : cell_(cell) {}

    std::vector<Violation> run();

private:
    const Region& layer(Layer which) const { return layers_[static_cast<int>(which)]; }
    Boxes outside(const Region& region) const { return boxes_of(minus(region_of(frame_), region)); }

    void report(const char* rule, const Box& where, const std::string& text);
    void enclosure(const char* rule, const Piece& inner, const Boxes& outer_outside, Coord limit);
    void separation(const char* rule, const Piece& piece, const Boxes& others, Coord limit);
    void end_enclosure(const char* rule, const Piece& inner, const Boxes& outer_outside, Coord limit);
    void exact_size(const char* rule, const Piece& piece, Coord size);
    void not_inside(const char* rule, const Region& inner, const Region& outer, const char* text);

    bool load();
    void check_widths();
    void check_spaces();
    void check_areas();
    void check_gates();
    void check_channel(const Piece& gate, bool along_x, const Boxes& activ_outside,
                       const Boxes& poly_outside);
    void check_contacts();
    void check_vias();
    void check_poly_to_activ();
    void check_implants();
    void check_oxide();
    void check_pins();

    const CellLayout& cell_;
    Region layers_[layer_count];
    Box frame_;
    std::vector<Violation> found_;
};

void Screen::report(const char* rule, const Box& where, const std::string& text) {
    found_.push_back({rule, drawn(where), text});
}

void Screen::enclosure(const char* rule, const Piece& inner, const Boxes& outer_outside, Coord limit) {
    Nearest gap = nearest(inner.boxes, outer_outside);
    if (gap.under(limit)) report(rule, gap.where, measured("enclosure", gap.distance(), limit));
}

void Screen::separation(const char* rule, const Piece& piece, const Boxes& others, Coord limit) {
    Nearest gap = nearest(piece.boxes, others);
    if (gap.under(limit)) report(rule, gap.where, measured("space", gap.distance(), limit));
}

// Enclosure of at least the limit on both sides of one axis
void Screen::end_enclosure(const char* rule, const Piece& inner, const Boxes& outer_outside, Coord limit) {
    Coord worst = far_away;
    Box where = inner.extent;
    for (const Box& box : inner.boxes) {
        Coord across_x = std::min(reach(box, Side::West, outer_outside), reach(box, Side::East, outer_outside));
        Coord across_y = std::min(reach(box, Side::South, outer_outside), reach(box, Side::North, outer_outside));
        Coord best = std::max(across_x, across_y);
        if (best < worst) {
            worst = best;
            where = box;
        }
    }
    if (worst < units(limit))
        report(rule, where, measured("enclosure on two opposite sides", static_cast<double>(worst), limit));
}

void Screen::exact_size(const char* rule, const Piece& piece, Coord size) {
    const Box& box = piece.extent;
    if (piece.boxes.size() == 1 && width(box) == units(size) && height(box) == units(size)) return;
    report(rule, box, "size " + microns(static_cast<double>(width(box))) + " x " +
                      microns(static_cast<double>(height(box))) + " um, must be " +
                      microns(static_cast<double>(units(size))) + " um square");
}

void Screen::not_inside(const char* rule, const Region& inner, const Region& outer, const char* text) {
    for (const Piece& part : pieces_of(minus(inner, outer))) report(rule, part.extent, text);
}

// ---------------------------------------------------------------------------
// Input
// ---------------------------------------------------------------------------

bool Screen::load() {
    bool any = false;
    for (const Shape& shape : cell_.shapes) {
        const Rect& rect = shape.rect;
        int index = static_cast<int>(shape.layer);
        bool in_range = true;
        for (Coord value : {rect.x0, rect.y0, rect.x1, rect.y1})
            in_range = in_range && value >= -coord_limit && value <= coord_limit;

        if (index < 0 || index >= layer_count) {
            found_.push_back({"shape", rect, "unknown layer " + std::to_string(index)});
        } else if (!in_range) {
            found_.push_back({"shape", rect, std::string("coordinate out of range on ") + layer_info(shape.layer).name});
        } else if (rect.empty()) {
            found_.push_back({"shape", rect, std::string("empty rectangle on ") + layer_info(shape.layer).name});
        } else {
            layers_[index].insert(Box(units(rect.x0), units(rect.y0), units(rect.x1), units(rect.y1)));
            any = true;
        }
    }
    if (!any) return false;

    bool first = true;
    for (const Region& region : layers_) {
        if (region.empty()) continue;
        Box extent = extent_of(region);
        if (first) frame_ = extent;
        else bp::encompass(frame_, extent);
        first = false;
    }
    frame_ = Box(left(frame_) - frame_margin, bottom(frame_) - frame_margin,
                 right(frame_) + frame_margin, top(frame_) + frame_margin);
    return true;
}

// ---------------------------------------------------------------------------
// Single layer rules
// ---------------------------------------------------------------------------

void Screen::check_widths() {
    for (const LayerRule& rule : width_rules) {
        const Region& region = layer(rule.layer);
        Coord half = units(rule.value) / 2 - 1;
        Region kept = dilated(eroded(region, half, half), half, half, half, half);
        for (const Piece& part : pieces_of(minus(region, kept))) {
            Coord narrow = std::min(width(part.extent), height(part.extent));
            report(rule.rule, part.extent, measured("width", static_cast<double>(narrow), rule.value));
        }
    }
    for (const Piece& cont : pieces_of(layer(Layer::Cont))) exact_size("Cnt.a", cont, rule::cont_size);
    for (const Piece& via : pieces_of(layer(Layer::Via1))) exact_size("V1.a", via, rule::via1_size);
}

void Screen::check_spaces() {
    for (const LayerRule& rule : space_rules) {
        std::vector<Piece> pieces = pieces_of(layer(rule.layer));
        Coord limit = units(rule.value);

        // between polygons
        for (std::size_t i = 0; i < pieces.size(); ++i) {
            for (std::size_t j = i + 1; j < pieces.size(); ++j) {
                if (squared_gap(pieces[i].extent, pieces[j].extent) >= square(limit)) continue;
                Nearest gap = nearest(pieces[i].boxes, pieces[j].boxes);
                if (gap.under(rule.value))
                    report(rule.rule, gap.where, measured("space", gap.distance(), rule.value));
            }
        }

        // notches and holes
        for (const Piece& piece : pieces) {
            std::vector<std::pair<Region, Coord>> openings;
            Region notches;
            for (std::size_t i = 0; i < piece.boxes.size(); ++i) {
                for (std::size_t j = i + 1; j < piece.boxes.size(); ++j) {
                    Coord squared = squared_gap(piece.boxes[i], piece.boxes[j]);
                    if (squared == 0 || squared >= square(limit)) continue;
                    Region open = open_between(piece.boxes[i], piece.boxes[j], piece.region);
                    if (open.empty()) continue;
                    notches += open;
                    openings.emplace_back(std::move(open), squared);
                }
            }
            for (const Piece& notch : pieces_of(notches)) {
                Coord least = far_away;
                for (const auto& opening : openings)
                    if (overlaps(opening.first, notch.region)) least = std::min(least, opening.second);
                Box where = degenerate(notch.extent) ? piece.extent : notch.extent;
                report(rule.rule, where,
                       measured("notch", std::sqrt(static_cast<double>(least)), rule.value));
            }
        }
    }
}

void Screen::check_areas() {
    for (const LayerRule& rule : area_rules) {
        for (const Piece& piece : pieces_of(layer(rule.layer))) {
            Coord area = 0;
            for (const Box& box : piece.boxes) area += width(box) * height(box);
            area /= scale * scale;
            if (area >= rule.value) continue;
            char text[80];
            std::snprintf(text, sizeof text, "area %.4f um2 < %.4f um2", area / 1e6, rule.value / 1e6);
            report(rule.rule, piece.extent, text);
        }
    }
}

// ---------------------------------------------------------------------------
// Gates
// ---------------------------------------------------------------------------

void Screen::check_gates() {
    const Region& activ = layer(Layer::Activ);
    const Region& poly = layer(Layer::GatPoly);
    const Region& nwell = layer(Layer::NWell);
    const Region& oxide = layer(Layer::ThickGateOx);
    Region diffusion = minus(activ, poly);
    Boxes psd_boxes = boxes_of(layer(Layer::pSD));
    Boxes psd_outside = outside(layer(Layer::pSD));
    Boxes oxide_outside = outside(oxide);
    Boxes activ_outside = outside(activ);
    Boxes poly_outside = outside(poly);

    // gates with their poly polygon
    std::vector<std::pair<Piece, std::size_t>> gates;
    std::vector<Piece> poly_pieces = pieces_of(poly);
    for (std::size_t index = 0; index < poly_pieces.size(); ++index)
        for (Piece& gate : pieces_of(both(poly_pieces[index].region, activ)))
            gates.emplace_back(std::move(gate), index);

    for (const auto& entry : gates) {
        const Piece& gate = entry.first;

        // channel direction
        bool west = touches(gate.region, diffusion, Side::West);
        bool east = touches(gate.region, diffusion, Side::East);
        bool south = touches(gate.region, diffusion, Side::South);
        bool north = touches(gate.region, diffusion, Side::North);
        bool along_x = west && east;
        bool along_y = south && north;
        if (!along_x && !along_y) {
            along_x = west || east;
            along_y = south || north;
        }
        if (!along_x && !along_y) report("Act.c", gate.extent, "gate without source or drain");
        if (along_x) check_channel(gate, true, activ_outside, poly_outside);
        if (along_y) check_channel(gate, false, activ_outside, poly_outside);

        // implant and oxide around the gate
        if (overlaps(gate.region, nwell)) enclosure("pSD.i1", gate, psd_outside, rule::psd_over_pgate);
        else separation("pSD.j1", gate, psd_boxes, rule::psd_to_ngate);
        if (inside(gate.region, oxide)) enclosure("TGO.c", gate, oxide_outside, rule::tgo_over_gate);
    }

    // gates of different poly polygons
    for (std::size_t i = 0; i < gates.size(); ++i) {
        for (std::size_t j = i + 1; j < gates.size(); ++j) {
            if (gates[i].second == gates[j].second) continue;
            separation("Gat.b1", gates[i].first, gates[j].first.boxes, rule::gate_space_hv);
        }
    }
}

void Screen::check_channel(const Piece& gate, bool along_x, const Boxes& activ_outside,
                           const Boxes& poly_outside) {

    // gate length
    Coord half = units(rule::gate_length_hv) / 2 - 1;
    Region kept = along_x ? dilated(eroded(gate.region, half, 0), half, half, 0, 0)
                          : dilated(eroded(gate.region, 0, half), 0, 0, half, half);
    Region short_part = minus(gate.region, kept);
    if (!short_part.empty()) {
        Box extent = extent_of(short_part);
        Coord length = along_x ? width(extent) : height(extent);
        report("Gat.a3", extent, measured("gate length", static_cast<double>(length), rule::gate_length_hv));
    }

    // source and drain sides, then end caps
    const Side channel_sides[2] = {along_x ? Side::West : Side::South, along_x ? Side::East : Side::North};
    const Side end_sides[2] = {along_x ? Side::South : Side::West, along_x ? Side::North : Side::East};
    struct Shortest {
        Coord value = far_away;
        Box where;
    } activ_short, cap_short;

    for (const Box& box : gate.boxes) {
        for (Side side : channel_sides) {
            Coord run = reach(box, side, activ_outside);
            if (run < activ_short.value) activ_short = {run, run > 0 ? beside(box, side, run) : box};
        }
        for (Side side : end_sides) {
            Coord run = reach(box, side, poly_outside);
            if (run < cap_short.value) cap_short = {run, run > 0 ? beside(box, side, run) : box};
        }
    }
    if (activ_short.value < units(rule::act_extension))
        report("Act.c", activ_short.where,
               measured("Activ extension", static_cast<double>(activ_short.value), rule::act_extension));
    if (cap_short.value < units(rule::poly_endcap))
        report("Gat.c", cap_short.where,
               measured("GatPoly end cap", static_cast<double>(cap_short.value), rule::poly_endcap));
}

// ---------------------------------------------------------------------------
// Contacts and vias
// ---------------------------------------------------------------------------

void Screen::check_contacts() {
    const Region& activ = layer(Layer::Activ);
    const Region& poly = layer(Layer::GatPoly);
    const Region& metal1 = layer(Layer::Metal1);
    Boxes activ_boxes = boxes_of(activ);
    Boxes poly_boxes = boxes_of(poly);
    Boxes activ_outside = outside(activ);
    Boxes poly_outside = outside(poly);
    Boxes metal1_outside = outside(metal1);

    for (const Piece& cont : pieces_of(layer(Layer::Cont))) {
        if (overlaps(cont.region, activ)) {
            enclosure("Cnt.c", cont, activ_outside, rule::activ_over_cont);
            separation("Cnt.f", cont, poly_boxes, rule::cont_to_gate);
        } else if (overlaps(cont.region, poly)) {
            enclosure("Cnt.d", cont, poly_outside, rule::poly_over_cont);
            separation("Cnt.e", cont, activ_boxes, rule::pcont_to_activ);
        } else {
            report("Cnt.g", cont.extent, "Cont on neither Activ nor GatPoly");
        }

        if (!overlaps(cont.region, metal1)) report("Cnt.h", cont.extent, "Cont without Metal1");
        else if (!inside(cont.region, metal1)) not_inside("M1.c", cont.region, metal1, "Cont not inside Metal1");
        else end_enclosure("M1.c1", cont, metal1_outside, rule::m1_endcap_cont);
    }
}

void Screen::check_vias() {
    const Region& metal1 = layer(Layer::Metal1);
    const Region& metal2 = layer(Layer::Metal2);
    Boxes metal1_outside = outside(metal1);
    Boxes metal2_outside = outside(metal2);

    for (const Piece& via : pieces_of(layer(Layer::Via1))) {
        enclosure("V1.c", via, metal1_outside, rule::m1_over_via1);
        if (inside(via.region, metal1)) end_enclosure("V1.c1", via, metal1_outside, rule::m1_endcap_via1);
        enclosure("M2.c", via, metal2_outside, rule::m2_over_via1);
        if (inside(via.region, metal2)) end_enclosure("M2.c1", via, metal2_outside, rule::m2_endcap_via1);
    }
}

// ---------------------------------------------------------------------------
// Poly, wells, implant and oxide
// ---------------------------------------------------------------------------

// Where poly crosses an Activ, only its boxes clear of that Activ are
// measured, because the end caps meet the Activ edge by design.
void Screen::check_poly_to_activ() {
    std::vector<Piece> activ_pieces = pieces_of(layer(Layer::Activ));
    for (const Piece& poly : pieces_of(layer(Layer::GatPoly))) {
        for (const Piece& activ : activ_pieces) {
            Nearest gap = nearest(poly.boxes, activ.boxes);
            if (!gap.under(rule::poly_to_activ)) continue;
            if (overlaps(poly.region, activ.region)) {
                Boxes clear;
                for (const Box& box : boxes_of(minus(poly.region, activ.region))) {
                    bool meets = std::any_of(activ.boxes.begin(), activ.boxes.end(),
                                             [&](const Box& other) { return squared_gap(box, other) == 0; });
                    if (!meets) clear.push_back(box);
                }
                gap = nearest(clear, activ.boxes);
                if (!gap.under(rule::poly_to_activ)) continue;
            }
            report("Gat.d", gap.where, measured("space", gap.distance(), rule::poly_to_activ));
        }
    }
}

void Screen::check_implants() {
    const Region& activ = layer(Layer::Activ);
    const Region& nwell = layer(Layer::NWell);
    const Region& psd = layer(Layer::pSD);
    Boxes nwell_boxes = boxes_of(nwell);
    Boxes nwell_outside = outside(nwell);
    Boxes psd_boxes = boxes_of(psd);
    Boxes psd_outside = outside(psd);

    for (const Piece& pplus : pieces_of(both(activ, psd))) {
        if (overlaps(pplus.region, nwell)) {
            enclosure("NW.c1", pplus, nwell_outside, rule::nwell_over_p);
            enclosure("pSD.c", pplus, psd_outside, rule::psd_over_p);
        } else {
            separation("NW.f1", pplus, nwell_boxes, rule::nwell_to_ptie);
            enclosure("pSD.c1", pplus, psd_outside, rule::psd_over_ptie);
        }
    }

    // An N+ tie that touches pSD is at distance zero, so pSD.d1 reports it.
    for (const Piece& nplus : pieces_of(minus(activ, psd))) {
        if (overlaps(nplus.region, nwell)) {
            enclosure("NW.e1", nplus, nwell_outside, rule::nwell_over_tie);
            separation("pSD.d1", nplus, psd_boxes, rule::psd_to_ntie);
        } else {
            separation("NW.d1", nplus, nwell_boxes, rule::nwell_to_n);
            separation("pSD.d", nplus, psd_boxes, rule::psd_to_n);
        }
    }
}

// Every device of the library is thick-oxide, so all Activ must lie inside
// ThickGateOx and TGO.a is measured only once that holds.
void Screen::check_oxide() {
    const Region& oxide = layer(Layer::ThickGateOx);
    Boxes oxide_outside = outside(oxide);
    for (const Piece& activ : pieces_of(layer(Layer::Activ))) {
        if (!inside(activ.region, oxide)) not_inside("TGO.in", activ.region, oxide, "Activ outside ThickGateOx");
        else enclosure("TGO.a", activ, oxide_outside, rule::tgo_over_activ);
    }
}

void Screen::check_pins() {
    not_inside("pin", layer(Layer::Metal1Pin), layer(Layer::Metal1), "Metal1.pin outside Metal1");
    not_inside("pin", layer(Layer::Metal2Pin), layer(Layer::Metal2), "Metal2.pin outside Metal2");
}

std::vector<Violation> Screen::run() {
    if (!load()) return found_;
    check_widths();
    check_spaces();
    check_areas();
    check_gates();
    check_contacts();
    check_vias();
    check_poly_to_activ();
    check_implants();
    check_oxide();
    check_pins();
    return found_;
}

}  // namespace

std::vector<Violation> screen(const CellLayout& cell) {
    return Screen(cell).run();
}

}  // namespace thx
