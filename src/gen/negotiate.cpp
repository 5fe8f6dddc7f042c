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

// the state that negotiation carries from one iteration to the next
class Negotiation {
public:
    Negotiation(const Problem &problem, const RouterOptions &options)
        : problem_(problem), options_(options), occupancy_(problem.spacing), history_(problem.grid.nodes(), 0) {
        pricing_.history = &history_;
    }

    // routes the nets given again, in the fixed order; the nets with no path are left in unrouted_
    void route(const std::set<int> &nets) {
        for (int net : problem_.order) {
            if (!nets.count(net)) continue;
            auto marked = faulted_.find(net);
            pricing_.faulted = marked == faulted_.end() ? nullptr : &marked->second;
            NetSearch search(problem_.grid, problem_.spacing, options_, *problem_.fixed, *problem_.blocked, occupancy_,
                             pricing_, answers_[net]);
            std::vector<Wire> wires;
            if (search.route_net(net, problem_.terminals.at(net), wires)) unrouted_.erase(net);
            else unrouted_.insert(net);
        }
    }

    // the whole wiring with its notches filled, and the final check's faults on it
    std::vector<WiringProblem> check(std::vector<Shape> &wires) const {
        wires = problem_.pin_wires;
        for (const auto &[net, list] : occupancy_.by_net()) {
            for (const Wire &wire : list) wires.push_back(wire.shape);
        }
        fill_notches(problem_.fixed_shapes, wires, problem_.spacing);
        std::vector<Shape> all = problem_.fixed_shapes;
        all.insert(all.end(), wires.begin(), wires.end());
        return check_wiring(all, problem_.spacing);
    }

    // the nets of the clashes and faults, of the wires near a fault and with no path, and where they lie
    std::set<int> involved(const std::vector<Clash> &clashes, const std::vector<WiringProblem> &faults,
                           std::vector<int> &places) const {
        std::set<int> nets = unrouted_;
        for (const Clash &clash : clashes) {
            nets.insert(clash.first_net);
            nets.insert(clash.second_net);
            places.push_back((centre_x(clash.first->shape.rect) + centre_x(clash.second->shape.rect)) / 2);
        }
        for (const WiringProblem &fault : faults) {
            if (fault.net >= 0) nets.insert(fault.net);
            if (fault.other >= 0) nets.insert(fault.other);
            for (int net : nets_near(occupancy_, problem_.spacing, fault)) nets.insert(net);
            places.push_back(centre_x(fault.rect));
        }
        for (int net : unrouted_) {
            for (const Terminal &terminal : problem_.terminals.at(net)) {
                for (const Rect &rect : terminal.li) places.push_back(centre_x(rect));
            }
        }
        return nets;
    }

    std::string describe(const std::vector<Clash> &clashes, const std::vector<WiringProblem> &faults) const {
        const Layout &layout = *problem_.layout;
        if (!unrouted_.empty()) return "no path for " + layout.nets[*unrouted_.begin()];
        if (!clashes.empty()) {
            const Clash &clash = clashes.front();
            const Rect &rect = clash.first->shape.rect;
            return layout.nets[clash.first_net] + " and " + layout.nets[clash.second_net] + " clash on " +
                   magic_name(clash.first->shape.layer) + " at " + format_um(rect.x0) + "," + format_um(rect.y0);
        }
        return "wiring check: " + faults.front().text;
    }

    // history where nets shared or the final check found a fault, and a higher price for sharing
    void learn(const std::vector<Clash> &clashes, const std::vector<WiringProblem> &faults) {
        std::set<int> shared;
        for (const Clash &clash : clashes) {
            for (int node : {clash.first->from, clash.first->to, clash.second->from, clash.second->to})
                if (node >= 0) shared.insert(node);
        }
        for (const WiringProblem &fault : faults) {
            for (int node : nodes_near(problem_.grid, problem_.spacing, fault)) {
                shared.insert(node);
                for (int net : {fault.net, fault.other}) {
                    if (net < 0) continue;
                    std::vector<char> &marks = faulted_[net];
                    marks.resize(problem_.grid.nodes(), 0);
                    marks[node] = 1;
                }
            }
        }
        for (int node : shared) history_[node] += options_.history_step;

        if (pricing_.sharing == 0) pricing_.sharing = options_.sharing_first;
        else pricing_.sharing = std::min(options_.sharing_cap, pricing_.sharing * options_.sharing_growth / 100);
    }

    const Occupancy &occupancy() const { return occupancy_; }
    const std::set<int> &unrouted() const { return unrouted_; }

private:
    const Problem &problem_;
    const RouterOptions &options_;
    Occupancy occupancy_;
    std::vector<int> history_;
    std::map<int, std::vector<char>> faulted_;  // nodes near a fault of the net, by net
    std::map<int, FixedAnswers> answers_;       // by net
    Pricing pricing_;
    std::set<int> unrouted_;
};

}  // namespace

Negotiated negotiate(const Problem &problem, const RouterOptions &options, int iteration_limit) {
    Negotiation state(problem, options);
    std::set<int> reroute;
    for (int net : problem.order) {
        if (problem.terminals.at(net).size() >= 2) reroute.insert(net);
    }

    Negotiated out;
    Score best;
    int stall = 0;
    for (int iteration = 0; iteration < iteration_limit; iteration++) {
        out.iterations++;
        state.route(reroute);

        // a net that finds no path while sharing is free has none at all
        std::vector<Clash> clashes;
        if (iteration > 0 || state.unrouted().empty()) clashes = find_clashes(state.occupancy(), problem.spacing);

        // a state with no clash goes to the final check, whose faults count as clashes
        std::vector<WiringProblem> faults;
        if (clashes.empty() && state.unrouted().empty()) {
            faults = state.check(out.wires);
            if (faults.empty()) {
                out.routed = true;
                out.open_nets.clear();
                out.clash_x.clear();
                out.detail.clear();
                return out;
            }
            out.wires.clear();
        }

        std::vector<int> places;
        std::set<int> involved = state.involved(clashes, faults, places);
        Score score{int(state.unrouted().size()), int(clashes.size() + faults.size())};
        if (score < best) {
            best = score;
            stall = 0;
            out.open_nets.assign(involved.begin(), involved.end());
            out.clash_x = places;
            out.detail = state.describe(clashes, faults);
        } else if (++stall >= options.stall) {
            break;
        }
        if (iteration == 0 && !state.unrouted().empty()) break;

        state.learn(clashes, faults);
        reroute = involved;
    }
    return out;
}

}  // namespace gasc
