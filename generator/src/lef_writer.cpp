// ---------------------------------------------------------------------------
// lef_writer.cpp
// LEF 5.8 abstract of one cell, and the thoxgrid sites
// ---------------------------------------------------------------------------
#include "lef_writer.hpp"

#include "gds_writer.hpp"
#include "rules.hpp"

#include <boost/polygon/polygon.hpp>

#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace thx {

namespace {

const char* header_text() {
    return "VERSION 5.8 ;\n"
           "BUSBITCHARS \"[]\" ;\n"
           "DIVIDERCHAR \"/\" ;\n";
}

std::string rect_line(const Rect& r) {
    return "RECT " + lef_microns(r.x0) + " " + lef_microns(r.y0) + " " +
           lef_microns(r.x1) + " " + lef_microns(r.y1) + " ;";
}

std::string rect_text(const Rect& r) {
    return "(" + std::to_string(r.x0) + ", " + std::to_string(r.y0) + ", " +
           std::to_string(r.x1) + ", " + std::to_string(r.y1) + ")";
}

bool valid_pin_name(const std::string& name) {
    if (name.empty()) return false;
    for (char c : name) {
        auto u = static_cast<unsigned char>(c);
        if (u < 0x21 || u > 0x7E || c == ';' || c == '#' || c == '"') return false;
    }
    return true;
}

const char* direction_text(PinDirection d) {
    switch (d) {
    case PinDirection::Input:  return "INPUT";
    case PinDirection::Output: return "OUTPUT";
    case PinDirection::Inout:  return "INOUT";
    }
    throw std::invalid_argument("LEF: unknown pin direction");
}

const char* use_text(PinUse u) {
    switch (u) {
    case PinUse::Signal: return "SIGNAL";
    case PinUse::Power:  return "POWER";
    case PinUse::Ground: return "GROUND";
    }
    throw std::invalid_argument("LEF: unknown pin use");
}

const char* class_text(CellClass c) {
    switch (c) {
    case CellClass::Core:    return "CORE";
    case CellClass::WellTap: return "CORE WELLTAP";
    case CellClass::Spacer:  return "CORE SPACER";
    }
    throw std::invalid_argument("LEF: unknown cell class");
}

void write_text_file(const std::string& text, const std::string& path, const char* kind) {
    const std::string part = path + ".part";
    {
        std::ofstream out(part, std::ios::binary | std::ios::trunc);
        if (!out)
            throw std::runtime_error(std::string("cannot open ") + part + " for writing (" + kind + " " + path + ")");
        out.write(text.data(), static_cast<std::streamsize>(text.size()));
        out.close();
        if (!out) {
            std::remove(part.c_str());
            throw std::runtime_error(std::string("write failed for ") + kind + " " + path + " (" + part + ")");
        }
    }
    if (std::rename(part.c_str(), path.c_str()) != 0) {
        std::remove(part.c_str());
        throw std::runtime_error("cannot rename " + part + " to " + kind + " " + path);
    }
}

// ---------------------------------------------------------------------------
// Antenna areas
// ---------------------------------------------------------------------------

namespace gtl = boost::polygon;
using PolygonSet = gtl::polygon_90_set_data<Coord>;

gtl::rectangle_data<Coord> box_of(const Rect& r) {
    return gtl::rectangle_data<Coord>(r.x0, r.y0, r.x1, r.y1);
}

bool overlaps(const Rect& first, const Rect& second) {
    return first.x0 < second.x1 && second.x0 < first.x1 && first.y0 < second.y1 && second.y0 < first.y1;
}

void write_antenna(std::ostream& out, const NetAntenna& antenna) {
    if (antenna.diffusion_area > 0)
        out << "    ANTENNADIFFAREA " << lef_area(antenna.diffusion_area) << " LAYER Metal1 ;\n";
    // Thick-oxide gates go under OXIDE1, the one model of the kit's technology LEF
    if (antenna.gate_area > 0) {
        out << "    ANTENNAMODEL OXIDE1 ;\n";
        out << "      ANTENNAGATEAREA " << lef_area(antenna.gate_area) << " LAYER Metal1 ;\n";
    }
}

}  // namespace

std::map<std::string, NetAntenna> antenna_areas(const CellLayout& cell) {
    const std::string where = "LEF cell " + cell.name;

    // Active and poly
    PolygonSet active, all_poly;
    std::map<std::string, PolygonSet> poly_of;
    std::vector<const Shape*> contacts;
    for (const Shape& shape : cell.shapes) {
        if (shape.layer != Layer::Activ && shape.layer != Layer::GatPoly && shape.layer != Layer::Cont) continue;
        if (shape.rect.empty())
            throw std::invalid_argument(where + ": empty " + layer_info(shape.layer).name + " shape " +
                                        rect_text(shape.rect));
        if (shape.layer == Layer::Activ) active.insert(box_of(shape.rect));
        if (shape.layer == Layer::Cont) contacts.push_back(&shape);
        if (shape.layer == Layer::GatPoly) {
            all_poly.insert(box_of(shape.rect));
            poly_of[shape.net].insert(box_of(shape.rect));
        }
    }

    std::map<std::string, NetAntenna> areas;
    using namespace gtl::operators;

    // Gates
    for (const auto& [net, poly] : poly_of) {
        PolygonSet gate = poly & active;
        Coord area = static_cast<Coord>(gtl::area(gate));
        if (area == 0) continue;
        if (net.empty()) throw std::invalid_argument(where + ": GatPoly with no net crosses Activ");
        areas[net].gate_area = area;
    }

    // Diffusion regions, each named by the contacts on it
    PolygonSet diffusion = active - all_poly;
    std::vector<gtl::polygon_90_with_holes_data<Coord>> regions;
    diffusion.get(regions);
    for (const auto& region : regions) {
        gtl::rectangle_data<Coord> box;
        gtl::extents(box, region);
        Rect bounds{gtl::xl(box), gtl::yl(box), gtl::xh(box), gtl::yh(box)};
        PolygonSet region_set;
        region_set.insert(region);

        const Shape* named = nullptr;
        for (const Shape* contact : contacts) {
            if (!overlaps(bounds, contact->rect)) continue;
            PolygonSet landing = region_set & box_of(contact->rect);
            if (landing.empty()) continue;
            if (contact->net.empty())
                throw std::invalid_argument(where + ": contact " + rect_text(contact->rect) +
                                            " on diffusion has no net");
            if (named && named->net != contact->net)
                throw std::invalid_argument(where + ": diffusion region " + rect_text(bounds) +
                                            " has contacts of nets " + named->net + " and " + contact->net);
            named = contact;
        }
        if (named) areas[named->net].diffusion_area += static_cast<Coord>(gtl::area(region));
    }
    return areas;
}

std::string lef_microns(Coord nm) {
    bool negative = nm < 0;
    // Magnitude as unsigned so that the most negative value works too.
    std::uint64_t mag = negative ? (~static_cast<std::uint64_t>(nm) + 1) : static_cast<std::uint64_t>(nm);
    std::string frac = std::to_string(mag % 1000);
    frac.insert(0, 3 - frac.size(), '0');
    return (negative ? "-" : "") + std::to_string(mag / 1000) + "." + frac;
}

// Cut to 0.0001 um2, never rounded up, so that the flow's check errs on the
// side of less gate and less diffusion than drawn.
std::string lef_area(Coord nm2) {
    if (nm2 < 0) throw std::invalid_argument("LEF: negative area " + std::to_string(nm2) + " nm2");
    Coord units = nm2 / 100;
    std::string frac = std::to_string(units % 10000);
    frac.insert(0, 4 - frac.size(), '0');
    return std::to_string(units / 10000) + "." + frac;
}

std::string lef_text(const CellLayout& cell) {
    if (!valid_cell_name(cell.name))
        throw std::invalid_argument("LEF: invalid cell name \"" + cell.name +
                                    "\" (want 1 to 32 characters of [A-Za-z0-9_])");
    const std::string where = "LEF cell " + cell.name;
    if (cell.site.empty())
        throw std::invalid_argument(where + ": no site");
    if (cell.site != "thx_core" && cell.site != "thx_core_double")
        throw std::invalid_argument(where + ": unknown site \"" + cell.site + "\"");
    if (cell.outline.empty())
        throw std::invalid_argument(where + ": empty outline " + rect_text(cell.outline));
    if (cell.outline.x0 != 0 || cell.outline.y0 != 0)
        throw std::invalid_argument(where + ": outline " + rect_text(cell.outline) + " does not start at the origin");

    std::set<std::string> pin_names;
    for (const Pin& pin : cell.pins) {
        if (!valid_pin_name(pin.name))
            throw std::invalid_argument(where + ": invalid pin name \"" + pin.name + "\"");
        if (!pin_names.insert(pin.name).second)
            throw std::invalid_argument(where + ": pin " + pin.name + " appears twice");
        if (pin.rects.empty())
            throw std::invalid_argument(where + ": pin " + pin.name + " has no rect");
        for (const Rect& r : pin.rects)
            if (r.empty())
                throw std::invalid_argument(where + ": pin " + pin.name + " has an empty rect " + rect_text(r));
    }

    std::vector<Rect> obs_m1, obs_m2;
    for (const Shape& shape : cell.shapes) {
        if (shape.layer == Layer::Metal2 || (shape.layer == Layer::Metal1 && !pin_names.count(shape.net))) {
            if (shape.rect.empty())
                throw std::invalid_argument(where + ": empty " + layer_info(shape.layer).name +
                                            " shape " + rect_text(shape.rect));
            (shape.layer == Layer::Metal1 ? obs_m1 : obs_m2).push_back(shape.rect);
        }
    }

    const auto antenna = antenna_areas(cell);

    std::ostringstream out;
    out << header_text() << "\n";
    out << "MACRO " << cell.name << "\n";
    out << "  CLASS " << class_text(cell.cell_class) << " ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name << " 0 0 ;\n";
    out << "  SIZE " << lef_microns(cell.outline.width()) << " BY " << lef_microns(cell.outline.height()) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << cell.site << " ;\n";
    for (const Pin& pin : cell.pins) {
        out << "  PIN " << pin.name << "\n";
        out << "    DIRECTION " << direction_text(pin.direction) << " ;\n";
        out << "    USE " << use_text(pin.use) << " ;\n";
        if (pin.use == PinUse::Power || pin.use == PinUse::Ground)
            out << "    SHAPE ABUTMENT ;\n";
        auto found = antenna.find(pin.name);
        if (pin.use == PinUse::Signal && found != antenna.end()) write_antenna(out, found->second);
        out << "    PORT\n";
        out << "      LAYER Metal1 ;\n";
        for (const Rect& r : pin.rects)
            out << "        " << rect_line(r) << "\n";
        out << "    END\n";
        out << "  END " << pin.name << "\n";
    }
    if (!obs_m1.empty() || !obs_m2.empty()) {
        out << "  OBS\n";
        if (!obs_m1.empty()) {
            out << "    LAYER Metal1 ;\n";
            for (const Rect& r : obs_m1) out << "      " << rect_line(r) << "\n";
        }
        if (!obs_m2.empty()) {
            out << "    LAYER Metal2 ;\n";
            for (const Rect& r : obs_m2) out << "      " << rect_line(r) << "\n";
        }
        out << "  END\n";
    }
    out << "END " << cell.name << "\n\n";
    out << "END LIBRARY\n";
    return out.str();
}

void write_lef(const CellLayout& cell, const std::string& path) {
    write_lef_text(lef_text(cell), path);   // validation before touching the disk
}

void write_lef_text(const std::string& text, const std::string& path) {
    write_text_file(text, path, "LEF");
}

std::string site_lef_text() {
    std::ostringstream out;
    out << header_text() << "\n";
    struct SiteDef { const char* name; Coord height; };
    for (const SiteDef& site : {SiteDef{"thx_core", tmpl::row_height}, SiteDef{"thx_core_double", 2 * tmpl::row_height}}) {
        out << "SITE " << site.name << "\n";
        out << "  CLASS CORE ;\n";
        out << "  SYMMETRY Y ;\n";
        out << "  SIZE " << lef_microns(tmpl::site_width) << " BY " << lef_microns(site.height) << " ;\n";
        out << "END " << site.name << "\n\n";
    }
    out << "END LIBRARY\n";
    return out.str();
}

}  // namespace thx
