// ---------------------------------------------------------------------------
// netlist.hpp
// Schematic of one cell read from CDL
// ---------------------------------------------------------------------------
#pragma once

#include "layout.hpp"

#include <string>
#include <utility>
#include <vector>

namespace thx {

enum class DeviceType { Nmos, Pmos };

struct Device {
    std::string name;
    std::string drain, gate, source, body;
    DeviceType type = DeviceType::Nmos;
    Coord width = 0;       // total width, nm
    Coord length = 0;      // nm
    int fingers = 1;       // ng
    int line = 0;          // line of the schematic
};

struct Netlist {
    std::string name;
    std::string source;                                   // schematic path
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::vector<std::pair<std::string, char>> pin_info;   // *.PININFO pin and I, O or B

    bool has_net(const std::string& net) const;
    const Device* find_device(const std::string& device) const;
};

// Most devices in one cell, and fingers in one device
constexpr std::size_t device_limit = 256;
constexpr int finger_limit = 64;

// Reads the subcircuit named cell from a CDL file; throws GeneratorError.
Netlist read_cdl(const std::string& path, const std::string& cell);
Netlist parse_cdl(const std::string& text, const std::string& cell, const std::string& source);

// Parses a SPICE number with an optional scale suffix into nanometres, at
// most 1 mm.
Coord parse_length_nm(const std::string& value);

// Throws GeneratorError naming the word of line that holds a control byte
// (tab aside); where leads the message.
void check_printable(const std::string& line, const std::string& where);

// Text for a message, with each byte outside printable ASCII as \xNN
std::string escaped(const std::string& text);

// Name for a message, escaped and cut after 40 bytes
std::string shown_name(const std::string& name);

// Throws GeneratorError when name is longer than name_limit; where leads the message.
void check_name_length(const std::string& name, const std::string& where);

// Whole text of an input file; what names it in messages, such as "the recipe".
std::string read_input(const std::string& path, const std::string& what);

}  // namespace thx
