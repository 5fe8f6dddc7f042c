#pragma once

#include <climits>
#include <string>
#include <vector>

#include "layout.hpp"
#include "rules.hpp"

namespace gasc {

// every limit is a count, so a cell routes the same on any machine
struct RouterOptions {
    int pin_rounds = 3;           // pin placements tried, the pins of open nets moving on each time
    int pin_tries = 20000;        // spots tried by the pin search in one placement
    int iterations = 40;          // negotiation iterations for one pin placement
    int stall = 6;                // iterations without fewer clashes that end negotiation
    int iteration_budget = INT_MAX;  // iterations left to the cell, over every plan and spare column
    int expansions = 200000;      // states one search may expand
    int sharing_first = 50, sharing_growth = 160, sharing_cap = 20000;  // percent
    int history_step = 8;
    int costs_li = 10, costs_li_vertical = 12, costs_metal = 20, costs_metal_wrong = 26, costs_via = 50, costs_bend = 10;
};

struct PinPlace {
    std::string name;
    int net = -1;
    Rect li;
};

struct RouteResult {
    bool routed = false;
    std::vector<std::string> open_nets;
    std::vector<Shape> wires;     // li, mcon and metal1 added by the router
    std::vector<PinPlace> pins;
    std::string detail;
    int iterations = 0;           // negotiation iterations spent
    std::vector<int> clash_x;     // where the open nets clash, in database units
};

RouteResult route(const Layout &layout, const Rules &rules, const RouterOptions &options);

// every li, mcon and metal1 shape against the kit's spacing, and other nets for shorts; empty when clean
std::vector<std::string> wiring_violations(const std::vector<Shape> &shapes, const Rules &rules);

// the same, each with the net of the shape that breaks the rule
std::vector<std::pair<int, std::string>> wiring_problems(const std::vector<Shape> &shapes, const Rules &rules);

}  // namespace gasc
