// ---------------------------------------------------------------------------
// test_lef_writer.cpp
// LEF writer: macro text, antenna areas, rejects, sites, files
// ---------------------------------------------------------------------------
#include "builder.hpp"
#include "check.hpp"
#include "lef_writer.hpp"
#include "netlist.hpp"
#include "recipe.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

namespace fs = std::filesystem;
using namespace thx;
using thx::test::throws;

namespace {

const std::string cells = std::string(THX_PROJECT_DIR) + "/cells/";

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) lines.push_back(line);
    return lines;
}

bool compare_lines(const std::string& got, const std::string& want) {
    auto g = lines_of(got), w = lines_of(want);
    bool same = got == want;
    for (std::size_t i = 0; i < std::max(g.size(), w.size()); ++i) {
        std::string gl = i < g.size() ? g[i] : "<none>";
        std::string wl = i < w.size() ? w[i] : "<none>";
        if (gl != wl) {
            std::cerr << "line " << i + 1 << ": got  \"" << gl << "\"\n"
                      << "line " << i + 1 << ": want \"" << wl << "\"\n";
            same = false;
            break;
        }
    }
    return same;
}

CellLayout small_cell() {
    CellLayout cell;
    cell.name = "thx_buf_1";
    cell.cell_class = CellClass::Core;
    cell.site = "thx_core";
    cell.outline = {0, 0, 1440, 3780};
    cell.pins = {
        {"A", PinDirection::Input, PinUse::Signal, {{400, 1500, 560, 1900}}},
        {"Y", PinDirection::Output, PinUse::Signal, {{1200, 800, 1360, 3000}, {1040, 2800, 1360, 3000}}},
        {"VDD", PinDirection::Inout, PinUse::Power, {{0, 3560, 1440, 4000}}},
        {"VSS", PinDirection::Inout, PinUse::Ground, {{0, -220, 1440, 220}}},
    };
    cell.shapes = {
        {Layer::Activ, {110, 340, 1330, 1110}, ""},
        {Layer::Metal1, {400, 1500, 560, 1900}, "A"},          // pin: not OBS
        {Layer::Metal1Pin, {400, 1500, 560, 1900}, "A"},       // pin layer: never OBS
        {Layer::Metal1, {600, 2000, 800, 2405}, "n1"},         // internal: OBS
        {Layer::Metal2, {200, 1000, 1300, 1200}, "Y"},         // Metal2 of a pin net: OBS
        {Layer::Metal1, {0, -220, 1440, 220}, "VSS"},          // pin: not OBS
        {Layer::Metal1, {-90, 1300, 100, 1460}, ""},           // no net: OBS
        {Layer::Via1, {205, 1005, 395, 1195}, "Y"},            // other layer: never OBS
    };
    return cell;
}

void test_exact_text() {
    const std::string want =
        "VERSION 5.8 ;\n"
        "BUSBITCHARS \"[]\" ;\n"
        "DIVIDERCHAR \"/\" ;\n"
        "\n"
        "MACRO thx_buf_1\n"
        "  CLASS CORE ;\n"
        "  ORIGIN 0 0 ;\n"
        "  FOREIGN thx_buf_1 0 0 ;\n"
        "  SIZE 1.440 BY 3.780 ;\n"
        "  SYMMETRY X Y ;\n"
        "  SITE thx_core ;\n"
        "  PIN A\n"
        "    DIRECTION INPUT ;\n"
        "    USE SIGNAL ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.400 1.500 0.560 1.900 ;\n"
        "    END\n"
        "  END A\n"
        "  PIN Y\n"
        "    DIRECTION OUTPUT ;\n"
        "    USE SIGNAL ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 1.200 0.800 1.360 3.000 ;\n"
        "        RECT 1.040 2.800 1.360 3.000 ;\n"
        "    END\n"
        "  END Y\n"
        "  PIN VDD\n"
        "    DIRECTION INOUT ;\n"
        "    USE POWER ;\n"
        "    SHAPE ABUTMENT ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.000 3.560 1.440 4.000 ;\n"
        "    END\n"
        "  END VDD\n"
        "  PIN VSS\n"
        "    DIRECTION INOUT ;\n"
        "    USE GROUND ;\n"
        "    SHAPE ABUTMENT ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.000 -0.220 1.440 0.220 ;\n"
        "    END\n"
        "  END VSS\n"
        "  OBS\n"
        "    LAYER Metal1 ;\n"
        "      RECT 0.600 2.000 0.800 2.405 ;\n"
        "      RECT -0.090 1.300 0.100 1.460 ;\n"
        "    LAYER Metal2 ;\n"
        "      RECT 0.200 1.000 1.300 1.200 ;\n"
        "  END\n"
        "END thx_buf_1\n"
        "\n"
        "END LIBRARY\n";
    const std::string got = lef_text(small_cell());
    CHECK(compare_lines(got, want));
    CHECK(lef_text(small_cell()) == got);   // deterministic
}

void test_classes_and_no_obs() {
    CellLayout cell = small_cell();
    cell.shapes.clear();
    cell.name = "thx_tap";
    cell.cell_class = CellClass::WellTap;
    cell.site = "thx_core_double";
    cell.outline = {0, 0, 480, 7560};
    std::string text = lef_text(cell);
    CHECK(text.find("  CLASS CORE WELLTAP ;\n") != std::string::npos);
    CHECK(text.find("  SIZE 0.480 BY 7.560 ;\n") != std::string::npos);
    CHECK(text.find("  SITE thx_core_double ;\n") != std::string::npos);
    CHECK(text.find("OBS") == std::string::npos);
    CHECK(text.find("END thx_tap\n") != std::string::npos);

    cell.cell_class = CellClass::Spacer;
    text = lef_text(cell);
    CHECK(text.find("  CLASS CORE SPACER ;\n") != std::string::npos);

    // Only Metal2: OBS holds just that layer.
    cell.shapes = {{Layer::Metal2, {0, 0, 480, 200}, "VDD"}};
    text = lef_text(cell);
    CHECK(text.find("  OBS\n    LAYER Metal2 ;\n      RECT 0.000 0.000 0.480 0.200 ;\n  END\n") != std::string::npos);
    CHECK(text.find("LAYER Metal1 ;\n      RECT") == std::string::npos);
}

void test_microns() {
    CHECK(lef_microns(0) == "0.000");
    CHECK(lef_microns(-220) == "-0.220");
    CHECK(lef_microns(-5) == "-0.005");
    CHECK(lef_microns(5) == "0.005");
    CHECK(lef_microns(-1000) == "-1.000");
    CHECK(lef_microns(3780) == "3.780");
    CHECK(lef_microns(-123456789) == "-123456.789");
    CHECK(lef_microns(1999999999999) == "1999999999.999");
    CHECK(lef_microns(std::numeric_limits<Coord>::min()) == "-9223372036854775.808");
}

void test_rejects() {
    std::string message;
    {
        CellLayout c = small_cell();
        c.pins[1].rects.clear();
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }, &message));
        CHECK(message.find("Y") != std::string::npos);
    }
    {
        CellLayout c = small_cell();
        c.site = "";
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }, &message));
        CHECK(message.find("site") != std::string::npos);
        c.site = "core";
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }));
    }
    {
        CellLayout c = small_cell();
        c.name = "";
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }, &message));
        CHECK(message.find("name") != std::string::npos);
        c.name = "bad name";
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }));
    }
    {
        CellLayout c = small_cell();
        c.pins[0].name = "";
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }));
        c.pins[0].name = "Y";   // duplicate
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }));
    }
    {
        CellLayout c = small_cell();
        c.pins[0].rects[0] = {400, 1500, 400, 1900};
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }));
    }
    {
        CellLayout c = small_cell();
        c.outline = {};
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }));
        c.outline = {-480, 0, 960, 3780};
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }));
    }
}

// ---------------------------------------------------------------------------
// Antenna areas
// ---------------------------------------------------------------------------

// One NMOS row of 0.60 um, gate D at 0.50 to 0.95 um, gate G at 1.25 to 1.70 um
CellLayout transfer_cell() {
    CellLayout cell;
    cell.name = "thx_hand_1";
    cell.cell_class = CellClass::Core;
    cell.site = "thx_core";
    cell.outline = {0, 0, 2400, 3780};
    cell.pins = {
        {"D", PinDirection::Input, PinUse::Signal, {{1020, 1500, 1180, 1900}}},
        {"G", PinDirection::Input, PinUse::Signal, {{1400, 1500, 1560, 1900}}},
        {"Y", PinDirection::Output, PinUse::Signal, {{200, 1500, 360, 1900}}},
        {"VDD", PinDirection::Inout, PinUse::Power, {{0, 3560, 2400, 4000}}},
        {"VSS", PinDirection::Inout, PinUse::Ground, {{0, -220, 2400, 220}}},
    };
    cell.shapes = {
        {Layer::Activ, {100, 400, 1200, 1000}, ""},
        {Layer::Activ, {1200, 400, 2300, 1000}, ""},
        {Layer::GatPoly, {500, 200, 950, 1200}, "D"},
        {Layer::GatPoly, {600, 1200, 850, 1400}, "D"},    // overlaps nothing new
        {Layer::GatPoly, {1250, 200, 1700, 1200}, "G"},
        {Layer::Cont, {200, 600, 360, 760}, "Y"},
        {Layer::Cont, {1020, 600, 1180, 760}, "D"},
        {Layer::Cont, {1020, 800, 1180, 960}, "D"},
        {Layer::Cont, {1900, 600, 2060, 760}, "VSS"},
        {Layer::Metal1, {1020, 1500, 1180, 1900}, "D"},
        {Layer::Metal1, {1400, 1500, 1560, 1900}, "G"},
        {Layer::Metal1, {200, 1500, 360, 1900}, "Y"},
    };
    return cell;
}

std::string pin_block(const std::string& text, const std::string& pin) {
    auto begin = text.find("  PIN " + pin + "\n");
    auto end = text.find("  END " + pin + "\n", begin);
    if (begin == std::string::npos || end == std::string::npos) return "";
    return text.substr(begin, end - begin);
}

void test_areas() {
    CHECK(lef_area(706500) == "0.7065");
    CHECK(lef_area(706599) == "0.7065");
    CHECK(lef_area(706600) == "0.7066");
    CHECK(lef_area(0) == "0.0000");
    CHECK(lef_area(99) == "0.0000");
    CHECK(lef_area(100) == "0.0001");
    CHECK(lef_area(12345678900) == "12345.6789");
    std::string message;
    CHECK(throws<std::invalid_argument>([] { lef_area(-1); }, &message));
    CHECK(message.find("-1") != std::string::npos);
}

void test_antenna_by_hand() {
    const CellLayout cell = transfer_cell();
    auto areas = antenna_areas(cell);

    // D: gate 0.45 x 0.60, diffusion between the gates 0.30 x 0.60
    CHECK(areas["D"].gate_area == 270000);
    CHECK(areas["D"].diffusion_area == 180000);
    CHECK(areas["G"].gate_area == 270000);
    CHECK(areas["G"].diffusion_area == 0);
    CHECK(areas["Y"].gate_area == 0);
    CHECK(areas["Y"].diffusion_area == 240000);
    CHECK(areas["VSS"].diffusion_area == 360000);

    const std::string text = lef_text(cell);
    CHECK(compare_lines(pin_block(text, "D"),
                        "  PIN D\n"
                        "    DIRECTION INPUT ;\n"
                        "    USE SIGNAL ;\n"
                        "    ANTENNADIFFAREA 0.1800 LAYER Metal1 ;\n"
                        "    ANTENNAMODEL OXIDE1 ;\n"
                        "      ANTENNAGATEAREA 0.2700 LAYER Metal1 ;\n"
                        "    PORT\n"
                        "      LAYER Metal1 ;\n"
                        "        RECT 1.020 1.500 1.180 1.900 ;\n"
                        "    END\n"));
    CHECK(pin_block(text, "G").find("    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n"
                                    "      ANTENNAGATEAREA 0.2700 LAYER Metal1 ;\n    PORT\n") != std::string::npos);
    CHECK(pin_block(text, "G").find("ANTENNADIFFAREA") == std::string::npos);

    // An output on diffusion alone has neither gate area nor model
    const std::string output = pin_block(text, "Y");
    CHECK(output.find("    USE SIGNAL ;\n    ANTENNADIFFAREA 0.2400 LAYER Metal1 ;\n    PORT\n") != std::string::npos);
    CHECK(output.find("ANTENNAGATEAREA") == std::string::npos);
    CHECK(output.find("ANTENNAMODEL") == std::string::npos);

    // Supplies carry no antenna data
    CHECK(pin_block(text, "VSS").find("ANTENNA") == std::string::npos);
    CHECK(pin_block(text, "VDD").find("ANTENNA") == std::string::npos);
}

void test_antenna_rejects() {
    std::string message;
    {
        CellLayout c = transfer_cell();
        c.shapes.push_back({Layer::Cont, {1020, 420, 1180, 580}, "Y"});   // second net between the gates
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }, &message));
        CHECK(message.find("nets D and Y") != std::string::npos);
    }
    {
        CellLayout c = transfer_cell();
        c.shapes[4].net.clear();   // gate G
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }, &message));
        CHECK(message.find("GatPoly with no net") != std::string::npos);
    }
    {
        CellLayout c = transfer_cell();
        c.shapes[5].net.clear();   // contact of Y
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }, &message));
        CHECK(message.find("contact (200, 600, 360, 760) on diffusion has no net") != std::string::npos);
    }
    {
        CellLayout c = transfer_cell();
        c.shapes[0].rect = {100, 400, 100, 1000};
        CHECK(throws<std::invalid_argument>([&] { lef_text(c); }, &message));
        CHECK(message.find("empty Activ shape") != std::string::npos);
    }

    // A contact without a net off the diffusion, or a gate net on no Activ, is no fault
    CellLayout c = transfer_cell();
    c.shapes.push_back({Layer::Cont, {1020, 1500, 1180, 1660}, ""});
    c.shapes.push_back({Layer::GatPoly, {500, 2000, 950, 2400}, ""});
    CHECK(lef_text(c) == lef_text(transfer_cell()));
}

CellLayout build_library_cell(const std::string& name, Netlist& netlist) {
    auto recipe = read_recipe(cells + name + ".recipe");
    netlist = read_cdl(cells + name + ".cdl", recipe.cell);
    BuildReport report;
    return build_cell(netlist, recipe, report);
}

void test_antenna_library() {
    Netlist netlist;
    const CellLayout inverter = build_library_cell("thx_inv_1", netlist);
    auto areas = antenna_areas(inverter);

    // A: 0.64 x 0.45 + 0.93 x 0.45 = 0.7065 um2
    CHECK(areas["A"].gate_area == 706500);
    CHECK(areas["A"].diffusion_area == 0);

    // Y: Activ reaches 1.290 um, the gate ends at 0.945 um, over both rows:
    // 0.345 x (0.64 + 0.93) = 0.54165 um2, cut to 0.5416
    CHECK(areas["Y"].gate_area == 0);
    CHECK(areas["Y"].diffusion_area == 541650);

    const std::string text = lef_text(inverter);
    CHECK(pin_block(text, "A").find("    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.7065 LAYER Metal1 ;\n") !=
          std::string::npos);
    CHECK(pin_block(text, "Y").find("    ANTENNADIFFAREA 0.5416 LAYER Metal1 ;\n") != std::string::npos);
    CHECK(pin_block(text, "Y").find("ANTENNAGATEAREA") == std::string::npos);

    // Drawn gate area of every net equals W x L of its devices
    for (const std::string name : {"thx_inv_1", "thx_sdtlat_1"}) {
        const CellLayout cell = build_library_cell(name, netlist);
        std::map<std::string, Coord> want;
        for (const Device& device : netlist.devices) want[device.gate] += device.width * device.length;
        auto drawn = antenna_areas(cell);
        for (const auto& [net, area] : want) {
            CHECK(drawn[net].gate_area == area);
            if (drawn[net].gate_area != area)
                std::cerr << name << " net " << net << ": drawn " << drawn[net].gate_area << ", want " << area << "\n";
        }
    }
}

void test_sites() {
    const std::string text = site_lef_text();
    const std::string core =
        "SITE thx_core\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        "  SIZE 0.480 BY 3.780 ;\n"
        "END thx_core\n";
    const std::string core_double =
        "SITE thx_core_double\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        "  SIZE 0.480 BY 7.560 ;\n"
        "END thx_core_double\n";
    CHECK(text.find(core) != std::string::npos);
    CHECK(text.find(core_double) != std::string::npos);
    CHECK(text.rfind("VERSION 5.8 ;\n", 0) == 0);
    CHECK(text.size() >= 12 && text.compare(text.size() - 12, 12, "END LIBRARY\n") == 0);
}

void test_files() {
    const fs::path dir = fs::temp_directory_path() / ("thx_test_lef_writer_" + std::to_string(getpid()));
    fs::remove_all(dir);
    fs::create_directories(dir);

    CellLayout cell = small_cell();
    const std::string path = (dir / "cell.lef").string();
    write_lef(cell, path);
    CHECK(!fs::exists(path + ".part"));
    std::ifstream in(path, std::ios::binary);
    std::stringstream buffer;
    buffer << in.rdbuf();
    CHECK(buffer.str() == lef_text(cell));

    std::string message;
    const std::string missing = (dir / "no_such_dir" / "cell.lef").string();
    CHECK(throws<std::runtime_error>([&] { write_lef(cell, missing); }, &message));
    CHECK(message.find(missing) != std::string::npos);

    const fs::path blocker = dir / "blocker.lef";
    fs::create_directories(blocker / "inside");
    CHECK(throws<std::runtime_error>([&] { write_lef(cell, blocker.string()); }, &message));
    CHECK(message.find(blocker.string()) != std::string::npos);
    CHECK(!fs::exists(blocker.string() + ".part"));

    CellLayout bad = cell;
    bad.site.clear();
    const std::string untouched = (dir / "bad.lef").string();
    CHECK(throws<std::invalid_argument>([&] { write_lef(bad, untouched); }));
    CHECK(!fs::exists(untouched) && !fs::exists(untouched + ".part"));

    fs::remove_all(dir);
}

}  // namespace

int main() {
    test_exact_text();
    test_classes_and_no_obs();
    test_microns();
    test_rejects();
    test_areas();
    test_antenna_by_hand();
    test_antenna_rejects();
    test_antenna_library();
    test_sites();
    test_files();
    return thx::test::finish("test_lef_writer");
}
