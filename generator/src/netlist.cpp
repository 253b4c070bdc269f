// ---------------------------------------------------------------------------
// netlist.cpp
// CDL reader for M elements of the thick-oxide devices
// ---------------------------------------------------------------------------
#include "netlist.hpp"

#include "error.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace thx {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

// Joins continuation lines and drops comments.
std::vector<std::pair<int, std::string>> logical_lines(const std::string& text) {
    std::vector<std::pair<int, std::string>> lines;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        auto first = raw.find_first_not_of(" \t");
        if (first == std::string::npos) continue;
        if (raw[first] == '*') continue;
        if (raw[first] == '+') {
            if (lines.empty())
                throw GeneratorError("line " + std::to_string(number) + ": continuation with no line before it");
            lines.back().second += " " + raw.substr(first + 1);
            continue;
        }
        lines.emplace_back(number, raw);
    }
    return lines;
}

}  // namespace

// ---------------------------------------------------------------------------
// Numbers
// ---------------------------------------------------------------------------

Coord parse_length_nm(const std::string& value) {
    static const std::map<std::string, double> scale = {
        {"", 1.0}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12},
    };
    std::size_t used = 0;
    double number = 0.0;
    try {
        number = std::stod(value, &used);
    } catch (const std::exception&) {
        throw GeneratorError("'" + value + "' is not a number");
    }
    std::string suffix = lower(value.substr(used));
    if (suffix == "meg") suffix = "";
    auto factor = scale.find(suffix);
    if (factor == scale.end()) throw GeneratorError("'" + value + "' has an unknown scale suffix");
    double metres = number * factor->second;
    double nanometres = metres * 1e9;
    if (!std::isfinite(nanometres) || nanometres <= 0.0)
        throw GeneratorError("'" + value + "' is not a positive length");
    return static_cast<Coord>(std::llround(nanometres));
}

// ---------------------------------------------------------------------------
// Netlist queries
// ---------------------------------------------------------------------------

bool Netlist::has_net(const std::string& net) const {
    if (std::find(ports.begin(), ports.end(), net) != ports.end()) return true;
    for (const auto& device : devices)
        if (device.drain == net || device.gate == net || device.source == net || device.body == net)
            return true;
    return false;
}

const Device* Netlist::find_device(const std::string& device) const {
    for (const auto& candidate : devices)
        if (candidate.name == device) return &candidate;
    return nullptr;
}

// ---------------------------------------------------------------------------
// Parser
// ---------------------------------------------------------------------------

Netlist parse_cdl(const std::string& text, const std::string& cell, const std::string& source) {
    Netlist netlist;
    bool inside = false;
    bool found = false;

    for (const auto& [number, line] : logical_lines(text)) {
        auto where = source + ":" + std::to_string(number) + ": ";
        auto words = split(line);
        auto keyword = lower(words[0]);

        if (keyword == ".subckt") {
            if (inside) throw GeneratorError(where + "nested .SUBCKT");
            if (words.size() < 2) throw GeneratorError(where + ".SUBCKT without a name");
            if (words[1] != cell) continue;
            if (found) throw GeneratorError(where + "subcircuit " + cell + " defined twice");
            inside = found = true;
            netlist.name = cell;
            for (std::size_t i = 2; i < words.size(); ++i) {
                if (words[i].find('=') != std::string::npos) break;
                netlist.ports.push_back(words[i]);
            }
            continue;
        }
        if (keyword == ".ends") {
            inside = false;
            continue;
        }
        if (!inside) continue;

        if (keyword[0] != 'm')
            throw GeneratorError(where + "element '" + words[0] + "' is not supported (M elements only)");
        if (words.size() < 6) throw GeneratorError(where + "device " + words[0] + " needs four nets and a model");

        Device device;
        device.name = words[0];
        device.drain = words[1];
        device.gate = words[2];
        device.source = words[3];
        device.body = words[4];
        auto model = words[5];
        if (model == "sg13_hv_nmos") device.type = DeviceType::Nmos;
        else if (model == "sg13_hv_pmos") device.type = DeviceType::Pmos;
        else throw GeneratorError(where + "model '" + model + "' is not a thick-oxide device of the library");

        int multiplier = 1;
        for (std::size_t i = 6; i < words.size(); ++i) {
            auto equals = words[i].find('=');
            if (equals == std::string::npos || equals == 0 || equals + 1 == words[i].size())
                throw GeneratorError(where + "parameter '" + words[i] + "' is not name=value");
            auto key = lower(words[i].substr(0, equals));
            auto value = words[i].substr(equals + 1);
            try {
                if (key == "w") device.width = parse_length_nm(value);
                else if (key == "l") device.length = parse_length_nm(value);
                else if (key == "ng") device.fingers = std::stoi(value);
                else if (key == "m") multiplier = std::stoi(value);
                else if (key == "as" || key == "ad" || key == "ps" || key == "pd") continue;
                else throw GeneratorError("unknown parameter '" + key + "'");
            } catch (const GeneratorError& error) {
                throw GeneratorError(where + device.name + ": " + error.what());
            } catch (const std::exception&) {
                throw GeneratorError(where + device.name + ": '" + value + "' is not an integer");
            }
        }
        if (device.width <= 0) throw GeneratorError(where + device.name + " has no w");
        if (device.length <= 0) throw GeneratorError(where + device.name + " has no l");
        if (device.fingers < 1) throw GeneratorError(where + device.name + " has ng below 1");
        if (multiplier != 1) throw GeneratorError(where + device.name + ": m other than 1 is not supported, use ng");
        netlist.devices.push_back(device);
    }

    if (!found) throw GeneratorError(source + ": no subcircuit " + cell);
    if (inside) throw GeneratorError(source + ": subcircuit " + cell + " has no .ENDS");
    if (netlist.ports.empty()) throw GeneratorError(source + ": subcircuit " + cell + " has no ports");
    return netlist;
}

Netlist read_cdl(const std::string& path, const std::string& cell) {
    std::ifstream file(path);
    if (!file) throw GeneratorError(path + ": cannot open the schematic");
    std::stringstream text;
    text << file.rdbuf();
    return parse_cdl(text.str(), cell, path);
}

}  // namespace thx
