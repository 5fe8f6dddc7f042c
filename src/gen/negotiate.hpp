#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "search.hpp"

namespace gasc {

// what one pin placement hands to negotiation
struct Problem {
    const Layout *layout = nullptr;
    Grid grid{0};
    Spacing spacing;
    const World *fixed = nullptr;
    const std::set<Node> *blocked = nullptr;
    std::map<int, std::vector<Terminal>> terminals;
    std::vector<int> order;              // nets in routing order
    std::vector<Shape> fixed_shapes;     // what the final check sees besides the wires
    std::vector<Shape> pin_wires;        // pin li, drawn with the wires
};

struct Negotiated {
    bool routed = false;
    std::vector<Shape> wires;
    int iterations = 0;
    std::vector<int> open_nets;   // of the kept state: nets in a clash, a fault or with no path
    std::vector<int> clash_x;     // where the kept state's clashes and faults lie
    std::string detail;
};

// PathFinder-style negotiation: every net routed, then only the nets in a clash ripped up and routed again at a
// rising price for sharing, until a state with no clash passes the final check or a limit is reached
Negotiated negotiate(const Problem &problem, const RouterOptions &options, int iteration_limit);

}  // namespace gasc
