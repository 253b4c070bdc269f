// ---------------------------------------------------------------------------
// frame.cpp
// Template rows of single and double height
// ---------------------------------------------------------------------------
#include "frame.hpp"

#include "rules.hpp"

#include <algorithm>
#include <tuple>

namespace thx {

Frame make_frame(int bands, const std::string& power, const std::string& ground) {
    Frame frame;
    frame.bands = bands;
    frame.height = tmpl::row_height * bands;

    const Coord contact_reach = rule::pcont_to_activ + rule::cont_size / 2;

    for (int band = 0; band < bands; ++band) {
        // Band 1 is band 0 mirrored about the VDD rail at its bottom.
        bool mirrored = band == 1;
        Coord base = band * tmpl::row_height;
        auto map_y = [&](Coord y) { return mirrored ? base + tmpl::row_height - y : base + y; };
        auto low_high = [&](Coord a, Coord b) { return std::make_pair(std::min(map_y(a), map_y(b)), std::max(map_y(a), map_y(b))); };

        DeviceRow nmos;
        nmos.type = DeviceType::Nmos;
        nmos.band = band;
        std::tie(nmos.active_low, nmos.active_high) = low_high(tmpl::nmos_bottom, tmpl::nmos_top);
        nmos.rail_y = map_y(0);
        nmos.grows_up = mirrored;
        nmos.gate_contact_y = map_y(tmpl::nmos_top + contact_reach);

        DeviceRow pmos;
        pmos.type = DeviceType::Pmos;
        pmos.band = band;
        std::tie(pmos.active_low, pmos.active_high) = low_high(tmpl::pmos_bottom, tmpl::pmos_top);
        pmos.rail_y = map_y(tmpl::row_height);
        pmos.grows_up = !mirrored;
        pmos.gate_contact_y = map_y(tmpl::pmos_bottom - contact_reach);

        if (mirrored) {
            frame.rows.push_back(pmos);
            frame.rows.push_back(nmos);
        } else {
            frame.rows.push_back(nmos);
            frame.rows.push_back(pmos);
        }

        for (Coord y = tmpl::m1_track_first; y <= tmpl::m1_track_last; y += tmpl::m1_track_pitch)
            frame.track_ys.push_back(map_y(y));
        auto gap = low_high(tmpl::nmos_top + contact_reach, tmpl::pmos_bottom - contact_reach);
        frame.gaps.push_back(gap);
    }

    // Rails alternate VSS, VDD, VSS from the bottom
    for (int edge = 0; edge <= bands; ++edge)
        frame.rails.push_back({edge % 2 == 0 ? ground : power, edge * tmpl::row_height});

    // One NWell and pSD region over the PMOS rows of both bands
    Coord well_low = tmpl::well_bottom;
    Coord well_high = bands == 1 ? tmpl::row_height + tmpl::well_above_top
                                 : 2 * tmpl::row_height - tmpl::well_bottom;
    frame.well_bands.push_back({0, well_low, 0, well_high});
    return frame;
}

}  // namespace thx
