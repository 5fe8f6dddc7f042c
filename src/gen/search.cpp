#include "search.hpp"

#include <algorithm>
#include <climits>
#include <cstdlib>
#include <queue>
#include <tuple>

namespace gasc {

namespace {

int layer_slot(Layer layer) { return layer == Layer::Li ? 0 : layer == Layer::Mcon ? 1 : 2; }

}  // namespace

void Occupancy::file(const Shape &shape, int net) {
    auto &list = buckets_[layer_slot(shape.layer)];
    int first = std::max(0, shape.rect.x0 / bucket), last = std::max(0, (shape.rect.x1 - 1) / bucket);
    int low = std::clamp(shape.rect.y0 / bucket, 0, bucket_rows - 1);
    int high = std::clamp((shape.rect.y1 - 1) / bucket, 0, bucket_rows - 1);
    if (int(list.size()) <= (last + 1) * bucket_rows) list.resize((last + 1) * bucket_rows);
    for (int b = first; b <= last; b++) {
        for (int row = low; row <= high; row++) list[b * bucket_rows + row].push_back({shape.layer, shape.rect, net});
    }
}

void Occupancy::add(int net, const std::vector<Wire> &wires) {
    std::vector<Wire> &list = by_net_[net];
    list.insert(list.end(), wires.begin(), wires.end());
    if (stale_) return;
    for (const Wire &wire : wires) file(wire.shape, net);
}

// a removal files every wire again when the next query comes
void Occupancy::remove(int net) {
    if (by_net_.erase(net)) stale_ = true;
}

bool Occupancy::clashes(Layer layer, const Rect &rect, int net, std::vector<int> &nets) const {
    if (stale_) {
        auto *self = const_cast<Occupancy *>(this);
        for (auto &list : self->buckets_) list.clear();
        self->stale_ = false;
        for (const auto &[owner, wires] : by_net_) {
            for (const Wire &wire : wires) self->file(wire.shape, owner);
        }
    }
    int space = layer == Layer::Li ? spacing_.li : layer == Layer::Metal1 ? spacing_.metal : spacing_.mcon;
    const auto &list = buckets_[layer_slot(layer)];
    int first = std::max(0, (rect.x0 - space) / bucket), last = (rect.x1 + space) / bucket;
    int low = std::clamp((rect.y0 - space) / bucket, 0, bucket_rows - 1);
    int high = std::clamp((rect.y1 + space) / bucket, 0, bucket_rows - 1);
    for (int b = first; b <= last && (b + 1) * bucket_rows <= int(list.size()); b++) {
        for (int row = low; row <= high; row++) {
            for (const Shape &other : list[b * bucket_rows + row]) {
                if (other.net == net) {
                    if (layer == Layer::Mcon && !(other.rect == rect) && too_close(rect, other.rect, space)) return false;
                    continue;
                }
                if (joined(rect, other.rect) || too_close(rect, other.rect, space)) nets.push_back(other.net);
            }
        }
    }
    return true;
}

NetSearch::NetSearch(const Grid &grid, const Spacing &spacing, const RouterOptions &options, const World &fixed,
                     const std::set<Node> &blocked, Occupancy &occupancy, const Pricing &pricing,
                     FixedAnswers &answers)
    : grid_(grid), spacing_(spacing), options_(options), fixed_(fixed), blocked_(blocked), occupancy_(occupancy),
      pricing_(pricing), fixed_answers_(answers) {
    int nodes = grid.nodes();
    if (answers.node.empty()) {
        answers.node.assign(nodes, -1);
        answers.edge.assign(size_t(nodes) * 4, -1);
        answers.via.assign(nodes, -1);
    }
}

Rect NetSearch::node_rect(const Node &node) const {
    int size = node.plane == LiPlane ? spacing_.li_width : spacing_.metal_width;
    return centred(grid_.x(node.k), grid_.y(node.j), size, size);
}

Rect NetSearch::edge_rect(const Node &a, const Node &b) const { return bounding(node_rect(a), node_rect(b)); }

Rect NetSearch::pad_rect(int k, int j) const {
    return centred(grid_.x(k), grid_.y(j), spacing_.pad_width, spacing_.pad_height);
}

Rect NetSearch::mcon_rect(int k, int j) const {
    return centred(grid_.x(k), grid_.y(j), spacing_.mcon_size, spacing_.mcon_size);
}

// the net's own wires changed, which only its vias see through mcon.2; steps see fixed shapes and other nets alone
void NetSearch::forget() {
    int nodes = grid_.nodes();
    if (edge_cache_.empty()) edge_cache_.assign(size_t(nodes) * 4, -2);
    via_cache_.assign(nodes, -2);
}

bool NetSearch::node_ok(const Node &node, int net) {
    if (!inside(node.k, node.j)) return false;
    signed char &known = fixed_answers_.node[grid_.index_of(node)];
    if (known < 0)
        known = !blocked_.count(node) &&
                fixed_.fits(node.plane == LiPlane ? Layer::Li : Layer::Metal1, node_rect(node), net, nullptr, true);
    return known;
}

int NetSearch::edge_clashes(const Node &node, int direction, const Node &next, int net) {
    size_t slot = size_t(grid_.index_of(node)) * 4 + direction;
    int &known = edge_cache_[slot];
    if (known != -2) return known;
    Layer layer = node.plane == LiPlane ? Layer::Li : Layer::Metal1;
    Rect rect = edge_rect(node, next);
    signed char &allowed = fixed_answers_.edge[slot];
    if (allowed < 0) allowed = fixed_.fits(layer, rect, net, nullptr, true);
    std::vector<int> nets;
    if (!allowed || !occupancy_.clashes(layer, rect, net, nets)) return known = -1;
    std::sort(nets.begin(), nets.end());
    return known = int(std::unique(nets.begin(), nets.end()) - nets.begin());
}

int NetSearch::via_clashes(int k, int j, int net) {
    int &known = via_cache_[grid_.index_of(Node{LiPlane, k, j})];
    if (known != -2) return known;
    known = -1;
    Rect mcon = mcon_rect(k, j), pad = pad_rect(k, j), li = node_rect(Node{LiPlane, k, j});
    signed char &allowed = fixed_answers_.via[grid_.index_of(Node{LiPlane, k, j})];
    if (allowed < 0)
        allowed = !blocked_.count(Node{MetalPlane, k, j}) && fixed_.fits(Layer::Mcon, mcon, net) &&
                  fixed_.fits(Layer::Metal1, pad, net, nullptr, true);
    if (!allowed) return known;
    std::vector<int> nets;
    if (!occupancy_.clashes(Layer::Mcon, mcon, net, nets) || !occupancy_.clashes(Layer::Metal1, pad, net, nets) ||
        !occupancy_.clashes(Layer::Li, li, net, nets))
        return known;
    std::sort(nets.begin(), nets.end());
    return known = int(std::unique(nets.begin(), nets.end()) - nets.begin());
}

long NetSearch::price(int base, int next, int clashes) const {
    long history = pricing_.history ? (*pricing_.history)[next] : 0;
    if (pricing_.faulted && (*pricing_.faulted)[next]) clashes++;
    return (base + history) * (100 + long(pricing_.sharing) * clashes) / 100;
}

// li nodes that reach a terminal
std::vector<Node> NetSearch::access(const Terminal &terminal, int net) {
    std::vector<Node> out;
    for (int k = 1; k <= grid_.columns - 2; k++) {
        for (int j = 0; j < grid_.tracks; j++) {
            if (terminal.only_track >= 0 && j != terminal.only_track) continue;
            Node node{LiPlane, k, j};
            Rect rect = node_rect(node);
            bool touches = false;
            for (const Rect &li : terminal.li) touches = touches || joined(rect, li);
            if (touches && node_ok(node, net)) out.push_back(node);
        }
    }
    return out;
}

bool NetSearch::route_net(int net, const std::vector<Terminal> &terminals, std::vector<Wire> &wires) {
    occupancy_.remove(net);
    forget();
    std::vector<std::vector<Node>> accesses;
    for (const Terminal &terminal : terminals) {
        accesses.push_back(access(terminal, net));
        if (accesses.back().empty()) return false;
    }
    std::vector<bool> joined_terminal(terminals.size(), false);
    std::set<Node> tree(accesses[0].begin(), accesses[0].end());
    joined_terminal[0] = true;
    auto mark_joined = [&] {
        for (size_t t = 0; t < terminals.size(); t++) {
            for (const Node &node : accesses[t]) {
                if (tree.count(node)) joined_terminal[t] = true;
            }
        }
    };
    mark_joined();
    auto all_joined = [&] { return std::all_of(joined_terminal.begin(), joined_terminal.end(), [](bool b) { return b; }); };

    std::vector<Wire> local;
    while (!all_joined()) {
        std::set<Node> targets;
        for (size_t t = 0; t < terminals.size(); t++) {
            if (!joined_terminal[t]) targets.insert(accesses[t].begin(), accesses[t].end());
        }
        std::vector<std::pair<Node, Node>> steps;
        if (!search(net, tree, targets, steps)) {
            occupancy_.remove(net);
            return false;
        }
        std::vector<Wire> path = wires_of(steps, net);
        occupancy_.add(net, path);
        local.insert(local.end(), path.begin(), path.end());
        forget();
        for (auto &step : steps) {
            tree.insert(step.first);
            tree.insert(step.second);
        }
        mark_joined();

        // a joined terminal's other access nodes join the tree too
        for (size_t t = 0; t < terminals.size(); t++) {
            if (joined_terminal[t]) tree.insert(accesses[t].begin(), accesses[t].end());
        }
    }
    wires.insert(wires.end(), local.begin(), local.end());
    return true;
}

bool NetSearch::search(int net, const std::set<Node> &tree, const std::set<Node> &targets,
                       std::vector<std::pair<Node, Node>> &steps) {
    int nodes = grid_.nodes();
    std::vector<long> heuristic(nodes, LONG_MAX);
    std::vector<char> is_target(nodes, 0);
    for (const Node &target : targets) is_target[grid_.index_of(target)] = 1;
    for (int index = 0; index < nodes; index++) {
        Node node = grid_.node_at(index);
        for (const Node &target : targets)
            heuristic[index] =
                std::min(heuristic[index], long(options_.costs_li) * (std::abs(target.k - node.k) + std::abs(target.j - node.j)));
    }

    // state: node, steps since the via (0 to 3), heading (-1 to 4), last direction (-1 to 3)
    const int per_node = 4 * 6 * 5;
    auto state_of = [&](int node, int since, int heading, int last) {
        return node * per_node + (since * 6 + heading + 1) * 5 + last + 1;
    };
    // the state arrays are kept between searches, and only the states a search reached are cleared after it
    static std::vector<long> cost;
    static std::vector<int> parent, reached;
    size_t states = size_t(nodes) * per_node;
    if (cost.size() < states) {
        cost.assign(states, LONG_MAX);
        parent.assign(states, -1);
    }
    for (int state : reached) {
        cost[state] = LONG_MAX;
        parent[state] = -1;
    }
    reached.clear();
    using Entry = std::tuple<long, long, int>;  // f, g, state
    std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> open;
    for (const Node &node : tree) {
        int state = state_of(grid_.index_of(node), 3, 4, -1);
        cost[state] = 0;
        reached.push_back(state);
        open.push({heuristic[grid_.index_of(node)], 0, state});
    }

    const int dk[4] = {1, -1, 0, 0}, dj[4] = {0, 0, 1, -1};
    int expanded = 0;
    while (!open.empty()) {
        auto [f, g, state] = open.top();
        open.pop();
        if (g != cost[state]) continue;
        int node_index = state / per_node, rest = state % per_node;
        int last = rest % 5 - 1, since = rest / 5 / 6, heading = rest / 5 % 6 - 1;
        Node node = grid_.node_at(node_index);
        if (node.plane == LiPlane && is_target[node_index]) {
            int at = state;
            while (parent[at] >= 0) {
                steps.push_back({grid_.node_at(parent[at] / per_node), grid_.node_at(at / per_node)});
                at = parent[at];
            }
            if (steps.empty()) steps.push_back({node, node});
            std::reverse(steps.begin(), steps.end());
            return true;
        }
        if (++expanded > options_.expansions) return false;

        auto relax = [&](int next, long step_cost) {
            long total = g + step_cost;
            if (cost[next] <= total) return;
            if (cost[next] == LONG_MAX) reached.push_back(next);
            cost[next] = total;
            parent[next] = state;
            open.push({total + heuristic[next / per_node], total, next});
        };

        int after = std::min(3, since + 1);
        for (int d = 0; d < 4; d++) {
            Node next{node.plane, node.k + dk[d], node.j + dj[d]};
            if (!node_ok(next, net)) continue;
            int clashes = edge_clashes(node, d, next, net);
            if (clashes < 0) continue;
            int step;
            if (node.plane == LiPlane) step = dk[d] ? options_.costs_li : options_.costs_li_vertical;
            else step = dk[d] ? options_.costs_metal_wrong : options_.costs_metal;
            if (last >= 0 && last != d) step += options_.costs_bend;
            int next_heading = 4;
            if (since < 3) next_heading = since == 0 ? d : (heading == d ? d : 4);
            if (after >= 3) next_heading = 4;
            int next_index = grid_.index_of(next);
            relax(state_of(next_index, after, next_heading, d), price(step, next_index, clashes));
        }

        // vias two straight steps apart clear mcon.2; after a turn they need three
        bool via_room = since >= 3 || (since == 2 && heading < 4);
        if (via_room) {
            Node other{1 - node.plane, node.k, node.j};
            if (node_ok(other, net) && node_ok(Node{LiPlane, node.k, node.j}, net)) {
                int clashes = via_clashes(node.k, node.j, net);
                int other_index = grid_.index_of(other);
                if (clashes >= 0)
                    relax(state_of(other_index, 0, -1, -1), price(options_.costs_via, other_index, clashes));
            }
        }
    }
    return false;
}

std::vector<Wire> NetSearch::wires_of(const std::vector<std::pair<Node, Node>> &steps, int net) const {
    std::vector<Wire> out;
    auto layer_of = [](const Node &node) { return node.plane == LiPlane ? Layer::Li : Layer::Metal1; };
    for (const auto &step : steps) {
        const Node &a = step.first, &b = step.second;
        int ia = grid_.index_of(a), ib = grid_.index_of(b);
        out.push_back({{layer_of(a), node_rect(a), net}, ia, ia});
        if (a == b) continue;
        if (a.plane == b.plane) {
            out.push_back({{layer_of(a), edge_rect(a, b), net}, ia, ib});
            out.push_back({{layer_of(b), node_rect(b), net}, ib, ib});
        } else {
            int li = grid_.index_of(Node{LiPlane, a.k, a.j}), metal = grid_.index_of(Node{MetalPlane, a.k, a.j});
            out.push_back({{Layer::Li, node_rect(Node{LiPlane, a.k, a.j}), net}, li, li});
            out.push_back({{Layer::Mcon, mcon_rect(a.k, a.j), net}, li, metal});
            out.push_back({{Layer::Metal1, pad_rect(a.k, a.j), net}, metal, li});
            out.push_back({{layer_of(b), node_rect(b), net}, ib, ib});
        }
    }
    std::sort(out.begin(), out.end(), [](const Wire &x, const Wire &y) {
        if (x.shape.layer != y.shape.layer) return x.shape.layer < y.shape.layer;
        return x.shape.rect < y.shape.rect;
    });
    out.erase(std::unique(out.begin(), out.end(),
                          [](const Wire &x, const Wire &y) {
                              return x.shape.layer == y.shape.layer && x.shape.rect == y.shape.rect;
                          }),
              out.end());
    return out;
}

}  // namespace gasc
