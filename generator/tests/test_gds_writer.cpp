// ---------------------------------------------------------------------------
// test_gds_writer.cpp
// GDSII writer: reals, record stream, determinism, rejects, file output,
// and a read-back through KLayout's Python module
// ---------------------------------------------------------------------------
#include "check.hpp"
#include "gds_writer.hpp"

#include <array>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

namespace fs = std::filesystem;
using namespace thx;
using thx::test::throws;

namespace {

// ---------------------------------------------------------------------------
// A small record reader
// ---------------------------------------------------------------------------

struct Record {
    std::uint16_t type = 0;              // record type and data type
    std::vector<std::uint8_t> data;

    std::int16_t int2(std::size_t i) const {
        return static_cast<std::int16_t>((data.at(2 * i) << 8) | data.at(2 * i + 1));
    }
    std::int32_t int4(std::size_t i) const {
        std::uint32_t u = 0;
        for (std::size_t k = 0; k < 4; ++k) u = (u << 8) | data.at(4 * i + k);
        return static_cast<std::int32_t>(u);
    }
    std::size_t count4() const { return data.size() / 4; }
    std::string ascii() const {
        std::string s(data.begin(), data.end());
        while (!s.empty() && s.back() == '\0') s.pop_back();
        return s;
    }
};

// Returns false when the bytes do not split into whole records.
bool read_records(const std::vector<std::uint8_t>& bytes, std::vector<Record>& records) {
    std::size_t pos = 0;
    while (pos < bytes.size()) {
        if (pos + 4 > bytes.size()) return false;
        std::size_t length = (static_cast<std::size_t>(bytes[pos]) << 8) | bytes[pos + 1];
        if (length < 4 || length % 2 != 0 || pos + length > bytes.size()) return false;
        Record r;
        r.type = static_cast<std::uint16_t>((bytes[pos + 2] << 8) | bytes[pos + 3]);
        r.data.assign(bytes.begin() + static_cast<long>(pos) + 4, bytes.begin() + static_cast<long>(pos + length));
        records.push_back(std::move(r));
        pos += length;
    }
    return true;
}

constexpr std::uint16_t HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305,
                        ENDLIB = 0x0400, BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700,
                        BOUNDARY = 0x0800, TEXT = 0x0C00, LAYER = 0x0D02, DATATYPE = 0x0E02,
                        XY = 0x1003, ENDEL = 0x1100, TEXTTYPE = 0x1602, STRING = 0x1906;

// ---------------------------------------------------------------------------
// Fixtures
// ---------------------------------------------------------------------------

CellLayout sample_cell() {
    CellLayout cell;
    cell.name = "thx_inv_1";
    cell.site = "thx_core";
    cell.outline = {0, 0, 960, 3780};
    cell.shapes = {
        {Layer::Activ, {110, 340, 850, 1110}, ""},
        {Layer::Metal1, {0, -220, 960, 220}, "VSS"},
        {Layer::Metal1Pin, {0, -220, 960, 220}, "VSS"},
        {Layer::Metal2, {-100, 1500, 1060, 1700}, "n1"},
    };
    cell.labels = {
        {Layer::Metal1Text, 480, 0, "VSS"},     // odd length: padded
        {Layer::Metal1Text, 400, 1800, "A_1"},
        {Layer::Metal1Text, 640, 2000, "Y"},
    };
    return cell;
}

std::string hex(const std::array<std::uint8_t, 8>& b) {
    static const char* digits = "0123456789abcdef";
    std::string s;
    for (auto v : b) { s += digits[v >> 4]; s += digits[v & 15]; }
    return s;
}

std::vector<std::uint8_t> read_file_bytes(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    return std::vector<std::uint8_t>(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

void test_reals() {
    // Exact encodings (the nearest double of 1e-3 ends in ...f0, not ...ef).
    CHECK(hex(gds_real8_encode(1e-3)) == "3e4189374bc6a7f0");
    CHECK(hex(gds_real8_encode(1e-9)) == "3944b82fa09b5a54");
    CHECK(hex(gds_real8_encode(1.0)) == "4110000000000000");
    CHECK(hex(gds_real8_encode(-2.5)) == "c128000000000000");
    CHECK(hex(gds_real8_encode(0.0625)) == "4010000000000000");
    CHECK(hex(gds_real8_encode(0.0)) == "0000000000000000");

    for (double v : {1e-3, 1e-9, 1.0, -2.5, 0.0625, 0.0, 3.0, 1e-6, 123456.789, -7e-12}) {
        auto b = gds_real8_encode(v);
        CHECK(gds_real8_decode(b.data()) == v);
        // Normalised: first mantissa hex digit non-zero (unless zero).
        if (v != 0.0) CHECK((b[1] >> 4) != 0);
    }
    // Decoding of an independently known stream value (KLayout's 1e-3, one
    // ulp lower in the last bit) is within double rounding.
    const std::uint8_t klayout_milli[8] = {0x3e, 0x41, 0x89, 0x37, 0x4b, 0xc6, 0xa7, 0xef};
    double d = gds_real8_decode(klayout_milli);
    CHECK(d > 0.999999999999e-3 && d < 1.000000000001e-3);

    CHECK(throws<std::invalid_argument>([] { gds_real8_encode(1e300); }));
    CHECK(throws<std::invalid_argument>([] { gds_real8_encode(std::numeric_limits<double>::quiet_NaN()); }));
}

void test_records() {
    CellLayout cell = sample_cell();
    std::vector<std::uint8_t> bytes = gds_bytes(cell);
    std::vector<Record> rs;
    CHECK(read_records(bytes, rs));

    std::vector<std::uint16_t> expected = {HEADER, BGNLIB, LIBNAME, UNITS, BGNSTR, STRNAME};
    for (int i = 0; i < 5; ++i)   // four shapes and the outline
        for (auto t : {BOUNDARY, LAYER, DATATYPE, XY, ENDEL}) expected.push_back(t);
    for (int i = 0; i < 3; ++i)
        for (auto t : {TEXT, LAYER, TEXTTYPE, XY, STRING, ENDEL}) expected.push_back(t);
    expected.push_back(ENDSTR);
    expected.push_back(ENDLIB);
    CHECK(rs.size() == expected.size());
    if (rs.size() != expected.size()) return;
    for (std::size_t i = 0; i < rs.size(); ++i) {
        if (rs[i].type != expected[i])
            std::cerr << "record " << i << ": type " << std::hex << rs[i].type << " want " << expected[i] << std::dec << "\n";
        CHECK(rs[i].type == expected[i]);
    }

    CHECK(rs[0].data.size() == 2 && rs[0].int2(0) == 600);
    CHECK(rs[1].data.size() == 24);
    for (std::size_t i = 0; i < 12; ++i) CHECK(rs[1].int2(i) == 0);
    CHECK(rs[2].ascii() == "thoxgrid");
    CHECK(rs[3].data.size() == 16);
    CHECK(gds_real8_decode(rs[3].data.data()) == 1e-3);
    CHECK(gds_real8_decode(rs[3].data.data() + 8) == 1e-9);
    CHECK(rs[4].data.size() == 24);
    for (std::size_t i = 0; i < 12; ++i) CHECK(rs[4].int2(i) == 0);
    CHECK(rs[5].data.size() == 10);          // "thx_inv_1" padded to even length
    CHECK(rs[5].data.back() == 0);
    CHECK(rs[5].ascii() == "thx_inv_1");

    // Boundaries: layer, datatype, closed five-point rectangle.
    struct Want { int layer, datatype; Rect r; };
    const Want boxes[] = {
        {1, 0, {110, 340, 850, 1110}},
        {8, 0, {0, -220, 960, 220}},
        {8, 2, {0, -220, 960, 220}},
        {10, 0, {-100, 1500, 1060, 1700}},
        {189, 4, {0, 0, 960, 3780}},
    };
    std::size_t at = 6;
    for (const Want& w : boxes) {
        CHECK(rs[at + 1].int2(0) == w.layer);
        CHECK(rs[at + 2].int2(0) == w.datatype);
        const Record& xy = rs[at + 3];
        CHECK(xy.count4() == 10);
        const std::int32_t want[10] = {
            static_cast<std::int32_t>(w.r.x0), static_cast<std::int32_t>(w.r.y0),
            static_cast<std::int32_t>(w.r.x1), static_cast<std::int32_t>(w.r.y0),
            static_cast<std::int32_t>(w.r.x1), static_cast<std::int32_t>(w.r.y1),
            static_cast<std::int32_t>(w.r.x0), static_cast<std::int32_t>(w.r.y1),
            static_cast<std::int32_t>(w.r.x0), static_cast<std::int32_t>(w.r.y0)};
        for (std::size_t k = 0; k < 10 && k < xy.count4(); ++k) CHECK(xy.int4(k) == want[k]);
        CHECK(rs[at + 4].data.empty());
        at += 5;
    }

    // Texts.
    struct WantText { int x, y; const char* s; std::size_t padded; };
    const WantText texts[] = {{480, 0, "VSS", 4}, {400, 1800, "A_1", 4}, {640, 2000, "Y", 2}};
    for (const WantText& w : texts) {
        CHECK(rs[at + 1].int2(0) == 8);
        CHECK(rs[at + 2].int2(0) == 25);
        CHECK(rs[at + 3].count4() == 2);
        CHECK(rs[at + 3].int4(0) == w.x);
        CHECK(rs[at + 3].int4(1) == w.y);
        CHECK(rs[at + 4].data.size() == w.padded);
        CHECK(rs[at + 4].ascii() == w.s);
        at += 6;
    }
    CHECK(rs[at].data.empty() && rs[at + 1].data.empty());
}

void test_deterministic() {
    CellLayout cell = sample_cell();
    CHECK(gds_bytes(cell) == gds_bytes(cell));
    CellLayout copy = sample_cell();
    CHECK(gds_bytes(cell) == gds_bytes(copy));
    copy.shapes[0].rect.x0 += 5;
    CHECK(gds_bytes(cell) != gds_bytes(copy));
}

void test_rejects() {
    std::string message;
    {
        CellLayout c = sample_cell();
        c.shapes[1].rect = {100, 100, 100, 200};   // zero width
        CHECK(throws<std::invalid_argument>([&] { gds_bytes(c); }, &message));
        CHECK(message.find("empty") != std::string::npos);
        c.shapes[1].rect = {100, 300, 200, 200};   // inverted
        CHECK(throws<std::invalid_argument>([&] { gds_bytes(c); }));
    }
    {
        CellLayout c = sample_cell();
        c.outline = {};
        CHECK(throws<std::invalid_argument>([&] { gds_bytes(c); }));
    }
    for (const std::string bad : {"", "inv-1", "inv 1", "inv.1", "a23456789012345678901234567890123", "\xc3\xa9"}) {
        CellLayout c = sample_cell();
        c.name = bad;
        CHECK(throws<std::invalid_argument>([&] { gds_bytes(c); }, &message));
        CHECK(message.find("name") != std::string::npos);
    }
    {
        CellLayout c = sample_cell();
        c.name = "a2345678901234567890123456789012";   // exactly 32
        CHECK(!throws<std::invalid_argument>([&] { gds_bytes(c); }));
    }
    {
        CellLayout c = sample_cell();
        c.labels[1].text = "";
        CHECK(throws<std::invalid_argument>([&] { gds_bytes(c); }, &message));
        CHECK(message.find("empty") != std::string::npos);
    }
    {
        CellLayout c = sample_cell();
        c.shapes[0].rect.x1 = Coord(1) << 33;
        CHECK(throws<std::invalid_argument>([&] { gds_bytes(c); }));
    }
    {
        CellLayout c = sample_cell();
        c.labels[1].text = std::string(512, 'A');
        CHECK(!throws<std::invalid_argument>([&] { gds_bytes(c); }));
        c.labels[1].text += 'A';
        CHECK(throws<std::invalid_argument>([&] { gds_bytes(c); }, &message));
        CHECK(message.find("text of 513 bytes, past the 512 of a GDSII 6.0 string") != std::string::npos);
    }
}

void test_files(const fs::path& dir) {
    CellLayout cell = sample_cell();
    const std::string path = (dir / "cell.gds").string();
    write_gds(cell, path);
    CHECK(fs::exists(path));
    CHECK(!fs::exists(path + ".part"));
    CHECK(read_file_bytes(path) == gds_bytes(cell));

    // Overwrite keeps the rules.
    write_gds(cell, path);
    CHECK(read_file_bytes(path) == gds_bytes(cell));

    // Missing directory.
    const std::string missing = (dir / "no_such_dir" / "cell.gds").string();
    std::string message;
    CHECK(throws<std::runtime_error>([&] { write_gds(cell, missing); }, &message));
    CHECK(message.find(missing) != std::string::npos);

    // Target is a directory: the .part file is written, the rename fails,
    // and nothing is left behind.
    const fs::path blocker = dir / "blocker.gds";
    fs::create_directory(blocker);
    fs::create_directory(blocker / "inside");   // non-empty, so rename cannot replace it
    CHECK(throws<std::runtime_error>([&] { write_gds(cell, blocker.string()); }, &message));
    CHECK(message.find(blocker.string()) != std::string::npos);
    CHECK(!fs::exists(blocker.string() + ".part"));

    // A validation failure touches no file.
    CellLayout bad = cell;
    bad.name = "";
    const std::string untouched = (dir / "bad.gds").string();
    CHECK(throws<std::invalid_argument>([&] { write_gds(bad, untouched); }));
    CHECK(!fs::exists(untouched));
    CHECK(!fs::exists(untouched + ".part"));
}

void test_klayout(const fs::path& dir) {
    const char* python = std::getenv("PYTHON_EXE");
    if (python == nullptr || *python == '\0') {
        std::cerr << "PYTHON_EXE is not set: cannot read the GDS back with klayout.db\n";
        CHECK(python != nullptr && *python != '\0');
        return;
    }
    CellLayout cell = sample_cell();
    const fs::path gds = dir / "klayout.gds";
    const fs::path script = dir / "read.py";
    const fs::path output = dir / "read.out";
    write_gds(cell, gds.string());
    {
        std::ofstream py(script);
        py << "import sys\n"
              "import klayout.db as db\n"
              "ly = db.Layout()\n"
              "ly.read(sys.argv[1])\n"
              "print('dbu %.6f' % ly.dbu)\n"
              "print('cells %d' % ly.cells())\n"
              "top = ly.top_cell()\n"
              "print('top %s' % top.name)\n"
              "boxes = 0\n"
              "texts = []\n"
              "for li in ly.layer_indexes():\n"
              "    info = ly.get_info(li)\n"
              "    for s in top.shapes(li).each():\n"
              "        if s.is_text():\n"
              "            t = s.text\n"
              "            texts.append('%d/%d %s %d %d' % (info.layer, info.datatype, t.string, t.x, t.y))\n"
              "        else:\n"
              "            boxes += 1\n"
              "print('shapes %d' % boxes)\n"
              "for t in sorted(texts):\n"
              "    print('text ' + t)\n"
              "bb = top.bbox()\n"
              "print('bbox %d %d %d %d' % (bb.left, bb.bottom, bb.right, bb.top))\n";
    }
    std::string command = "'" + std::string(python) + "' '" + script.string() + "' '" + gds.string() +
                          "' > '" + output.string() + "' 2>&1";
    int status = std::system(command.c_str());
    CHECK(status == 0);
    std::ifstream in(output);
    std::stringstream buffer;
    buffer << in.rdbuf();
    const std::string text = buffer.str();
    if (status != 0) std::cerr << "klayout read failed:\n" << text << "\n";
    const std::string want =
        "dbu 0.001000\n"
        "cells 1\n"
        "top thx_inv_1\n"
        "shapes 5\n"
        "text 8/25 A_1 400 1800\n"
        "text 8/25 VSS 480 0\n"
        "text 8/25 Y 640 2000\n"
        "bbox -100 -220 1060 3780\n";
    if (text != want) std::cerr << "klayout output:\n" << text << "want:\n" << want;
    CHECK(text == want);
}

}  // namespace

int main() {
    const fs::path dir = fs::temp_directory_path() / ("thx_test_gds_writer_" + std::to_string(getpid()));
    fs::remove_all(dir);
    fs::create_directories(dir);

    test_reals();
    test_records();
    test_deterministic();
    test_rejects();
    test_files(dir);
    test_klayout(dir);

    fs::remove_all(dir);
    return thx::test::finish("test_gds_writer");
}
