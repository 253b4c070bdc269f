// ---------------------------------------------------------------------------
// netlist.cpp
// CDL reader for M elements of the thick-oxide devices
// ---------------------------------------------------------------------------
#include "netlist.hpp"

#include "error.hpp"
#include "rules.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <map>
#include <memory>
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

// Joins continuation lines and drops comments other than *.PININFO.
std::vector<std::pair<int, std::string>> logical_lines(const std::string& text, const std::string& source) {
    std::vector<std::pair<int, std::string>> lines;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        auto where = source + ":" + std::to_string(number) + ": ";
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        auto first = raw.find_first_not_of(" \t");
        if (first == std::string::npos) continue;
        if (raw[first] == '*' && lower(split(raw)[0]) != "*.pininfo") continue;
        check_printable(raw, where);
        if (raw[first] == '+') {
            if (lines.empty()) throw GeneratorError(where + "continuation with no line before it");
            lines.back().second += " " + raw.substr(first + 1);
            continue;
        }
        lines.emplace_back(number, raw);
    }
    return lines;
}

// Whole count of ng= or m=, digits only
int parse_count(const std::string& key, const std::string& value) {
    bool digits = !value.empty() && std::all_of(value.begin(), value.end(),
                                                [](unsigned char c) { return std::isdigit(c) != 0; });
    if (!digits) throw GeneratorError(key + "=" + value + " is not an integer");
    try {
        return std::stoi(value);
    } catch (const std::exception&) {
        throw GeneratorError(key + "=" + value + " is out of range");
    }
}

}  // namespace

// ---------------------------------------------------------------------------
// Numbers
// ---------------------------------------------------------------------------

Coord parse_length_nm(const std::string& value) {
    static const std::map<std::string, double> scale = {
        {"", 1.0}, {"meg", 1e6}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12},
    };
    constexpr double most_nm = 1e6;
    std::size_t used = 0;
    double number = 0.0;
    try {
        number = std::stod(value, &used);
    } catch (const std::exception&) {
        throw GeneratorError("'" + value + "' is not a number");
    }
    std::string suffix = lower(value.substr(used));
    auto factor = scale.find(suffix);
    if (factor == scale.end()) throw GeneratorError("'" + value + "' has an unknown scale suffix");
    double metres = number * factor->second;
    double nanometres = metres * 1e9;
    if (!std::isfinite(nanometres) || nanometres <= 0.0)
        throw GeneratorError("'" + value + "' is not a positive length");

    // A bare SPICE number is in metres, so w=0.5 is half a metre
    if (nanometres >= most_nm + 0.5) {
        char text[32];
        std::snprintf(text, sizeof text, "%g", metres);
        std::string message = "'" + value + "' is " + text + " m, above the 1 mm limit of a device length or width";
        if (suffix.empty()) message += " (the unit suffix, such as u, is missing)";
        throw GeneratorError(message);
    }
    return static_cast<Coord>(std::llround(nanometres));
}

void check_printable(const std::string& line, const std::string& where) {
    auto control = [](unsigned char c) { return (c < 0x20 && c != '\t') || c == 0x7f; };
    auto bad = std::find_if(line.begin(), line.end(), control);
    if (bad == line.end()) return;

    auto position = static_cast<std::size_t>(bad - line.begin());
    auto start = line.find_last_of(" \t", position);
    start = start == std::string::npos ? 0 : start + 1;
    auto end = line.find_first_of(" \t", position);
    auto word = line.substr(start, end == std::string::npos ? std::string::npos : end - start);
    char code[8];
    std::snprintf(code, sizeof code, "0x%02x", static_cast<unsigned char>(*bad));
    throw GeneratorError(where + "name '" + escaped(word) + "' holds control byte " + code);
}

std::string escaped(const std::string& text) {
    std::string result;
    for (unsigned char c : text) {
        if (c >= 0x20 && c < 0x7f) {
            result += static_cast<char>(c);
            continue;
        }
        char hex[8];
        std::snprintf(hex, sizeof hex, "\\x%02x", c);
        result += hex;
    }
    return result;
}

std::string shown_name(const std::string& name) {
    constexpr std::size_t shown = 40;
    if (name.size() <= shown) return escaped(name);
    return escaped(name.substr(0, shown)) + "...";
}

void check_name_length(const std::string& name, const std::string& where) {
    if (name.size() <= name_limit) return;
    throw GeneratorError(where + "name '" + shown_name(name) + "' is " + std::to_string(name.size()) +
                         " bytes long, past the limit of " + std::to_string(name_limit));
}

// ---------------------------------------------------------------------------
// Input files
// ---------------------------------------------------------------------------

// Read through stdio, because a stream reads a folder or a failing file as
// an empty one.
std::string read_input(const std::string& path, const std::string& what) {
    std::error_code unused;
    if (std::filesystem::is_directory(path, unused))
        throw GeneratorError(escaped(path) + ": " + what + " is a folder, not a file");

    std::unique_ptr<std::FILE, int (*)(std::FILE*)> file(std::fopen(path.c_str(), "rb"), &std::fclose);
    if (!file) throw GeneratorError(escaped(path) + ": cannot open " + what + " (" + std::strerror(errno) + ")");
    std::string text;
    char buffer[65536];
    std::size_t count = 0;
    while ((count = std::fread(buffer, 1, sizeof buffer, file.get())) > 0) text.append(buffer, count);
    if (std::ferror(file.get()))
        throw GeneratorError(escaped(path) + ": cannot read " + what + " (" + std::strerror(errno) + ")");
    return text;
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
    netlist.source = source;
    bool inside = false;
    bool found = false;
    std::map<std::string, std::string> port_names;                  // lower case to as written
    std::map<std::string, std::pair<std::string, int>> device_names; // lower case to name and line

    // SPICE names are case-insensitive, so MN0 and mn0 are one name
    auto clash = [](const std::string& name, const std::string& earlier) {
        return name == earlier ? std::string() : " (as " + earlier + ", SPICE names are case-insensitive)";
    };

    for (const auto& [number, line] : logical_lines(text, source)) {
        auto where = source + ":" + std::to_string(number) + ": ";
        auto in_cell = where + shown_name(cell) + ": ";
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
                check_name_length(words[i], in_cell);
                auto [earlier, fresh] = port_names.emplace(lower(words[i]), words[i]);
                if (!fresh)
                    throw GeneratorError(where + "port " + words[i] + " is listed twice on the .SUBCKT line" +
                                         clash(words[i], earlier->second));
                netlist.ports.push_back(words[i]);
            }
            continue;
        }
        if (keyword == ".ends") {
            inside = false;
            continue;
        }
        if (!inside) continue;

        // Pin directions
        if (keyword == "*.pininfo") {
            for (std::size_t i = 1; i < words.size(); ++i) {
                auto colon = words[i].rfind(':');
                if (colon == std::string::npos || colon == 0)
                    throw GeneratorError(where + "PININFO entry '" + words[i] + "' is not PIN:DIRECTION");
                auto pin = words[i].substr(0, colon);
                auto direction = words[i].substr(colon + 1);
                if (direction != "I" && direction != "O" && direction != "B")
                    throw GeneratorError(where + "PININFO direction '" + direction + "' of " + pin +
                                         " is not I, O or B");
                if (std::find(netlist.ports.begin(), netlist.ports.end(), pin) == netlist.ports.end())
                    throw GeneratorError(where + "PININFO names " + pin + ", which is no port of " + cell);
                for (const auto& [given, unused] : netlist.pin_info)
                    if (given == pin) throw GeneratorError(where + "PININFO gives " + pin + " twice");
                netlist.pin_info.emplace_back(pin, direction[0]);
            }
            continue;
        }

        if (keyword[0] != 'm')
            throw GeneratorError(where + "element '" + words[0] + "' is not supported (M elements only)");

        // Terminals and model are the words before the first parameter
        std::size_t positional = 1;
        while (positional < words.size() && words[positional].find('=') == std::string::npos) ++positional;
        if (positional != 6) {
            auto terminals = positional < 2 ? 0 : positional - 2;
            auto model = positional < 2 ? std::string("no model") : "model '" + words[positional - 1] + "'";
            throw GeneratorError(where + "device " + words[0] + " has " + std::to_string(terminals) +
                                 " terminals before " + model +
                                 ", an M element needs four terminals (drain, gate, source, body) and a model");
        }

        for (std::size_t i = 0; i < 5; ++i) check_name_length(words[i], in_cell);
        Device device;
        device.name = words[0];
        device.drain = words[1];
        device.gate = words[2];
        device.source = words[3];
        device.body = words[4];
        device.line = number;
        auto model = words[5];
        if (model == "sg13_hv_nmos") device.type = DeviceType::Nmos;
        else if (model == "sg13_hv_pmos") device.type = DeviceType::Pmos;
        else throw GeneratorError(where + "model '" + model + "' is not a thick-oxide device of the library");

        auto [earlier, fresh] = device_names.emplace(lower(device.name), std::make_pair(device.name, number));
        if (!fresh)
            throw GeneratorError(where + "device " + device.name + " is defined twice, first on line " +
                                 std::to_string(earlier->second.second) +
                                 clash(device.name, earlier->second.first));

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
                else if (key == "ng") device.fingers = parse_count(key, value);
                else if (key == "m") multiplier = parse_count(key, value);
                else if (key == "as" || key == "ad" || key == "ps" || key == "pd") continue;
                else throw GeneratorError("unknown parameter '" + key + "'");
            } catch (const GeneratorError& error) {
                throw GeneratorError(where + device.name + ": " + error.what());
            }
        }
        if (device.width <= 0) throw GeneratorError(where + device.name + " has no w");
        if (device.length <= 0) throw GeneratorError(where + device.name + " has no l");
        if (device.fingers < 1) throw GeneratorError(where + device.name + " has ng below 1");
        if (device.fingers > finger_limit)
            throw GeneratorError(where + shown_name(cell) + ": " + shown_name(device.name) + ": ng=" +
                                 std::to_string(device.fingers) + " is past the limit of " +
                                 std::to_string(finger_limit) + " fingers");
        if (multiplier != 1) throw GeneratorError(where + device.name + ": m other than 1 is not supported, use ng");

        // Gate length and finger width
        auto in_device = in_cell + shown_name(device.name) + ": ";
        auto nm = [](Coord value) { return std::to_string(value) + " nm"; };
        if (device.length < rule::gate_length_hv)
            throw GeneratorError(in_device + "gate length " + nm(device.length) + " is below Gat.a3, " +
                                 nm(rule::gate_length_hv));
        if (device.length % rule::grid != 0)
            throw GeneratorError(in_device + "gate length " + nm(device.length) + " is off the 5 nm grid");
        if (device.width % rule::grid != 0)
            throw GeneratorError(in_device + "width " + nm(device.width) + " is off the 5 nm grid");
        if (device.width < tmpl::least_finger_width * device.fingers)
            throw GeneratorError(in_device + "width " + nm(device.width) +
                                 (device.fingers > 1 ? " in " + std::to_string(device.fingers) + " fingers" : "") +
                                 " is below " + nm(tmpl::least_finger_width) +
                                 " a finger, the least width of a thick-oxide device");

        if (netlist.devices.size() == device_limit)
            throw GeneratorError(in_cell + "device " + shown_name(device.name) + " is past the limit of " +
                                 std::to_string(device_limit) + " devices in a cell");
        netlist.devices.push_back(device);
    }

    if (!found) throw GeneratorError(source + ": no subcircuit " + cell);
    if (inside) throw GeneratorError(source + ": subcircuit " + cell + " has no .ENDS");
    if (netlist.ports.empty()) throw GeneratorError(source + ": subcircuit " + cell + " has no ports");

    // Nets that SPICE takes for one, as they differ only in letter case
    std::map<std::string, std::pair<std::string, std::string>> spellings;   // lower case to name and first use
    for (const auto& port : netlist.ports)
        spellings.emplace(lower(port), std::make_pair(port, "port " + shown_name(port)));
    for (const auto& device : netlist.devices)
        for (const auto* net : {&device.drain, &device.gate, &device.source, &device.body}) {
            auto use = "net " + shown_name(*net) + " of " + shown_name(device.name);
            auto first_use = std::make_pair(*net, use + " on line " + std::to_string(device.line));
            auto [earlier, fresh] = spellings.emplace(lower(*net), first_use);
            if (!fresh && earlier->second.first != *net)
                throw GeneratorError(source + ":" + std::to_string(device.line) + ": " + shown_name(cell) + ": " +
                                     use + " differs from " + earlier->second.second +
                                     " only in letter case, and SPICE takes them for one net");
        }

    // Floating gates
    for (const auto& device : netlist.devices) {
        const auto& gate = device.gate;
        bool driven = std::find(netlist.ports.begin(), netlist.ports.end(), gate) != netlist.ports.end();
        for (const auto& other : netlist.devices) driven |= other.drain == gate || other.source == gate;
        if (!driven)
            throw GeneratorError(source + ":" + std::to_string(device.line) + ": gate net " + gate + " of " +
                                 device.name + " is floating, it reaches no port and no drain or source");
    }
    return netlist;
}

Netlist read_cdl(const std::string& path, const std::string& cell) {
    return parse_cdl(read_input(path, "the schematic of " + shown_name(cell)), cell, path);
}

}  // namespace thx
