// ---------------------------------------------------------------------------
// screen.hpp
// Geometry screen of a generated cell
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "layout.hpp"

namespace thx {

struct Violation {
    std::string rule;      // rule name as in the SG13G2 Layout Rules
    Rect where;            // bounding box of the offending region
    std::string text;      // measured value and limit in um
};

// Returns an empty list for a clean cell.  Empty or out-of-range rectangles
// are reported under the rule name "shape" and left out of the geometry.
std::vector<Violation> screen(const CellLayout& cell);

}  // namespace thx
