// ---------------------------------------------------------------------------
// router.cpp
// A* search with negotiated rip-up and reroute
// ---------------------------------------------------------------------------
#include "router.hpp"

#include "error.hpp"
#include "rules.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <queue>
#include <set>

namespace thx {

// ---------------------------------------------------------------------------
// Spacing
// ---------------------------------------------------------------------------

double rect_distance(const Rect& first, const Rect& second) {
    Coord dx = std::max<Coord>({0, second.x0 - first.x1, first.x0 - second.x1});
    Coord dy = std::max<Coord>({0, second.y0 - first.y1, first.y0 - second.y1});
    return std::sqrt(static_cast<double>(dx) * dx + static_cast<double>(dy) * dy);
}

namespace {

bool is_wiring(Kind kind) { return kind == Kind::Poly || kind == Kind::Metal1 || kind == Kind::Metal2; }
bool is_cut(Kind kind) { return kind == Kind::DiffusionCont || kind == Kind::PolyCont || kind == Kind::Via1; }

// Required space between two kinds, or -1 where they do not interact.
Coord required_space(Kind first, Kind second) {
    auto pair = [&](Kind a, Kind b) {
        return (first == a && second == b) || (first == b && second == a);
    };
    if (pair(Kind::Metal1, Kind::Metal1)) return rule::m1_space;
    if (pair(Kind::Metal2, Kind::Metal2)) return rule::m2_space;
    if (pair(Kind::Poly, Kind::Poly)) return rule::poly_space;
    if (pair(Kind::Via1, Kind::Via1)) return rule::via1_space;
    if (is_cut(first) && is_cut(second) && first != Kind::Via1 && second != Kind::Via1) return rule::cont_space;
    if (pair(Kind::Poly, Kind::DiffusionCont)) return rule::cont_to_gate;
    if (pair(Kind::Poly, Kind::Activ)) return rule::poly_to_activ;
    if (pair(Kind::PolyCont, Kind::Activ)) return rule::pcont_to_activ;
    return -1;
}

}  // namespace

bool shapes_conflict(const Obstacle& first, const Obstacle& second) {
    Coord space = required_space(first.kind, second.kind);
    if (space < 0) return false;
    if (first.kind == Kind::Metal1 && second.kind == Kind::Metal1 && first.net != second.net &&
        (first.wide || second.wide))
        space = rule::m1_wide_space;

    double distance = rect_distance(first.rect, second.rect);
    bool same_net = !first.net.empty() && first.net == second.net;

    // Same net: touching wires merge, identical cuts are one cut
    if (same_net && first.kind == second.kind) {
        if (is_wiring(first.kind) && distance == 0.0) return false;
        if (is_cut(first.kind) && first.rect == second.rect) return false;
    }
    if (same_net && first.kind == Kind::Poly && second.kind == Kind::DiffusionCont) return false;
    if (same_net && first.kind == Kind::DiffusionCont && second.kind == Kind::Poly) return false;
    return distance < static_cast<double>(space);
}

// ---------------------------------------------------------------------------
// Grid search
// ---------------------------------------------------------------------------

namespace {

constexpr double unreachable = std::numeric_limits<double>::infinity();

struct Layer3 {
    Coord half_width;
    double weight;
};

const Layer3 layer_style[3] = {
    {150, 4.0},                       // poly
    {rule::m1_width / 2, 1.0},        // Metal1
    {rule::m2_width / 2, 2.0},        // Metal2
};

const Kind layer_kind[3] = {Kind::Poly, Kind::Metal1, Kind::Metal2};

constexpr double contact_cost = 600.0;
constexpr double via1_cost = 800.0;

class Search {
public:
    Search(const RouteGrid& grid, const std::vector<Obstacle>& fixed)
        : grid_(grid), fixed_(fixed), nx_(static_cast<int>(grid.xs.size())), ny_(static_cast<int>(grid.ys.size())) {
        history_.assign(static_cast<std::size_t>(3 * nx_ * ny_), 0.0);
    }

    int index(const GridNode& node) const { return (node.layer * ny_ + node.iy) * nx_ + node.ix; }
    GridNode node(int id) const {
        GridNode result;
        result.ix = id % nx_;
        result.iy = (id / nx_) % ny_;
        result.layer = id / (nx_ * ny_);
        return result;
    }
    int size() const { return 3 * nx_ * ny_; }

    bool valid(const GridNode& node) const {
        Coord x = grid_.xs[node.ix], y = grid_.ys[node.iy];
        if (node.layer == 0) {
            if (x < grid_.poly_min_x || x > grid_.poly_max_x) return false;
            return in_poly_band(y);
        }
        if (node.layer == 2) {
            if (std::find(grid_.track_xs.begin(), grid_.track_xs.end(), x) == grid_.track_xs.end()) return false;
            return std::find(grid_.blocked_ys.begin(), grid_.blocked_ys.end(), y) == grid_.blocked_ys.end();
        }
        return true;
    }

    bool in_poly_band(Coord y) const {
        for (const auto& [low, high] : grid_.poly_bands)
            if (y >= low && y <= high) return true;
        return false;
    }

    // Shapes a move adds
    std::vector<Obstacle> move_shapes(const GridNode& from, const GridNode& to, const std::string& net) const {
        std::vector<Obstacle> shapes;
        Coord x0 = grid_.xs[from.ix], y0 = grid_.ys[from.iy];
        Coord x1 = grid_.xs[to.ix], y1 = grid_.ys[to.iy];
        if (from.layer == to.layer) {
            Coord half = layer_style[from.layer].half_width;
            Rect rect{std::min(x0, x1) - half, std::min(y0, y1) - half, std::max(x0, x1) + half, std::max(y0, y1) + half};
            shapes.push_back({layer_kind[from.layer], rect, net, false});
            return shapes;
        }
        int low = std::min(from.layer, to.layer);
        if (low == 0) {
            Coord cut = rule::cont_size / 2;
            Coord cap = cut + rule::m1_endcap_cont;
            Coord pad = cut + rule::poly_over_cont;
            shapes.push_back({Kind::PolyCont, {x0 - cut, y0 - cut, x0 + cut, y0 + cut}, net, false});
            shapes.push_back({Kind::Metal1, {x0 - cut, y0 - cap, x0 + cut, y0 + cap}, net, false});
            shapes.push_back({Kind::Poly, {x0 - pad, y0 - pad, x0 + pad, y0 + pad}, net, false});
        } else {
            for (const auto& shape : via1_shapes(x0, y0, net)) shapes.push_back(shape);
        }
        return shapes;
    }

    static std::vector<Obstacle> via1_shapes(Coord x, Coord y, const std::string& net) {
        Coord cut = rule::via1_size / 2;
        Coord cap = cut + rule::m1_endcap_via1;
        return {
            {Kind::Via1, {x - cut, y - cut, x + cut, y + cut}, net, false},
            {Kind::Metal1, {x - cut - rule::m1_over_via1, y - cap, x + cut + rule::m1_over_via1, y + cap}, net, false},
            {Kind::Metal2, {x - cut - rule::m2_over_via1, y - cap, x + cut + rule::m2_over_via1, y + cap}, net, false},
        };
    }

    static Obstacle access_pad(Coord x, Coord y, const std::string& net) {
        Coord cut = rule::via1_size / 2;
        Coord cap = cut + rule::m1_endcap_via1;
        return {Kind::Metal1, {x - cut - rule::m1_over_via1, y - cap, x + cut + rule::m1_over_via1, y + cap}, net, false};
    }

    // Cost of shapes against fixed shapes, own net and other nets
    double shapes_cost(const std::vector<Obstacle>& shapes, const std::string& net,
                       const std::vector<RoutedNet>& routed, int at, double penalty) const {
        double cost = 0.0;
        // Gaps within one net are closed after routing, so only its cuts are kept apart here.
        auto matters = [&](const Obstacle& shape, const Obstacle& other) {
            return other.net != net || (is_cut(shape.kind) && is_cut(other.kind));
        };
        for (const auto& shape : shapes) {
            for (const auto& other : fixed_)
                if (matters(shape, other) && shapes_conflict(shape, other)) return unreachable;
            for (const auto& other_net : routed) {
                bool own = other_net.net == net;
                for (const auto& other : other_net.shapes) {
                    if (!matters(shape, other) || !shapes_conflict(shape, other)) continue;
                    if (own) return unreachable;
                    cost += penalty * (1.0 + history_[static_cast<std::size_t>(at)]);
                }
            }
        }
        return cost;
    }

    // One connection from the tree to any node of a terminal
    bool connect(const std::vector<int>& tree, const Terminal& terminal, const std::string& net,
                 std::vector<RoutedNet>& routed, std::size_t own, double penalty,
                 std::vector<int>& path, bool& used_pad) const {
        std::vector<double> best(static_cast<std::size_t>(size()), unreachable);
        std::vector<int> parent(static_cast<std::size_t>(size()), -1);
        std::set<int> targets;
        for (const auto& target : terminal.nodes) targets.insert(index(target));

        Coord target_x0 = std::numeric_limits<Coord>::max(), target_x1 = std::numeric_limits<Coord>::min();
        Coord target_y0 = target_x0, target_y1 = target_x1;
        for (const auto& target : terminal.nodes) {
            target_x0 = std::min(target_x0, grid_.xs[target.ix]);
            target_x1 = std::max(target_x1, grid_.xs[target.ix]);
            target_y0 = std::min(target_y0, grid_.ys[target.iy]);
            target_y1 = std::max(target_y1, grid_.ys[target.iy]);
        }
        auto estimate = [&](int id) {
            auto at = node(id);
            Coord x = grid_.xs[at.ix], y = grid_.ys[at.iy];
            Coord dx = std::max<Coord>({0, target_x0 - x, x - target_x1});
            Coord dy = std::max<Coord>({0, target_y0 - y, y - target_y1});
            return static_cast<double>(dx + dy);
        };

        using Entry = std::tuple<double, double, int>;
        std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> open;
        for (int id : tree) {
            best[static_cast<std::size_t>(id)] = 0.0;
            open.emplace(estimate(id), 0.0, id);
        }

        while (!open.empty()) {
            auto [estimated, cost, id] = open.top();
            open.pop();
            (void)estimated;
            if (cost > best[static_cast<std::size_t>(id)]) continue;

            if (targets.count(id)) {
                double pad_cost = 0.0;
                if (terminal.pin_access) {
                    auto at = node(id);
                    std::vector<Obstacle> pad{access_pad(grid_.xs[at.ix], grid_.ys[at.iy], net)};
                    pad_cost = shapes_cost(pad, net, routed, id, penalty);
                }
                if (pad_cost != unreachable) {
                    used_pad = terminal.pin_access;
                    path.clear();
                    for (int step = id; step != -1; step = parent[static_cast<std::size_t>(step)]) path.push_back(step);
                    std::reverse(path.begin(), path.end());
                    return true;
                }
            }

            auto from = node(id);
            std::vector<GridNode> next;
            // Nearest valid node each way, so Metal2 steps from track to track
            for (int delta : {-1, 1}) {
                GridNode step = from;
                for (step.ix += delta; step.ix >= 0 && step.ix < nx_; step.ix += delta)
                    if (valid(step)) {
                        next.push_back(step);
                        break;
                    }
                step = from;
                for (step.iy += delta; step.iy >= 0 && step.iy < ny_; step.iy += delta)
                    if (valid(step)) {
                        next.push_back(step);
                        break;
                    }
                step = from;
                step.layer += delta;
                if (step.layer >= 0 && step.layer < 3) next.push_back(step);
            }
            for (const auto& to : next) {
                if (!valid(to)) continue;
                if (to.layer != from.layer && to.layer + from.layer == 1 && !in_poly_band(grid_.ys[from.iy])) continue;
                int to_id = index(to);
                double base = 0.0;
                if (to.layer == from.layer) {
                    Coord length = std::abs(grid_.xs[to.ix] - grid_.xs[from.ix]) + std::abs(grid_.ys[to.iy] - grid_.ys[from.iy]);
                    base = static_cast<double>(length) * layer_style[to.layer].weight;
                } else {
                    base = std::min(to.layer, from.layer) == 0 ? contact_cost : via1_cost;
                }
                double extra = shapes_cost(move_shapes(from, to, net), net, routed, to_id, penalty);
                if (extra == unreachable) continue;
                double total = cost + base + extra;
                if (total < best[static_cast<std::size_t>(to_id)]) {
                    best[static_cast<std::size_t>(to_id)] = total;
                    parent[static_cast<std::size_t>(to_id)] = id;
                    open.emplace(total + estimate(to_id), total, to_id);
                }
            }
        }
        (void)own;
        return false;
    }

    void add_history(int id, double amount) { history_[static_cast<std::size_t>(id)] += amount; }

    const RouteGrid& grid() const { return grid_; }

private:
    const RouteGrid& grid_;
    const std::vector<Obstacle>& fixed_;
    int nx_, ny_;
    std::vector<double> history_;
};

// Routes one net in place of its previous route
bool route_net(const Search& search, const NetRequest& request, std::vector<RoutedNet>& routed, std::size_t own,
               double penalty, std::vector<std::vector<int>>& node_lists) {
    auto& result = routed[own];
    result = RoutedNet{};
    result.net = request.net;
    node_lists[own].clear();
    if (request.terminals.size() < 2) return true;

    std::vector<int> tree;
    for (const auto& start : request.terminals.front().nodes) {
        if (!search.valid(start)) continue;
        tree.push_back(search.index(start));
    }
    if (tree.empty()) return false;

    for (std::size_t t = 1; t < request.terminals.size(); ++t) {
        std::vector<int> path;
        bool used_pad = false;
        if (!search.connect(tree, request.terminals[t], request.net, routed, own, penalty, path, used_pad)) return false;

        // Straight runs become one wire
        std::vector<int> corners{path.front()};
        for (std::size_t i = 1; i + 1 < path.size(); ++i) {
            auto before = search.node(corners.back());
            auto here = search.node(path[i]);
            auto after = search.node(path[i + 1]);
            bool straight = before.layer == here.layer && here.layer == after.layer &&
                            ((before.ix == here.ix && here.ix == after.ix) || (before.iy == here.iy && here.iy == after.iy));
            if (!straight) corners.push_back(path[i]);
        }
        if (path.size() > 1) corners.push_back(path.back());

        for (std::size_t i = 0; i + 1 < corners.size(); ++i) {
            auto from = search.node(corners[i]);
            auto to = search.node(corners[i + 1]);
            for (auto& shape : search.move_shapes(from, to, request.net)) result.shapes.push_back(shape);
            if (from.layer != to.layer) ++result.vias;
            else result.length += std::abs(search.grid().xs[to.ix] - search.grid().xs[from.ix]) +
                                  std::abs(search.grid().ys[to.iy] - search.grid().ys[from.iy]);
        }
        auto last = search.node(path.back());
        if (used_pad) {
            result.shapes.push_back(Search::access_pad(search.grid().xs[last.ix], search.grid().ys[last.iy], request.net));
            result.pin_nodes.push_back(last);
        }
        for (int id : path) {
            tree.push_back(id);
            node_lists[own].push_back(id);
        }
        // Every node of the reached terminal joins the tree
        for (const auto& member : request.terminals[t].nodes)
            if (!request.terminals[t].pin_access && search.valid(member)) tree.push_back(search.index(member));
    }
    return true;
}

}  // namespace

// ---------------------------------------------------------------------------
// Negotiation
// ---------------------------------------------------------------------------

RouteResult route(const RouteGrid& grid, const std::vector<Obstacle>& fixed,
                  const std::vector<NetRequest>& requests, int max_iterations) {
    Search search(grid, fixed);
    std::vector<RoutedNet> routed(requests.size());
    std::vector<std::vector<int>> node_lists(requests.size());
    std::vector<std::size_t> order(requests.size());
    for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
        return requests[a].terminals.size() > requests[b].terminals.size();
    });

    double penalty = 400.0;
    std::vector<bool> dirty(requests.size(), true);

    for (int iteration = 1; iteration <= max_iterations; ++iteration) {
        for (auto own : order) {
            if (!dirty[own]) continue;
            if (!route_net(search, requests[own], routed, own, penalty, node_lists))
                throw GeneratorError("net " + requests[own].net + " cannot be routed");
        }

        // Conflicts between nets
        std::fill(dirty.begin(), dirty.end(), false);
        bool clean = true;
        for (std::size_t a = 0; a < routed.size(); ++a)
            for (std::size_t b = a + 1; b < routed.size(); ++b)
                for (const auto& first : routed[a].shapes)
                    for (const auto& second : routed[b].shapes)
                        if (shapes_conflict(first, second)) {
                            dirty[a] = dirty[b] = true;
                            clean = false;
                        }
        if (clean) return {routed, iteration};

        for (std::size_t net = 0; net < routed.size(); ++net)
            if (dirty[net])
                for (int id : node_lists[net]) search.add_history(id, 1.0);
        penalty *= 1.6;

        // Nets in conflict go first next time
        std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return dirty[a] && !dirty[b]; });
    }

    std::string names;
    for (std::size_t net = 0; net < routed.size(); ++net)
        if (dirty[net]) names += (names.empty() ? "" : ", ") + requests[net].net;
    throw GeneratorError("routing did not converge in " + std::to_string(max_iterations) +
                         " iterations; nets in conflict: " + names);
}

}  // namespace thx
