// ---------------------------------------------------------------------------
// abutment.hpp
// Cell pairs side by side and stacked
// ---------------------------------------------------------------------------
#pragma once

#include "layout.hpp"

#include <string>
#include <vector>

namespace thx {

struct CellPair {
    std::string name;      // for example "right, mirrored in x"
    CellLayout layout;
};

// The cell with a copy of itself abutted on the right, unflipped and
// mirrored, and above, mirrored about the shared rail.
std::vector<CellPair> abutment_pairs(const CellLayout& cell);

}  // namespace thx
