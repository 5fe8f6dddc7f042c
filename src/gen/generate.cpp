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

// the slot plans of one cell, tried until one routes
struct Attempt {
    Cell cell;
    bool routed = false;
    Generated generated;
    std::vector<std::string> open;  // of the plan that left the fewest open
    std::string detail;
    int conflict = -1;  // a gate position that no slot plan serves
};

// a widened cell that cannot be drawn is a failed attempt; the stick file's own faults are refused
Attempt attempt(const Cell &cell, const Rules &rules, const GenerateOptions &options, bool widened, int &budget) {
    Attempt out;
    out.cell = cell;
    std::vector<SlotPlan> plans = slot_plans(cell, rules, options.slot_plans, &out.conflict);
    if (plans.empty()) {
        out.detail = "no gate contact slots at position " + std::to_string(out.conflict);
        return out;
    }
    for (const SlotPlan &plan : plans) {
        if (budget <= 0) {
            out.detail = "route budget of " + std::to_string(options.route_budget) + " plans spent";
            break;
        }
        budget--;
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
        RouteResult routing = route(layout, rules, options.router);
        if (routing.routed) {
            out.routed = true;
            out.generated.cell = cell;
            out.generated.layout = layout;
            out.generated.routing = routing;
            return out;
        }
        if (out.open.empty() || routing.open_nets.size() < out.open.size()) {
            out.open = routing.open_nets;
            out.detail = routing.detail;
        }
    }
    return out;
}

// contact positions to put a spare column after, beside the terminals of the open nets, nearest their middle first
std::vector<int> spare_positions(const Cell &cell, const std::vector<std::string> &open, int limit) {
    std::vector<int> terminals;
    for (const Strip &strip : cell.strips) {
        for (int i = 0; i < int(strip.tokens.size()); i++) {
            const Token &token = strip.tokens[i];
            if (std::find(open.begin(), open.end(), token.net) != open.end()) terminals.push_back(i);
        }
    }
    if (terminals.empty()) return {};
    long sum = 0;
    for (int position : terminals) sum += position;

    // a spare after contact c takes positions c + 1 and c + 2
    std::vector<int> out;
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

Generated generate_cell(const Cell &source, const Rules &rules, const GenerateOptions &options) {
    Generated out;
    out.cdl = cdl_text(source, source.file);

    if (source.kind != CellKind::Logic) {
        out.cell = source;
        out.layout = source.kind == CellKind::Tap ? build_tap(source, rules) : build_fill(source, rules);
        out.routing = route(out.layout, rules, options.router);
        if (!out.routing.routed) throw RouteError(source.file + ": does not route", out.routing.open_nets);
        out.mag = mag_text(out.layout, out.routing, rules.magic_tech(), source.file);
        return out;
    }

    // a spare column goes beside the slot conflict, or beside the open nets of the best plan
    // a refusal names the open nets of the attempt that left the fewest, over every spare column tried
    int budget = options.route_budget;
    Attempt current = attempt(source, rules, options, false, budget);
    Attempt fewest = current;
    auto better_failure = [](const Attempt &next, const Attempt &than) {
        if (next.open.empty()) return false;
        return than.open.empty() || next.open.size() < than.open.size();
    };
    int spare = 0;
    while (!current.routed && spare < options.spare_columns && budget > 0) {
        if (current.conflict == 0) throw InputError(source.file, 0, "no gate contact slots can be assigned");
        std::vector<int> positions;
        if (current.conflict > 0) positions.push_back(current.conflict - 1);
        else positions = spare_positions(current.cell, current.open, options.spare_candidates);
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

Generated generate(const std::string &stick_path, const Rules &rules, const GenerateOptions &options) {
    Cell cell = parse_stick(stick_path, limits_from(rules));
    return generate_cell(cell, rules, options);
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
