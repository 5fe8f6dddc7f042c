#include "router.hpp"

#include <algorithm>
#include <functional>
#include <map>
#include <set>

#include "negotiate.hpp"

namespace gasc {

namespace {

// rails first, then by span, then by name
std::vector<int> net_order(const Layout &layout, const std::map<int, std::vector<Terminal>> &by_net) {
    std::vector<int> order;
    for (auto &entry : by_net) order.push_back(entry.first);
    auto span_of = [&](int net) {
        int low = INT_MAX, high = INT_MIN;
        for (const Terminal &terminal : by_net.at(net)) {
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
    return order;
}

// pin spots, those on the net's own li first, as they block nothing new
std::vector<std::vector<std::pair<int, int>>> pin_spots(const Layout &layout, const Grid &grid, const Spacing &spacing,
                                                        const std::map<int, std::vector<Terminal>> &by_net) {
    std::vector<std::vector<std::pair<int, int>>> spots(layout.pins.size());
    for (size_t p = 0; p < layout.pins.size(); p++) {
        const PinSpot &spot = layout.pins[p];
        for (int own = 1; own >= 0; own--) {
            for (const auto &candidate : spot.candidates) {
                Rect li = centred(grid.x(candidate.first), grid.y(candidate.second), spacing.li_width, spacing.li_width);
                bool on_own = false;
                auto found = by_net.find(spot.net);
                if (found != by_net.end()) {
                    for (const Terminal &terminal : found->second) {
                        for (const Rect &rect : terminal.li) on_own = on_own || overlaps(li, rect);
                    }
                }
                if (on_own == bool(own)) spots[p].push_back(candidate);
            }
        }
    }
    return spots;
}

}  // namespace

RouteResult route(const Layout &layout, const Rules &rules, const RouterOptions &options) {
    Spacing spacing = spacing_from(rules);
    RouteResult result;
    Grid grid(layout.width);

    std::map<int, std::vector<Terminal>> by_net;
    for (const Terminal &terminal : layout.terminals) by_net[terminal.net].push_back(terminal);
    std::vector<int> order = net_order(layout, by_net);
    std::vector<std::vector<std::pair<int, int>>> spots = pin_spots(layout, grid, spacing, by_net);
    auto li_of = [&](std::pair<int, int> at) {
        return centred(grid.x(at.first), grid.y(at.second), spacing.li_width, spacing.li_width);
    };
    auto pad_of = [&](std::pair<int, int> at) {
        return centred(grid.x(at.first), grid.y(at.second), spacing.pin_pad_width, spacing.pin_pad_height);
    };

    std::vector<size_t> pin_choice(layout.pins.size(), 0);
    int budget = options.iteration_budget;
    for (int round = 0; round < options.pin_rounds && budget > 0; round++) {
        World world(spacing);
        for (const Shape &shape : layout.shapes) world.add(shape);

        // pins: a depth-first search over every pin's spots, each pin starting from its spot of the last round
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
            result.clash_x.clear();
            for (const auto &candidate : layout.pins[deepest].candidates) result.clash_x.push_back(grid.x(candidate.first));
            break;
        }

        // placed pins are fixed shapes, and the met1 above each is kept free
        std::set<Node> blocked;
        Problem problem;
        problem.layout = &layout;
        problem.grid = grid;
        problem.spacing = spacing;
        problem.terminals = by_net;
        problem.order = order;
        problem.fixed_shapes = layout.shapes;
        std::vector<PinPlace> pins;
        for (size_t p = 0; p < layout.pins.size(); p++) {
            const PinSpot &spot = layout.pins[p];
            Rect li = li_of(spots[p][at[p]]);
            world.add({Layer::Li, li, spot.net});
            world.add({Layer::Metal1, pad_of(spots[p][at[p]]), spot.net});
            blocked.insert(Node{MetalPlane, spots[p][at[p]].first, spots[p][at[p]].second});
            pins.push_back({spot.name, spot.net, li});
            problem.terminals[spot.net].push_back(Terminal{spot.net, {li}, -1});

            // a pin on its own net's li may overhang it, so its li is always drawn
            problem.pin_wires.push_back({Layer::Li, li, spot.net});
        }
        problem.fixed = &world;
        problem.blocked = &blocked;

        Negotiated negotiated = negotiate(problem, options, std::min(options.iterations, budget));
        budget -= negotiated.iterations;
        result.iterations += negotiated.iterations;
        if (negotiated.routed) {
            result.routed = true;
            result.wires = negotiated.wires;
            result.pins = pins;
            result.open_nets.clear();
            result.detail.clear();
            result.clash_x.clear();
            return result;
        }
        result.open_nets.clear();
        for (int net : negotiated.open_nets) result.open_nets.push_back(layout.nets[net]);
        result.detail = negotiated.detail;
        result.clash_x = negotiated.clash_x;

        // next round: the pins of the open nets move on
        for (size_t p = 0; p < layout.pins.size(); p++) {
            const std::string &name = layout.pins[p].name;
            bool open = std::find(result.open_nets.begin(), result.open_nets.end(), name) != result.open_nets.end();
            pin_choice[p] = open ? at[p] + 1 : at[p];
        }
    }
    return result;
}

std::vector<std::pair<int, std::string>> wiring_problems(const std::vector<Shape> &shapes, const Rules &rules) {
    std::vector<std::pair<int, std::string>> out;
    for (const WiringProblem &problem : check_wiring(shapes, spacing_from(rules))) out.push_back({problem.net, problem.text});
    return out;
}

std::vector<std::string> wiring_violations(const std::vector<Shape> &shapes, const Rules &rules) {
    std::vector<std::string> out;
    for (const auto &problem : wiring_problems(shapes, rules)) out.push_back(problem.second);
    return out;
}

}  // namespace gasc
