// ---------------------------------------------------------------------------
// test_recipe.cpp
// Recipe reader and its checks against the schematic
// ---------------------------------------------------------------------------
#include "check.hpp"
#include "error.hpp"
#include "recipe.hpp"

#include <string>

using namespace thx;
using namespace std::string_literals;

namespace {

const char* schematic =
    ".SUBCKT thx_inv_1 A Y VDD VSS\n"
    "MN0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u\n"
    "MN1 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u\n"
    "MP0 Y A VDD VDD sg13_hv_pmos w=0.93u l=0.45u\n"
    ".ENDS\n";

const std::string good = "cell thx_inv_1\nkind logic\ninputs A\noutputs Y\n";

bool parse_fails(const std::string& text, const std::string& message) {
    try {
        parse_recipe(text, "case.recipe");
    } catch (const GeneratorError& error) {
        return std::string(error.what()).find(message) != std::string::npos;
    }
    return false;
}

bool check_fails(const std::string& text, const std::string& message, const std::string& cdl = schematic) {
    try {
        check_recipe(parse_recipe(text, "case.recipe"), parse_cdl(cdl, "thx_inv_1", "case.cdl"));
    } catch (const GeneratorError& error) {
        return std::string(error.what()).find(message) != std::string::npos;
    }
    return false;
}

}  // namespace

int main() {
    auto netlist = parse_cdl(schematic, "thx_inv_1", "case.cdl");

    // A good recipe with comments, twins and keep-apart nets
    auto recipe = parse_recipe(good + "# note\nheight single\nwidth 4\nseed 7\ntwin MN0 MN1\nkeepapart A Y\n"
                               "state A=0 Y=1\nstate A=1 Y=0\nlabel Y\n", "case.recipe");
    CHECK(recipe.cell == "thx_inv_1");
    CHECK(recipe.height_rows == 1 && recipe.width_sites == 4 && recipe.seed == 7);
    CHECK(recipe.twins.size() == 1 && recipe.keep_apart.size() == 1);
    CHECK(recipe.states.size() == 2 && recipe.states[1][0].first == "A" && recipe.states[1][0].second == 1);
    CHECK(recipe.labels.size() == 1);
    check_recipe(recipe, netlist);
    CHECK(parse_recipe("cell x\nheight double\n", "case.recipe").height_rows == 2);

    // Garbled recipes
    CHECK(parse_fails("kind logic\n", "no 'cell' line"));
    CHECK(parse_fails(good + "colour blue\n", "unknown key 'colour'"));
    CHECK(parse_fails(good + "kind tap\n", "given twice"));
    CHECK(parse_fails(good + "height triple\n", "is not single or double"));
    CHECK(parse_fails(good + "width 0\n", "is not a whole number from 1"));
    CHECK(parse_fails(good + "width 2.5\n", "is not a whole number"));
    CHECK(parse_fails(good + "twin MN0\n", "takes two names"));
    CHECK(parse_fails("cell a b\n", "takes one value"));
    CHECK(parse_fails(good + "state A=2\n", "is not NET=0 or NET=1"));
    CHECK(parse_fails(good + "state A\n", "is not NET=0 or NET=1"));
    CHECK(parse_fails(good + "state\n", "takes NET=0 or NET=1 values"));

    // Names that the schematic does not have
    CHECK(check_fails("cell thx_nand2_1\nkind logic\n", "schematic thx_inv_1"));
    CHECK(check_fails(good + "twin MN0 M7_9\nstate A=0\n", "twin M7_9 is not a device"));
    CHECK(check_fails(good + "twin MN0 MN0\nstate A=0\n", "names one device twice"));
    CHECK(check_fails(good + "twin MN0 MN1\n", "twin pairs need at least one stored state"));
    CHECK(check_fails(good + "state QN9=1\n", "state net QN9 is not a net"));
    CHECK(check_fails(good + "label QN9\n", "label net QN9 is not a net"));
    CHECK(check_fails(good + "upper MN0\n", "needs a double-height cell"));
    CHECK(check_fails(good + "height double\nupper M9\n", "upper device M9 is not a device"));
    CHECK(check_fails(good + "keepapart Y QN9\n", "keep-apart net QN9 is not a net"));
    CHECK(check_fails("cell thx_inv_1\nkind logic\ninputs A\noutputs Z\n", "pin Z is not a port"));
    CHECK(check_fails("cell thx_inv_1\nkind logic\ninputs A\n", "port Y has no direction"));
    CHECK(check_fails("cell thx_inv_1\nkind logic\ninputs A Y\noutputs Y\n", "pin Y is named twice"));
    CHECK(check_fails(good + "power VCC\n", "supply VCC is not a port"));
    CHECK(check_fails("cell thx_inv_1\nkind tap\ninputs A\noutputs Y\n", "has no transistors"));

    // Twins of one kind, each device in one pair
    CHECK(check_fails(good + "twin MN0 MP0\nstate A=0\n", "twin pair MN0/MP0 joins an NMOS and a PMOS"));
    CHECK(check_fails(good + "twin MP0 MN0\nstate A=0\n", "twin pair MP0/MN0 joins an NMOS and a PMOS"));
    CHECK(check_fails(good + "twin MN0 MN1\ntwin MN1 MN0\nstate A=0\n",
                      "device MN1 is named in twin pairs MN0/MN1 and MN1/MN0"));

    // Groups: each device once, every device in one when any is given
    auto grouped = parse_recipe(good + "group left MN0 MN1\ngroup right MP0\n", "case.recipe");
    CHECK(grouped.groups.size() == 2);
    CHECK(parse_fails(good + "group left\n", "'group' takes a name and its devices"));
    auto joined = parse_recipe(good + "group left MN0\ngroup right MP0\ngroup left MN1\n", "case.recipe");
    CHECK(joined.groups.size() == 2 && joined.groups[0].second.size() == 2);
    check_recipe(joined, netlist);
    CHECK(check_fails(good + "group left MN0 MN1\n", "device MP0 is in no group"));
    CHECK(check_fails(good + "group left MN0 MN1 MP0 M9\n", "group left names M9, no device"));
    CHECK(check_fails(good + "group left MN0 MN1 MP0\ngroup right MN1\n", "device MN1 is in groups left and right"));

    // Names with a control byte
    CHECK(parse_fails(good + "label Y\x01\n", "name 'Y\\x01' holds control byte 0x01"));
    CHECK(parse_fails("cell thx_inv_1\0\n"s, "name 'thx_inv_1\\x00' holds control byte 0x00"));
    CHECK(parse_recipe(good + "seed 3\r\n", "case.recipe").seed == 3);

    // A channel from supply to supply, in both orders
    CHECK(check_fails(good, "device MN9 joins the supplies VDD and VSS",
                      ".SUBCKT thx_inv_1 A Y VDD VSS\nMN9 VDD A VSS VSS sg13_hv_nmos w=0.64u l=0.45u\n"
                      "MN0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u\n.ENDS\n"));
    CHECK(check_fails(good, "device MP9 joins the supplies VDD and VSS",
                      ".SUBCKT thx_inv_1 A Y VDD VSS\nMP9 VSS A VDD VDD sg13_hv_pmos w=0.64u l=0.45u\n"
                      "MN0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u\n.ENDS\n"));

    // Drain and source on one net, legal only for a MOS capacitor on a supply
    CHECK(check_fails(good, "case.cdl:3: thx_inv_1: device MN9 has its drain and source both on signal net Y",
                      ".SUBCKT thx_inv_1 A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u\n"
                      "MN9 Y A Y VSS sg13_hv_nmos w=0.64u l=0.45u\n.ENDS\n"));
    check_recipe(parse_recipe(good, "case.recipe"),
                 parse_cdl(".SUBCKT thx_inv_1 A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u\n"
                           "MN1 VSS A VSS VSS sg13_hv_nmos w=0.64u l=0.45u\nMP1 VDD A VDD VDD sg13_hv_pmos w=0.93u l=0.45u\n"
                           ".ENDS\n", "thx_inv_1", "case.cdl"));

    // A state gives each net one value
    CHECK(parse_fails(good + "state A=0 Y=1 A=1\n", "case.recipe:5: thx_inv_1: state gives net A twice, as 0 and as 1"));
    CHECK(parse_fails(good + "state Y=1 Y=1\n", "state gives net Y twice, as 1 and as 1"));
    CHECK(parse_fails("state A=1 A=0\ncell thx_inv_1\n", "case.recipe:1: thx_inv_1: state gives net A twice"));
    CHECK(parse_recipe(good + "state A=0 Y=1\nstate A=1 Y=0\n", "case.recipe").states.size() == 2);

    // Seed, width and names at and past their limits
    CHECK(parse_recipe(good + "seed 1000000\n", "case.recipe").seed == 1000000);
    CHECK(parse_fails(good + "seed 1000001\n", "'1000001' is not a whole number from 0 to 1000000"));
    CHECK(parse_recipe(good + "width 200\n", "case.recipe").width_sites == 200);
    CHECK(parse_fails(good + "width 201\n", "'201' is not a whole number from 1 to 200"));
    CHECK(parse_recipe(good + "label " + std::string(name_limit, 'n') + "\n", "case.recipe").labels[0].size() == 128);
    CHECK(parse_fails(good + "label " + std::string(name_limit + 1, 'n') + "\n",
                      "case.recipe:5: thx_inv_1: name '" + std::string(40, 'n') + "...' is 129 bytes long"));
    CHECK(parse_fails(good + "state " + std::string(name_limit + 1, 'n') + "=1\n", "is 129 bytes long"));
    CHECK(parse_fails(good + "twin MN0 MN1 latch=" + std::string(name_limit + 1, 'M') + "\n", "is 129 bytes long"));
    CHECK(parse_fails("cell " + std::string(name_limit + 1, 'c') + "\n",
                      "case.recipe:1: " + std::string(40, 'c') + "...: name '"));

    // PININFO against the recipe
    auto with_pininfo = [](const std::string& entries) {
        return ".SUBCKT thx_inv_1 A Y VDD VSS\n*.PININFO " + entries + "\n"
               "MN0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u\nMP0 Y A VDD VDD sg13_hv_pmos w=0.93u l=0.45u\n.ENDS\n";
    };
    check_recipe(parse_recipe(good, "case.recipe"), parse_cdl(with_pininfo("A:I Y:O VDD:B VSS:B"), "thx_inv_1", "case.cdl"));
    CHECK(check_fails(good, "PININFO gives A direction O but the recipe makes it an input", with_pininfo("A:O")));
    CHECK(check_fails(good, "PININFO gives Y direction I but the recipe makes it an output", with_pininfo("Y:I")));
    CHECK(check_fails(good, "PININFO gives VDD direction I but the recipe makes it a supply", with_pininfo("VDD:I")));
    CHECK(check_fails(good, "PININFO gives A direction B but the recipe makes it an input", with_pininfo("A:B")));
    CHECK(check_fails(good, "port VSS has no PININFO entry", with_pininfo("A:I Y:O VDD:B")));

    // Missing file and a folder
    std::string missing;
    CHECK(thx::test::throws<GeneratorError>([] { read_recipe("/nonexistent/thx_inv_1.recipe"); }, &missing));
    CHECK(missing.find("thx_inv_1.recipe: cannot open the recipe (No such file") != std::string::npos);
    std::string folder;
    CHECK(thx::test::throws<GeneratorError>([] { read_recipe(THX_SOURCE_DIR); }, &folder));
    CHECK(folder.find(": the recipe is a folder, not a file") != std::string::npos);

    return thx::test::finish("test_recipe");
}
