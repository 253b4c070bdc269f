// ---------------------------------------------------------------------------
// test_netlist.cpp
// CDL reader cases
// ---------------------------------------------------------------------------
#include "check.hpp"
#include "error.hpp"
#include "netlist.hpp"

#include <string>

using namespace thx;
using namespace std::string_literals;

namespace {

bool fails_with(const std::string& text, const std::string& cell, const std::string& message) {
    try {
        parse_cdl(text, cell, "case.cdl");
    } catch (const GeneratorError& error) {
        return std::string(error.what()).find(message) != std::string::npos;
    }
    return false;
}

const char* inverter =
    "* inverter\n"
    ".SUBCKT thx_inv_1 A Y VDD VSS\n"
    "*.PININFO A:I Y:O VDD:B VSS:B\n"
    "MN0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u\n"
    "MP0 Y A VDD VDD sg13_hv_pmos\n"
    "+ w=930n l=450n ng=1\n"
    ".ENDS\n";

}  // namespace

int main() {
    // Lengths
    CHECK(parse_length_nm("0.64u") == 640);
    CHECK(parse_length_nm("450n") == 450);
    CHECK(parse_length_nm("1.5e-6") == 1500);
    CHECK(parse_length_nm("0.00093m") == 930);
    CHECK(parse_length_nm("1000u") == 1000000);
    std::string metres;
    CHECK(thx::test::throws<GeneratorError>([] { parse_length_nm("0.5"); }, &metres));
    CHECK(metres.find("'0.5' is 0.5 m, above the 1 mm limit") != std::string::npos);
    CHECK(metres.find("unit suffix, such as u, is missing") != std::string::npos);
    std::string past;
    CHECK(thx::test::throws<GeneratorError>([] { parse_length_nm("1001u"); }, &past));
    CHECK(past.find("is 0.001001 m, above the 1 mm limit") != std::string::npos);
    CHECK(past.find("suffix") == std::string::npos);
    CHECK(thx::test::throws<GeneratorError>([] { parse_length_nm("1e30"); }));

    // A good inverter with a continuation line
    auto netlist = parse_cdl(inverter, "thx_inv_1", "case.cdl");
    CHECK(netlist.ports.size() == 4);
    CHECK(netlist.ports[0] == "A" && netlist.ports[3] == "VSS");
    CHECK(netlist.devices.size() == 2);
    CHECK(netlist.devices[0].type == DeviceType::Nmos);
    CHECK(netlist.devices[0].width == 640 && netlist.devices[0].length == 450);
    CHECK(netlist.devices[1].type == DeviceType::Pmos);
    CHECK(netlist.devices[1].width == 930);
    CHECK(netlist.has_net("Y") && !netlist.has_net("QN1"));
    CHECK(netlist.find_device("MP0") && !netlist.find_device("M1_1"));

    // Other subcircuits of the file are skipped
    std::string two = std::string(".SUBCKT other X Y\nR1 X Y 1k\n.ENDS\n") + inverter;
    CHECK(parse_cdl(two, "thx_inv_1", "case.cdl").devices.size() == 2);

    // Garbled and unsupported input
    CHECK(fails_with(inverter, "thx_nand2_1", "no subcircuit thx_nand2_1"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u\n", "c", "has no .ENDS"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=abc l=0.45u\n.ENDS\n", "c", "'abc' is not a number"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1q l=0.45u\n.ENDS\n", "c", "unknown scale suffix"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos l=0.45u\n.ENDS\n", "c", "has no w"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=-1u l=0.45u\n.ENDS\n", "c", "not a positive length"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS nokit_nmos w=1u l=0.45u\n.ENDS\n", "c", "not a thick-oxide device"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n", "c", "not a thick-oxide device"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nXI0 A VSS inv\n.ENDS\n", "c", "is not supported"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS\n.ENDS\n", "c",
                     "MN0 has 2 terminals before model 'VSS', an M element needs four terminals"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u m=2\n.ENDS\n", "c", "m other than 1"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=x\n.ENDS\n", "c", "is not an integer"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u junk\n.ENDS\n", "c", "is not name=value"));
    CHECK(fails_with("+ w=1u\n", "c", "continuation with no line before it"));
    CHECK(fails_with(".SUBCKT c\n.ENDS\n", "c", "has no ports"));
    CHECK(fails_with(".SUBCKT c A\n.ENDS\n.SUBCKT c A\n.ENDS\n", "c", "defined twice"));

    // Terminal counts and lengths in metres
    CHECK(fails_with(".SUBCKT c A Y VDD VSS\nMN0 Y A VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n", "c",
                     "case.cdl:2: device MN0 has 3 terminals before model 'sg13_hv_nmos'"));
    CHECK(fails_with(".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n", "c",
                     "case.cdl:2: device MN0 has 5 terminals before model 'sg13_hv_nmos'"));
    CHECK(fails_with(".SUBCKT c A Y VDD VSS\nMN0 w=1u\n.ENDS\n", "c", "MN0 has 0 terminals before no model"));
    CHECK(fails_with(".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=0.5 l=0.45u\n.ENDS\n", "c",
                     "case.cdl:2: MN0: '0.5' is 0.5 m"));

    // Whole counts
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1.5\n.ENDS\n", "c",
                     "MN0: ng=1.5 is not an integer"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u m=1.5\n.ENDS\n", "c",
                     "MN0: m=1.5 is not an integer"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=+2\n.ENDS\n", "c",
                     "ng=+2 is not an integer"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=99999999999\n.ENDS\n",
                     "c", "ng=99999999999 is out of range"));
    CHECK(parse_cdl(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=1\n.ENDS\n", "c",
                    "case.cdl").devices[0].fingers == 2);

    // Names given twice, SPICE names ignoring case
    CHECK(fails_with(".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                     "MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n", "c",
                     "case.cdl:3: device MN0 is defined twice, first on line 2"));
    CHECK(fails_with(".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                     "mn0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n", "c",
                     "device mn0 is defined twice, first on line 2 (as MN0, SPICE names are case-insensitive)"));
    CHECK(fails_with(".SUBCKT c A Y A VDD VSS\n.ENDS\n", "c", "port A is listed twice on the .SUBCKT line"));
    CHECK(fails_with(".SUBCKT c A Y a VDD VSS\n.ENDS\n", "c", "port a is listed twice on the .SUBCKT line (as A"));

    // Floating gates, also a net that joins only gates
    CHECK(fails_with(".SUBCKT c A Y VDD VSS\nMN0 Y G VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n", "c",
                     "case.cdl:2: gate net G of MN0 is floating"));
    CHECK(fails_with(".SUBCKT c A Y VDD VSS\nMN0 Y G VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                     "MP0 Y G VDD VDD sg13_hv_pmos w=1u l=0.45u\n.ENDS\n", "c", "gate net G of MN0 is floating"));
    CHECK(fails_with(".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                     "MN1 Y G VSS G sg13_hv_nmos w=1u l=0.45u\n.ENDS\n", "c", "gate net G of MN1 is floating"));
    CHECK(parse_cdl(".SUBCKT c A Y VDD VSS\nMN0 M A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                    "MN1 Y M VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n", "c", "case.cdl").devices.size() == 2);

    // Control bytes in names
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0\0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n"s,
                     "c", "case.cdl:2: name 'MN0\\x00' holds control byte 0x00"));
    CHECK(fails_with(".SUBCKT c A\x1b VDD VSS\n.ENDS\n", "c", "case.cdl:1: name 'A\\x1b' holds control byte 0x1b"));
    CHECK(fails_with(".SUBCKT c\x7f A VDD VSS\n.ENDS\n", "c\x7f", "name 'c\\x7f' holds control byte 0x7f"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A\vB VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n", "c",
                     "holds control byte 0x0b"));
    CHECK(parse_cdl(".SUBCKT c A VDD VSS\n* comment \x01\n.ENDS\r\n", "c", "case.cdl").ports.size() == 3);

    // PININFO entries
    auto pininfo = [](const std::string& entries) {
        return ".SUBCKT c A Y VDD VSS\n*.PININFO " + entries + "\n.ENDS\n";
    };
    auto described = parse_cdl(pininfo("A:I Y:O VDD:B VSS:B"), "c", "case.cdl");
    CHECK(described.pin_info.size() == 4 && described.pin_info[0].first == "A" && described.pin_info[1].second == 'O');
    CHECK(fails_with(pininfo("A:I Z:O"), "c", "case.cdl:2: PININFO names Z, which is no port of c"));
    CHECK(fails_with(pininfo("A:X"), "c", "PININFO direction 'X' of A is not I, O or B"));
    CHECK(fails_with(pininfo("A:i"), "c", "PININFO direction 'i' of A is not I, O or B"));
    CHECK(fails_with(pininfo("A:"), "c", "PININFO direction '' of A is not I, O or B"));
    CHECK(fails_with(pininfo("A"), "c", "PININFO entry 'A' is not PIN:DIRECTION"));
    CHECK(fails_with(pininfo("A:I A:I"), "c", "PININFO gives A twice"));
    CHECK(parse_cdl(".SUBCKT other A\n*.PININFO Q:X\n.ENDS\n" + pininfo("A:I"), "c", "case.cdl").pin_info.size() == 1);

    // Bytes outside printable ASCII in messages
    CHECK(escaped("Y\xc3\xa9 \x01") == "Y\\xc3\\xa9 \\x01");
    CHECK(shown_name(std::string(41, 'n')) == std::string(40, 'n') + "...");
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS\x02\xc3\xa9 VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n", "c",
                     "name 'VSS\\x02\\xc3\\xa9' holds control byte 0x02"));

    // Nets that differ from a port or another net only in letter case
    CHECK(fails_with(".SUBCKT c A Y VDD VSS\nMN0 y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                     "MP0 Y A VDD VDD sg13_hv_pmos w=1u l=0.45u\n.ENDS\n", "c",
                     "case.cdl:2: c: net y of MN0 differs from port Y only in letter case"));
    CHECK(fails_with(".SUBCKT c A Y VDD VSS\nMN0 n1 A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                     "MN1 Y N1 VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n", "c",
                     "case.cdl:3: c: net N1 of MN1 differs from net n1 of MN0 on line 2 only in letter case"));
    CHECK(fails_with(".SUBCKT c A Y VDD VSS\nMN0 Y A vss VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n", "c",
                     "net vss of MN0 differs from port VSS only in letter case"));
    CHECK(fails_with(".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                     "MP0 Y\xc3\xa9 A VDD VDD sg13_hv_pmos w=1u l=0.45u\nMP1 y\xc3\xa9 A VDD VDD sg13_hv_pmos w=1u l=0.45u\n"
                     ".ENDS\n", "c", "net y\\xc3\\xa9 of MP1 differs from net Y\\xc3\\xa9 of MP0 on line 3"));

    // A MOS capacitor between the supplies, drain and source on one rail
    auto capacitor = parse_cdl(".SUBCKT c VDD VSS\nMN0 VSS VDD VSS VSS sg13_hv_nmos w=0.64u l=0.45u\n"
                               "MP0 VDD VSS VDD VDD sg13_hv_pmos w=0.93u l=0.45u\n.ENDS\n", "c", "case.cdl");
    CHECK(capacitor.devices.size() == 2 && capacitor.devices[0].drain == capacitor.devices[0].source);
    CHECK(capacitor.devices[1].line == 3 && capacitor.source == "case.cdl");

    // Gate lengths and widths on the rules, and just off them
    auto device = [](const std::string& parameters) {
        return ".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos " + parameters + "\n.ENDS\n";
    };
    CHECK(fails_with(device("w=1u l=0.445u"), "c", "case.cdl:2: c: MN0: gate length 445 nm is below Gat.a3, 450 nm"));
    CHECK(fails_with(device("w=1u l=0.4u"), "c", "gate length 400 nm is below Gat.a3"));
    CHECK(fails_with(device("w=1u l=0.452u"), "c", "case.cdl:2: c: MN0: gate length 452 nm is off the 5 nm grid"));
    CHECK(fails_with(device("w=0.642u l=0.45u"), "c", "case.cdl:2: c: MN0: width 642 nm is off the 5 nm grid"));
    CHECK(fails_with(device("w=0.295u l=0.45u"), "c", "case.cdl:2: c: MN0: width 295 nm is below 300 nm a finger"));
    CHECK(fails_with(device("w=0.595u l=0.45u ng=2"), "c", "MN0: width 595 nm in 2 fingers is below 300 nm a finger"));
    CHECK(parse_cdl(device("w=0.3u l=0.455u"), "c", "case.cdl").devices[0].width == 300);
    CHECK(parse_cdl(device("w=0.6u l=0.45u ng=2"), "c", "case.cdl").devices[0].fingers == 2);
    CHECK(parse_cdl(device("w=19.2u l=0.45u ng=64"), "c", "case.cdl").devices[0].fingers == 64);
    CHECK(fails_with(device("w=19.5u l=0.45u ng=65"), "c", "case.cdl:2: c: MN0: ng=65 is past the limit of 64 fingers"));

    // Names at and past the length limit
    auto named = [](const std::string& net) {
        return ".SUBCKT c A Y VDD VSS\nMN0 " + net + " A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
               "MN1 Y " + net + " VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n";
    };
    CHECK(parse_cdl(named(std::string(name_limit, 'n')), "c", "case.cdl").devices[1].gate.size() == 128);
    CHECK(fails_with(named(std::string(name_limit + 1, 'n')), "c",
                     "case.cdl:2: c: name '" + std::string(40, 'n') + "...' is 129 bytes long, past the limit of 128"));
    CHECK(fails_with(".SUBCKT c " + std::string(129, 'A') + " VDD VSS\n.ENDS\n", "c", "case.cdl:1: c: name 'AAAA"));
    std::string huge;
    CHECK(thx::test::throws<GeneratorError>(
        [] { parse_cdl(".SUBCKT c A " + std::string(70004, 'Y') + " VDD VSS\n.ENDS\n", "c", "case.cdl"); }, &huge));
    CHECK(huge.find("is 70004 bytes long") != std::string::npos && huge.size() < 200);

    // Device count at and past the limit
    auto devices = [](std::size_t count) {
        std::string text = ".SUBCKT c A Y VDD VSS\n";
        for (std::size_t i = 0; i < count; ++i)
            text += "MN" + std::to_string(i) + " Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n";
        return text + ".ENDS\n";
    };
    CHECK(parse_cdl(devices(device_limit), "c", "case.cdl").devices.size() == 256);
    CHECK(fails_with(devices(device_limit + 1), "c", "case.cdl:258: c: device MN256 is past the limit of 256 devices"));

    // Missing file, a folder and a file that fails to read
    std::string missing;
    CHECK(thx::test::throws<GeneratorError>([] { read_cdl("/nonexistent/thx_inv_1.cdl", "thx_inv_1"); }, &missing));
    CHECK(missing.find("thx_inv_1.cdl: cannot open the schematic of thx_inv_1 (No such file") != std::string::npos);
    std::string folder;
    CHECK(thx::test::throws<GeneratorError>([] { read_cdl(THX_SOURCE_DIR, "thx_inv_1"); }, &folder));
    CHECK(folder.find(": the schematic of thx_inv_1 is a folder, not a file") != std::string::npos);
    std::string unreadable;
    CHECK(thx::test::throws<GeneratorError>([] { read_cdl("/proc/self/mem", "thx_inv_1"); }, &unreadable));
    CHECK(unreadable.find("/proc/self/mem: cannot read the schematic of thx_inv_1") != std::string::npos);

    return thx::test::finish("test_netlist");
}
