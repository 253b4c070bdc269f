// ---------------------------------------------------------------------------
// test_placer.cpp
// Template rows, fingers, packing and diffusion breaks
// ---------------------------------------------------------------------------
#include "check.hpp"
#include "error.hpp"
#include "frame.hpp"
#include "placer.hpp"
#include "rules.hpp"
#include "screen.hpp"

#include <string>

using namespace thx;

namespace {

Netlist two_devices(const std::string& second_source) {
    return parse_cdl(".SUBCKT c A B Y Z VDD VSS\n"
                     "MN0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.45u\n"
                     "MN1 Z B " + second_source + " VSS sg13_hv_nmos w=0.64u l=0.45u\n"
                     ".ENDS\n", "c", "case.cdl");
}

int count_rule(const std::vector<Violation>& violations, const std::string& rule) {
    int count = 0;
    for (const auto& violation : violations) count += violation.rule == rule;
    return count;
}

// Two NMOS actives with their facing contacts the given number of columns apart
CellLayout two_actives(int columns_apart) {
    CellLayout cell;
    cell.name = "pair";
    cell.outline = {0, 0, 4800, tmpl::row_height};
    Coord reach = rule::cont_size / 2 + rule::activ_over_cont;
    Coord first = 1000, second = first + columns_apart * tmpl::column_pitch;
    cell.shapes.push_back({Layer::Activ, {first - 2 * tmpl::column_pitch - reach, 470, first + reach, 1110}, ""});
    cell.shapes.push_back({Layer::Activ, {second - reach, 470, second + 2 * tmpl::column_pitch + reach, 1110}, ""});
    cell.shapes.push_back({Layer::ThickGateOx, {-1000, 0, 5800, tmpl::row_height}, ""});
    return cell;
}

}  // namespace

int main() {
    // Single height: NMOS under PMOS
    auto single = make_frame(1, "VDD", "VSS");
    CHECK(single.rows.size() == 2);
    CHECK(single.rows[0].type == DeviceType::Nmos && single.rows[1].type == DeviceType::Pmos);
    CHECK(single.rows[0].active_low == 340 && single.rows[0].active_high == 1110);
    CHECK(single.rows[1].active_low == 2510 && single.rows[1].active_high == 3440);
    CHECK(single.rails.size() == 2 && single.rails[0].net == "VSS" && single.rails[1].net == "VDD");
    CHECK(single.track_ys.size() == 6 && single.track_ys.front() == 840 && single.track_ys.back() == 2940);

    // Double height: NMOS, PMOS, PMOS, NMOS with VSS, VDD, VSS rails
    auto twice = make_frame(2, "VDD", "VSS");
    CHECK(twice.height == 7560);
    CHECK(twice.rows.size() == 4);
    CHECK(twice.rows[0].type == DeviceType::Nmos && twice.rows[1].type == DeviceType::Pmos);
    CHECK(twice.rows[2].type == DeviceType::Pmos && twice.rows[3].type == DeviceType::Nmos);
    CHECK(twice.rows[2].active_low == 7560 - 3440 && twice.rows[2].active_high == 7560 - 2510);
    CHECK(twice.rows[3].active_low == 7560 - 1110 && twice.rows[3].active_high == 7560 - 340);
    CHECK(twice.rows[3].rail_y == 7560 && twice.rows[2].rail_y == 3780);
    CHECK(twice.rails.size() == 3 && twice.rails[1].net == "VDD" && twice.rails[2].net == "VSS");
    CHECK(twice.well_bands.size() == 1 && twice.well_bands[0].y0 == 1810 && twice.well_bands[0].y1 == 5750);

    // Fingers no wider than the row
    auto wide = parse_cdl(".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=1.6u l=0.45u\n.ENDS\n", "c", "case.cdl");
    auto fingers = make_fingers(wide, single);
    CHECK(fingers.size() == 4 && fingers[0].width == 400);

    // Widths that fold into no legal fingers
    auto folding_fails = [&](const std::string& width, const std::string& message) {
        auto netlist = parse_cdl(".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=" + width +
                                 " l=0.45u\n.ENDS\n", "c", "case.cdl");
        std::string error;
        return thx::test::throws<GeneratorError>([&] { make_fingers(netlist, single); }, &error) &&
               error.find(message) != std::string::npos;
    };
    CHECK(folding_fails("0.805u", "case.cdl:2: c: MN0: width 805 nm folds into 7 fingers of 115 nm, below the 300 nm"));
    CHECK(folding_fails("0.785u", "case.cdl:2: c: MN0: width 785 nm has no split into at most 64 equal fingers"));
    CHECK(folding_fails("49.285u", "case.cdl:2: c: MN0: width 49285 nm needs more than 64 fingers of 770 nm"));
    CHECK(make_fingers(parse_cdl(".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=49.28u l=0.45u\n.ENDS\n",
                                 "c", "case.cdl"), single).size() == 64);

    // Shared diffusion packs one column pitch of two; a break costs two more
    Recipe recipe;
    recipe.cell = "c";
    auto shared = two_devices("Y");
    Placement placement;
    placement.fingers = make_fingers(shared, single);
    pack_rows(placement, shared, 2);
    CHECK(placement.fingers[1].gate_column == placement.fingers[0].gate_column + 2);
    CHECK(diffusion_breaks(placement, shared, 0) == 0);
    auto apart = two_devices("VSS");
    placement.fingers = make_fingers(apart, single);
    pack_rows(placement, apart, 2);
    CHECK(placement.fingers[1].gate_column == placement.fingers[0].gate_column + 4);
    CHECK(diffusion_breaks(placement, apart, 0) == 1);

    // The annealer shares the diffusion it can
    auto placed = place(shared, recipe, single);
    CHECK(placed.columns == 5);
    CHECK(diffusion_breaks(placed, shared, 0) == 0);
    auto again = place(shared, recipe, single);
    CHECK(again.fingers[0].gate_column == placed.fingers[0].gate_column);

    // Twin separation on a hand-made order: P1, S, P2 in one PMOS row
    auto trio = parse_cdl(".SUBCKT t X Y S Z VDD VSS\n"
                          "MP1 Z X VDD VDD sg13_hv_pmos w=0.5u l=0.45u\n"
                          "MXS Z S VDD VDD sg13_hv_pmos w=0.5u l=0.45u\n"
                          "MP2 Z Y VDD VDD sg13_hv_pmos w=0.5u l=0.45u\n.ENDS\n", "t", "case.cdl");
    Recipe twins;
    twins.cell = "t";
    twins.twins = {{"MP1", "MP2"}};
    twins.twin_latches = {""};
    twins.states = {{{"X", 1}, {"Y", 1}, {"S", 0}}};
    Placement order;
    order.fingers = make_fingers(trio, single, twins);
    pack_rows(order, trio, 2);
    CHECK(twin_faults(order, trio, twins, single).empty());
    twins.states = {{{"X", 1}, {"Y", 1}, {"S", 1}}};
    CHECK(twin_faults(order, trio, twins, single).size() == 1);
    twins.states = {{{"X", 1}, {"Y", 1}}};
    CHECK(twin_faults(order, trio, twins, single).size() == 1);
    twins.states = {{{"X", 1}, {"Y", 1}, {"S", 0}}};
    twins.twin_latches = {"MP"};
    auto other_latch = twin_faults(order, trio, twins, single);
    CHECK(other_latch.size() == 1 && other_latch.front().first == "MP1");
    twins.twin_latches = {""};
    std::swap(order.fingers[1], order.fingers[2]);
    pack_rows(order, trio, 2);
    CHECK(twin_faults(order, trio, twins, single).size() == 1);

    // Pairs with no latch given count every ON transistor of the cell
    Recipe unlatched;
    unlatched.cell = "t";
    unlatched.twins = {{"MP1", "MP2"}};
    unlatched.states = {{{"X", 1}, {"Y", 1}, {"S", 0}}};
    CHECK(twin_faults(order, trio, unlatched, single).size() == 1);
    std::swap(order.fingers[1], order.fingers[2]);
    pack_rows(order, trio, 2);
    CHECK(twin_faults(order, trio, unlatched, single).empty());

    // Groups keep their order left to right, and the annealer still separates
    Recipe ordered = unlatched;
    ordered.groups = {{"first", {"MP2"}}, {"second", {"MP1", "MXS"}}};
    auto grouped = place(trio, ordered, single);
    auto column_of = [&](const std::string& name) {
        for (const auto& finger : grouped.fingers)
            if (trio.devices[static_cast<std::size_t>(finger.device)].name == name) return finger.gate_column;
        return -1;
    };
    CHECK(column_of("MP2") < column_of("MP1") && column_of("MP2") < column_of("MXS"));
    CHECK(column_of("MXS") < column_of("MP1"));
    CHECK(twin_faults(grouped, trio, ordered, single).empty());
    ordered.groups = {{"first", {"MP1", "MXS"}}, {"second", {"MP2"}}};
    grouped = place(trio, ordered, single);
    CHECK(column_of("MP2") > column_of("MP1") && column_of("MP2") > column_of("MXS"));
    CHECK(column_of("MXS") > column_of("MP1"));

    // A twin rule that no order can meet stops the placer with the pair's name
    bool unmet = false;
    try {
        twins.states = {{{"X", 1}, {"Y", 1}, {"S", 1}}};
        place(trio, twins, single);
    } catch (const GeneratorError& error) {
        unmet = std::string(error.what()).find("twin pair MP1/MP2") != std::string::npos;
    }
    CHECK(unmet);

    // Segment against a channel, just inside and just outside
    Rect channel{1000, 0, 1450, 500};
    CHECK(segment_crosses(0, 250, 3000, 250, channel));
    CHECK(segment_crosses(0, 499, 3000, 499, channel));
    CHECK(!segment_crosses(0, 500, 3000, 500, channel));
    CHECK(!segment_crosses(0, 250, 999, 250, channel));
    CHECK(segment_crosses(1450, 600, 1000, -100, channel));

    // Long gates: one column to the contacts up to 0.46 um, then three (Cnt.f)
    CHECK(gate_reach(450) == 1);
    CHECK(gate_reach(460) == 1);
    CHECK(gate_reach(470) == 3);
    CHECK(gate_reach(1700) == 3);
    CHECK(gate_reach(2140) == 3);
    CHECK(gate_reach(2150) == 5);
    auto chain = parse_cdl(".SUBCKT c A Y VDD VSS\nMN0 M A VSS VSS sg13_hv_nmos w=0.5u l=1.7u\n"
                           "MN1 Y M VSS VSS sg13_hv_nmos w=0.5u l=0.45u\n.ENDS\n", "c", "case.cdl");
    Placement long_order;
    long_order.fingers = make_fingers(chain, single);
    pack_rows(long_order, chain, 2);
    CHECK(long_order.fingers[0].gate_column == 3 && long_order.fingers[0].reach == 3);
    CHECK(long_order.fingers[1].gate_column == 3 + 3 + 2 + 1);
    CHECK(long_order.columns == 11);

    // Diffusion break of two columns passes Act.b, one column does not
    CHECK(count_rule(screen(two_actives(2)), "Act.b") == 0);
    CHECK(count_rule(screen(two_actives(1)), "Act.b") == 1);

    return thx::test::finish("test_placer");
}
