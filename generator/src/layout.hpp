// ---------------------------------------------------------------------------
// layout.hpp
// Drawn shapes, pins and labels of one cell
// ---------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <cstdint>
#include <string>
#include <vector>

namespace thx {

// Coordinates are integer nanometres (the GDS database unit is 1 nm).
using Coord = std::int64_t;

// Longest name of a port, net or device, in bytes.  A pin name reaches the
// Liberty file, and the ABC of Yosys 0.69 fails on one of 232 bytes.
constexpr std::size_t name_limit = 128;

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool operator==(const Rect& other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

// Least Euclidean distance between two rectangles, 0 when they touch or overlap
inline double rect_distance(const Rect& first, const Rect& second) {
    Coord dx = std::max<Coord>({0, second.x0 - first.x1, first.x0 - second.x1});
    Coord dy = std::max<Coord>({0, second.y0 - first.y1, first.y0 - second.y1});
    return std::sqrt(static_cast<double>(dx) * dx + static_cast<double>(dy) * dy);
}

// ---------------------------------------------------------------------------
// Layers of the SG13G2 kit
// ---------------------------------------------------------------------------

enum class Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Via1,
    Metal2,
    NWell,
    pSD,
    ThickGateOx,
    Metal1Pin,
    Metal2Pin,
    Metal1Text,
    Metal2Text,
    Boundary,
};

struct LayerInfo {
    Layer layer;
    const char* name;      // the kit's layer name
    int gds_layer;
    int gds_datatype;
};

inline const std::vector<LayerInfo>& layer_table() {
    static const std::vector<LayerInfo> table = {
        {Layer::Activ,       "Activ",       1,   0},
        {Layer::GatPoly,     "GatPoly",     5,   0},
        {Layer::Cont,        "Cont",        6,   0},
        {Layer::Metal1,      "Metal1",      8,   0},
        {Layer::Via1,        "Via1",        19,  0},
        {Layer::Metal2,      "Metal2",      10,  0},
        {Layer::NWell,       "NWell",       31,  0},
        {Layer::pSD,         "pSD",         14,  0},
        {Layer::ThickGateOx, "ThickGateOx", 44,  0},
        {Layer::Metal1Pin,   "Metal1.pin",  8,   2},
        {Layer::Metal2Pin,   "Metal2.pin",  10,  2},
        {Layer::Metal1Text,  "Metal1.text", 8,   25},
        {Layer::Metal2Text,  "Metal2.text", 10,  25},
        {Layer::Boundary,    "prBoundary",  189, 4},
    };
    return table;
}

inline const LayerInfo& layer_info(Layer layer) {
    for (const auto& info : layer_table())
        if (info.layer == layer) return info;
    return layer_table().front();
}

// ---------------------------------------------------------------------------
// Cell content
// ---------------------------------------------------------------------------

struct Shape {
    Layer layer;
    Rect rect;
    std::string net;       // empty for wells, implants and oxide
};

struct Label {
    Layer layer;           // a text layer
    Coord x = 0, y = 0;
    std::string text;
};

enum class PinDirection { Input, Output, Inout };
enum class PinUse { Signal, Power, Ground };

struct Pin {
    std::string name;
    PinDirection direction = PinDirection::Input;
    PinUse use = PinUse::Signal;
    std::vector<Rect> rects;   // Metal1 shapes of the pin
};

enum class CellClass { Core, WellTap, Spacer };

struct CellLayout {
    std::string name;
    CellClass cell_class = CellClass::Core;
    std::string site;          // thx_core or thx_core_double
    Rect outline;              // the placement boundary, origin at (0, 0)
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<Pin> pins;     // in the schematic's port order
};

}  // namespace thx
