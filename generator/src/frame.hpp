// ---------------------------------------------------------------------------
// frame.hpp
// Device rows, rails and wells of a cell height
// ---------------------------------------------------------------------------
#pragma once

#include "layout.hpp"
#include "netlist.hpp"

#include <string>
#include <vector>

namespace thx {

// One device row of the symbolic grid.  Rows of the upper band of a
// double-height cell are mirrored: their active grows away from the
// middle VDD rail instead of towards it.
struct DeviceRow {
    DeviceType type = DeviceType::Nmos;
    int band = 0;
    Coord active_low = 0;      // y range that active may take
    Coord active_high = 0;
    Coord rail_y = 0;          // the row's own rail
    bool grows_up = true;      // active anchored at active_low
    Coord gate_contact_y = 0;  // nearest legal poly contact centre
};

struct Rail {
    std::string net;
    Coord y = 0;
};

struct Frame {
    int bands = 1;
    Coord height = 0;
    std::vector<DeviceRow> rows;   // NMOS, PMOS, then PMOS, NMOS for a second band
    std::vector<Rail> rails;
    std::vector<Rect> well_bands;  // y ranges of NWell and pSD (x ignored)
    std::vector<Coord> track_ys;   // Metal1 pin tracks
    std::vector<std::pair<Coord, Coord>> gaps;  // poly contact range between rows of a band
};

Frame make_frame(int bands, const std::string& power, const std::string& ground);

}  // namespace thx
