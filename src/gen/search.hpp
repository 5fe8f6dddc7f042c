#pragma once

#include <map>
#include <set>
#include <vector>

#include "layout.hpp"
#include "router.hpp"
#include "wiring.hpp"

namespace gasc {

enum Plane { LiPlane = 0, MetalPlane = 1 };

struct Node {
    int plane, k, j;
    bool operator<(const Node &o) const {
        if (plane != o.plane) return plane < o.plane;
        if (k != o.k) return k < o.k;
        return j < o.j;
    }
    bool operator==(const Node &o) const { return plane == o.plane && k == o.k && j == o.j; }
};

// router nodes: x = 0.23 k for k = 1 .. columns - 2, y on the 16 tracks, on li1 and met1
struct Grid {
    int columns = 0;
    int tracks = 16;
    int pitch_x = 46;
    Template tpl;

    explicit Grid(int width) : columns(width / 46 + 1) {}
    int x(int k) const { return pitch_x * k; }
    int y(int j) const { return tpl.track_y(j); }
    int nodes() const { return 2 * columns * tracks; }
    int index_of(const Node &node) const { return (node.plane * columns + node.k) * tracks + node.j; }
    Node node_at(int index) const {
        int j = index % tracks, rest = index / tracks;
        return Node{rest / columns, rest % columns, j};
    }
};

// a routed shape and the one or two grid nodes it was drawn for
struct Wire {
    Shape shape;
    int from = -1, to = -1;
};

// the wires of every routed net; another net's wire is a clash to be priced, not a wall
class Occupancy {
public:
    explicit Occupancy(const Spacing &spacing) : spacing_(spacing) {}

    void add(int net, const std::vector<Wire> &wires);
    void remove(int net);
    const std::map<int, std::vector<Wire>> &by_net() const { return by_net_; }

    // adds the other nets that a shape of net would short or come too close to; false where it breaks mcon.2
    // against its own net
    bool clashes(Layer layer, const Rect &rect, int net, std::vector<int> &nets) const;

private:
    // wires filed by layer and by a square of the cell, so a query reads only its neighbourhood
    static constexpr int bucket = 92, bucket_rows = 12;
    void file(const Shape &shape, int net);

    Spacing spacing_;
    std::map<int, std::vector<Wire>> by_net_;
    std::vector<std::vector<Shape>> buckets_[3];  // li, mcon, metal1
    bool stale_ = false;
};

// the price of a step: (base + history) times (1 + sharing times the nets it clashes with), sharing in percent
// a node where the final check found a fault of the net counts as one more clash
struct Pricing {
    const std::vector<int> *history = nullptr;
    const std::vector<char> *faulted = nullptr;
    int sharing = 0;
};

// what the fixed shapes allow one net, unchanged for a whole negotiation: -1 not asked yet, else 0 or 1
struct FixedAnswers {
    std::vector<signed char> node, edge, via;
};

// A* search for one net at a time, over the fixed shapes and the wires of the other nets
class NetSearch {
public:
    NetSearch(const Grid &grid, const Spacing &spacing, const RouterOptions &options, const World &fixed,
              const std::set<Node> &blocked, Occupancy &occupancy, const Pricing &pricing, FixedAnswers &answers);

    // connects every terminal of a net and puts its wires in the occupancy; false leaves the net unrouted
    bool route_net(int net, const std::vector<Terminal> &terminals, std::vector<Wire> &wires);

    Rect node_rect(const Node &node) const;

private:
    Rect edge_rect(const Node &a, const Node &b) const;
    Rect pad_rect(int k, int j) const;
    Rect mcon_rect(int k, int j) const;
    bool inside(int k, int j) const { return k >= 1 && k <= grid_.columns - 2 && j >= 0 && j < grid_.tracks; }

    void forget();
    bool node_ok(const Node &node, int net);
    int edge_clashes(const Node &node, int direction, const Node &next, int net);
    int via_clashes(int k, int j, int net);
    std::vector<Node> access(const Terminal &terminal, int net);
    bool search(int net, const std::set<Node> &tree, const std::set<Node> &targets,
                std::vector<std::pair<Node, Node>> &steps);
    long price(int base, int next, int clashes) const;
    std::vector<Wire> wires_of(const std::vector<std::pair<Node, Node>> &steps, int net) const;

    const Grid &grid_;
    Spacing spacing_;
    const RouterOptions &options_;
    const World &fixed_;
    const std::set<Node> &blocked_;
    Occupancy &occupancy_;
    Pricing pricing_;
    FixedAnswers &fixed_answers_;
    std::vector<int> edge_cache_, via_cache_;  // -2 unknown, -1 refused, else the nets clashed with
};

}  // namespace gasc
