#include "generate.hpp"

#include <cstdio>
#include <fstream>

namespace gasc {

Limits limits_from(const Rules &rules) {
    Limits limits;
    limits.min_width = rules.length("fet.min_width_sc");
    Template grid;
    int endcap = rules.length("poly.endcap"), half_poly_space = rules.length("poly.space") / 2;
    int edge_room = std::max(endcap + half_poly_space, rules.length("diff.space") / 2);
    limits.max_width_n = grid.n_top - edge_room;
    limits.max_width_p = grid.height - edge_room - grid.p_bottom;
    return limits;
}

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

    Cell cell = source;
    std::vector<std::string> best_open;
    std::string best_detail;
    for (int spare = 0; spare <= options.spare_columns; spare++) {
        int conflict = -1;
        std::vector<SlotPlan> plans = slot_plans(cell, options.slot_plans, &conflict);
        if (plans.empty()) {
            if (conflict <= 0) throw InputError(source.file, 0, "no gate contact slots can be assigned");
            cell = with_spare_column(cell, conflict - 1);
            continue;
        }
        for (const SlotPlan &plan : plans) {
            Layout layout = build_logic(cell, rules, plan);
            RouteResult routing = route(layout, rules, options.router);
            if (routing.routed) {
                out.cell = cell;
                out.layout = layout;
                out.routing = routing;
                out.spare_columns = spare;
                out.mag = mag_text(layout, routing, rules.magic_tech(), source.file);
                return out;
            }
            if (best_open.empty() || routing.open_nets.size() < best_open.size()) {
                best_open = routing.open_nets;
                best_detail = routing.detail;
            }
        }

        // no plan routes: a spare column at the middle contact position gives the wiring room
        int middle = (cell.positions() / 2) & ~1;
        if (middle < 2) break;
        cell = with_spare_column(cell, middle);
    }
    std::string names;
    for (const std::string &name : best_open) names += (names.empty() ? "" : " ") + name;
    std::string message = source.file + ": does not route; open nets: " + names;
    if (!best_detail.empty()) message += " (" + best_detail + ")";
    throw RouteError(message, best_open);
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
