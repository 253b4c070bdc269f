// ---------------------------------------------------------------------------
// test_netlist.cpp
// CDL reader cases
// ---------------------------------------------------------------------------
#include "check.hpp"
#include "error.hpp"
#include "netlist.hpp"

#include <string>

using namespace thx;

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
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS\n.ENDS\n", "c", "needs four nets and a model"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u m=2\n.ENDS\n", "c", "m other than 1"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=x\n.ENDS\n", "c", "is not an integer"));
    CHECK(fails_with(".SUBCKT c A VDD VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u junk\n.ENDS\n", "c", "is not name=value"));
    CHECK(fails_with("+ w=1u\n", "c", "continuation with no line before it"));
    CHECK(fails_with(".SUBCKT c\n.ENDS\n", "c", "has no ports"));
    CHECK(fails_with(".SUBCKT c A\n.ENDS\n.SUBCKT c A\n.ENDS\n", "c", "defined twice"));

    // Missing file
    bool missing = false;
    try {
        read_cdl("/nonexistent/thx_inv_1.cdl", "thx_inv_1");
    } catch (const GeneratorError& error) {
        missing = std::string(error.what()).find("cannot open the schematic") != std::string::npos;
    }
    CHECK(missing);

    return thx::test::finish("test_netlist");
}
