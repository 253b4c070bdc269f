// ---------------------------------------------------------------------------
// netlist.hpp
// Schematic of one cell read from CDL
// ---------------------------------------------------------------------------
#pragma once

#include "layout.hpp"

#include <string>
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
};

struct Netlist {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;

    bool has_net(const std::string& net) const;
    const Device* find_device(const std::string& device) const;
};

// Reads the subcircuit named cell from a CDL file; throws GeneratorError.
Netlist read_cdl(const std::string& path, const std::string& cell);
Netlist parse_cdl(const std::string& text, const std::string& cell, const std::string& source);

// Parses a SPICE number with an optional scale suffix into nanometres.
Coord parse_length_nm(const std::string& value);

}  // namespace thx
