#include "generate.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>

namespace gasc {

Limits limits_from(const Rules &rules) {
    Limits limits;
    Template grid;

    // an n finger must hold one contact with licon.5c's end enclosure below a pad on track 6
    int contact_top = std::min(grid.n_top - rules.length("diff.licon_enclosure_end"),
                               grid.track_y(grid.gap_tracks.front()) - pad_reach(rules));
    int contact_room = rules.length("licon.size") + rules.length("diff.licon_enclosure_end");
    limits.min_width_p = rules.length("fet.min_width_sc");
    limits.min_width_n = std::max(limits.min_width_p, grid.n_top - contact_top + contact_room);
    int endcap = rules.length("poly.endcap"), half_poly_space = rules.length("poly.space") / 2;
    int edge_room = std::max(endcap + half_poly_space, rules.length("diff.space") / 2);
    limits.max_width_n = grid.n_top - edge_room;
    limits.max_width_p = grid.height - edge_room - grid.p_bottom;
    return limits;
}

namespace {

// what is left to spend on one cell
struct Budget {
    int plans = 0;
    int iterations = 0;
    GenerateStats stats;
};

// the slot plans of one cell, tried until one routes
struct Attempt {
    Cell cell;
    bool routed = false;
    Generated generated;
    std::vector<std::string> open;  // of the plan that left the fewest open
    std::vector<int> clash_x;       // where that plan's open nets clash
    Layout failed;                  // that plan's layout
    std::string detail;
    int conflict = -1;  // a gate position that no slot plan serves
};

bool spent(const Budget &budget) { return budget.plans <= 0 || budget.iterations <= 0; }

// a widened cell that cannot be drawn is a failed attempt; the stick file's own faults are refused
Attempt attempt(const Cell &cell, const Rules &rules, const GenerateOptions &options, bool widened, Budget &budget) {
    Attempt out;
    out.cell = cell;
    std::vector<SlotPlan> plans = slot_plans(cell, rules, options.slot_plans, &out.conflict);
    if (plans.empty()) {
        out.detail = "no gate contact slots at position " + std::to_string(out.conflict);
        return out;
    }
    for (const SlotPlan &plan : plans) {
        if (spent(budget)) {
            out.detail = budget.plans <= 0 ? "route budget of " + std::to_string(options.route_budget) + " plans spent"
                                           : "budget of " + std::to_string(options.iteration_budget) + " iterations spent";
            break;
        }
        Layout layout;
        try {
            layout = build_logic(cell, rules, plan);
        } catch (const InputError &error) {
            if (!widened) throw;
            out.detail = error.reason;
            continue;
        } catch (const PlanError &error) {
            out.detail = error.what();
            continue;
        }
        budget.plans--;
        budget.stats.plans++;
        RouterOptions router = options.router;
        router.iteration_budget = budget.iterations;
        RouteResult routing = route(layout, rules, router);
        budget.iterations -= routing.iterations;
        budget.stats.iterations += routing.iterations;
        if (routing.routed) {
            out.routed = true;
            out.generated.cell = cell;
            out.generated.layout = layout;
            out.generated.routing = routing;
            return out;
        }
        if (out.open.empty() || routing.open_nets.size() < out.open.size()) {
            out.open = routing.open_nets;
            out.clash_x = routing.clash_x;
            out.failed = layout;
            out.detail = routing.detail;
        }
    }
    return out;
}

// contact positions to put a spare column after: where most of the open nets clash, else beside their terminals,
// nearest their middle first
std::vector<int> spare_positions(const Attempt &failed, int limit) {
    const Cell &cell = failed.cell;
    std::vector<int> out;
    if (!failed.clash_x.empty() && failed.failed.width > 0) {
        // a spare after contact c takes positions c + 1 and c + 2; a clash within a site of c + 1 counts for it
        std::vector<std::pair<int, int>> scored;  // clashes, position
        std::vector<int> places = failed.clash_x;
        std::sort(places.begin(), places.end());
        int middle = places[places.size() / 2];
        for (int c = 0; c + 2 < cell.positions(); c += 2) {
            int x = failed.failed.x_of(c + 1), count = 0;
            for (int place : places) count += std::abs(place - x) <= failed.failed.grid.site_width;
            if (count > 0) scored.push_back({count, c});
        }
        std::stable_sort(scored.begin(), scored.end(), [&](const auto &a, const auto &b) {
            if (a.first != b.first) return a.first > b.first;
            return std::abs(failed.failed.x_of(a.second + 1) - middle) < std::abs(failed.failed.x_of(b.second + 1) - middle);
        });
        for (const auto &entry : scored) out.push_back(entry.second);
        if (int(out.size()) > limit) out.resize(limit);
        if (!out.empty()) return out;
    }

    std::vector<int> terminals;
    for (const Strip &strip : cell.strips) {
        for (int i = 0; i < int(strip.tokens.size()); i++) {
            const Token &token = strip.tokens[i];
            if (std::find(failed.open.begin(), failed.open.end(), token.net) != failed.open.end()) terminals.push_back(i);
        }
    }
    if (terminals.empty()) return {};
    long sum = 0;
    for (int position : terminals) sum += position;
    for (int c = 0; c + 2 < cell.positions(); c += 2) {
        bool beside = false;
        for (int position : terminals) beside = beside || std::abs(position - (c + 1)) <= 2;
        if (beside) out.push_back(c);
    }
    long count = long(terminals.size());
    std::stable_sort(out.begin(), out.end(), [&](int a, int b) {
        return std::abs((2 * a + 3) * count - 2 * sum) < std::abs((2 * b + 3) * count - 2 * sum);
    });
    if (int(out.size()) > limit) out.resize(limit);
    return out;
}

std::string open_message(const Cell &source, const Attempt &failed) {
    std::string names;
    for (const std::string &name : failed.open) names += (names.empty() ? "" : " ") + name;
    std::string message = source.file + ": does not route";
    if (!names.empty()) message += "; open nets: " + names;
    if (!failed.detail.empty()) message += " (" + failed.detail + ")";
    return message;
}

}  // namespace

Generated generate_cell(const Cell &source, const Rules &rules, const GenerateOptions &options, GenerateStats *stats) {
    Generated out;
    out.cdl = cdl_text(source, source.file);

    if (source.kind != CellKind::Logic) {
        out.cell = source;
        out.layout = source.kind == CellKind::Tap ? build_tap(source, rules) : build_fill(source, rules);
        out.routing = route(out.layout, rules, options.router);
        if (stats) stats->iterations = out.routing.iterations;
        if (!out.routing.routed) throw RouteError(source.file + ": does not route", out.routing.open_nets);
        out.mag = mag_text(out.layout, out.routing, rules.magic_tech(), source.file);
        return out;
    }

    // a spare column goes beside the slot conflict, or where the open nets of the best plan clash
    // a refusal names the open nets of the attempt that left the fewest, over every spare column tried
    Budget budget;
    budget.plans = options.route_budget;
    budget.iterations = options.iteration_budget;
    auto report = [&](int spare) {
        if (!stats) return;
        *stats = budget.stats;
        stats->spare_columns = spare;
    };
    Attempt current = attempt(source, rules, options, false, budget);
    Attempt fewest = current;
    auto better_failure = [](const Attempt &next, const Attempt &than) {
        if (next.open.empty()) return false;
        return than.open.empty() || next.open.size() < than.open.size();
    };
    int spare = 0;
    while (!current.routed && spare < options.spare_columns && !spent(budget)) {
        if (current.conflict == 0) {
            report(spare);
            throw InputError(source.file, 0, "no gate contact slots can be assigned");
        }
        std::vector<int> positions;
        if (current.conflict > 0) positions.push_back(current.conflict - 1);
        else positions = spare_positions(current, options.spare_candidates);
        if (positions.empty()) break;

        Attempt best;
        bool have_best = false;
        for (int position : positions) {
            Attempt next = attempt(with_spare_column(current.cell, position), rules, options, true, budget);
            if (better_failure(next, fewest)) fewest = next;
            bool better = !have_best || next.routed || (next.conflict < 0 && best.conflict >= 0) ||
                          (next.conflict < 0 && next.open.size() < best.open.size());
            if (better) {
                best = next;
                have_best = true;
            }
            if (next.routed) break;
        }
        current = best;
        spare++;
    }
    report(spare);
    if (!current.routed) {
        const Attempt &named = fewest.open.empty() ? current : fewest;
        throw RouteError(open_message(source, named), named.open);
    }

    out.cell = current.generated.cell;
    out.layout = current.generated.layout;
    out.routing = current.generated.routing;
    out.spare_columns = spare;
    out.mag = mag_text(out.layout, out.routing, rules.magic_tech(), source.file);
    return out;
}

Generated generate(const std::string &stick_path, const Rules &rules, const GenerateOptions &options,
                   GenerateStats *stats) {
    Cell cell = parse_stick(stick_path, limits_from(rules));
    return generate_cell(cell, rules, options, stats);
}

void write_file(const std::string &path, const std::string &text) {
    write_files({{path, text}});
}

void write_files(const std::vector<std::pair<std::string, std::string>> &files) {
    std::vector<std::string> temporary;
    for (const auto &file : files) {
        std::string name = file.first + ".part";
        std::ofstream out(name, std::ios::binary);
        out << file.second;
        out.close();
        if (!out) {
            for (const std::string &done : temporary) std::remove(done.c_str());
            std::remove(name.c_str());
            throw std::runtime_error("cannot write " + file.first);
        }
        temporary.push_back(name);
    }
    for (size_t i = 0; i < files.size(); i++) {
        if (std::rename(temporary[i].c_str(), files[i].first.c_str()) != 0)
            throw std::runtime_error("cannot write " + files[i].first);
    }
}

}  // namespace gasc
