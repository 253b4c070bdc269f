// ---------------------------------------------------------------------------
// router.cpp
// A* search with negotiated rip-up and reroute
// ---------------------------------------------------------------------------
#include "router.hpp"

#include "error.hpp"
#include "rules.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <queue>
#include <random>
#include <set>
#include <unordered_map>

namespace thx {

// ---------------------------------------------------------------------------
// Spacing
// ---------------------------------------------------------------------------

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

// Buckets of shapes on a coarse grid, for the spacing queries
class ShapeIndex {
public:
    void clear() {
        buckets_.clear();
        marks_.clear();
    }

    void insert(const Obstacle* shape) {
        int id = static_cast<int>(marks_.size());
        marks_.push_back(0);
        for_buckets(shape->rect, [&](long long key) { buckets_[key].push_back({shape, id}); });
    }

    // Each shape once, though it may sit in several buckets
    template <typename Visit>
    void visit(const Rect& rect, Visit&& visit_one) const {
        ++visit_count_;
        for_buckets(rect, [&](long long key) {
            auto found = buckets_.find(key);
            if (found == buckets_.end()) return;
            for (const auto& [shape, id] : found->second) {
                if (marks_[static_cast<std::size_t>(id)] == visit_count_) continue;
                marks_[static_cast<std::size_t>(id)] = visit_count_;
                visit_one(*shape);
            }
        });
    }

private:
    static constexpr Coord bucket = 1000;
    static constexpr Coord reach = keep_apart_space;   // beyond every spacing that is looked up

    template <typename Each>
    static void for_buckets(const Rect& rect, Each&& each) {
        auto cell = [](Coord value) { return static_cast<long long>(std::floor(static_cast<double>(value) / bucket)); };
        for (long long x = cell(rect.x0 - reach); x <= cell(rect.x1 + reach); ++x)
            for (long long y = cell(rect.y0 - reach); y <= cell(rect.y1 + reach); ++y)
                each(x * 1000003LL + y);
    }

    std::unordered_map<long long, std::vector<std::pair<const Obstacle*, int>>> buckets_;
    mutable std::vector<unsigned> marks_;
    mutable unsigned visit_count_ = 0;
};

class Search {
public:
    Search(const RouteGrid& grid, const std::vector<Obstacle>& fixed,
           const std::vector<std::pair<std::string, std::string>>& keep_apart)
        : grid_(grid), fixed_(fixed), nx_(static_cast<int>(grid.xs.size())), ny_(static_cast<int>(grid.ys.size())) {
        history_.assign(static_cast<std::size_t>(3 * nx_ * ny_), 0.0);
        for (const auto& shape : fixed_) fixed_index_.insert(&shape);
        for (const auto& [first, second] : keep_apart) {
            partners_.insert({first, second});
            partners_.insert({second, first});
        }
    }

    // Soft cost of metal near a keep-apart partner
    double partner_cost(const Obstacle& shape, const Obstacle& other, const std::string& net) const {
        if (shape.kind != other.kind || (shape.kind != Kind::Metal1 && shape.kind != Kind::Metal2)) return 0.0;
        if (partners_.empty() || other.net.empty() || other.net == net) return 0.0;
        if (rect_distance(shape.rect, other.rect) >= static_cast<double>(keep_apart_space)) return 0.0;
        return partners_.count({net, other.net}) ? partner_penalty : 0.0;
    }

    // Shapes of the other nets, indexed before a net is routed
    void index_others(const std::vector<RoutedNet>& routed, std::size_t own) {
        routed_index_.clear();
        for (std::size_t net = 0; net < routed.size(); ++net)
            if (net != own)
                for (const auto& shape : routed[net].shapes) routed_index_.insert(&shape);
    }

    // Shapes of the net being routed, indexed before each connection
    void index_own(const RoutedNet& own) {
        own_index_.clear();
        for (const auto& shape : own.shapes) own_index_.insert(&shape);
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
            if (!grid_.track_ys.empty() &&
                std::find(grid_.track_ys.begin(), grid_.track_ys.end(), y) == grid_.track_ys.end())
                return false;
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
            // Metal2 end caps point along x, because horizontal tracks are the tight ones
            {Kind::Metal2, {x - cut - rule::m2_endcap_via1, y - cut - rule::m2_over_via1,
                            x + cut + rule::m2_endcap_via1, y + cut + rule::m2_over_via1}, net, false},
        };
    }

    // Metal2 room over a pin's access point, so the block's router can drop
    // its Via1 there; it conflicts with every net's Metal2, the pin's own too.
    static Obstacle access_keep_out(Coord x, Coord y) {
        Coord cut = rule::via1_size / 2;
        return {Kind::Metal2, {x - cut - rule::m2_endcap_via1, y - cut - rule::m2_over_via1,
                               x + cut + rule::m2_endcap_via1, y + cut + rule::m2_over_via1}, "", false, true};
    }

    static Obstacle access_pad(Coord x, Coord y, const std::string& net) {
        Coord cut = rule::via1_size / 2;
        Coord cap = cut + rule::m1_endcap_via1;
        return {Kind::Metal1, {x - cut - rule::m1_over_via1, y - cap, x + cut + rule::m1_over_via1, y + cap}, net, false};
    }

    // Cost of shapes against fixed shapes, own net and other nets
    double shapes_cost(const std::vector<Obstacle>& shapes, const std::string& net, int at, double penalty) const {
        double cost = 0.0;
        // Gaps within one net are closed after routing, so only its cuts are kept apart here.
        auto matters = [&](const Obstacle& shape, const Obstacle& other) {
            return other.keep_out || shape.keep_out || other.net != net || (is_cut(shape.kind) && is_cut(other.kind));
        };
        bool blocked = false;
        for (const auto& shape : shapes) {
            fixed_index_.visit(shape.rect, [&](const Obstacle& other) {
                if (matters(shape, other) && shapes_conflict(shape, other)) blocked = true;
                cost += partner_cost(shape, other, net);
            });
            if (blocked) return unreachable;
            auto against = [&](const Obstacle& other) {
                cost += partner_cost(shape, other, net);
                if (!matters(shape, other) || !shapes_conflict(shape, other)) return;
                if (other.net == net || other.keep_out) blocked = true;
                else cost += penalty * (1.0 + history_[static_cast<std::size_t>(at)]);
            };
            routed_index_.visit(shape.rect, against);
            own_index_.visit(shape.rect, against);
            if (blocked) return unreachable;
        }
        return cost;
    }

    // One connection from the tree to any node of a terminal
    bool connect(const std::vector<int>& tree, const Terminal& terminal, const std::string& net, double penalty,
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
                    int before = parent[static_cast<std::size_t>(id)];
                    std::vector<Obstacle> pad{access_pad(grid_.xs[at.ix], grid_.ys[at.iy], net),
                                              access_keep_out(grid_.xs[at.ix], grid_.ys[at.iy])};
                    pad_cost = before != -1 && node(before).layer != at.layer
                                   ? unreachable
                                   : shapes_cost(pad, net, id, penalty);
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
                auto shapes = move_shapes(from, to, net);
                if (to.layer != from.layer && cut_near_path(shapes.front(), id, parent)) continue;
                double extra = shapes_cost(shapes, net, to_id, penalty);
                if (extra == unreachable) continue;
                double total = cost + base + extra;
                if (total < best[static_cast<std::size_t>(to_id)]) {
                    best[static_cast<std::size_t>(to_id)] = total;
                    parent[static_cast<std::size_t>(to_id)] = id;
                    open.emplace(total + estimate(to_id), total, to_id);
                }
            }
        }
        return false;
    }

    // A new cut too near one that the same path already made
    bool cut_near_path(const Obstacle& cut, int id, const std::vector<int>& parent) const {
        for (int step = id; step != -1 && parent[static_cast<std::size_t>(step)] != -1;
             step = parent[static_cast<std::size_t>(step)]) {
            auto here = node(step);
            auto before = node(parent[static_cast<std::size_t>(step)]);
            if (here.layer == before.layer) continue;
            auto earlier = move_shapes(before, here, cut.net).front();
            if (shapes_conflict(cut, earlier)) return true;
        }
        return false;
    }

    void add_history(int id, double amount) { history_[static_cast<std::size_t>(id)] += amount; }

    const RouteGrid& grid() const { return grid_; }

private:
    const RouteGrid& grid_;
    const std::vector<Obstacle>& fixed_;
    ShapeIndex fixed_index_;
    ShapeIndex routed_index_;
    ShapeIndex own_index_;
    std::set<std::pair<std::string, std::string>> partners_;
    static constexpr double partner_penalty = 300.0;
    int nx_, ny_;
    std::vector<double> history_;
};

// Routes one net in place of its previous route
bool route_net(Search& search, const NetRequest& request, std::vector<RoutedNet>& routed, std::size_t own,
               double penalty) {
    auto& result = routed[own];
    result = RoutedNet{};
    result.net = request.net;
    if (request.terminals.size() < 2) return true;

    search.index_others(routed, own);
    std::vector<int> tree;
    for (const auto& start : request.terminals.front().nodes) {
        if (!search.valid(start)) continue;
        tree.push_back(search.index(start));
    }
    if (tree.empty()) return false;

    for (std::size_t t = 1; t < request.terminals.size(); ++t) {
        std::vector<int> path;
        bool used_pad = false;
        search.index_own(result);
        if (!search.connect(tree, request.terminals[t], request.net, penalty, path, used_pad)) return false;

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
            for (auto& shape : search.move_shapes(from, to, request.net)) {
                result.shapes.push_back(shape);
                result.shape_nodes.push_back(corners[i + 1]);
            }
            if (from.layer != to.layer) ++result.vias;
            else result.length += std::abs(search.grid().xs[to.ix] - search.grid().xs[from.ix]) +
                                  std::abs(search.grid().ys[to.iy] - search.grid().ys[from.iy]);
        }
        auto last = search.node(path.back());
        if (used_pad) {
            result.shapes.push_back(Search::access_pad(search.grid().xs[last.ix], search.grid().ys[last.iy], request.net));
            result.shape_nodes.push_back(path.back());
            result.shapes.push_back(Search::access_keep_out(search.grid().xs[last.ix], search.grid().ys[last.iy]));
            result.shape_nodes.push_back(path.back());
            result.pin_nodes.push_back(last);
        }
        tree.insert(tree.end(), path.begin(), path.end());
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
                  const std::vector<NetRequest>& requests,
                  const std::vector<std::pair<std::string, std::string>>& keep_apart, int max_iterations) {
    Search search(grid, fixed, keep_apart);
    std::vector<RoutedNet> routed(requests.size());
    std::vector<std::size_t> order(requests.size());
    for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
        return requests[a].terminals.size() > requests[b].terminals.size();
    });

    double penalty = 400.0;
    std::vector<bool> dirty(requests.size(), true);
    std::mt19937 shuffle(1);
    int fewest = std::numeric_limits<int>::max();
    int stalled = 0;
    bool trace = std::getenv("THXGEN_TRACE") != nullptr;

    for (int iteration = 1; iteration <= max_iterations; ++iteration) {
        for (auto own : order) {
            if (!route_net(search, requests[own], routed, own, penalty))
                throw GeneratorError("net " + requests[own].net + " cannot be routed");
        }

        // Conflicts between nets, with history where they happened
        std::fill(dirty.begin(), dirty.end(), false);
        bool clean = true;
        int pairs = 0;
        for (std::size_t a = 0; a < routed.size(); ++a)
            for (std::size_t b = a + 1; b < routed.size(); ++b)
                for (std::size_t i = 0; i < routed[a].shapes.size(); ++i)
                    for (std::size_t j = 0; j < routed[b].shapes.size(); ++j)
                        if (shapes_conflict(routed[a].shapes[i], routed[b].shapes[j])) {
                            if (trace) {
                                auto text = [](const RoutedNet& net, const Obstacle& shape) {
                                    char line[160];
                                    std::snprintf(line, sizeof line, "%s kind %d (%lld %lld %lld %lld)", net.net.c_str(),
                                                  static_cast<int>(shape.kind), static_cast<long long>(shape.rect.x0),
                                                  static_cast<long long>(shape.rect.y0), static_cast<long long>(shape.rect.x1),
                                                  static_cast<long long>(shape.rect.y1));
                                    return std::string(line);
                                };
                                std::fprintf(stderr, "  %s / %s\n", text(routed[a], routed[a].shapes[i]).c_str(),
                                             text(routed[b], routed[b].shapes[j]).c_str());
                            }
                            dirty[a] = dirty[b] = true;
                            clean = false;
                            ++pairs;
                            search.add_history(routed[a].shape_nodes[i], 1.0);
                            search.add_history(routed[b].shape_nodes[j], 1.0);
                        }
        // A net's own Metal2 must stay off the room kept over its pin
        for (std::size_t a = 0; a < routed.size(); ++a)
            for (const auto& room : routed[a].shapes) {
                if (!room.keep_out) continue;
                for (const auto& shape : routed[a].shapes)
                    if (!shape.keep_out && shape.kind == Kind::Metal2 && shapes_conflict(room, shape)) {
                        dirty[a] = true;
                        clean = false;
                        ++pairs;
                    }
            }
        if (trace) std::fprintf(stderr, "thxgen: routing iteration %d, %d conflicting shape pairs\n", iteration, pairs);
        if (clean) return {routed, iteration};

        penalty = std::min(penalty * 1.3, 2.0e5);

        // Nets in conflict go first next time; a stalled search starts over
        // in a shuffled order, with a fixed seed, and keeps its history.
        int conflicts = 0;
        for (bool net_dirty : dirty) conflicts += net_dirty;
        if (conflicts < fewest) {
            fewest = conflicts;
            stalled = 0;
        } else if (++stalled >= 15) {
            for (std::size_t i = order.size(); i > 1; --i) std::swap(order[i - 1], order[shuffle() % i]);
            penalty = 400.0;
            stalled = 0;
            fewest = std::numeric_limits<int>::max();
        }
        std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return dirty[a] && !dirty[b]; });
    }

    std::string names;
    for (std::size_t net = 0; net < routed.size(); ++net)
        if (dirty[net]) names += (names.empty() ? "" : ", ") + requests[net].net;
    throw GeneratorError("routing did not converge in " + std::to_string(max_iterations) +
                         " iterations; nets in conflict: " + names);
}

}  // namespace thx
