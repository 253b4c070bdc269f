// ---------------------------------------------------------------------------
// placer.cpp
// Finger ordering by seeded annealing
// ---------------------------------------------------------------------------
#include "placer.hpp"

#include "error.hpp"
#include "rules.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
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

int gate_reach(Coord length) {
    Coord needed = length / 2 + rule::cont_to_gate + rule::cont_size / 2;
    int reach = static_cast<int>((needed + tmpl::column_pitch - 1) / tmpl::column_pitch);
    return reach % 2 == 1 ? reach : reach + 1;
}

std::vector<Finger> make_fingers(const Netlist& netlist, const Frame& frame, const Recipe& recipe) {
    std::vector<Finger> fingers;
    for (int index = 0; index < static_cast<int>(netlist.devices.size()); ++index) {
        const auto& device = netlist.devices[index];
        if (device.length < tmpl::gate_length || device.length % rule::grid != 0)
            throw GeneratorError(device.name + ": gate length " + std::to_string(device.length) +
                                 " nm is below Gat.a3 or off the 5 nm grid");

        // Row of the device's type in its band
        int band = std::count(recipe.upper.begin(), recipe.upper.end(), device.name) ? 1 : 0;
        int row = -1;
        for (int candidate = 0; candidate < static_cast<int>(frame.rows.size()); ++candidate)
            if (frame.rows[candidate].type == device.type && frame.rows[candidate].band == band) {
                row = candidate;
                break;
            }
        if (row < 0) throw GeneratorError(device.name + ": no row for it in band " + std::to_string(band));
        const auto& frame_row = frame.rows[row];
        Coord room = frame_row.active_high - frame_row.active_low;

        // Fewest fingers that fit the row and stay on the grid
        int count = device.fingers;
        while (count <= 64 && (device.width / count > room || device.width % (count * rule::grid) != 0)) ++count;
        if (count > 64 || device.width % count != 0)
            throw GeneratorError(device.name + ": width " + std::to_string(device.width) +
                                 " nm does not split into equal fingers on the 5 nm grid");
        Coord finger_width = device.width / count;
        if (finger_width < rule::act_width)
            throw GeneratorError(device.name + ": finger width " + std::to_string(finger_width) + " nm is below Act.a");
        if (finger_width % rule::grid != 0)
            throw GeneratorError(device.name + ": finger width " + std::to_string(finger_width) + " nm is off the 5 nm grid");
        for (int i = 0; i < count; ++i)
            fingers.push_back({index, row, finger_width, false, 0, gate_reach(device.length), device.length});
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
            // A shared diffusion is one column; a break leaves one empty column
            if (!previous) finger.gate_column = finger.reach;
            else if (finger.left_net(netlist) == previous->right_net(netlist))
                finger.gate_column = previous->gate_column + previous->reach + finger.reach;
            else finger.gate_column = previous->gate_column + previous->reach + 2 + finger.reach;
            placement.columns = std::max(placement.columns, finger.gate_column + finger.reach + 1);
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

// ---------------------------------------------------------------------------
// Twin separation
// ---------------------------------------------------------------------------

Rect channel_of(const Finger& finger, const Frame& frame) {
    const auto& row = frame.rows[static_cast<std::size_t>(finger.row)];
    Coord low = row.grows_up ? row.active_low : row.active_high - finger.width;
    Coord x = finger.gate_column * tmpl::column_pitch;
    Coord length = finger.length > 0 ? finger.length : tmpl::gate_length;
    return {x - length / 2, low, x + length / 2, low + finger.width};
}

bool segment_crosses(Coord x0, Coord y0, Coord x1, Coord y1, const Rect& rect) {
    // Liang-Barsky clip against the open rectangle
    double start = 0.0, end = 1.0;
    double dx = static_cast<double>(x1 - x0), dy = static_cast<double>(y1 - y0);
    const double p[4] = {-dx, dx, -dy, dy};
    const double q[4] = {static_cast<double>(x0 - rect.x0), static_cast<double>(rect.x1 - x0),
                         static_cast<double>(y0 - rect.y0), static_cast<double>(rect.y1 - y0)};
    for (int i = 0; i < 4; ++i) {
        if (p[i] == 0.0) {
            if (q[i] <= 0.0) return false;
            continue;
        }
        double t = q[i] / p[i];
        if (p[i] < 0.0) start = std::max(start, t);
        else end = std::min(end, t);
        if (start >= end) return false;
    }
    return end - start > 0.0;
}

namespace {

// Conduction of a device in a stored state: 1 on, 0 off, -1 unknown
int conduction(const Device& device, const std::vector<std::pair<std::string, int>>& state) {
    for (const auto& [net, value] : state)
        if (net == device.gate) return device.type == DeviceType::Nmos ? value : 1 - value;
    return -1;
}

}  // namespace

std::vector<TwinFault> twin_faults(const Placement& placement, const Netlist& netlist, const Recipe& recipe,
                                   const Frame& frame) {
    std::vector<TwinFault> faults;
    auto fingers_of = [&](const std::string& name) {
        std::vector<const Finger*> found;
        for (const auto& finger : placement.fingers)
            if (netlist.devices[static_cast<std::size_t>(finger.device)].name == name) found.push_back(&finger);
        return found;
    };
    for (int state = 0; state < static_cast<int>(recipe.states.size()); ++state) {
        const auto& values = recipe.states[static_cast<std::size_t>(state)];
        for (std::size_t pair = 0; pair < recipe.twins.size(); ++pair) {
            const auto& [first, second] = recipe.twins[pair];
            const auto& latch = pair < recipe.twin_latches.size() ? recipe.twin_latches[pair] : std::string();
            if (conduction(*netlist.find_device(first), values) != 0 ||
                conduction(*netlist.find_device(second), values) != 0)
                continue;
            bool separated = true;
            for (const auto* one : fingers_of(first))
                for (const auto* other : fingers_of(second)) {
                    Rect a = channel_of(*one, frame), b = channel_of(*other, frame);
                    Coord ax = (a.x0 + a.x1) / 2, ay = (a.y0 + a.y1) / 2;
                    Coord bx = (b.x0 + b.x1) / 2, by = (b.y0 + b.y1) / 2;
                    bool crossed = false;
                    for (const auto& finger : placement.fingers) {
                        if (&finger == one || &finger == other) continue;
                        const auto& device = netlist.devices[static_cast<std::size_t>(finger.device)];
                        if (conduction(device, values) != 1 || device.name.rfind(latch, 0) != 0) continue;
                        crossed |= segment_crosses(ax, ay, bx, by, channel_of(finger, frame));
                    }
                    separated &= crossed;
                }
            if (!separated) faults.push_back({first, second, state});
        }
    }
    return faults;
}

Coord least_twin_distance(const Placement& placement, const Netlist& netlist, const Recipe& recipe,
                          const Frame& frame) {
    Coord least = std::numeric_limits<Coord>::max();
    for (const auto& [first, second] : recipe.twins)
        for (const auto& one : placement.fingers)
            for (const auto& other : placement.fingers) {
                if (netlist.devices[static_cast<std::size_t>(one.device)].name != first ||
                    netlist.devices[static_cast<std::size_t>(other.device)].name != second)
                    continue;
                auto distance = std::llround(rect_distance(channel_of(one, frame), channel_of(other, frame)));
                least = std::min(least, static_cast<Coord>(distance));
            }
    return least;
}

namespace {

// Least distance between the diffusion columns of two nets
Coord net_distance(const Placement& placement, const Netlist& netlist, const Frame& frame,
                   const std::string& first, const std::string& second) {
    Coord least = std::numeric_limits<Coord>::max();
    auto boxes = [&](const std::string& net) {
        std::vector<Rect> found;
        for (const auto& finger : placement.fingers) {
            Rect channel = channel_of(finger, frame);
            for (int side : {-1, 1}) {
                const auto& terminal = side < 0 ? finger.left_net(netlist) : finger.right_net(netlist);
                if (terminal != net) continue;
                Coord x = (finger.gate_column + side * finger.reach) * tmpl::column_pitch;
                found.push_back({x - rule::cont_size / 2, channel.y0, x + rule::cont_size / 2, channel.y1});
            }
        }
        return found;
    };
    for (const auto& a : boxes(first))
        for (const auto& b : boxes(second)) least = std::min(least, static_cast<Coord>(std::llround(rect_distance(a, b))));
    return least;
}

constexpr Coord wanted_distance = 2000;

double placement_cost(const Placement& placement, const Netlist& netlist, const Recipe& recipe, const Frame& frame) {
    double cost = 10.0 * placement.columns;

    // Twins: separation is hard, distance and keep-apart nets are soft
    cost += 500.0 * static_cast<double>(twin_faults(placement, netlist, recipe, frame).size());
    if (!recipe.twins.empty()) {
        Coord twin = least_twin_distance(placement, netlist, recipe, frame);
        if (twin < wanted_distance) cost += static_cast<double>(wanted_distance - twin) / 200.0;
    }
    for (const auto& [first, second] : recipe.keep_apart) {
        Coord apart = net_distance(placement, netlist, frame, first, second);
        if (apart < wanted_distance) cost += static_cast<double>(wanted_distance - apart) / 100.0;
    }

    // Split gate columns within a band
    std::map<std::pair<int, int>, std::vector<std::string>> gates;
    for (const auto& finger : placement.fingers)
        gates[{frame.rows[finger.row].band, finger.gate_column}].push_back(netlist.devices[finger.device].gate);
    for (const auto& [where, nets] : gates)
        for (std::size_t i = 1; i < nets.size(); ++i)
            if (nets[i] != nets[0]) cost += 15.0;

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
        extend(finger.left_net(netlist), finger.gate_column - finger.reach);
        extend(finger.right_net(netlist), finger.gate_column + finger.reach);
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
    current.fingers = make_fingers(netlist, frame, recipe);
    int row_count = static_cast<int>(frame.rows.size());
    pack_rows(current, netlist, row_count);
    double current_cost = placement_cost(current, netlist, recipe, frame);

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
        double cost = placement_cost(candidate, netlist, recipe, frame);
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

    // A twin pair that the annealing could not separate stops the build
    auto faults = twin_faults(best, netlist, recipe, frame);
    if (!faults.empty())
        throw GeneratorError(recipe.cell + ": twin pair " + faults.front().first + "/" + faults.front().second +
                             " has no ON transistor between them in stored state " +
                             std::to_string(faults.front().state + 1));
    return best;
}

}  // namespace thx
