#include "tables.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <tuple>

#include "common.hpp"

namespace gasc::characteriser {

std::size_t slowest(const std::vector<Candidate> &candidates) {
    if (candidates.empty())
        throw Error("no candidate to choose the slowest from");
    std::size_t chosen = 0;
    for (std::size_t i = 1; i < candidates.size(); ++i)
        if (candidates[i].delay > candidates[chosen].delay)
            chosen = i;
    return chosen;
}

void check_rising(const Table &delays, const std::string &what) {
    for (std::size_t i = 0; i < delays.index_1.size(); ++i)
        for (std::size_t j = 0; j + 1 < delays.index_2.size(); ++j) {
            double before = delays.at(i, j);
            double after = delays.at(i, j + 1);
            if (before - after > std::max(drop_allowed_ns, drop_allowed_share * std::fabs(before)))
                throw Error(what + " falls from " + number_text(before) + " to " + number_text(after) +
                            " ns as the load grows from " + number_text(delays.index_2[j]) + " to " +
                            number_text(delays.index_2[j + 1]) + " pF, at slew " + number_text(delays.index_1[i]) +
                            " ns");
        }
}

namespace {

struct Edge {
    Candidate figures;
    double input_charge = 0;
    bool output_rises = false;
    double supply_energy = 0;  // J, less leakage
    double load_energy = 0;    // J, CV2 of every output that rises
};

// what the supplies deliver, in W, in each input state
std::map<Levels, double> standing_power(const Plan &plan, const std::vector<double> &values) {
    std::map<Levels, double> found;
    for (const LeakageRun &run : plan.leakage) {
        double watts = 0;
        for (std::size_t k = 0; k < plan.supplies.size(); ++k)
            watts += -plan.volts.at(plan.supplies[k]) * values[run.currents[k]];
        found[run.inputs] = watts;
    }
    return found;
}

Edge edge_figures(const Setup &setup, const Plan &plan, const std::vector<Expression> &functions,
                  const std::map<Levels, double> &standing, const Run &run, int e, const std::vector<double> &values) {
    const Arc &arc = plan.arcs[run.arc];
    const Grid &grid = setup.grids.at(arc.output);
    const EdgeMeasures &measures = run.edges[e];
    const double vdd = setup.corner.vdd;
    const std::string &where = measures.where;

    Edge edge;
    edge.output_rises = arc.follows[run.state] == (e == 0);
    edge.figures.delay = values[measures.middle] - (run.starts[e] + run.ramp / 2);
    double lower = values[measures.lower];
    double upper = values[measures.upper];
    edge.figures.slew = edge.output_rises ? upper - lower : lower - upper;
    if (!(edge.figures.slew > 0))
        throw Error("no positive slew between the 20% and 80% crossings: " + where);
    double level = values[measures.level];
    double wanted = edge.output_rises ? vdd : 0;
    if (std::fabs(level - wanted) > 0.01 * vdd)
        throw Error(arc.output + " is at " + number_text(level) + " V, not settled, at the end of the window: " + where);

    // supply energy, less the leakage of the state reached
    Levels before = arc.side_states[run.state];
    before[arc.input] = e == 1;
    Levels after = before;
    after[arc.input] = e == 0;
    edge.supply_energy = -standing.at(after) * run.window;
    std::size_t k = 0;
    for (const std::string &supply : plan.supplies)
        if (plan.volts.at(supply) != 0)
            edge.supply_energy += -plan.volts.at(supply) * values[measures.supply_charges[k++]];
    for (std::size_t o = 0; o < setup.cell.outputs.size(); ++o)
        if (!evaluate(functions[o], before) && evaluate(functions[o], after))
            edge.load_energy += grid.loads[run.load] * 1e-12 * vdd * vdd;
    edge.input_charge = std::fabs(values[measures.input_charge]);
    return edge;
}

// the supplies charge the load where their energy grows by half the load's own or more from the lightest
// load to the heaviest; through a pass gate an input charges it, and then the supply energy stands alone
bool supplies_charge(const Edge &lightest, const Edge &heaviest) {
    double growth = heaviest.load_energy - lightest.load_energy;
    return growth <= 0 || heaviest.supply_energy - lightest.supply_energy > 0.5 * growth;
}

Table empty_table(const Grid &grid) {
    Table table;
    table.index_1 = grid.slews;
    table.index_2 = grid.loads;
    table.values.assign(grid.slews.size() * grid.loads.size(), 0);
    return table;
}

}  // namespace

Characterised assemble(const Setup &setup, const Plan &plan, const std::vector<double> &values) {
    if (values.size() != plan.expected.size())
        throw Error(std::to_string(values.size()) + " values for " + std::to_string(plan.expected.size()) +
                    " measures");
    const double vdd = setup.corner.vdd;

    std::vector<Expression> functions;
    for (const std::string &output : setup.cell.outputs)
        functions.push_back(parse_expression(setup.cell.functions.at(output)));
    std::map<Levels, double> standing = standing_power(plan, values);

    // every run's two edges, then each load's energy by the runs of its row
    std::vector<std::array<Edge, 2>> figures;
    std::map<std::tuple<std::size_t, std::size_t, std::size_t>, std::vector<std::size_t>> rows;
    Characterised result;
    for (std::size_t r = 0; r < plan.runs.size(); ++r) {
        const Run &run = plan.runs[r];
        figures.push_back({edge_figures(setup, plan, functions, standing, run, 0, values),
                           edge_figures(setup, plan, functions, standing, run, 1, values)});
        rows[{run.arc, run.state, run.slew}].push_back(r);

        // pin capacitance: the largest charge over the swing, over side states and slews, at the lightest load
        const Arc &arc = plan.arcs[run.arc];
        if (run.load == 0) {
            Capacitance &pin = result.capacitance[arc.input];
            pin.rise = std::max(pin.rise, figures.back()[0].input_charge / vdd * 1e12);
            pin.fall = std::max(pin.fall, figures.back()[1].input_charge / vdd * 1e12);
        }
    }
    std::map<std::size_t, std::map<std::pair<std::size_t, std::size_t>, std::vector<Edge>>> edges;
    for (const auto &[key, runs] : rows)
        for (int e = 0; e < 2; ++e) {
            bool charged = supplies_charge(figures[runs.front()][e], figures[runs.back()][e]);
            for (std::size_t r : runs) {
                Edge edge = figures[r][e];
                edge.figures.energy = edge.supply_energy - (charged ? edge.load_energy : 0);
                edges[plan.runs[r].arc][{plan.runs[r].slew, plan.runs[r].load}].push_back(edge);
            }
        }

    for (std::size_t a = 0; a < plan.arcs.size(); ++a) {
        const Arc &arc = plan.arcs[a];
        const Grid &grid = setup.grids.at(arc.output);
        ArcTables tables;
        tables.input = arc.input;
        tables.output = arc.output;
        tables.sense = arc.sense;
        for (Table *table : {&tables.cell_rise, &tables.cell_fall, &tables.rise_transition, &tables.fall_transition,
                             &tables.rise_power, &tables.fall_power})
            *table = empty_table(grid);

        for (std::size_t i = 0; i < grid.slews.size(); ++i)
            for (std::size_t j = 0; j < grid.loads.size(); ++j) {
                const std::vector<Edge> &found = edges[a][{i, j}];
                for (bool rises : {true, false}) {
                    std::vector<Candidate> candidates;
                    for (const Edge &edge : found)
                        if (edge.output_rises == rises)
                            candidates.push_back(edge.figures);
                    if (candidates.empty())
                        throw Error("arc " + arc.input + " to " + arc.output + " never makes " + arc.output +
                                    (rises ? " rise" : " fall"));
                    const Candidate &chosen = candidates[slowest(candidates)];
                    std::size_t at = i * grid.loads.size() + j;
                    (rises ? tables.cell_rise : tables.cell_fall).values[at] = chosen.delay * 1e9;
                    (rises ? tables.rise_transition : tables.fall_transition).values[at] = chosen.slew * 1e9;
                    (rises ? tables.rise_power : tables.fall_power).values[at] = chosen.energy * 1e12;
                }
            }
        check_rising(tables.cell_rise, "arc " + arc.input + " to " + arc.output + " cell_rise");
        check_rising(tables.cell_fall, "arc " + arc.input + " to " + arc.output + " cell_fall");
        result.arcs.push_back(std::move(tables));
    }

    for (const LeakageRun &run : plan.leakage) {
        double watts = 0;
        for (std::size_t k = 0; k < plan.sources.size(); ++k) {
            const std::string &source = plan.sources[k];
            double volts = plan.volts.count(source) ? plan.volts.at(source) : run.inputs.at(source) ? vdd : 0;
            watts += -volts * values[run.currents[k]];
        }
        result.leakage.push_back({run.inputs, watts * 1e9});
    }
    return result;
}

}  // namespace gasc::characteriser
