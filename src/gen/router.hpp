#pragma once

#include <string>
#include <vector>

#include "layout.hpp"
#include "rules.hpp"

namespace gasc {

struct RouterOptions {
    int passes = 12;
    int pin_tries = 20000;  // spots tried by the pin search in one pass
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
};

RouteResult route(const Layout &layout, const Rules &rules, const RouterOptions &options);

// every li, mcon and metal1 shape against the kit's spacing, and other nets for shorts; empty when clean
std::vector<std::string> wiring_violations(const std::vector<Shape> &shapes, const Rules &rules);

// the same, each with the net of the shape that breaks the rule
std::vector<std::pair<int, std::string>> wiring_problems(const std::vector<Shape> &shapes, const Rules &rules);

}  // namespace gasc
