// ---------------------------------------------------------------------------
// placer.cpp
// Finger ordering by seeded annealing
// ---------------------------------------------------------------------------
#include "placer.hpp"

#include "error.hpp"
#include "rules.hpp"

#include <algorithm>
#include <array>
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

void order_groups(std::vector<Finger>& fingers) {
    std::stable_sort(fingers.begin(), fingers.end(),
                     [](const Finger& first, const Finger& second) { return first.group < second.group; });
}

std::vector<Finger> make_fingers(const Netlist& netlist, const Frame& frame, const Recipe& recipe) {
    std::vector<Finger> fingers;
    for (int index = 0; index < static_cast<int>(netlist.devices.size()); ++index) {
        const auto& device = netlist.devices[index];
        auto width_text = netlist.source + ":" + std::to_string(device.line) + ": " + shown_name(netlist.name) + ": " +
                          shown_name(device.name) + ": width " + std::to_string(device.width) + " nm ";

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
        while (count <= finger_limit && (device.width / count > room || device.width % (count * rule::grid) != 0))
            ++count;
        if (count > finger_limit && device.width > finger_limit * room)
            throw GeneratorError(width_text + "needs more than " + std::to_string(finger_limit) + " fingers of " +
                                 std::to_string(room) + " nm, the height of its row");
        if (count > finger_limit)
            throw GeneratorError(width_text + "has no split into at most " + std::to_string(finger_limit) +
                                 " equal fingers of " + std::to_string(room) + " nm or less on the 5 nm grid");
        Coord finger_width = device.width / count;
        if (finger_width < tmpl::least_finger_width)
            throw GeneratorError(width_text + "folds into " + std::to_string(count) + " fingers of " +
                                 std::to_string(finger_width) + " nm, below the " +
                                 std::to_string(tmpl::least_finger_width) + " nm least width of a finger");
        int group = 0;
        for (int rank = 0; rank < static_cast<int>(recipe.groups.size()); ++rank) {
            const auto& members = recipe.groups[static_cast<std::size_t>(rank)].second;
            if (std::count(members.begin(), members.end(), device.name)) group = rank;
        }
        for (int i = 0; i < count; ++i)
            fingers.push_back({index, row, finger_width, false, 0, gate_reach(device.length), device.length, group});
    }
    order_groups(fingers);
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

constexpr Coord wanted_distance = 2000;

// The annealing's cost, with names turned into numbers once, because the
// string compares of the plain functions above dominated its run time.
class CostModel {
public:
    CostModel(const Netlist& netlist, const Recipe& recipe, const Frame& frame)
        : netlist_(netlist), recipe_(recipe), frame_(frame) {
        std::map<std::string, int> ids;
        auto id_of = [&](const std::string& net) { return ids.emplace(net, static_cast<int>(ids.size())).first->second; };
        for (const auto& device : netlist.devices) {
            terminals_.push_back({id_of(device.source), id_of(device.gate), id_of(device.drain)});
        }
        net_count_ = static_cast<int>(ids.size());
        for (const auto& [net, id] : ids) sorted_nets_.push_back(id);

        auto device_index = [&](const std::string& name) {
            return static_cast<int>(netlist.find_device(name) - netlist.devices.data());
        };
        for (std::size_t pair = 0; pair < recipe.twins.size(); ++pair) {
            twins_.emplace_back(device_index(recipe.twins[pair].first), device_index(recipe.twins[pair].second));
            const auto& latch = pair < recipe.twin_latches.size() ? recipe.twin_latches[pair] : std::string();
            std::vector<bool> member;
            for (const auto& device : netlist.devices) member.push_back(device.name.rfind(latch, 0) == 0);
            in_latch_.push_back(member);
        }
        for (const auto& state : recipe.states) {
            std::vector<int> row;
            for (const auto& device : netlist.devices) row.push_back(conduction(device, state));
            conduction_.push_back(row);
        }
        for (const auto& [first, second] : recipe.keep_apart) {
            auto first_id = ids.find(first), second_id = ids.find(second);
            keep_apart_.emplace_back(first_id == ids.end() ? -1 : first_id->second,
                                     second_id == ids.end() ? -1 : second_id->second);
        }
    }

    double cost(const Placement& placement) const {
        const auto& fingers = placement.fingers;
        std::vector<std::vector<int>> by_device(netlist_.devices.size());
        for (int index = 0; index < static_cast<int>(fingers.size()); ++index)
            by_device[static_cast<std::size_t>(fingers[static_cast<std::size_t>(index)].device)].push_back(index);
        std::vector<Rect> channels;
        for (const auto& finger : fingers) channels.push_back(channel_of(finger, frame_));

        double total = 10.0 * placement.columns;

        // Twins: separation is hard, distance and keep-apart nets are soft
        int faults = 0;
        for (std::size_t state = 0; state < conduction_.size(); ++state) {
            const auto& on = conduction_[state];
            for (std::size_t pair = 0; pair < twins_.size(); ++pair) {
                auto [first, second] = twins_[pair];
                if (on[static_cast<std::size_t>(first)] != 0 || on[static_cast<std::size_t>(second)] != 0) continue;
                bool separated = true;
                for (int one : by_device[static_cast<std::size_t>(first)])
                    for (int other : by_device[static_cast<std::size_t>(second)]) {
                        const Rect& a = channels[static_cast<std::size_t>(one)];
                        const Rect& b = channels[static_cast<std::size_t>(other)];
                        Coord ax = (a.x0 + a.x1) / 2, ay = (a.y0 + a.y1) / 2;
                        Coord bx = (b.x0 + b.x1) / 2, by = (b.y0 + b.y1) / 2;
                        bool crossed = false;
                        for (int index = 0; index < static_cast<int>(fingers.size()) && !crossed; ++index) {
                            if (index == one || index == other) continue;
                            auto device = static_cast<std::size_t>(fingers[static_cast<std::size_t>(index)].device);
                            if (on[device] != 1 || !in_latch_[pair][device]) continue;
                            crossed = segment_crosses(ax, ay, bx, by, channels[static_cast<std::size_t>(index)]);
                        }
                        separated &= crossed;
                    }
                if (!separated) ++faults;
            }
        }
        total += 500.0 * faults;
        if (!twins_.empty()) {
            Coord least = std::numeric_limits<Coord>::max();
            for (auto [first, second] : twins_)
                for (int one : by_device[static_cast<std::size_t>(first)])
                    for (int other : by_device[static_cast<std::size_t>(second)]) {
                        auto distance = std::llround(rect_distance(channels[static_cast<std::size_t>(one)],
                                                                   channels[static_cast<std::size_t>(other)]));
                        least = std::min(least, static_cast<Coord>(distance));
                    }
            if (least < wanted_distance) total += static_cast<double>(wanted_distance - least) / 200.0;
        }
        for (auto [first, second] : keep_apart_) {
            Coord apart = net_distance(placement, channels, first, second);
            if (apart < wanted_distance) total += static_cast<double>(wanted_distance - apart) / 100.0;
        }

        // Split gate columns within a band
        std::map<std::pair<int, int>, int> first_gate;
        for (const auto& finger : fingers) {
            int gate = terminals_[static_cast<std::size_t>(finger.device)][1];
            auto [found, fresh] = first_gate.emplace(std::make_pair(frame_.rows[finger.row].band, finger.gate_column), gate);
            if (!fresh && found->second != gate) total += 15.0;
        }

        // Column span of each net
        std::vector<std::pair<int, int>> span(static_cast<std::size_t>(net_count_), {1 << 30, -(1 << 30)});
        auto extend = [&](int net, int column) {
            auto& range = span[static_cast<std::size_t>(net)];
            range.first = std::min(range.first, column);
            range.second = std::max(range.second, column);
        };
        for (const auto& finger : fingers) {
            const auto& ends = terminals_[static_cast<std::size_t>(finger.device)];
            extend(finger.flipped ? ends[2] : ends[0], finger.gate_column - finger.reach);
            extend(finger.flipped ? ends[0] : ends[2], finger.gate_column + finger.reach);
            extend(ends[1], finger.gate_column);
        }
        for (int net : sorted_nets_) {
            const auto& range = span[static_cast<std::size_t>(net)];
            if (range.first <= range.second) total += range.second - range.first;
        }
        return total;
    }

private:
    // Least distance between the diffusion columns of two nets
    Coord net_distance(const Placement& placement, const std::vector<Rect>& channels, int first, int second) const {
        Coord least = std::numeric_limits<Coord>::max();
        auto boxes = [&](int net) {
            std::vector<Rect> found;
            for (std::size_t index = 0; index < placement.fingers.size(); ++index) {
                const auto& finger = placement.fingers[index];
                const auto& ends = terminals_[static_cast<std::size_t>(finger.device)];
                const Rect& channel = channels[index];
                for (int side : {-1, 1}) {
                    int terminal = (side < 0) != finger.flipped ? ends[0] : ends[2];
                    if (terminal != net) continue;
                    Coord x = (finger.gate_column + side * finger.reach) * tmpl::column_pitch;
                    found.push_back({x - rule::cont_size / 2, channel.y0, x + rule::cont_size / 2, channel.y1});
                }
            }
            return found;
        };
        auto first_boxes = boxes(first), second_boxes = boxes(second);
        for (const auto& a : first_boxes)
            for (const auto& b : second_boxes)
                least = std::min(least, static_cast<Coord>(std::llround(rect_distance(a, b))));
        return least;
    }

    const Netlist& netlist_;
    const Recipe& recipe_;
    const Frame& frame_;
    std::vector<std::array<int, 3>> terminals_;       // source, gate and drain net of each device
    int net_count_ = 0;
    std::vector<int> sorted_nets_;                    // net numbers in name order
    std::vector<std::pair<int, int>> twins_;
    std::vector<std::vector<bool>> in_latch_;         // each pair's latch members
    std::vector<std::vector<int>> conduction_;        // each state's conduction of each device
    std::vector<std::pair<int, int>> keep_apart_;
};

}  // namespace

// ---------------------------------------------------------------------------
// Annealing
// ---------------------------------------------------------------------------

Placement place(const Netlist& netlist, const Recipe& recipe, const Frame& frame) {
    Placement current;
    current.fingers = make_fingers(netlist, frame, recipe);
    int row_count = static_cast<int>(frame.rows.size());
    pack_rows(current, netlist, row_count);
    CostModel model(netlist, recipe, frame);
    double current_cost = model.cost(current);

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
        order_groups(candidate.fingers);
        pack_rows(candidate, netlist, row_count);
        double cost = model.cost(candidate);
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
