#include "harness.hpp"

#include "deck.hpp"
#include "measure.hpp"
#include "tables.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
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
    setup.model_text = ".include \"sky130_tt.spice\"\n";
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

// energy, leakage and pin capacitance

namespace {

constexpr double femto = 1e-15;

// edges of equal delay in every state; the caller gives each edge's charges and each state's currents
struct Charges {
    std::function<double(const Run &, int)> supply;  // C from VPWR, negative where it delivers
    std::function<double(const Run &, int)> input;   // C through the switching input's source
    std::function<double(const Levels &, const std::string &)> current;  // A through each source, held
};

std::vector<double> charge_values(const Plan &plan, const Charges &charges) {
    std::vector<double> values(plan.expected.size(), 0);
    for (const Run &run : plan.runs)
        for (int e = 0; e < 2; ++e) {
            const EdgeMeasures &edge = run.edges[e];
            bool rises = e == 1;
            double middle = run.starts[e] + run.ramp / 2 + 10e-12;
            values[edge.middle] = middle;
            values[edge.lower] = rises ? middle - 10e-12 : middle + 10e-12;
            values[edge.upper] = rises ? middle + 10e-12 : middle - 10e-12;
            values[edge.level] = rises ? 1.8 : 0;
            values[edge.input_charge] = charges.input(run, e);
            CHECK_EQUAL(edge.supply_charges.size(), 2u);
            values[edge.supply_charges[1]] = charges.supply(run, e);
        }
    for (const LeakageRun &run : plan.leakage)
        for (std::size_t k = 0; k < plan.sources.size(); ++k)
            values[run.currents[k]] = charges.current(run.inputs, plan.sources[k]);
    return values;
}

// VPWR leaks 3 uA with A high and 1 uA with A low, and A high takes 0.5 uA into its source
double held_current(const Levels &inputs, const std::string &source) {
    if (source == "VPWR")
        return inputs.at("A") ? -3e-6 : -1e-6;
    if (source == "A")
        return inputs.at("A") ? 0.5e-6 : 0;
    return 0;
}

bool near(double value, double wanted) { return std::abs(value - wanted) < 1e-9 * std::max(1.0, std::abs(wanted)); }

}  // namespace

TEST(assemble_energy_split_with_leakage) {
    Setup setup = three_states();
    Plan plan = plan_runs(setup);
    const double load_charge[2] = {0.001e-12 * 1.8, 0.01e-12 * 1.8};

    // A rising makes Y fall and takes 2 fC; A falling makes Y rise and takes 5 fC and the load's charge
    Charges charges;
    charges.supply = [&](const Run &run, int e) { return e == 0 ? -2 * femto : -5 * femto - load_charge[run.load]; };
    charges.input = [](const Run &, int) { return 1 * femto; };
    charges.current = held_current;
    Characterised result = assemble(setup, plan, charge_values(plan, charges));

    const ArcTables &arc = result.arcs[0];
    for (std::size_t i = 0; i < 2; ++i) {
        double window = 0;
        for (const Run &run : plan.runs)
            if (run.slew == i)
                window = run.window;
        for (std::size_t j = 0; j < 2; ++j) {
            // in pJ: 1.8 V times the charge, less the standing power of the state reached over the window
            CHECK(near(arc.fall_power.at(i, j), (1.8 * 2 * femto - 1.8 * 3e-6 * window) * 1e12));
            CHECK(near(arc.rise_power.at(i, j), (1.8 * 5 * femto - 1.8 * 1e-6 * window) * 1e12));
        }
    }

    // in nW: 5.4 uW from VPWR less 0.9 uW into A with A high, 1.8 uW with A low
    CHECK_EQUAL(result.leakage.size(), 8u);
    for (const LeakageState &state : result.leakage)
        CHECK(near(state.power, state.inputs.at("A") ? 4500 : 1800));
}

TEST(assemble_load_energy_half_limit) {
    Setup setup = three_states();
    Plan plan = plan_runs(setup);
    const double loads[2] = {0.001e-12, 0.01e-12};
    const double growth = (loads[1] - loads[0]) * 1.8 * 1.8;

    // the supplies' energy grows by a share of the load's CV2 from the lightest load to the heaviest
    for (double share : {0.49, 0.51}) {
        Charges charges;
        charges.supply = [&](const Run &run, int e) {
            return e == 0 ? -2 * femto : -5 * femto - share * (loads[run.load] - loads[0]) * 1.8;
        };
        charges.input = [](const Run &, int) { return 1 * femto; };
        charges.current = [](const Levels &, const std::string &) { return 0.0; };
        Characterised result = assemble(setup, plan, charge_values(plan, charges));

        const ArcTables &arc = result.arcs[0];
        for (std::size_t i = 0; i < 2; ++i) {
            double heavy = 1.8 * 5 * femto + share * growth;
            if (share > 0.5)
                CHECK(near(arc.rise_power.at(i, 1), (heavy - loads[1] * 1.8 * 1.8) * 1e12));
            else
                CHECK(near(arc.rise_power.at(i, 1), heavy * 1e12));
            CHECK(near(arc.fall_power.at(i, 1), 1.8 * 2 * femto * 1e12));
        }
    }
}

TEST(assemble_capacitance_largest_over_states_and_slews) {
    Setup setup = three_states();
    Plan plan = plan_runs(setup);

    // fC at the lightest load by side state and slew; the heavy load's larger charge is not the pin's
    const std::vector<std::vector<double>> rising{{3.0, 4.5}, {5.4, 3.6}, {4.0, 2.0}};
    const std::vector<std::vector<double>> falling{{2.7, 1.8}, {1.0, 1.2}, {0.9, 3.6}};
    for (bool reversed : {false, true}) {
        Charges charges;
        charges.supply = [](const Run &, int) { return -1 * femto; };
        charges.input = [&](const Run &run, int e) {
            if (run.arc != 0)
                return (e == 0 ? 0.9 : -0.9) * femto;
            if (run.load == 1)
                return (e == 0 ? 18.0 : -18.0) * femto;
            std::size_t state = reversed ? 2 - run.state : run.state;
            std::size_t slew = reversed ? 1 - run.slew : run.slew;
            return e == 0 ? rising[state][slew] * femto : -falling[state][slew] * femto;
        };
        charges.current = [](const Levels &, const std::string &) { return 0.0; };
        Characterised result = assemble(setup, plan, charge_values(plan, charges));

        CHECK(near(result.capacitance.at("A").rise, 5.4e-3 / 1.8));
        CHECK(near(result.capacitance.at("A").fall, 3.6e-3 / 1.8));
        CHECK(near(result.capacitance.at("B").rise, 0.5e-3));
        CHECK(near(result.capacitance.at("B").fall, 0.5e-3));
    }
}

TEST(deck_input_charge_over_whole_window) {
    Setup setup = three_states();
    Plan plan = plan_runs(setup);
    for (const Run &run : {plan.runs.front(), plan.runs.back()})
        for (int e = 0; e < 2; ++e) {
            std::string line = "meas tran " + measure_name(run.edges[e].input_charge) + " integ i(vinput_a) from=";
            if (run.arc != 0)
                line = "meas tran " + measure_name(run.edges[e].input_charge) + " integ i(vinput_c) from=";
            char span[80];
            std::snprintf(span, sizeof span, "%.9g to=%.9g\n", run.starts[e], run.starts[e] + run.window);
            CHECK(plan.deck.find(line + span) != std::string::npos);
        }
}

// a dip past the 80% level before the real fall must not start the transition
TEST(deck_crossings_last_in_window) {
    Setup setup = three_states();
    Plan plan = plan_runs(setup);
    for (const Run &run : {plan.runs.front(), plan.runs.back()})
        for (int e = 0; e < 2; ++e) {
            char span[80];
            std::snprintf(span, sizeof span, " from=%.9g to=%.9g\n", run.starts[e], run.starts[e] + run.window);
            for (std::size_t index : {run.edges[e].lower, run.edges[e].middle, run.edges[e].upper}) {
                std::string head = "meas tran " + measure_name(index) + " when ";
                std::size_t at = plan.deck.find(head);
                CHECK(at != std::string::npos);
                std::string line = plan.deck.substr(at, plan.deck.find('\n', at) + 1 - at);
                bool last = line.find(" rise=last" + std::string(span)) != std::string::npos ||
                            line.find(" fall=last" + std::string(span)) != std::string::npos;
                CHECK(last);
            }
        }
}

// parts: every run exactly once, the leakage states in the first part, each part a whole deck

namespace {

std::size_t count_of(const std::string &text, const std::string &what) {
    std::size_t count = 0;
    for (std::size_t at = text.find(what); at != std::string::npos; at = text.find(what, at + 1))
        ++count;
    return count;
}

}  // namespace

TEST(deck_parts_hold_every_run_once) {
    Setup setup = three_states();
    Plan whole = plan_runs(setup);
    CHECK_EQUAL(whole.parts.size(), 1u);
    CHECK(whole.parts[0] == whole.deck);

    Plan plan = plan_runs(setup, 3);
    CHECK_EQUAL(plan.parts.size(), 3u);
    CHECK(plan.deck == whole.deck);
    std::size_t runs = 0;
    for (std::size_t p = 0; p < plan.parts.size(); ++p) {
        const std::string &part = plan.parts[p];
        CHECK_EQUAL(part.find("* gasc_char: gasc_test at tt_025C_1v80\n"), 0u);
        CHECK_EQUAL(count_of(part, ".control\n"), 1u);
        const std::string tail = "quit\n.endc\n.end\n";
        CHECK(part.size() > tail.size() && part.compare(part.size() - tail.size(), tail.size(), tail) == 0);
        CHECK_EQUAL(count_of(part, "\nop\n"), p == 0 ? count_of(whole.deck, "\nop\n") : 0u);
        runs += count_of(part, "\ntran ");
    }
    CHECK_EQUAL(runs, plan.runs.size());
    CHECK_EQUAL(count_of(whole.deck, "\ntran "), plan.runs.size());
    for (std::size_t i = 0; i < plan.expected.size(); ++i) {
        std::string printed = "let " + printed_name(i) + " = ";
        std::size_t found = 0;
        for (const std::string &part : plan.parts)
            found += count_of(part, printed);
        CHECK_EQUAL(found, 1u);
    }
}

TEST(deck_parts_no_more_than_blocks) {
    Setup setup = three_states();
    Plan plan = plan_runs(setup, 1000);
    CHECK_EQUAL(plan.parts.size(), plan.runs.size() + 1);
    Plan none = plan_runs(setup, 0);
    CHECK_EQUAL(none.parts.size(), 1u);
}

// the blocks are the leakage block and one for each run
TEST(deck_parts_least_blocks_each) {
    Setup setup = three_states();
    std::size_t blocks = plan_runs(setup).runs.size() + 1;
    CHECK_EQUAL(plan_runs(setup, 4, blocks / 2).parts.size(), 2u);
    CHECK_EQUAL(plan_runs(setup, 4, blocks / 2 + 1).parts.size(), 1u);
    CHECK_EQUAL(plan_runs(setup, 4, blocks + 1).parts.size(), 1u);
    CHECK_EQUAL(plan_runs(setup, 2, 1).parts.size(), 2u);
}

TEST(deck_holds_model_section) {
    Setup setup = three_states();
    Plan plan = plan_runs(setup);
    CHECK(plan.deck.find("\n.include \"sky130_tt.spice\"\n") != std::string::npos);
    CHECK(plan.deck.find(".lib ") == std::string::npos);
    setup.model_text = " \n";
    CHECK_THROWS(plan_runs(setup), "gasc_test at tt_025C_1v80: no model section was read from sky130.lib.spice");
}
