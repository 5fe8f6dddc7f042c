#include "harness.hpp"

#include "deck.hpp"
#include "tables.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace {

using namespace gasc::characteriser;

Table rising_table() {
    Table table;
    table.index_1 = {0.01, 0.1};
    table.index_2 = {0.001, 0.01, 0.1};
    table.values = {0.010, 0.020, 0.200, 0.100, 0.150, 0.400};
    return table;
}

// a three-input cell whose arc A to Y has three side states, on a two by two grid
Setup three_states() {
    Setup setup;
    setup.cell.name = "gasc_test";
    setup.cell.pins = {"A", "B", "C", "Y"};
    setup.cell.inputs = {"A", "B", "C"};
    setup.cell.outputs = {"Y"};
    setup.cell.functions["Y"] = "!(A&(B|C))";
    setup.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    setup.ports = {"A", "B", "C", "Y", "VGND", "VNB", "VPB", "VPWR"};
    setup.netlist = "cell.spice";
    setup.models = "sky130.lib.spice";
    setup.grids["Y"] = {{0.01, 0.1}, {0.001, 0.01}, {0.1, 0.1, 0.1, 0.1}};
    return setup;
}

// values that ngspice could print for the plan: each side state adds its own delay at each load,
// and the slower a state, the sharper its edge; the supplies deliver 1 fC an edge, and the load's
// charge too where they charge it
std::vector<double> fake_values(const Setup &setup, const Plan &plan, const std::vector<std::vector<double>> &extra,
                                bool supplies_charge = false) {
    std::vector<double> values(plan.expected.size(), 0);
    for (const Run &run : plan.runs) {
        for (int e = 0; e < 2; ++e) {
            const EdgeMeasures &edge = run.edges[e];
            bool rises = e == 1;
            double added = extra[run.state][run.load];
            double middle = run.starts[e] + run.ramp / 2 + 10e-12 + added;
            double slew = 20e-12 - added;
            values[edge.middle] = middle;
            values[edge.lower] = rises ? middle - slew / 2 : middle + slew / 2;
            values[edge.upper] = rises ? middle + slew / 2 : middle - slew / 2;
            values[edge.level] = rises ? 1.8 : 0;
            values[edge.input_charge] = -1e-15;
            double load = supplies_charge && rises ? setup.grids.at("Y").loads[run.load] * 1e-12 * 1.8 : 0;
            values[edge.supply_charges[0]] = -1e-15 - load;
        }
    }
    return values;
}

}  // namespace

// slowest side state

TEST(slowest_unequal_both_orders) {
    CHECK_EQUAL(slowest({{10, 1, 0}, {12, 2, 0}}), 1u);
    CHECK_EQUAL(slowest({{12, 2, 0}, {10, 1, 0}}), 0u);
    CHECK_EQUAL(slowest({{-3, 1, 0}, {-4, 1, 0}, {-2, 1, 0}}), 2u);
    CHECK_EQUAL(slowest({{5, 1, 0}, {5, 2, 0}}), 0u);
    CHECK_THROWS(slowest({}), "no candidate");
}

TEST(assemble_keeps_slowest_state_per_entry) {
    Setup setup = three_states();
    Plan plan = plan_runs(setup);
    CHECK_EQUAL(plan.arcs.size(), 3u);
    CHECK_EQUAL(plan.arcs[0].side_states.size(), 3u);

    std::vector<double> first{4e-12, 4.5e-12};
    std::vector<double> second{1e-12, 5e-12};
    std::vector<double> third{2e-12, 2e-12};
    for (const auto &extra : {std::vector<std::vector<double>>{first, second, third},
                              std::vector<std::vector<double>>{second, first, third}}) {
        Characterised result = assemble(setup, plan, fake_values(setup, plan, extra));
        const ArcTables &arc = result.arcs[0];
        CHECK_EQUAL(arc.input, "A");
        CHECK(arc.sense == Sense::Negative);
        for (std::size_t i = 0; i < 2; ++i) {
            CHECK(std::abs(arc.cell_rise.at(i, 0) - 0.014) < 1e-9);
            CHECK(std::abs(arc.cell_fall.at(i, 1) - 0.015) < 1e-9);
            CHECK(std::abs(arc.rise_transition.at(i, 0) - 0.016) < 1e-9);
            CHECK(std::abs(arc.fall_transition.at(i, 1) - 0.015) < 1e-9);
        }
    }
}

TEST(assemble_refuses_unsettled_or_flat_edges) {
    Setup setup = three_states();
    Plan plan = plan_runs(setup);
    std::vector<std::vector<double>> extra(3, {1e-12, 2e-12});
    std::vector<double> values = fake_values(setup, plan, extra);
    values[plan.runs[5].edges[1].level] = 1.8 * 0.985;
    CHECK_THROWS(assemble(setup, plan, values), "Y is at 1.773 V, not settled, at the end of the window: arc A to Y");
    values = fake_values(setup, plan, extra);
    values[plan.runs[5].edges[0].upper] = values[plan.runs[5].edges[0].lower];
    CHECK_THROWS(assemble(setup, plan, values), "no positive slew between the 20% and 80% crossings: arc A to Y");
    values.pop_back();
    CHECK_THROWS(assemble(setup, plan, values), "values for");
}

TEST(assemble_load_energy_only_where_supplies_charge) {
    Setup setup = three_states();
    Plan plan = plan_runs(setup);
    std::vector<std::vector<double>> extra(3, {1e-12, 2e-12});
    for (bool charged : {true, false}) {
        Characterised result = assemble(setup, plan, fake_values(setup, plan, extra, charged));
        for (std::size_t j = 0; j < 2; ++j) {
            CHECK(std::abs(result.arcs[0].rise_power.at(0, j) - 0.0018) < 1e-9);
            CHECK(std::abs(result.arcs[0].fall_power.at(1, j) - 0.0018) < 1e-9);
        }
    }
}

// monotonic delays

TEST(rising_table_accepted) {
    check_rising(rising_table(), "arc A to Y cell_rise");
}

TEST(rising_small_drop_allowed) {
    Table table = rising_table();
    table.values[1] = 0.010 - 0.0004;
    check_rising(table, "arc A to Y cell_rise");
    table.values = {0.010, 0.020, 0.200, 0.100, 0.150 - 0.0001, 0.150 - 0.0014};
    check_rising(table, "arc A to Y cell_rise");
}

TEST(rising_just_past_limit_refused) {
    Table table = rising_table();
    table.values[1] = 0.010 - 0.00051;
    CHECK_THROWS(check_rising(table, "arc A to Y cell_rise"),
                 "arc A to Y cell_rise falls from 0.01 to 0.00949 ns as the load grows from 0.001 to 0.01 pF, at slew 0.01 ns");
    table = rising_table();
    table.values[5] = 0.150 - 0.00151;
    CHECK_THROWS(check_rising(table, "arc A to Y cell_fall"), "load grows from 0.01 to 0.1 pF, at slew 0.1 ns");
}
