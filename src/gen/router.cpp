#include "router.hpp"

#include <algorithm>
#include <climits>
#include <functional>
#include <cstdlib>
#include <map>
#include <queue>
#include <set>
#include <tuple>

namespace gasc {

namespace {

enum Plane { LiPlane = 0, MetalPlane = 1 };

struct Spacing {
    int li = 34, metal = 28, mcon = 38;
    int li_width = 34, metal_width = 28, mcon_size = 34;
    int pad_width = 46, pad_height = 58;
};

Spacing spacing_from(const Rules &rules) {
    Spacing s;
    s.li = rules.length("li.space");
    s.metal = rules.length("met1.space");
    s.mcon = rules.length("mcon.space");
    s.li_width = rules.length("li.width");
    s.metal_width = rules.length("met1.width");
    s.mcon_size = rules.length("mcon.size");
    s.pad_width = s.mcon_size + 2 * rules.length("met1.mcon_enclosure");
    s.pad_height = s.mcon_size + 2 * rules.length("met1.mcon_enclosure_end");
    return s;
}

// a shape against the shapes already on its layer
class World {
public:
    World(const Spacing &spacing) : spacing_(spacing) {}

    void add(const Shape &shape) {
        if (shape.layer == Layer::Li) li_.push_back(shape);
        else if (shape.layer == Layer::Metal1) metal_.push_back(shape);
        else if (shape.layer == Layer::Mcon) mcon_.push_back(shape);
    }

    // lenient: same-net shapes close by are left for the notch fill and the final check
    bool fits(Layer layer, const Rect &rect, int net, std::string *why = nullptr, bool lenient = false,
              const std::vector<Rect> &also = {}) const {
        if (layer == Layer::Mcon) {
            for (const Shape &other : mcon_) {
                if (other.rect == rect && other.net == net) continue;
                if (too_close(rect, other.rect, spacing_.mcon)) {
                    if (why) *why = "mcon spacing";
                    return false;
                }
            }
            return true;
        }
        const std::vector<Shape> &list = layer == Layer::Li ? li_ : metal_;
        int space = layer == Layer::Li ? spacing_.li : spacing_.metal;
        for (const Shape &other : list) {
            if (joined(rect, other.rect)) {
                if (other.net != net) {
                    if (why) *why = "short to net " + std::to_string(other.net);
                    return false;
                }
                continue;
            }
            int gx = gap_x(rect, other.rect), gy = gap_y(rect, other.rect);
            if (!too_close(rect, other.rect, space)) continue;
            if (other.net != net) {
                if (why) *why = "spacing";
                return false;
            }
            if (lenient || (gx == 0 && gy == 0)) continue;
            std::vector<Rect> cover = same_net(list, net);
            cover.insert(cover.end(), also.begin(), also.end());
            cover.push_back(rect);
            if (!covered(window(rect, other.rect), cover)) {
                if (why) *why = "notch";
                return false;
            }
        }
        return true;
    }

    static Rect window(const Rect &a, const Rect &b) {
        Rect w;
        if (gap_x(a, b) > 0) {
            w.x0 = std::min(a.x1, b.x1);
            w.x1 = std::max(a.x0, b.x0);
        } else {
            w.x0 = std::max(a.x0, b.x0);
            w.x1 = std::min(a.x1, b.x1);
        }
        if (gap_y(a, b) > 0) {
            w.y0 = std::min(a.y1, b.y1);
            w.y1 = std::max(a.y0, b.y0);
        } else {
            w.y0 = std::max(a.y0, b.y0);
            w.y1 = std::min(a.y1, b.y1);
        }
        return w;
    }

    static std::vector<Rect> same_net(const std::vector<Shape> &list, int net) {
        std::vector<Rect> out;
        for (const Shape &shape : list) {
            if (shape.net == net) out.push_back(shape.rect);
        }
        return out;
    }

private:
    Spacing spacing_;
    std::vector<Shape> li_, metal_, mcon_;
};

// runs of unit rects joined into larger ones
std::vector<Rect> merge_rects(const std::vector<std::pair<Layer, Rect>> &pieces) {
    std::set<std::pair<int, int>> points;
    for (auto &piece : pieces) {
        for (int y = piece.second.y0; y < piece.second.y1; y++) {
            for (int x = piece.second.x0; x < piece.second.x1; x++) points.insert({y, x});
        }
    }
    std::vector<Rect> rows;
    for (auto it = points.begin(); it != points.end();) {
        int y = it->first, x0 = it->second, x1 = x0 + 1;
        ++it;
        while (it != points.end() && it->first == y && it->second == x1) {
            x1++;
            ++it;
        }
        rows.push_back(Rect{x0, y, x1, y + 1});
    }
    std::vector<Rect> out;
    std::vector<bool> used(rows.size(), false);
    for (size_t i = 0; i < rows.size(); i++) {
        if (used[i]) continue;
        Rect rect = rows[i];
        for (size_t k = i + 1; k < rows.size(); k++) {
            if (used[k]) continue;
            if (rows[k].y0 == rect.y1 && rows[k].x0 == rect.x0 && rows[k].x1 == rect.x1) {
                rect.y1 = rows[k].y1;
                used[k] = true;
            } else if (rows[k].y0 > rect.y1) {
                break;
            }
        }
        out.push_back(rect);
    }
    return out;
}

struct Grid {
    int columns = 0;  // k = 1 .. columns - 2 usable
    int tracks = 16;
    int pitch_x = 46;
    Template tpl;

    int x(int k) const { return pitch_x * k; }
    int y(int j) const { return tpl.track_y(j); }
};

struct Node {
    int plane, k, j;
    bool operator<(const Node &o) const {
        if (plane != o.plane) return plane < o.plane;
        if (k != o.k) return k < o.k;
        return j < o.j;
    }
    bool operator==(const Node &o) const { return plane == o.plane && k == o.k && j == o.j; }
};

class NetRouter {
public:
    NetRouter(const Layout &layout, const Spacing &spacing, const RouterOptions &options, World &world,
              const std::set<Node> &blocked)
        : layout_(layout), spacing_(spacing), options_(options), world_(world), blocked_(blocked) {
        grid_.columns = layout.width / grid_.pitch_x + 1;
    }

    Rect node_rect(const Node &node) const {
        int size = node.plane == LiPlane ? spacing_.li_width : spacing_.metal_width;
        return centred(grid_.x(node.k), grid_.y(node.j), size, size);
    }

    Rect edge_rect(const Node &a, const Node &b) const {
        int size = a.plane == LiPlane ? spacing_.li_width : spacing_.metal_width;
        Rect ra = centred(grid_.x(a.k), grid_.y(a.j), size, size);
        Rect rb = centred(grid_.x(b.k), grid_.y(b.j), size, size);
        return bounding(ra, rb);
    }

    Rect pad_rect(int k, int j) const {
        return centred(grid_.x(k), grid_.y(j), spacing_.pad_width, spacing_.pad_height);
    }

    Rect mcon_rect(int k, int j) const {
        return centred(grid_.x(k), grid_.y(j), spacing_.mcon_size, spacing_.mcon_size);
    }

    bool inside(int k, int j) const { return k >= 1 && k <= grid_.columns - 2 && j >= 0 && j < grid_.tracks; }

    int index_of(const Node &node) const { return (node.plane * grid_.columns + node.k) * grid_.tracks + node.j; }

    Node node_at(int index) const {
        int j = index % grid_.tracks, rest = index / grid_.tracks;
        return Node{rest / grid_.columns, rest % grid_.columns, j};
    }

    // the world changed, so every cached answer goes
    void forget() {
        int nodes = 2 * grid_.columns * grid_.tracks;
        node_cache_.assign(nodes, -1);
        edge_cache_.assign(nodes * 4, -1);
        via_cache_.assign(nodes, -1);
    }

    bool node_ok(const Node &node, int net) {
        if (!inside(node.k, node.j)) return false;
        signed char &known = node_cache_[index_of(node)];
        if (known < 0)
            known = !blocked_.count(node) &&
                    world_.fits(node.plane == LiPlane ? Layer::Li : Layer::Metal1, node_rect(node), net, nullptr, true);
        return known;
    }

    // a step's wire against other nets; same-net shapes are left to the notch fill
    bool edge_ok(const Node &node, int direction, const Node &next, int net) {
        signed char &known = edge_cache_[index_of(node) * 4 + direction];
        if (known < 0)
            known = world_.fits(node.plane == LiPlane ? Layer::Li : Layer::Metal1, edge_rect(node, next), net, nullptr, true);
        return known;
    }

    bool via_cached(int k, int j, int net) {
        signed char &known = via_cache_[index_of(Node{LiPlane, k, j})];
        if (known < 0) known = via_ok(k, j, net);
        return known;
    }

    bool via_ok(int k, int j, int net) {
        return world_.fits(Layer::Mcon, mcon_rect(k, j), net) &&
               world_.fits(Layer::Metal1, pad_rect(k, j), net, nullptr, true) &&
               !blocked_.count(Node{MetalPlane, k, j});
    }

    // li nodes that reach a terminal
    std::vector<Node> access(const Terminal &terminal, int net) {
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

    // connect every terminal of a net; false leaves the world unchanged
    bool route_net(int net, const std::vector<Terminal> &terminals, std::vector<Shape> &added) {
        forget();
        std::vector<std::vector<Node>> accesses;
        for (const Terminal &terminal : terminals) {
            accesses.push_back(access(terminal, net));
            if (accesses.back().empty()) return false;
        }
        std::vector<bool> joined_terminal(terminals.size(), false);
        std::set<Node> tree(accesses[0].begin(), accesses[0].end());
        joined_terminal[0] = true;
        for (size_t t = 1; t < terminals.size(); t++) {
            for (const Node &node : accesses[t]) {
                if (tree.count(node)) joined_terminal[t] = true;
            }
        }
        std::vector<Shape> local;
        auto all_joined = [&] {
            return std::all_of(joined_terminal.begin(), joined_terminal.end(), [](bool b) { return b; });
        };
        while (!all_joined()) {
            std::set<Node> targets;
            for (size_t t = 0; t < terminals.size(); t++) {
                if (!joined_terminal[t]) targets.insert(accesses[t].begin(), accesses[t].end());
            }
            std::vector<std::pair<Node, Node>> steps;
            if (!search(net, tree, targets, steps)) return false;
            std::vector<Shape> path = shapes_of(steps, net);
            for (const Shape &shape : path) {
                world_.add(shape);
                local.push_back(shape);
            }
            forget();
            for (auto &step : steps) {
                tree.insert(step.first);
                tree.insert(step.second);
            }
            for (size_t t = 0; t < terminals.size(); t++) {
                for (const Node &node : accesses[t]) {
                    if (tree.count(node)) joined_terminal[t] = true;
                }
            }
            // a joined terminal's other access nodes join the tree too
            for (size_t t = 0; t < terminals.size(); t++) {
                if (joined_terminal[t]) tree.insert(accesses[t].begin(), accesses[t].end());
            }
        }
        for (const Shape &shape : local) added.push_back(shape);
        return true;
    }

private:
    bool search(int net, const std::set<Node> &tree, const std::set<Node> &targets,
                std::vector<std::pair<Node, Node>> &steps) {
        int nodes = 2 * grid_.columns * grid_.tracks;
        std::vector<int> heuristic(nodes, INT_MAX);
        std::vector<char> is_target(nodes, 0);
        for (const Node &target : targets) is_target[index_of(target)] = 1;
        for (int index = 0; index < nodes; index++) {
            Node node = node_at(index);
            for (const Node &target : targets)
                heuristic[index] = std::min(heuristic[index],
                                            options_.costs_li * (std::abs(target.k - node.k) + std::abs(target.j - node.j)));
        }

        // state: node, steps since the via (0 to 3), heading (-1 to 4), last direction (-1 to 3)
        const int per_node = 4 * 6 * 5;
        auto state_of = [&](int node, int since, int heading, int last) {
            return node * per_node + (since * 6 + heading + 1) * 5 + last + 1;
        };
        std::vector<int> cost(size_t(nodes) * per_node, INT_MAX), parent(size_t(nodes) * per_node, -1);
        using Entry = std::tuple<int, int, int>;  // f, g, state
        std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> open;
        for (const Node &node : tree) {
            int state = state_of(index_of(node), 3, 4, -1);
            cost[state] = 0;
            open.push({heuristic[index_of(node)], 0, state});
        }

        const int dk[4] = {1, -1, 0, 0}, dj[4] = {0, 0, 1, -1};
        int expanded = 0;
        while (!open.empty()) {
            auto [f, g, state] = open.top();
            open.pop();
            if (g != cost[state]) continue;
            int node_index = state / per_node, rest = state % per_node;
            int last = rest % 5 - 1, since = rest / 5 / 6, heading = rest / 5 % 6 - 1;
            Node node = node_at(node_index);
            if (node.plane == LiPlane && is_target[node_index]) {
                int at = state;
                while (parent[at] >= 0) {
                    steps.push_back({node_at(parent[at] / per_node), node_at(at / per_node)});
                    at = parent[at];
                }
                if (steps.empty()) steps.push_back({node, node});
                std::reverse(steps.begin(), steps.end());
                return true;
            }
            if (++expanded > 200000) return false;

            auto relax = [&](int next, int step_cost) {
                int total = g + step_cost;
                if (cost[next] <= total) return;
                cost[next] = total;
                parent[next] = state;
                open.push({total + heuristic[next / per_node], total, next});
            };

            int after = std::min(3, since + 1);
            for (int d = 0; d < 4; d++) {
                Node next{node.plane, node.k + dk[d], node.j + dj[d]};
                if (!node_ok(next, net) || !edge_ok(node, d, next, net)) continue;
                int step;
                if (node.plane == LiPlane) step = dk[d] ? options_.costs_li : options_.costs_li_vertical;
                else step = dk[d] ? options_.costs_metal_wrong : options_.costs_metal;
                if (last >= 0 && last != d) step += options_.costs_bend;
                int next_heading = 4;
                if (since < 3) next_heading = since == 0 ? d : (heading == d ? d : 4);
                if (after >= 3) next_heading = 4;
                relax(state_of(index_of(next), after, next_heading, d), step);
            }

            // vias two straight steps apart clear mcon.2; after a turn they need three
            bool via_room = since >= 3 || (since == 2 && heading < 4);
            if (via_room) {
                Node other{1 - node.plane, node.k, node.j};
                if (node_ok(other, net) && node_ok(Node{LiPlane, node.k, node.j}, net) && via_cached(node.k, node.j, net))
                    relax(state_of(index_of(other), 0, -1, -1), options_.costs_via);
            }
        }
        return false;
    }

    std::vector<Shape> shapes_of(const std::vector<std::pair<Node, Node>> &steps, int net) {
        std::vector<Shape> out;
        for (const auto &step : steps) {
            const Node &a = step.first, &b = step.second;
            Layer layer_a = a.plane == LiPlane ? Layer::Li : Layer::Metal1;
            out.push_back({layer_a, node_rect(a), net});
            if (a == b) continue;
            if (a.plane == b.plane) {
                out.push_back({layer_a, edge_rect(a, b), net});
                out.push_back({layer_a, node_rect(b), net});
            } else {
                out.push_back({Layer::Li, node_rect(Node{LiPlane, a.k, a.j}), net});
                out.push_back({Layer::Mcon, mcon_rect(a.k, a.j), net});
                out.push_back({Layer::Metal1, pad_rect(a.k, a.j), net});
                out.push_back({b.plane == LiPlane ? Layer::Li : Layer::Metal1, node_rect(b), net});
            }
        }
        std::sort(out.begin(), out.end(), [](const Shape &x, const Shape &y) {
            if (x.layer != y.layer) return x.layer < y.layer;
            return x.rect < y.rect;
        });
        out.erase(std::unique(out.begin(), out.end(),
                              [](const Shape &x, const Shape &y) { return x.layer == y.layer && x.rect == y.rect; }),
                  out.end());
        return out;
    }

    const Layout &layout_;
    Spacing spacing_;
    RouterOptions options_;
    World &world_;
    const std::set<Node> &blocked_;
    Grid grid_;
    std::vector<signed char> node_cache_, edge_cache_, via_cache_;
};

// one layer drawn on the database grid, each point holding its net
class Bitmap {
public:
    Bitmap(const std::vector<Shape> &shapes, Layer layer) : layer_(layer) {
        bool first = true;
        for (const Shape &shape : shapes) {
            if (shape.layer != layer) continue;
            area_ = first ? shape.rect : bounding(area_, shape.rect);
            first = false;
        }
        if (first) area_ = Rect{0, 0, 1, 1};
        width_ = area_.width();
        height_ = area_.height();
        cells_.assign(size_t(width_) * height_, -1);
        for (const Shape &shape : shapes) {
            if (shape.layer != layer) continue;
            paint(shape.rect, shape.net);
        }
    }

    void paint(const Rect &rect, int net) {
        for (int y = rect.y0; y < rect.y1; y++) {
            for (int x = rect.x0; x < rect.x1; x++) {
                int &cell = at(x, y);
                if (cell >= 0 && cell != net) shorted_ = true;
                cell = net;
            }
        }
    }

    // gaps narrower than space along rows and columns: (net on one side, net on the other, rect of the gap)
    struct Gap { int left, right; Rect rect; };
    std::vector<Gap> gaps(int space) const {
        std::vector<Gap> out;
        for (int y = area_.y0; y < area_.y1; y++) {
            int last_x = -1, last_net = -1;
            for (int x = area_.x0; x < area_.x1; x++) {
                int net = at(x, y);
                if (net < 0) continue;
                if (last_x >= 0 && x - last_x - 1 > 0 && x - last_x - 1 < space)
                    out.push_back({last_net, net, Rect{last_x + 1, y, x, y + 1}});
                last_x = x;
                last_net = net;
            }
        }
        for (int x = area_.x0; x < area_.x1; x++) {
            int last_y = -1, last_net = -1;
            for (int y = area_.y0; y < area_.y1; y++) {
                int net = at(x, y);
                if (net < 0) continue;
                if (last_y >= 0 && y - last_y - 1 > 0 && y - last_y - 1 < space)
                    out.push_back({last_net, net, Rect{x, last_y + 1, x + 1, y}});
                last_y = y;
                last_net = net;
            }
        }
        return out;
    }

    bool shorted() const { return shorted_; }
    int net_at(int x, int y) const { return at(x, y); }

private:
    int &at(int x, int y) { return cells_[size_t(y - area_.y0) * width_ + (x - area_.x0)]; }
    int at(int x, int y) const { return cells_[size_t(y - area_.y0) * width_ + (x - area_.x0)]; }

    Layer layer_;
    Rect area_;
    int width_ = 1, height_ = 1;
    bool shorted_ = false;
    std::vector<int> cells_;
};

// convex corners of one net that face each other closer than the spacing, with the space between them empty;
// Magic and KLayout measure these as a spacing fault although the net is one
struct Corner {
    int net;
    Rect first, second, window;
};

std::vector<Corner> facing_corners(const std::vector<Shape> &shapes, Layer layer, int space) {
    std::map<int, std::vector<Rect>> by_net;
    for (const Shape &shape : shapes) {
        if (shape.layer == layer && shape.net >= 0) by_net[shape.net].push_back(shape.rect);
    }
    std::vector<Corner> out;
    for (auto &entry : by_net) {
        const std::vector<Rect> &rects = entry.second;
        for (size_t a = 0; a < rects.size(); a++) {
            for (size_t b = a + 1; b < rects.size(); b++) {
                int gx = gap_x(rects[a], rects[b]), gy = gap_y(rects[a], rects[b]);
                if (gx <= 0 || gy <= 0 || !too_close(rects[a], rects[b], space)) continue;
                Rect window = World::window(rects[a], rects[b]);
                if (covered(window, rects)) continue;
                out.push_back({entry.first, rects[a], rects[b], window});
            }
        }
    }
    return out;
}

// a block over both corners, reaching a wire's width into each shape; a smaller one that met a shape only at
// its corner would leave a neck narrower than the width rule
Rect corner_block(const Corner &corner, int width) {
    const Rect &a = corner.first, &b = corner.second;
    const Rect &left = a.x1 <= b.x0 ? a : b, &right = a.x1 <= b.x0 ? b : a;
    const Rect &low = a.y1 <= b.y0 ? a : b, &high = a.y1 <= b.y0 ? b : a;
    return Rect{std::max(left.x0, left.x1 - width), std::max(low.y0, low.y1 - width),
                std::min(right.x1, right.x0 + width), std::min(high.y1, high.y0 + width)};
}

// close gaps narrower than the spacing between two parts of one net, where other nets leave room
void fill_notches(const std::vector<Shape> &fixed, std::vector<Shape> &wires, const Spacing &spacing) {
    for (Layer layer : {Layer::Li, Layer::Metal1}) {
        int space = layer == Layer::Li ? spacing.li : spacing.metal;
        int width = layer == Layer::Li ? spacing.li_width : spacing.metal_width;
        for (int round = 0; round < 3; round++) {
            std::vector<Shape> all = fixed;
            for (const Shape &shape : wires) all.push_back(shape);
            Bitmap bitmap(all, layer);
            World world(spacing);
            for (const Shape &shape : all) world.add(shape);
            std::map<int, std::vector<std::pair<Layer, Rect>>> by_net;
            for (const Bitmap::Gap &gap : bitmap.gaps(space)) {
                if (gap.left != gap.right || gap.left < 0) continue;
                by_net[gap.left].push_back({layer, gap.rect});
            }
            std::vector<Corner> corners = facing_corners(all, layer, space);
            if (by_net.empty() && corners.empty()) break;
            bool changed = false;
            for (auto &entry : by_net) {
                for (const Rect &rect : merge_rects(entry.second)) {
                    if (!world.fits(layer, rect, entry.first, nullptr, true)) continue;
                    wires.push_back({layer, rect, entry.first});
                    world.add(wires.back());
                    changed = true;
                }
            }
            for (const Corner &corner : corners) {
                Rect block = corner_block(corner, width);
                if (!world.fits(layer, block, corner.net, nullptr, true)) continue;
                wires.push_back({layer, block, corner.net});
                world.add(wires.back());
                changed = true;
            }
            if (!changed) break;
        }
    }
}

}  // namespace

RouteResult route(const Layout &layout, const Rules &rules, const RouterOptions &options) {
    Spacing spacing = spacing_from(rules);
    RouteResult result;
    Grid grid;
    grid.columns = layout.width / grid.pitch_x + 1;

    // nets in a fixed order: rails first, then by span, then by name
    std::map<int, std::vector<Terminal>> by_net;
    for (const Terminal &terminal : layout.terminals) by_net[terminal.net].push_back(terminal);
    std::vector<int> order;
    for (auto &entry : by_net) order.push_back(entry.first);
    auto span_of = [&](int net) {
        int low = INT_MAX, high = INT_MIN;
        for (const Terminal &terminal : by_net[net]) {
            for (const Rect &rect : terminal.li) {
                low = std::min(low, rect.x0);
                high = std::max(high, rect.x1);
            }
        }
        return high - low;
    };
    auto rank = [&](int net) {
        const std::string &name = layout.nets[net];
        return name == "VGND" || name == "VPWR" ? 0 : 1;
    };
    std::stable_sort(order.begin(), order.end(), [&](int a, int b) {
        if (rank(a) != rank(b)) return rank(a) < rank(b);
        if (span_of(a) != span_of(b)) return span_of(a) < span_of(b);
        return layout.nets[a] < layout.nets[b];
    });

    // pin spots, those on the net's own li first, as they block nothing new
    std::vector<std::vector<std::pair<int, int>>> spots(layout.pins.size());
    for (size_t p = 0; p < layout.pins.size(); p++) {
        const PinSpot &spot = layout.pins[p];
        for (int own = 1; own >= 0; own--) {
            for (const auto &candidate : spot.candidates) {
                Rect li = centred(grid.x(candidate.first), grid.y(candidate.second), spacing.li_width, spacing.li_width);
                bool on_own = false;
                for (const Terminal &terminal : by_net[spot.net]) {
                    for (const Rect &rect : terminal.li) on_own = on_own || overlaps(li, rect);
                }
                if (on_own == bool(own)) spots[p].push_back(candidate);
            }
        }
    }

    std::vector<size_t> pin_choice(layout.pins.size(), 0);
    std::set<std::string> failed_ever;
    for (int pass = 0; pass < options.passes; pass++) {
        World world(spacing);
        for (const Shape &shape : layout.shapes) world.add(shape);

        // pins: a depth-first search over every pin's spots, each pin starting from its spot of the last pass
        auto li_of = [&](std::pair<int, int> at) {
            return centred(grid.x(at.first), grid.y(at.second), spacing.li_width, spacing.li_width);
        };
        auto pad_of = [&](std::pair<int, int> at) {
            return centred(grid.x(at.first), grid.y(at.second), spacing.pad_width, spacing.pad_height);
        };
        std::vector<size_t> at(layout.pins.size(), 0);
        size_t deepest = 0;
        int tries = 0;
        std::function<bool(size_t)> place = [&](size_t p) {
            if (p == layout.pins.size()) return true;
            deepest = std::max(deepest, p);
            const PinSpot &spot = layout.pins[p];
            for (size_t i = 0; i < spots[p].size(); i++) {
                if (++tries > options.pin_tries) return false;
                size_t c = (pin_choice[p] + i) % spots[p].size();
                Rect li = li_of(spots[p][c]), pad = pad_of(spots[p][c]);
                if (!world.fits(Layer::Li, li, spot.net) || !world.fits(Layer::Metal1, pad, spot.net)) continue;
                bool clear = true;
                for (size_t q = 0; q < p && clear; q++) {
                    clear = !too_close(li, li_of(spots[q][at[q]]), spacing.li) &&
                            !too_close(pad, pad_of(spots[q][at[q]]), spacing.metal);
                }
                if (!clear) continue;
                at[p] = c;
                if (place(p + 1)) return true;
            }
            return false;
        };
        if (!place(0)) {
            const std::string &name = layout.pins[deepest].name;
            result.open_nets = {name};
            result.detail = "no free pin spot for " + name;
            break;
        }
        std::set<Node> blocked;
        std::vector<PinPlace> pins;
        std::map<int, std::vector<Terminal>> terminals = by_net;
        for (size_t p = 0; p < layout.pins.size(); p++) {
            const PinSpot &spot = layout.pins[p];
            pin_choice[p] = at[p];
            Rect li = li_of(spots[p][at[p]]);
            world.add({Layer::Li, li, spot.net});
            world.add({Layer::Metal1, pad_of(spots[p][at[p]]), spot.net});
            blocked.insert(Node{MetalPlane, spots[p][at[p]].first, spots[p][at[p]].second});
            pins.push_back({spot.name, spot.net, li});
            terminals[spot.net].push_back(Terminal{spot.net, {li}, -1});
        }

        // a pin on its own net's li may overhang it, so its li is always drawn
        std::vector<Shape> wires;
        for (const PinPlace &pin : pins) wires.push_back({Layer::Li, pin.li, pin.net});
        std::vector<std::string> open;
        for (int net : order) {
            NetRouter router(layout, spacing, options, world, blocked);
            if (terminals[net].size() < 2) continue;
            if (!router.route_net(net, terminals[net], wires)) open.push_back(layout.nets[net]);
        }
        if (open.empty()) {
            fill_notches(layout.shapes, wires, spacing);
            std::vector<Shape> all = layout.shapes;
            for (const Shape &shape : wires) all.push_back(shape);
            std::vector<std::pair<int, std::string>> problems = wiring_problems(all, rules);
            if (problems.empty()) {
                result.routed = true;
                result.wires = wires;
                result.pins = pins;
                result.open_nets.clear();
                result.detail.clear();
                return result;
            }
            result.detail = "wiring check: " + problems.front().second;
            result.wires = wires;
            result.pins = pins;
            for (const auto &problem : problems) {
                if (problem.first < 0) continue;
                const std::string &name = layout.nets[problem.first];
                if (std::find(open.begin(), open.end(), name) == open.end()) open.push_back(name);
            }
        }
        result.open_nets = open;

        // next pass: failed nets first, and their pins move on
        std::vector<int> front, back;
        for (int net : order) {
            bool failed = std::find(open.begin(), open.end(), layout.nets[net]) != open.end();
            (failed ? front : back).push_back(net);
        }
        order = front;
        order.insert(order.end(), back.begin(), back.end());
        for (size_t p = 0; p < layout.pins.size(); p++) {
            const std::string &name = layout.pins[p].name;
            if (std::find(open.begin(), open.end(), name) != open.end() && failed_ever.count(name)) pin_choice[p]++;
        }
        for (const std::string &name : open) failed_ever.insert(name);
    }
    return result;
}

std::vector<std::pair<int, std::string>> wiring_problems(const std::vector<Shape> &shapes, const Rules &rules) {
    Spacing spacing = spacing_from(rules);
    std::vector<std::pair<int, std::string>> problems;
    auto where = [](Layer layer, const Rect &rect) {
        return std::string(magic_name(layer)) + " at " + format_um(rect.x0) + "," + format_um(rect.y0);
    };

    // other nets: shorts and spacing, shape by shape
    std::map<Layer, std::vector<const Shape *>> by_layer;
    for (const Shape &shape : shapes) by_layer[shape.layer].push_back(&shape);
    for (Layer layer : {Layer::Li, Layer::Metal1, Layer::Mcon}) {
        int space = layer == Layer::Li ? spacing.li : layer == Layer::Metal1 ? spacing.metal : spacing.mcon;
        auto &list = by_layer[layer];
        for (size_t a = 0; a < list.size(); a++) {
            for (size_t b = a + 1; b < list.size(); b++) {
                const Shape &first = *list[a], &second = *list[b];
                bool same = first.net == second.net && first.net >= 0;
                if (layer == Layer::Mcon) {
                    if (same && first.rect == second.rect) continue;
                } else if (same) {
                    continue;
                } else if (joined(first.rect, second.rect)) {
                    problems.push_back({first.net, where(layer, first.rect) + ": short"});
                    continue;
                }
                if (too_close(first.rect, second.rect, space))
                    problems.push_back({first.net, where(layer, first.rect) + ": spacing"});
            }
        }
    }

    // one net: notches along rows and columns, and corners facing across a gap
    for (Layer layer : {Layer::Li, Layer::Metal1}) {
        int space = layer == Layer::Li ? spacing.li : spacing.metal;
        Bitmap bitmap(shapes, layer);
        for (const Bitmap::Gap &gap : bitmap.gaps(space)) {
            problems.push_back({gap.left, where(layer, gap.rect) + (gap.left == gap.right ? ": notch" : ": spacing")});
            break;
        }
        for (const Corner &corner : facing_corners(shapes, layer, space))
            problems.push_back({corner.net, where(layer, corner.window) + ": corner"});
    }
    return problems;
}

std::vector<std::string> wiring_violations(const std::vector<Shape> &shapes, const Rules &rules) {
    std::vector<std::string> out;
    for (const auto &problem : wiring_problems(shapes, rules)) out.push_back(problem.second);
    return out;
}

}  // namespace gasc
