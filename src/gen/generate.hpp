#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "layout.hpp"
#include "router.hpp"
#include "rules.hpp"
#include "stick.hpp"
#include "writers.hpp"

namespace gasc {

// a cell that does not route: its open nets
struct RouteError : std::runtime_error {
    std::vector<std::string> open_nets;
    RouteError(const std::string &what, std::vector<std::string> nets)
        : std::runtime_error(what), open_nets(std::move(nets)) {}
};

struct Generated {
    Cell cell;          // as drawn, spare columns included
    Layout layout;
    RouteResult routing;
    std::string mag, cdl;
    int spare_columns = 0;
};

// what generating a cell cost, kept whether it routed or not
struct GenerateStats {
    int iterations = 0;     // negotiation iterations over every plan and spare column
    int plans = 0;          // slot plans routed
    int spare_columns = 0;
};

struct GenerateOptions {
    int slot_plans = 12;
    int spare_columns = 4;
    int spare_candidates = 4;  // positions tried for each spare column
    int route_budget = 240;    // slot plans routed for one cell, over every spare column tried
    int iteration_budget = 1000;  // negotiation iterations for one cell, over every plan and spare column
    RouterOptions router;
};

Generated generate(const std::string &stick_path, const Rules &rules, const GenerateOptions &options = {},
                   GenerateStats *stats = nullptr);
Generated generate_cell(const Cell &cell, const Rules &rules, const GenerateOptions &options = {},
                        GenerateStats *stats = nullptr);

Limits limits_from(const Rules &rules);

// writes every file or none
void write_files(const std::vector<std::pair<std::string, std::string>> &files);
void write_file(const std::string &path, const std::string &text);

}  // namespace gasc
