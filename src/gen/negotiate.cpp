#include "negotiate.hpp"

#include <algorithm>
#include <climits>

namespace gasc {

namespace {

struct Clash {
    int first_net, second_net;
    const Wire *first, *second;
};

int space_of(const Spacing &spacing, Layer layer) {
    return layer == Layer::Li ? spacing.li : layer == Layer::Metal1 ? spacing.metal : spacing.mcon;
}

// wires of two nets that short or come closer than the spacing, swept along x layer by layer
std::vector<Clash> find_clashes(const Occupancy &occupancy, const Spacing &spacing) {
    std::vector<std::pair<int, const Wire *>> all;
    for (const auto &[net, wires] : occupancy.by_net()) {
        for (const Wire &wire : wires) all.push_back({net, &wire});
    }
    std::stable_sort(all.begin(), all.end(), [](const auto &a, const auto &b) {
        if (a.second->shape.layer != b.second->shape.layer) return a.second->shape.layer < b.second->shape.layer;
        return a.second->shape.rect.x0 < b.second->shape.rect.x0;
    });
    std::vector<Clash> out;
    for (size_t a = 0; a < all.size(); a++) {
        const Shape &first = all[a].second->shape;
        int space = space_of(spacing, first.layer);
        for (size_t b = a + 1; b < all.size(); b++) {
            const Shape &second = all[b].second->shape;
            if (second.layer != first.layer || second.rect.x0 >= first.rect.x1 + space) break;
            if (all[a].first == all[b].first) continue;
            if (joined(first.rect, second.rect) || too_close(first.rect, second.rect, space))
                out.push_back({all[a].first, all[b].first, all[a].second, all[b].second});
        }
    }
    return out;
}

int centre_x(const Rect &rect) { return (rect.x0 + rect.x1) / 2; }

// grid nodes of the fault's plane that lie within the spacing of it
std::vector<int> nodes_near(const Grid &grid, const Spacing &spacing, const WiringProblem &fault) {
    int plane = fault.layer == Layer::Li ? LiPlane : MetalPlane;
    int size = plane == LiPlane ? spacing.li_width : spacing.metal_width;
    int space = space_of(spacing, fault.layer == Layer::Mcon ? Layer::Metal1 : fault.layer);
    std::vector<int> out;
    for (int k = 1; k <= grid.columns - 2; k++) {
        for (int j = 0; j < grid.tracks; j++) {
            Rect rect = centred(grid.x(k), grid.y(j), size, size);
            if (joined(rect, fault.rect) || too_close(rect, fault.rect, space))
                out.push_back(grid.index_of(Node{plane, k, j}));
        }
    }
    return out;
}

// nets whose wires lie within twice the spacing of a fault, as they may be what kept the notch fill out
std::vector<int> nets_near(const Occupancy &occupancy, const Spacing &spacing, const WiringProblem &fault) {
    std::vector<int> out;
    for (const auto &[net, wires] : occupancy.by_net()) {
        for (const Wire &wire : wires) {
            if (wire.shape.layer != fault.layer) continue;
            if (too_close(wire.shape.rect, fault.rect, 2 * space_of(spacing, fault.layer))) {
                out.push_back(net);
                break;
            }
        }
    }
    return out;
}

// how bad a state is: nets with no path first, then clashes and final-check faults
struct Score {
    int unrouted = INT_MAX, clashes = INT_MAX;
    bool operator<(const Score &o) const {
        return unrouted != o.unrouted ? unrouted < o.unrouted : clashes < o.clashes;
    }
};

}  // namespace

Negotiated negotiate(const Problem &problem, const RouterOptions &options, int iteration_limit) {
    const Layout &layout = *problem.layout;
    const Grid &grid = problem.grid;
    Occupancy occupancy(problem.spacing);
    std::vector<int> history(grid.nodes(), 0);
    Pricing pricing{&history, 0};

    std::map<int, std::vector<char>> faulted;  // by net
    std::set<int> reroute, unrouted;
    for (int net : problem.order) {
        if (problem.terminals.at(net).size() >= 2) reroute.insert(net);
    }

    Negotiated out;
    Score best;
    int stall = 0;
    for (int iteration = 0; iteration < iteration_limit; iteration++) {
        out.iterations++;
        for (int net : problem.order) {
            if (!reroute.count(net)) continue;
            auto marked = faulted.find(net);
            pricing.faulted = marked == faulted.end() ? nullptr : &marked->second;
            NetSearch search(grid, problem.spacing, options, *problem.fixed, *problem.blocked, occupancy, pricing);
            std::vector<Wire> wires;
            if (search.route_net(net, problem.terminals.at(net), wires)) unrouted.erase(net);
            else unrouted.insert(net);
        }

        // a net that finds no path while sharing is free has none at all
        if (iteration == 0 && !unrouted.empty()) {
            out.open_nets.assign(unrouted.begin(), unrouted.end());
            out.clash_x.clear();
            for (int net : unrouted) {
                for (const Terminal &terminal : problem.terminals.at(net)) {
                    for (const Rect &rect : terminal.li) out.clash_x.push_back(centre_x(rect));
                }
            }
            out.detail = "no path for " + layout.nets[*unrouted.begin()];
            return out;
        }

        // a state with no clash goes to the final check, whose faults count as clashes
        std::vector<Clash> clashes = find_clashes(occupancy, problem.spacing);
        std::vector<WiringProblem> faults;
        if (clashes.empty() && unrouted.empty()) {
            std::vector<Shape> wires = problem.pin_wires;
            for (const auto &[net, list] : occupancy.by_net()) {
                for (const Wire &wire : list) wires.push_back(wire.shape);
            }
            fill_notches(problem.fixed_shapes, wires, problem.spacing);
            std::vector<Shape> all = problem.fixed_shapes;
            all.insert(all.end(), wires.begin(), wires.end());
            faults = check_wiring(all, problem.spacing);
            if (faults.empty()) {
                out.routed = true;
                out.wires = wires;
                out.open_nets.clear();
                out.clash_x.clear();
                out.detail.clear();
                return out;
            }
        }

        // the nets to route again, and the kept state
        std::set<int> involved = unrouted;
        std::vector<int> places;
        for (const Clash &clash : clashes) {
            involved.insert(clash.first_net);
            involved.insert(clash.second_net);
            places.push_back((centre_x(clash.first->shape.rect) + centre_x(clash.second->shape.rect)) / 2);
        }
        for (const WiringProblem &fault : faults) {
            if (fault.net >= 0) involved.insert(fault.net);
            if (fault.other >= 0) involved.insert(fault.other);
            for (int net : nets_near(occupancy, problem.spacing, fault)) involved.insert(net);
            places.push_back(centre_x(fault.rect));
        }
        for (int net : unrouted) {
            for (const Terminal &terminal : problem.terminals.at(net)) {
                for (const Rect &rect : terminal.li) places.push_back(centre_x(rect));
            }
        }
        Score score{int(unrouted.size()), int(clashes.size() + faults.size())};
        if (score < best) {
            best = score;
            stall = 0;
            out.open_nets.assign(involved.begin(), involved.end());
            out.clash_x = places;
            if (!unrouted.empty()) {
                out.detail = "no path for " + layout.nets[*unrouted.begin()];
            } else if (!clashes.empty()) {
                const Clash &clash = clashes.front();
                const Rect &rect = clash.first->shape.rect;
                out.detail = layout.nets[clash.first_net] + " and " + layout.nets[clash.second_net] + " clash on " +
                             magic_name(clash.first->shape.layer) + " at " + format_um(rect.x0) + "," +
                             format_um(rect.y0);
            } else {
                out.detail = "wiring check: " + faults.front().text;
            }
        } else if (++stall >= options.stall) {
            break;
        }

        // history where nets shared or the final check found a fault
        std::set<int> shared;
        for (const Clash &clash : clashes) {
            for (int node : {clash.first->from, clash.first->to, clash.second->from, clash.second->to})
                if (node >= 0) shared.insert(node);
        }
        for (const WiringProblem &fault : faults) {
            for (int node : nodes_near(grid, problem.spacing, fault)) {
                shared.insert(node);
                for (int net : {fault.net, fault.other}) {
                    if (net < 0) continue;
                    std::vector<char> &marks = faulted[net];
                    marks.resize(grid.nodes(), 0);
                    marks[node] = 1;
                }
            }
        }
        for (int node : shared) history[node] += options.history_step;

        reroute = involved;
        if (pricing.sharing == 0) pricing.sharing = options.sharing_first;
        else pricing.sharing = std::min(options.sharing_cap, pricing.sharing * options.sharing_growth / 100);
    }
    return out;
}

}  // namespace gasc
