// ---------------------------------------------------------------------------
// abutment.cpp
// Cell pairs side by side and stacked
// ---------------------------------------------------------------------------
#include "abutment.hpp"

namespace thx {

namespace {

CellLayout merge(const CellLayout& cell, bool mirror_x, bool mirror_y, Coord dx, Coord dy) {
    CellLayout pair;
    pair.name = cell.name;
    pair.site = cell.site;
    pair.outline = cell.outline;
    pair.shapes = cell.shapes;

    Coord width = cell.outline.x1, height = cell.outline.y1;
    for (const auto& shape : cell.shapes) {
        if (shape.layer == Layer::Metal1Pin || shape.layer == Layer::Boundary) continue;
        Rect rect = shape.rect;
        if (mirror_x) rect = {width - rect.x1, rect.y0, width - rect.x0, rect.y1};
        if (mirror_y) rect = {rect.x0, height - rect.y1, rect.x1, height - rect.y0};
        rect = {rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy};
        pair.shapes.push_back({shape.layer, rect, shape.net.empty() ? "" : shape.net + "'"});
    }
    pair.outline.x1 = std::max(cell.outline.x1, cell.outline.x1 + dx);
    pair.outline.y1 = std::max(cell.outline.y1, cell.outline.y1 + dy);
    return pair;
}

}  // namespace

std::vector<CellPair> abutment_pairs(const CellLayout& cell) {
    Coord width = cell.outline.x1, height = cell.outline.y1;
    return {
        {"copy on the right", merge(cell, false, false, width, 0)},
        {"mirrored copy on the right", merge(cell, true, false, width, 0)},
        {"mirrored copy above", merge(cell, false, true, 0, height)},
    };
}

}  // namespace thx
