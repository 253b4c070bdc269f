// ---------------------------------------------------------------------------
// builder.cpp
// Placement, wiring and drawn layers of a cell
// ---------------------------------------------------------------------------
#include "builder.hpp"

#include "error.hpp"
#include "frame.hpp"
#include "placer.hpp"
#include "router.hpp"
#include "rules.hpp"

#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <map>
#include <set>

namespace thx {

namespace {

constexpr Coord contact_edge = tmpl::activ_side_margin + rule::activ_over_cont + rule::cont_size / 2;
constexpr Coord contact_pitch = rule::cont_size + rule::cont_space;
constexpr Coord rail_clearance = tmpl::rail_width / 2 + rule::m1_space + rule::m1_endcap_cont;

Coord snap_down(Coord value, Coord step) {
    Coord remainder = ((value % step) + step) % step;
    return value - remainder;
}

Layer layer_of(Kind kind) {
    switch (kind) {
    case Kind::Poly: return Layer::GatPoly;
    case Kind::Metal1: return Layer::Metal1;
    case Kind::Metal2: return Layer::Metal2;
    case Kind::DiffusionCont:
    case Kind::PolyCont: return Layer::Cont;
    case Kind::Via1: return Layer::Via1;
    case Kind::Activ: return Layer::Activ;
    }
    return Layer::Metal1;
}

// ---------------------------------------------------------------------------
// Frame shapes common to every cell
// ---------------------------------------------------------------------------

void add_frame(CellLayout& cell, const Frame& frame, Coord width, bool with_psd, std::vector<Obstacle>& fixed) {
    for (const auto& rail : frame.rails) {
        Rect rect{0, rail.y - tmpl::rail_width / 2, width, rail.y + tmpl::rail_width / 2};
        cell.shapes.push_back({Layer::Metal1, rect, rail.net});
        fixed.push_back({Kind::Metal1, rect, rail.net, true});
    }
    for (const auto& band : frame.well_bands) {
        cell.shapes.push_back({Layer::NWell, {-tmpl::nwell_past_side, band.y0, width + tmpl::nwell_past_side, band.y1}, ""});
        if (with_psd)
            cell.shapes.push_back({Layer::pSD, {-tmpl::psd_past_side, band.y0, width + tmpl::psd_past_side, band.y1}, ""});
    }
    // A one-site filler needs a little more oxide to meet TGO.f on its own
    Coord tgo_past = std::max(tmpl::tgo_past_side, (rule::tgo_width - width + 2 * rule::grid - 1) / (2 * rule::grid) * rule::grid);
    cell.shapes.push_back({Layer::ThickGateOx, {-tgo_past, 0, width + tgo_past, frame.height}, ""});
}

// Contacts centred in [low, high], one column at x
std::vector<Rect> contact_column(Coord x, Coord low, Coord high, const std::string& what) {
    Coord room = high - low;
    if (room < rule::cont_size) throw GeneratorError(what + ": no room for a contact");
    int count = static_cast<int>((room - rule::cont_size) / contact_pitch) + 1;
    Coord used = count * rule::cont_size + (count - 1) * rule::cont_space;
    Coord start = low + snap_down((room - used) / 2, rule::grid);
    std::vector<Rect> contacts;
    for (int i = 0; i < count; ++i) {
        Coord y = start + i * contact_pitch;
        contacts.push_back({x - rule::cont_size / 2, y, x + rule::cont_size / 2, y + rule::cont_size});
    }
    return contacts;
}

void add_pins(CellLayout& cell, const Netlist& netlist, const Recipe& recipe) {
    for (const auto& port : netlist.ports) {
        Pin pin;
        pin.name = port;
        if (port == recipe.power) pin.use = PinUse::Power, pin.direction = PinDirection::Inout;
        else if (port == recipe.ground) pin.use = PinUse::Ground, pin.direction = PinDirection::Inout;
        else if (std::count(recipe.outputs.begin(), recipe.outputs.end(), port)) pin.direction = PinDirection::Output;
        for (const auto& shape : cell.shapes)
            if (shape.layer == Layer::Metal1 && shape.net == port) pin.rects.push_back(shape.rect);
        if (pin.rects.empty()) throw GeneratorError("pin " + port + " has no Metal1");
        cell.pins.push_back(pin);
    }
    std::vector<Shape> pin_shapes;
    for (const auto& pin : cell.pins)
        for (const auto& rect : pin.rects) pin_shapes.push_back({Layer::Metal1Pin, rect, pin.name});
    cell.shapes.insert(cell.shapes.end(), pin_shapes.begin(), pin_shapes.end());
}

// Space to a shape, with M1.e and M2.e for wide lines
Coord spacing_to(Layer layer, const Rect& other, Coord space) {
    Coord narrow = std::min(other.width(), other.height());
    if (layer == Layer::Metal1 && narrow > 300) return rule::m1_wide_space;
    if (layer == Layer::Metal2 && narrow > 390) return rule::m2_wide_space;
    return space;
}

// Grows each piece of one net's metal that is under the layer's least area
// along one side, where no other net's shape comes nearer than the space.
void fix_min_area(CellLayout& cell, Layer layer, Coord least_area, Coord space, Coord side_margin) {
    namespace gtl = boost::polygon;
    using Set = gtl::polygon_90_set_data<Coord>;
    auto to_rect = [](const Rect& rect) { return gtl::rectangle_data<Coord>(rect.x0, rect.y0, rect.x1, rect.y1); };

    std::set<std::string> nets;
    for (const auto& shape : cell.shapes)
        if (shape.layer == layer && !shape.net.empty()) nets.insert(shape.net);

    for (const auto& net : nets) {
        Set merged;
        for (const auto& shape : cell.shapes)
            if (shape.layer == layer && shape.net == net) merged.insert(to_rect(shape.rect));
        std::vector<gtl::polygon_90_with_holes_data<Coord>> pieces;
        merged.get(pieces);

        for (const auto& piece : pieces) {
            if (static_cast<double>(gtl::area(piece)) >= static_cast<double>(least_area)) continue;
            gtl::rectangle_data<Coord> box;
            gtl::extents(box, piece);
            Rect bound{gtl::xl(box), gtl::yl(box), gtl::xh(box), gtl::yh(box)};
            double area = static_cast<double>(bound.width()) * static_cast<double>(bound.height());

            bool grown = false;
            for (int side = 0; side < 4 && !grown; ++side) {
                bool vertical = side < 2;
                Coord extent = vertical ? bound.width() : bound.height();
                Coord step = (static_cast<Coord>(least_area - area) + extent - 1) / extent;
                step = std::max<Coord>(0, (step + rule::grid - 1) / rule::grid * rule::grid);
                // The whole bounding box grows, so no sliver or notch is left
                Rect extra = bound;
                if (side == 0) extra.y1 += step;
                if (side == 1) extra.y0 -= step;
                if (side == 2) extra.x1 += step;
                if (side == 3) extra.x0 -= step;
                if (extra.x0 < side_margin || extra.x1 > cell.outline.x1 - side_margin) continue;

                bool clear = true;
                for (const auto& other : cell.shapes) {
                    if (other.layer != layer || other.net == net) continue;
                    if (rect_distance(extra, other.rect) < static_cast<double>(spacing_to(layer, other.rect, space)))
                        clear = false;
                }
                if (!clear) continue;
                cell.shapes.push_back({layer, extra, net});
                grown = true;
            }
        }
    }
}

void add_rail_labels(CellLayout& cell, const Frame& frame, Coord width) {
    for (const auto& rail : frame.rails) cell.labels.push_back({Layer::Metal1Text, width / 2, rail.y, rail.net});
}

// ---------------------------------------------------------------------------
// Tap and fill
// ---------------------------------------------------------------------------

void build_tap(CellLayout& cell, const Frame& frame, Coord width, const Recipe& recipe) {
    std::vector<Obstacle> unused;
    add_frame(cell, frame, width, false, unused);
    Coord middle = width / 2;

    for (const auto& row : frame.rows) {
        bool substrate = row.type == DeviceType::Nmos;
        // Substrate tie pSD keeps half of pSD.b from the edge, the N+ tie clears
        // the neighbour's pSD by pSD.d1 with 20 nm to spare.
        Coord inset = substrate ? rule::psd_space / 2 + rule::psd_over_ptie
                                : tmpl::psd_past_side + rule::psd_to_ntie + 20;
        Rect active{inset, row.active_low, width - inset, row.active_high};
        if (active.width() < rule::cont_size + 2 * rule::activ_over_cont)
            throw GeneratorError(recipe.cell + ": tap too narrow for a tie");
        std::string net = substrate ? recipe.ground : recipe.power;
        cell.shapes.push_back({Layer::Activ, active, ""});
        if (substrate)
            cell.shapes.push_back({Layer::pSD, {active.x0 - rule::psd_over_ptie, active.y0 - rule::psd_over_ptie,
                                                active.x1 + rule::psd_over_ptie, active.y1 + rule::psd_over_ptie}, ""});

        auto contacts = contact_column(middle, active.y0 + rule::activ_over_cont, active.y1 - rule::activ_over_cont,
                                       recipe.cell + " tie");
        for (const auto& contact : contacts) cell.shapes.push_back({Layer::Cont, contact, net});
        Coord low = contacts.front().y0 - rule::m1_endcap_cont;
        Coord high = contacts.back().y1 + rule::m1_endcap_cont;
        low = std::min(low, row.rail_y);
        high = std::max(high, row.rail_y);
        cell.shapes.push_back({Layer::Metal1, {middle - rule::cont_size / 2, low, middle + rule::cont_size / 2, high}, net});
    }
}

// ---------------------------------------------------------------------------
// Logic cells
// ---------------------------------------------------------------------------

struct DiffusionColumn {
    std::string net;
    int row = 0;
    int column = 0;
    Coord low = 0, high = 0;
    bool contacted = true;
    bool strapped = false;
    Rect strip;
};

struct GatePiece {
    std::string net;
    int band = 0;
    int column = 0;
    Coord low = 0, high = 0;
    Coord length = tmpl::gate_length;
};

void build_logic(CellLayout& cell, const Frame& frame, const Netlist& netlist, const Recipe& recipe,
                 BuildReport& report) {
    Placement placement = place(netlist, recipe, frame);
    report.columns = placement.columns;

    // Width
    Coord span = 2 * contact_edge + (placement.columns - 1) * tmpl::column_pitch;
    int sites = static_cast<int>((span + tmpl::site_width - 1) / tmpl::site_width);
    if (recipe.width_sites > 0) {
        if (recipe.width_sites < sites)
            throw GeneratorError(recipe.cell + ": width of " + std::to_string(recipe.width_sites) +
                                 " sites cannot be met, the placement needs " + std::to_string(sites));
        sites = recipe.width_sites;
    }
    Coord width = sites * tmpl::site_width;
    report.width_sites = sites;
    cell.outline = {0, 0, width, frame.height};

    std::vector<Obstacle> fixed;
    add_frame(cell, frame, width, true, fixed);
    Coord first_x = snap_down((width - (placement.columns - 1) * tmpl::column_pitch) / 2, 10);
    auto column_x = [&](int column) { return first_x + column * tmpl::column_pitch; };

    // Nets seen at gates and ports
    std::set<std::string> gate_nets;
    for (const auto& device : netlist.devices) gate_nets.insert(device.gate);
    auto is_port = [&](const std::string& net) {
        return std::find(netlist.ports.begin(), netlist.ports.end(), net) != netlist.ports.end();
    };

    // Actives and diffusion columns
    std::map<std::pair<int, int>, DiffusionColumn> columns;
    std::map<std::string, std::set<std::pair<int, int>>> net_columns;
    std::vector<GatePiece> pieces;
    for (const auto& finger : placement.fingers) {
        const auto& row = frame.rows[finger.row];
        Rect channel = channel_of(finger, frame);
        Coord low = channel.y0, high = channel.y1;
        for (int side : {-1, 1}) {
            const auto& net = side < 0 ? finger.left_net(netlist) : finger.right_net(netlist);
            auto key = std::make_pair(finger.row, finger.gate_column + side * finger.reach);
            auto found = columns.find(key);
            if (found == columns.end()) columns[key] = {net, finger.row, key.second, low, high, true, false, Rect{}};
            else {
                found->second.low = std::max(found->second.low, low);
                found->second.high = std::min(found->second.high, high);
            }
            net_columns[net].insert(key);
        }

        // Gate with its poly reaching the nearest contact position
        Coord poly_low = low - rule::poly_endcap, poly_high = high + rule::poly_endcap;
        Coord reach_contact = rule::cont_size / 2 + rule::poly_over_cont;
        if (row.gate_contact_y > high) poly_high = std::max(poly_high, row.gate_contact_y + reach_contact);
        else poly_low = std::min(poly_low, row.gate_contact_y - reach_contact);
        pieces.push_back({netlist.devices[finger.device].gate, row.band, finger.gate_column, poly_low, poly_high,
                          finger.length});
    }

    // Actives.  The core of each finger reaches Act.c past its gate; the part
    // under the contacts spans only the height that the column's fingers
    // share, because a wider finger's step would come within Gat.d of the
    // narrower neighbour's gate.
    // The core of a long gate reaches its contact columns less the same 35 nm
    const Coord contact_reach = rule::cont_size / 2 + rule::activ_over_cont;
    const Coord core_past_column = tmpl::gate_length / 2 + rule::act_extension - tmpl::column_pitch;
    for (const auto& finger : placement.fingers) {
        Rect channel = channel_of(finger, frame);
        Coord low = channel.y0, high = channel.y1;
        Coord gate_x = column_x(finger.gate_column);
        Coord core_reach = finger.reach * tmpl::column_pitch + core_past_column;
        std::vector<Rect> parts{{gate_x - core_reach, low, gate_x + core_reach, high}};
        for (int side : {-1, 1}) {
            const auto& column = columns.at({finger.row, finger.gate_column + side * finger.reach});
            Coord x = column_x(column.column);
            Rect part = side < 0 ? Rect{x - contact_reach, column.low, gate_x - core_reach, column.high}
                                 : Rect{gate_x + core_reach, column.low, x + contact_reach, column.high};
            parts.push_back(part);
        }
        for (const auto& part : parts) {
            cell.shapes.push_back({Layer::Activ, part, ""});
            fixed.push_back({Kind::Activ, part, "", false});
        }
    }

    // Gates of one net in one column of a band share a poly line
    std::sort(pieces.begin(), pieces.end(), [](const GatePiece& a, const GatePiece& b) {
        return std::tie(a.band, a.column, a.low) < std::tie(b.band, b.column, b.low);
    });
    std::vector<GatePiece> merged;
    for (const auto& piece : pieces) {
        if (!merged.empty() && merged.back().band == piece.band && merged.back().column == piece.column &&
            merged.back().net == piece.net) {
            merged.back().low = std::min(merged.back().low, piece.low);
            merged.back().high = std::max(merged.back().high, piece.high);
            merged.back().length = std::max(merged.back().length, piece.length);
        } else {
            merged.push_back(piece);
        }
    }
    for (const auto& piece : merged) {
        Coord x = column_x(piece.column);
        Rect poly{x - piece.length / 2, piece.low, x + piece.length / 2, piece.high};
        cell.shapes.push_back({Layer::GatPoly, poly, piece.net});
        fixed.push_back({Kind::Poly, poly, piece.net, false});
    }

    // Contacts and strips
    for (auto& [key, column] : columns) {
        const auto& row = frame.rows[column.row];
        column.contacted = is_port(column.net) || gate_nets.count(column.net) || net_columns[column.net].size() > 1;
        if (!column.contacted) continue;
        bool rail_net = false;
        for (const auto& rail : frame.rails)
            if (rail.net == column.net && rail.y == row.rail_y) rail_net = true;

        Coord low = column.low + rule::activ_over_cont;
        Coord high = column.high - rule::activ_over_cont;
        if (!rail_net) {
            if (row.rail_y < low) low = std::max(low, row.rail_y + rail_clearance);
            else high = std::min(high, row.rail_y - rail_clearance);
        }
        Coord x = column_x(column.column);
        auto contacts = contact_column(x, low, high, recipe.cell + " net " + column.net);
        for (const auto& contact : contacts) {
            cell.shapes.push_back({Layer::Cont, contact, column.net});
            fixed.push_back({Kind::DiffusionCont, contact, column.net, false});
        }
        Rect strip{x - rule::cont_size / 2, contacts.front().y0 - rule::m1_endcap_cont,
                   x + rule::cont_size / 2, contacts.back().y1 + rule::m1_endcap_cont};
        if (rail_net) {
            strip.y0 = std::min(strip.y0, row.rail_y);
            strip.y1 = std::max(strip.y1, row.rail_y);
            column.strapped = true;
        }
        column.strip = strip;
        cell.shapes.push_back({Layer::Metal1, strip, column.net});
        fixed.push_back({Kind::Metal1, strip, column.net, false});
    }

    // Routing grid
    RouteGrid grid;
    for (int column = 0; column < placement.columns; ++column) grid.xs.push_back(column_x(column));
    for (Coord x = tmpl::m2_track_pitch; x < width; x += tmpl::m2_track_pitch) {
        grid.track_xs.push_back(x);
        grid.xs.push_back(x);
    }
    for (int column = 1; column < placement.columns; column += 2) grid.gate_xs.push_back(column_x(column));
    grid.poly_min_x = column_x(1);
    grid.poly_max_x = column_x(placement.columns - 2);
    grid.ys = frame.track_ys;

    // Metal2 runs on tracks 0.42 um apart over the whole height
    for (Coord y = tmpl::m1_track_pitch; y < frame.height; y += tmpl::m1_track_pitch) {
        grid.track_ys.push_back(y);
        grid.ys.push_back(y);
    }
    for (const auto& row : frame.rows) grid.ys.push_back(row.gate_contact_y);
    for (const auto& [key, column] : columns)
        if (column.contacted && !column.strapped) grid.ys.push_back((column.strip.y0 + column.strip.y1) / 2);
    // Metal2 may cross the inner rail of a double-height cell, not its edges
    for (const auto& rail : frame.rails) {
        grid.ys.push_back(rail.y);
        if (rail.y == 0 || rail.y == frame.height) grid.blocked_ys.push_back(rail.y);
        else grid.track_ys.push_back(rail.y);
    }
    grid.poly_bands = frame.gaps;
    for (auto* values : {&grid.xs, &grid.ys}) {
        std::sort(values->begin(), values->end());
        values->erase(std::unique(values->begin(), values->end()), values->end());
    }
    auto ix_of = [&](Coord x) { return static_cast<int>(std::lower_bound(grid.xs.begin(), grid.xs.end(), x) - grid.xs.begin()); };

    // Terminals of each net
    std::map<std::string, NetRequest> requests;
    std::map<std::string, Terminal> rail_terminals;
    auto request_of = [&](const std::string& net) -> NetRequest& {
        auto& request = requests[net];
        request.net = net;
        return request;
    };
    for (const auto& rail : frame.rails) {
        auto& terminal = rail_terminals[rail.net];
        for (int ix = 0; ix < static_cast<int>(grid.xs.size()); ++ix)
            for (int iy = 0; iy < static_cast<int>(grid.ys.size()); ++iy)
                if (grid.ys[iy] == rail.y) terminal.nodes.push_back({1, ix, iy});
    }
    for (const auto& [key, column] : columns) {
        if (!column.contacted) continue;
        Terminal terminal;
        for (int iy = 0; iy < static_cast<int>(grid.ys.size()); ++iy)
            if (grid.ys[iy] >= column.strip.y0 && grid.ys[iy] <= column.strip.y1)
                terminal.nodes.push_back({1, ix_of(column_x(column.column)), iy});
        if (column.strapped) {
            auto& rail = rail_terminals[column.net];
            rail.nodes.insert(rail.nodes.end(), terminal.nodes.begin(), terminal.nodes.end());
        } else {
            request_of(column.net).terminals.push_back(terminal);
        }
    }
    for (const auto& piece : merged) {
        Terminal terminal;
        for (int iy = 0; iy < static_cast<int>(grid.ys.size()); ++iy) {
            Coord y = grid.ys[iy];
            bool in_band = false;
            for (const auto& [low, high] : grid.poly_bands) in_band |= y >= low && y <= high;
            if (in_band && y >= piece.low && y <= piece.high)
                terminal.nodes.push_back({0, ix_of(column_x(piece.column)), iy});
        }
        if (terminal.nodes.empty()) throw GeneratorError(recipe.cell + ": gate of " + piece.net + " has no contact position");
        request_of(piece.net).terminals.push_back(terminal);
    }
    for (auto& [net, request] : requests) {
        auto rail = rail_terminals.find(net);
        if (rail != rail_terminals.end()) request.terminals.insert(request.terminals.begin(), rail->second);
    }
    for (const auto& port : netlist.ports) {
        if (port == recipe.power || port == recipe.ground) continue;
        Terminal access;
        access.pin_access = true;
        for (Coord x : grid.track_xs)
            for (Coord y : frame.track_ys) {
                auto iy = static_cast<int>(std::lower_bound(grid.ys.begin(), grid.ys.end(), y) - grid.ys.begin());
                access.nodes.push_back({1, ix_of(x), iy});
            }
        request_of(port).terminals.push_back(access);
    }

    std::vector<NetRequest> list;
    for (auto& [net, request] : requests) list.push_back(request);
    auto result = route(grid, fixed, list, recipe.keep_apart);
    report.route_iterations = result.iterations;

    // Wiring into layers
    for (const auto& routed : result.nets) {
        for (const auto& shape : routed.shapes)
            if (!shape.keep_out) cell.shapes.push_back({layer_of(shape.kind), shape.rect, routed.net});
        report.lines.push_back(routed.net + ": " + std::to_string(routed.length) + " nm, " +
                               std::to_string(routed.vias) + " cuts");
        if (!routed.pin_nodes.empty()) {
            const auto& node = routed.pin_nodes.front();
            cell.labels.push_back({Layer::Metal1Text, grid.xs[node.ix], grid.ys[node.iy], routed.net});
        }
    }
    // Least metal spacing of each keep-apart pair
    for (const auto& [first, second] : recipe.keep_apart) {
        double least = -1.0;
        for (const auto& one : cell.shapes)
            for (const auto& other : cell.shapes)
                if (one.layer == other.layer && (one.layer == Layer::Metal1 || one.layer == Layer::Metal2) &&
                    one.net == first && other.net == second) {
                    double distance = rect_distance(one.rect, other.rect);
                    if (least < 0 || distance < least) least = distance;
                }
        report.lines.push_back("keep-apart " + first + "/" + second + ": least metal spacing " +
                               (least < 0 ? std::string("none") : std::to_string(static_cast<long long>(least)) + " nm"));
    }

    close_notches(cell, Layer::Metal1, rule::m1_space, rule::m1_width);
    close_notches(cell, Layer::Metal2, rule::m2_space, rule::m2_width);
    close_notches(cell, Layer::GatPoly, rule::poly_space, rule::poly_width);
    fix_min_area(cell, Layer::Metal1, rule::m1_area, rule::m1_space, tmpl::metal_side_margin);
    fix_min_area(cell, Layer::Metal2, rule::m2_area, rule::m2_space, rule::m2_space / 2);

    // Inner nets that the benches probe, labelled on their widest Metal1
    for (const auto& net : recipe.labels) {
        const Shape* widest = nullptr;
        for (const auto& shape : cell.shapes)
            if (shape.layer == Layer::Metal1 && shape.net == net &&
                (!widest || shape.rect.width() * shape.rect.height() > widest->rect.width() * widest->rect.height()))
                widest = &shape;
        if (!widest) throw GeneratorError(recipe.cell + ": label net " + net + " has no Metal1");
        cell.labels.push_back({Layer::Metal1Text, (widest->rect.x0 + widest->rect.x1) / 2,
                               (widest->rect.y0 + widest->rect.y1) / 2, net});
    }

    for (const auto& port : netlist.ports) {
        if (port == recipe.power || port == recipe.ground) continue;
        bool labelled = false;
        for (const auto& label : cell.labels) labelled |= label.text == port;
        if (!labelled) throw GeneratorError(recipe.cell + ": pin " + port + " has no access point");
    }
}

}  // namespace

// ---------------------------------------------------------------------------
// Notches
// ---------------------------------------------------------------------------

// Fills gaps narrower than the layer's space between shapes of one net
// that face each other, which the kit's deck reports as notches.
void close_notches(CellLayout& cell, Layer layer, Coord space, Coord width) {
    bool changed = true;
    while (changed) {
        changed = false;
        std::vector<Shape> fills;
        for (std::size_t a = 0; a < cell.shapes.size(); ++a)
            for (std::size_t b = a + 1; b < cell.shapes.size(); ++b) {
                const auto& first = cell.shapes[a];
                const auto& second = cell.shapes[b];
                if (first.layer != layer || second.layer != layer || first.net.empty() || first.net != second.net) continue;
                const Rect& p = first.rect;
                const Rect& q = second.rect;
                Coord overlap_x0 = std::max(p.x0, q.x0), overlap_x1 = std::min(p.x1, q.x1);
                Coord overlap_y0 = std::max(p.y0, q.y0), overlap_y1 = std::min(p.y1, q.y1);
                Coord gap_x = std::max(p.x0, q.x0) - std::min(p.x1, q.x1);
                Coord gap_y = std::max(p.y0, q.y0) - std::min(p.y1, q.y1);
                Shape fill{layer, {}, first.net};
                if (overlap_y1 > overlap_y0 && gap_x > 0 && gap_x < space)
                    fill.rect = {std::min(p.x1, q.x1), overlap_y0, std::max(p.x0, q.x0), overlap_y1};
                else if (overlap_x1 > overlap_x0 && gap_y > 0 && gap_y < space)
                    fill.rect = {overlap_x0, std::min(p.y1, q.y1), overlap_x1, std::max(p.y0, q.y0)};
                else if (gap_x > 0 && gap_y > 0 && rect_distance(p, q) < static_cast<double>(space)) {
                    // Corners too near: a bar across the wider gap joins them,
                    // reaching into both shapes up to the least width
                    auto clear = [&](const Rect& rect) {
                        for (const auto& other : cell.shapes)
                            if (other.layer == layer && other.net != first.net &&
                                rect_distance(rect, other.rect) < static_cast<double>(space))
                                return false;
                        return true;
                    };
                    auto grow = [&](Coord gap) {
                        return (std::max<Coord>(0, width - gap) / 2 + rule::grid - 1) / rule::grid * rule::grid;
                    };
                    Rect across_y{std::max(std::min(p.x0, q.x0), std::min(p.x1, q.x1) - width),
                                  std::min(p.y1, q.y1) - grow(gap_y),
                                  std::min(std::max(p.x1, q.x1), std::max(p.x0, q.x0) + width),
                                  std::max(p.y0, q.y0) + grow(gap_y)};
                    Rect across_x{std::min(p.x1, q.x1) - grow(gap_x),
                                  std::max(std::min(p.y0, q.y0), std::min(p.y1, q.y1) - width),
                                  std::max(p.x0, q.x0) + grow(gap_x),
                                  std::min(std::max(p.y1, q.y1), std::max(p.y0, q.y0) + width)};
                    if (gap_x > gap_y) std::swap(across_x, across_y);
                    if (clear(across_y)) fill.rect = across_y;
                    else if (clear(across_x)) fill.rect = across_x;
                    else continue;
                    fills.push_back(fill);
                    continue;
                }
                else continue;

                // A fill shorter than the least width leaves a neck, so it
                // takes the whole side of the narrower shape where that
                // keeps clear of other nets
                bool along_y = gap_x > 0;
                Coord extent = along_y ? fill.rect.height() : fill.rect.width();
                if (extent < width) {
                    const Rect& narrow = (along_y ? p.height() <= q.height() : p.width() <= q.width()) ? p : q;
                    Rect grown = fill.rect;
                    if (along_y) grown.y0 = narrow.y0, grown.y1 = narrow.y1;
                    else grown.x0 = narrow.x0, grown.x1 = narrow.x1;
                    bool clear = true;
                    for (const auto& other : cell.shapes)
                        if (other.layer == layer && other.net != first.net &&
                            rect_distance(grown, other.rect) < static_cast<double>(space))
                            clear = false;
                    if (clear) fill.rect = grown;
                }
                fills.push_back(fill);
            }
        for (const auto& fill : fills) {
            namespace gtl = boost::polygon;
            gtl::polygon_90_set_data<Coord> covered, missing;
            for (const auto& shape : cell.shapes)
                if (shape.layer == layer && shape.net == fill.net)
                    covered.insert(gtl::rectangle_data<Coord>(shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1));
            missing.insert(gtl::rectangle_data<Coord>(fill.rect.x0, fill.rect.y0, fill.rect.x1, fill.rect.y1));
            {
                using namespace gtl::operators;
                missing -= covered;
            }
            if (!missing.empty()) {
                cell.shapes.push_back(fill);
                changed = true;
            }
        }
    }
}

// ---------------------------------------------------------------------------
// Entry
// ---------------------------------------------------------------------------

CellLayout build_cell(const Netlist& netlist, const Recipe& recipe, BuildReport& report) {
    check_recipe(recipe, netlist);
    Frame frame = make_frame(recipe.height_rows, recipe.power, recipe.ground);

    CellLayout cell;
    cell.name = recipe.cell;
    cell.site = recipe.height_rows == 1 ? "thx_core" : "thx_core_double";

    if (recipe.kind == CellKind::Logic) {
        cell.cell_class = CellClass::Core;
        build_logic(cell, frame, netlist, recipe, report);
    } else {
        int sites = recipe.width_sites > 0 ? recipe.width_sites : (recipe.kind == CellKind::Tap ? 2 : 1);
        Coord width = sites * tmpl::site_width;
        report.width_sites = sites;
        cell.outline = {0, 0, width, frame.height};
        if (recipe.kind == CellKind::Tap) {
            cell.cell_class = CellClass::WellTap;
            build_tap(cell, frame, width, recipe);
        } else {
            cell.cell_class = CellClass::Spacer;
            std::vector<Obstacle> unused;
            add_frame(cell, frame, width, true, unused);
        }
    }
    add_rail_labels(cell, frame, cell.outline.x1);
    add_pins(cell, netlist, recipe);
    return cell;
}

}  // namespace thx
