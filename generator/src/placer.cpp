// ---------------------------------------------------------------------------
// placer.cpp
// Finger ordering by seeded annealing
// ---------------------------------------------------------------------------
#include "placer.hpp"

#include "error.hpp"
#include "rules.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <random>

namespace thx {

const std::string& Finger::left_net(const Netlist& netlist) const {
    const auto& transistor = netlist.devices[static_cast<std::size_t>(device)];
    return flipped ? transistor.drain : transistor.source;
}

const std::string& Finger::right_net(const Netlist& netlist) const {
    const auto& transistor = netlist.devices[static_cast<std::size_t>(device)];
    return flipped ? transistor.source : transistor.drain;
}

// ---------------------------------------------------------------------------
// Fingers
// ---------------------------------------------------------------------------

std::vector<Finger> make_fingers(const Netlist& netlist, const Frame& frame) {
    std::vector<Finger> fingers;
    for (int index = 0; index < static_cast<int>(netlist.devices.size()); ++index) {
        const auto& device = netlist.devices[index];
        if (device.length != tmpl::gate_length)
            throw GeneratorError(device.name + ": gate length " + std::to_string(device.length) +
                                 " nm is not the template's " + std::to_string(tmpl::gate_length) + " nm");

        // First row of the device's type; a second band takes devices by recipe later.
        int row = -1;
        for (int candidate = 0; candidate < static_cast<int>(frame.rows.size()); ++candidate)
            if (frame.rows[candidate].type == device.type) {
                row = candidate;
                break;
            }
        const auto& frame_row = frame.rows[row];
        Coord room = frame_row.active_high - frame_row.active_low;

        // Fewest fingers that fit the row and stay on the grid
        int count = device.fingers;
        while (count <= 64 && (device.width / count > room || device.width % (count * rule::grid) != 0)) ++count;
        if (count > 64 || device.width % count != 0)
            throw GeneratorError(device.name + ": width " + std::to_string(device.width) +
                                 " nm does not split into equal fingers on the 5 nm grid");
        Coord finger_width = device.width / count;
        if (finger_width < rule::act_width + 0)
            throw GeneratorError(device.name + ": finger width " + std::to_string(finger_width) + " nm is below Act.a");
        if (finger_width % rule::grid != 0)
            throw GeneratorError(device.name + ": finger width " + std::to_string(finger_width) + " nm is off the 5 nm grid");
        for (int i = 0; i < count; ++i) fingers.push_back({index, row, finger_width, false, 0});
    }
    return fingers;
}

// ---------------------------------------------------------------------------
// Packing and cost
// ---------------------------------------------------------------------------

void pack_rows(Placement& placement, const Netlist& netlist, int row_count) {
    placement.columns = 1;
    for (int row = 0; row < row_count; ++row) {
        const Finger* previous = nullptr;
        for (auto& finger : placement.fingers) {
            if (finger.row != row) continue;
            if (!previous) finger.gate_column = 1;
            else if (finger.left_net(netlist) == previous->right_net(netlist)) finger.gate_column = previous->gate_column + 2;
            else finger.gate_column = previous->gate_column + 4;
            placement.columns = std::max(placement.columns, finger.gate_column + 2);
            previous = &finger;
        }
    }
}

int diffusion_breaks(const Placement& placement, const Netlist& netlist, int row) {
    int breaks = 0;
    const Finger* previous = nullptr;
    for (const auto& finger : placement.fingers) {
        if (finger.row != row) continue;
        if (previous && finger.left_net(netlist) != previous->right_net(netlist)) ++breaks;
        previous = &finger;
    }
    return breaks;
}

namespace {

double placement_cost(const Placement& placement, const Netlist& netlist, const Frame& frame) {
    double cost = 10.0 * placement.columns;

    // Split gate columns within a band
    std::map<std::pair<int, int>, std::vector<std::string>> gates;
    for (const auto& finger : placement.fingers)
        gates[{frame.rows[finger.row].band, finger.gate_column}].push_back(netlist.devices[finger.device].gate);
    for (const auto& [where, nets] : gates)
        for (std::size_t i = 1; i < nets.size(); ++i)
            if (nets[i] != nets[0]) cost += 6.0;

    // Column span of each net
    std::map<std::string, std::pair<int, int>> span;
    auto extend = [&](const std::string& net, int column) {
        auto found = span.find(net);
        if (found == span.end()) span[net] = {column, column};
        else {
            found->second.first = std::min(found->second.first, column);
            found->second.second = std::max(found->second.second, column);
        }
    };
    for (const auto& finger : placement.fingers) {
        extend(finger.left_net(netlist), finger.gate_column - 1);
        extend(finger.right_net(netlist), finger.gate_column + 1);
        extend(netlist.devices[finger.device].gate, finger.gate_column);
    }
    for (const auto& [net, range] : span) cost += range.second - range.first;
    return cost;
}

}  // namespace

// ---------------------------------------------------------------------------
// Annealing
// ---------------------------------------------------------------------------

Placement place(const Netlist& netlist, const Recipe& recipe, const Frame& frame) {
    Placement current;
    current.fingers = make_fingers(netlist, frame);
    int row_count = static_cast<int>(frame.rows.size());
    pack_rows(current, netlist, row_count);
    double current_cost = placement_cost(current, netlist, frame);

    Placement best = current;
    double best_cost = current_cost;
    std::mt19937 random(recipe.seed);
    auto pick = [&](std::size_t count) { return static_cast<std::size_t>(random() % count); };

    std::size_t count = current.fingers.size();
    long iterations = static_cast<long>(std::min<std::size_t>(200000, 4000 * count));
    double temperature = 8.0;
    double cooling = std::pow(0.02 / temperature, 1.0 / std::max(1L, iterations));

    for (long step = 0; step < iterations; ++step, temperature *= cooling) {
        Placement candidate = current;
        auto& fingers = candidate.fingers;
        auto first = pick(count);
        switch (random() % 3) {
        case 0:
            fingers[first].flipped = !fingers[first].flipped;
            break;
        case 1: {
            auto second = pick(count);
            if (fingers[second].row != fingers[first].row) continue;
            std::swap(fingers[first], fingers[second]);
            break;
        }
        default: {
            auto target = pick(count);
            auto moved = fingers[first];
            fingers.erase(fingers.begin() + static_cast<long>(first));
            fingers.insert(fingers.begin() + static_cast<long>(std::min(target, fingers.size())), moved);
            break;
        }
        }
        pack_rows(candidate, netlist, row_count);
        double cost = placement_cost(candidate, netlist, frame);
        double accept = std::exp((current_cost - cost) / temperature);
        double draw = static_cast<double>(random()) / static_cast<double>(std::mt19937::max());
        if (cost <= current_cost || draw < accept) {
            current = std::move(candidate);
            current_cost = cost;
            if (cost < best_cost) {
                best = current;
                best_cost = cost;
            }
        }
    }
    return best;
}

}  // namespace thx
