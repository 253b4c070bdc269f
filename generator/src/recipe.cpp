// ---------------------------------------------------------------------------
// recipe.cpp
// Recipe reader and its checks against the schematic
// ---------------------------------------------------------------------------
#include "recipe.hpp"

#include "error.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

namespace thx {

namespace {

int parse_count(const std::string& value, const std::string& where, int least, int most) {
    std::size_t used = 0;
    int number = 0;
    try {
        number = std::stoi(value, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != value.size() || number < least || number > most)
        throw GeneratorError(where + "'" + value + "' is not a whole number from " + std::to_string(least) +
                             " to " + std::to_string(most));
    return number;
}

}  // namespace

Recipe parse_recipe(const std::string& text, const std::string& source) {
    Recipe recipe;
    std::set<std::string> seen;
    std::istringstream stream(text);
    std::string line;
    int number = 0;

    // Names and states are checked once the cell is known
    std::vector<std::pair<int, std::string>> names;
    std::vector<int> state_lines;
    auto name = [&](const std::string& text) {
        names.emplace_back(number, text);
        return text;
    };
    auto all_names = [&](const std::vector<std::string>& texts) {
        for (const auto& text : texts) name(text);
        return texts;
    };

    while (std::getline(stream, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        if (!line.empty() && line.back() == '\r') line.pop_back();
        check_printable(line, source + ":" + std::to_string(number) + ": ");
        std::istringstream words_stream(line);
        std::vector<std::string> words;
        std::string word;
        while (words_stream >> word) words.push_back(word);
        if (words.empty()) continue;

        auto where = source + ":" + std::to_string(number) + ": ";
        const auto& key = words[0];
        std::vector<std::string> values(words.begin() + 1, words.end());
        bool repeatable = key == "twin" || key == "keepapart" || key == "state" || key == "upper" || key == "label" ||
                          key == "group";
        if (!repeatable && !seen.insert(key).second) throw GeneratorError(where + "key '" + key + "' given twice");

        auto one = [&]() -> const std::string& {
            if (values.size() != 1) throw GeneratorError(where + "'" + key + "' takes one value");
            return values[0];
        };
        auto pair = [&]() {
            if (values.size() != 2) throw GeneratorError(where + "'" + key + "' takes two names");
            return std::make_pair(values[0], values[1]);
        };

        if (key == "cell") recipe.cell = name(one());
        else if (key == "kind") {
            const auto& kind = one();
            if (kind == "logic") recipe.kind = CellKind::Logic;
            else if (kind == "tap") recipe.kind = CellKind::Tap;
            else if (kind == "fill") recipe.kind = CellKind::Fill;
            else throw GeneratorError(where + "kind '" + kind + "' is not logic, tap or fill");
        }
        else if (key == "height") {
            const auto& height = one();
            if (height == "single") recipe.height_rows = 1;
            else if (height == "double") recipe.height_rows = 2;
            else throw GeneratorError(where + "height '" + height + "' is not single or double");
        }
        else if (key == "inputs") recipe.inputs = all_names(values);
        else if (key == "outputs") recipe.outputs = all_names(values);
        else if (key == "power") recipe.power = name(one());
        else if (key == "ground") recipe.ground = name(one());
        else if (key == "width") recipe.width_sites = parse_count(one(), where, 1, 200);
        else if (key == "seed") recipe.seed = static_cast<unsigned>(parse_count(one(), where, 0, 1000000));
        else if (key == "twin") {
            // A separator must belong to the twins' latch, named by a device prefix
            std::string latch;
            if (values.size() == 3 && values[2].rfind("latch=", 0) == 0) {
                latch = name(values[2].substr(6));
                values.pop_back();
                if (latch.empty()) throw GeneratorError(where + "'latch=' needs a device prefix");
            }
            all_names(values);
            recipe.twins.push_back(pair());
            recipe.twin_latches.push_back(latch);
        }
        else if (key == "keepapart") {
            all_names(values);
            recipe.keep_apart.push_back(pair());
        }
        else if (key == "upper") {
            all_names(values);
            recipe.upper.insert(recipe.upper.end(), values.begin(), values.end());
        }
        else if (key == "label") {
            all_names(values);
            recipe.labels.insert(recipe.labels.end(), values.begin(), values.end());
        }
        else if (key == "group") {
            if (values.size() < 2) throw GeneratorError(where + "'group' takes a name and its devices");
            all_names(values);
            auto found = std::find_if(recipe.groups.begin(), recipe.groups.end(),
                                      [&](const auto& group) { return group.first == values[0]; });
            if (found == recipe.groups.end()) found = recipe.groups.insert(recipe.groups.end(), {values[0], {}});
            found->second.insert(found->second.end(), values.begin() + 1, values.end());
        }
        else if (key == "state") {
            std::vector<std::pair<std::string, int>> state;
            for (const auto& value : values) {
                auto equals = value.find('=');
                if (equals == std::string::npos || equals == 0 || value.substr(equals + 1).size() != 1 ||
                    (value.back() != '0' && value.back() != '1'))
                    throw GeneratorError(where + "state value '" + value + "' is not NET=0 or NET=1");
                state.emplace_back(name(value.substr(0, equals)), value.back() - '0');
            }
            if (state.empty()) throw GeneratorError(where + "'state' takes NET=0 or NET=1 values");
            recipe.states.push_back(state);
            state_lines.push_back(number);
        }
        else throw GeneratorError(where + "unknown key '" + key + "'");
    }

    if (recipe.cell.empty()) throw GeneratorError(source + ": no 'cell' line");
    auto in_cell = [&](int line) { return source + ":" + std::to_string(line) + ": " + shown_name(recipe.cell) + ": "; };
    for (const auto& [line, text] : names) check_name_length(text, in_cell(line));

    // One value a net in each state
    for (std::size_t index = 0; index < recipe.states.size(); ++index) {
        std::map<std::string, int> given;
        for (const auto& [net, value] : recipe.states[index]) {
            auto [earlier, fresh] = given.emplace(net, value);
            if (!fresh)
                throw GeneratorError(in_cell(state_lines[index]) + "state gives net " + shown_name(net) + " twice, as " +
                                     std::to_string(earlier->second) + " and as " + std::to_string(value));
        }
    }
    return recipe;
}

Recipe read_recipe(const std::string& path) {
    return parse_recipe(read_input(path, "the recipe"), path);
}

void check_recipe(const Recipe& recipe, const Netlist& netlist) {
    auto is_port = [&](const std::string& net) {
        return std::find(netlist.ports.begin(), netlist.ports.end(), net) != netlist.ports.end();
    };
    auto fail = [&](const std::string& what) { throw GeneratorError(recipe.cell + ": " + what); };

    if (recipe.cell != netlist.name) fail("recipe names cell " + recipe.cell + ", schematic " + netlist.name);

    // Ports
    std::set<std::string> assigned;
    for (const auto& list : {recipe.inputs, recipe.outputs})
        for (const auto& pin : list) {
            if (!is_port(pin)) fail("pin " + pin + " is not a port of the schematic");
            if (!assigned.insert(pin).second) fail("pin " + pin + " is named twice");
        }
    for (const auto& rail : {recipe.power, recipe.ground}) {
        if (!is_port(rail)) fail("supply " + rail + " is not a port of the schematic");
        if (!assigned.insert(rail).second) fail("supply " + rail + " is named twice");
    }
    for (const auto& port : netlist.ports)
        if (!assigned.count(port)) fail("port " + port + " has no direction in the recipe");

    // Devices by kind
    if (recipe.kind != CellKind::Logic && !netlist.devices.empty())
        fail("a tap or fill cell has no transistors");
    if (recipe.kind == CellKind::Logic && netlist.devices.empty()) fail("a logic cell needs transistors");
    for (const auto& device : netlist.devices) {
        auto expected = device.type == DeviceType::Nmos ? recipe.ground : recipe.power;
        if (device.body != expected) fail("device " + device.name + " has body " + device.body + ", not " + expected);
    }

    // Pin directions of the schematic
    for (const auto& [pin, direction] : netlist.pin_info) {
        bool input = std::count(recipe.inputs.begin(), recipe.inputs.end(), pin) > 0;
        bool output = std::count(recipe.outputs.begin(), recipe.outputs.end(), pin) > 0;
        bool supply = pin == recipe.power || pin == recipe.ground;
        bool agrees = direction == 'I' ? input : direction == 'O' ? output : supply;
        if (!agrees)
            fail("PININFO gives " + pin + " direction " + direction + " but the recipe makes it " +
                 (input ? "an input" : output ? "an output" : "a supply"));
    }
    if (!netlist.pin_info.empty())
        for (const auto& port : netlist.ports) {
            bool listed = std::any_of(netlist.pin_info.begin(), netlist.pin_info.end(),
                                      [&](const auto& entry) { return entry.first == port; });
            if (!listed) fail("port " + port + " has no PININFO entry");
        }

    // Channels between the supplies, and from a signal net to itself
    for (const auto& device : netlist.devices) {
        bool across = (device.drain == recipe.power && device.source == recipe.ground) ||
                      (device.drain == recipe.ground && device.source == recipe.power);
        if (across)
            fail("device " + device.name + " joins the supplies " + recipe.power + " and " + recipe.ground +
                 " through its channel");
        bool supply = device.drain == recipe.power || device.drain == recipe.ground;
        if (device.drain == device.source && !supply)
            throw GeneratorError(netlist.source + ":" + std::to_string(device.line) + ": " + shown_name(recipe.cell) +
                                 ": device " + shown_name(device.name) + " has its drain and source both on signal net " +
                                 shown_name(device.drain) + ", which only a MOS capacitor on " + recipe.power + " or " +
                                 recipe.ground + " may have");
    }

    // Twins and keep-apart nets
    std::map<std::string, std::size_t> paired;
    auto pair_text = [&](std::size_t index) { return recipe.twins[index].first + "/" + recipe.twins[index].second; };
    for (std::size_t index = 0; index < recipe.twins.size(); ++index) {
        const auto& [first, second] = recipe.twins[index];
        const auto& latch = recipe.twin_latches[index];
        for (const auto& name : {first, second}) {
            if (!netlist.find_device(name)) fail("twin " + name + " is not a device of the schematic");
            if (name.rfind(latch, 0) != 0) fail("twin " + name + " is not in latch " + latch);
        }
        if (first == second) fail("twin pair " + first + " names one device twice");
        if (netlist.find_device(first)->type != netlist.find_device(second)->type)
            fail("twin pair " + pair_text(index) + " joins an NMOS and a PMOS");
        for (const auto& name : {first, second}) {
            auto [earlier, fresh] = paired.emplace(name, index);
            if (!fresh)
                fail("device " + name + " is named in twin pairs " + pair_text(earlier->second) + " and " +
                     pair_text(index));
        }
    }
    for (const auto& device : recipe.upper) {
        if (!netlist.find_device(device)) fail("upper device " + device + " is not a device of the schematic");
        if (recipe.height_rows != 2) fail("upper device " + device + " needs a double-height cell");
    }
    // Groups, when given, hold every device once
    std::map<std::string, std::string> grouped;
    for (const auto& [group, devices] : recipe.groups)
        for (const auto& device : devices) {
            if (!netlist.find_device(device)) fail("group " + group + " names " + device + ", no device of the schematic");
            auto [earlier, fresh] = grouped.emplace(device, group);
            if (!fresh) fail("device " + device + " is in groups " + earlier->second + " and " + group);
        }
    if (!recipe.groups.empty())
        for (const auto& device : netlist.devices)
            if (!grouped.count(device.name)) fail("device " + device.name + " is in no group");

    for (const auto& state : recipe.states)
        for (const auto& [net, value] : state)
            if (!netlist.has_net(net)) fail("state net " + net + " is not a net of the schematic");
    for (const auto& net : recipe.labels)
        if (!netlist.has_net(net)) fail("label net " + net + " is not a net of the schematic");
    if (!recipe.twins.empty() && recipe.states.empty()) fail("twin pairs need at least one stored state");

    for (const auto& [first, second] : recipe.keep_apart) {
        for (const auto& name : {first, second})
            if (!netlist.has_net(name)) fail("keep-apart net " + name + " is not a net of the schematic");
        if (first == second) fail("keep-apart pair " + first + " names one net twice");
    }
}

}  // namespace thx
