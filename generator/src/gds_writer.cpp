// ---------------------------------------------------------------------------
// gds_writer.cpp
// GDSII stream output of one cell
// ---------------------------------------------------------------------------
#include "gds_writer.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace thx {

namespace {

// Record types with their data type in the low byte.
enum : std::uint16_t {
    rec_header   = 0x0002,
    rec_bgnlib   = 0x0102,
    rec_libname  = 0x0206,
    rec_units    = 0x0305,
    rec_endlib   = 0x0400,
    rec_bgnstr   = 0x0502,
    rec_strname  = 0x0606,
    rec_endstr   = 0x0700,
    rec_boundary = 0x0800,
    rec_text     = 0x0C00,
    rec_layer    = 0x0D02,
    rec_datatype = 0x0E02,
    rec_xy       = 0x1003,
    rec_endel    = 0x1100,
    rec_texttype = 0x1602,
    rec_string   = 0x1906,
};

constexpr std::size_t max_record = 65534;   // even, fits the 16-bit length
constexpr std::size_t max_string = 512;     // STRING of GDSII Release 6.0

class Stream {
public:
    std::vector<std::uint8_t> bytes;

    void record(std::uint16_t type, const std::vector<std::uint8_t>& data) {
        std::size_t length = 4 + data.size();
        if (length > max_record)
            throw std::invalid_argument("GDS record too long (" + std::to_string(length) + " bytes)");
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        bytes.insert(bytes.end(), data.begin(), data.end());
    }

    void empty(std::uint16_t type) { record(type, {}); }

    void int2(std::uint16_t type, const std::vector<std::int16_t>& values) {
        std::vector<std::uint8_t> data;
        for (auto v : values) {
            auto u = static_cast<std::uint16_t>(v);
            data.push_back(static_cast<std::uint8_t>(u >> 8));
            data.push_back(static_cast<std::uint8_t>(u));
        }
        record(type, data);
    }

    void int4(std::uint16_t type, const std::vector<std::int32_t>& values) {
        std::vector<std::uint8_t> data;
        for (auto v : values) {
            auto u = static_cast<std::uint32_t>(v);
            for (int shift = 24; shift >= 0; shift -= 8)
                data.push_back(static_cast<std::uint8_t>(u >> shift));
        }
        record(type, data);
    }

    void real8(std::uint16_t type, const std::vector<double>& values) {
        std::vector<std::uint8_t> data;
        for (auto v : values) {
            auto encoded = gds_real8_encode(v);
            data.insert(data.end(), encoded.begin(), encoded.end());
        }
        record(type, data);
    }

    void ascii(std::uint16_t type, const std::string& text) {
        std::vector<std::uint8_t> data(text.begin(), text.end());
        if (data.size() % 2 != 0) data.push_back(0);
        record(type, data);
    }

private:
    void put16(std::uint16_t v) {
        bytes.push_back(static_cast<std::uint8_t>(v >> 8));
        bytes.push_back(static_cast<std::uint8_t>(v));
    }
};

std::int32_t coord32(Coord c, const std::string& what) {
    if (c < std::numeric_limits<std::int32_t>::min() || c > std::numeric_limits<std::int32_t>::max())
        throw std::invalid_argument(what + ": coordinate " + std::to_string(c) + " does not fit GDS 32 bits");
    return static_cast<std::int32_t>(c);
}

std::string rect_text(const Rect& r) {
    return "(" + std::to_string(r.x0) + ", " + std::to_string(r.y0) + ", " +
           std::to_string(r.x1) + ", " + std::to_string(r.y1) + ")";
}

void boundary(Stream& s, const LayerInfo& info, const Rect& r, const std::string& what) {
    if (r.empty())
        throw std::invalid_argument(what + ": empty rect " + rect_text(r));
    std::int32_t x0 = coord32(r.x0, what), y0 = coord32(r.y0, what);
    std::int32_t x1 = coord32(r.x1, what), y1 = coord32(r.y1, what);
    s.empty(rec_boundary);
    s.int2(rec_layer, {static_cast<std::int16_t>(info.gds_layer)});
    s.int2(rec_datatype, {static_cast<std::int16_t>(info.gds_datatype)});
    s.int4(rec_xy, {x0, y0, x1, y0, x1, y1, x0, y1, x0, y0});
    s.empty(rec_endel);
}

}  // namespace

bool valid_cell_name(const std::string& name) {
    if (name.empty() || name.size() > 32) return false;
    for (char c : name) {
        bool ok = (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_';
        if (!ok) return false;
    }
    return true;
}

std::array<std::uint8_t, 8> gds_real8_encode(double value) {
    std::array<std::uint8_t, 8> out{};
    if (!std::isfinite(value))
        throw std::invalid_argument("GDS real: value is not finite");
    if (value == 0.0) return out;

    bool negative = value < 0;
    int e2 = 0;
    double fraction = std::frexp(std::fabs(value), &e2);   // |value| = fraction * 2^e2, fraction in [0.5, 1)
    // 53-bit integer mantissa: |value| = m * 2^(e2 - 53), exact.
    auto m = static_cast<std::uint64_t>(std::ldexp(fraction, 53));
    // Shift left by s in 0..3 so that the power of two becomes a multiple of
    // four: |value| = (m << s) * 16^(e16 - 64) * 2^-56.
    int s = ((e2 + 3) % 4 + 4) % 4;
    std::uint64_t mantissa = m << s;                         // in [2^52, 2^56)
    int e16 = (e2 + 3 - s) / 4 + 64;                         // exact: e2 + 3 - s is a multiple of 4
    if (e16 < 0 || e16 > 127)
        throw std::invalid_argument("GDS real: exponent out of range");

    out[0] = static_cast<std::uint8_t>((negative ? 0x80 : 0x00) | e16);
    for (int i = 1; i < 8; ++i)
        out[i] = static_cast<std::uint8_t>(mantissa >> (8 * (7 - i)));
    return out;
}

double gds_real8_decode(const std::uint8_t* bytes) {
    bool negative = (bytes[0] & 0x80) != 0;
    int e16 = bytes[0] & 0x7F;
    std::uint64_t mantissa = 0;
    for (int i = 1; i < 8; ++i) mantissa = (mantissa << 8) | bytes[i];
    double value = std::ldexp(static_cast<double>(mantissa), 4 * (e16 - 64) - 56);
    return negative ? -value : value;
}

std::vector<std::uint8_t> gds_bytes(const CellLayout& cell) {
    if (!valid_cell_name(cell.name))
        throw std::invalid_argument("GDS: invalid cell name \"" + cell.name +
                                    "\" (want 1 to 32 characters of [A-Za-z0-9_])");

    Stream s;
    const std::vector<std::int16_t> zero_dates(12, 0);
    s.int2(rec_header, {600});
    s.int2(rec_bgnlib, zero_dates);
    s.ascii(rec_libname, "thoxgrid");
    s.real8(rec_units, {1e-3, 1e-9});
    s.int2(rec_bgnstr, zero_dates);
    s.ascii(rec_strname, cell.name);

    for (std::size_t i = 0; i < cell.shapes.size(); ++i) {
        const Shape& shape = cell.shapes[i];
        const LayerInfo& info = layer_info(shape.layer);
        boundary(s, info, shape.rect,
                 "GDS cell " + cell.name + " shape " + std::to_string(i) + " on " + info.name);
    }
    boundary(s, layer_info(Layer::Boundary), cell.outline, "GDS cell " + cell.name + " outline");

    for (std::size_t i = 0; i < cell.labels.size(); ++i) {
        const Label& label = cell.labels[i];
        const LayerInfo& info = layer_info(label.layer);
        std::string what = "GDS cell " + cell.name + " label " + std::to_string(i);
        if (label.text.empty())
            throw std::invalid_argument(what + ": empty text");
        for (char c : label.text) {
            auto u = static_cast<unsigned char>(c);
            if (u < 0x21 || u > 0x7E)
                throw std::invalid_argument(what + " \"" + label.text + "\": text has a blank or non-printable character");
        }
        if (label.text.size() > max_string)
            throw std::invalid_argument(what + " \"" + label.text.substr(0, 40) + "...\": text of " +
                                        std::to_string(label.text.size()) + " bytes, past the " +
                                        std::to_string(max_string) + " of a GDSII 6.0 string");
        std::int32_t x = coord32(label.x, what), y = coord32(label.y, what);
        s.empty(rec_text);
        s.int2(rec_layer, {static_cast<std::int16_t>(info.gds_layer)});
        s.int2(rec_texttype, {static_cast<std::int16_t>(info.gds_datatype)});
        s.int4(rec_xy, {x, y});
        s.ascii(rec_string, label.text);
        s.empty(rec_endel);
    }

    s.empty(rec_endstr);
    s.empty(rec_endlib);
    return std::move(s.bytes);
}

void write_gds(const CellLayout& cell, const std::string& path) {
    write_gds_bytes(gds_bytes(cell), path);   // validation before touching the disk
}

void write_gds_bytes(const std::vector<std::uint8_t>& bytes, const std::string& path) {
    const std::string part = path + ".part";
    {
        std::ofstream out(part, std::ios::binary | std::ios::trunc);
        if (!out)
            throw std::runtime_error("cannot open " + part + " for writing (GDS " + path + ")");
        out.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
        out.close();
        if (!out) {
            std::remove(part.c_str());
            throw std::runtime_error("write failed for GDS " + path + " (" + part + ")");
        }
    }
    if (std::rename(part.c_str(), path.c_str()) != 0) {
        std::remove(part.c_str());
        throw std::runtime_error("cannot rename " + part + " to GDS " + path);
    }
}

}  // namespace thx
