#include "deck.hpp"

#include <algorithm>
#include <cstdio>
#include <sstream>

#include "common.hpp"
#include "edge_window.hpp"

namespace gasc::characteriser {

namespace {

// the input ramp's 20 to 80% share of the swing, which the slew index measures
constexpr double slew_span = 0.6;

std::string node(const std::string &port) { return "n_" + lower(port); }

std::string levels_text(const Levels &levels) {
    std::string text;
    for (const auto &[name, level] : levels)
        text += (text.empty() ? "" : " ") + name + "=" + (level ? "1" : "0");
    return text.empty() ? "no other input" : text;
}

bool contains(const std::vector<std::string> &names, const std::string &name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

class Writer {
public:
    Writer(const Setup &setup, Plan &plan) : setup(setup), plan(plan), vdd(setup.corner.vdd) {}

    void header() {
        const Description &cell = setup.cell;
        const Corner &corner = setup.corner;
        deck << "* gasc_char: " << cell.name << " at " << corner.name << "\n"
             << model_lines(setup)
             << ".include \"" << setup.netlist << "\"\n"
             << ".temp " << spice(corner.temperature) << "\n"
             << ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12\n"
             << "xcell";
        for (const std::string &port : setup.ports)
            deck << " " << node(port);
        deck << " " << cell.name << "\n";
        for (const std::string &port : plan.supplies)
            deck << source(port) << " " << node(port) << " 0 " << spice(plan.volts.at(port)) << "\n";
        for (const std::string &pin : cell.inputs)
            deck << source(pin) << " " << node(pin) << " 0 pwl(0 0 1 0)\n";
        for (const std::string &pin : cell.outputs)
            deck << "cload_" << lower(pin) << " " << node(pin) << " 0 1f\n";
        deck << ".control\nset numdgt=10\n";
        head = deck.str();
        deck.str("");
    }

    // leakage in every input state, with gmin far below the devices' own leakage
    void leakage() {
        const std::vector<std::string> &inputs = setup.cell.inputs;
        if (inputs.size() > 12)
            throw Error("too many inputs for every leakage state");
        deck << "option gmin=1e-15\n";
        for (unsigned long code = 0; code < (1ul << inputs.size()); ++code) {
            LeakageRun run;
            for (std::size_t bit = 0; bit < inputs.size(); ++bit)
                run.inputs[inputs[bit]] = (code >> (inputs.size() - 1 - bit)) & 1;
            for (const std::string &pin : inputs)
                hold(pin, run.inputs[pin]);
            deck << "op\n";
            std::size_t first = plan.expected.size();
            for (const std::string &name : plan.sources) {
                std::size_t index = expect("leakage at " + levels_text(run.inputs) + ", current of " + name);
                run.currents.push_back(index);
                deck << "let " << measure_name(index) << " = i(" << source(name) << ")\n";
            }
            print(first);
            plan.leakage.push_back(run);
        }
        deck << "option gmin=1e-12\n";
        close_block();
    }

    // one grid point of one arc in one side state: the input rises, then falls
    void transient(std::size_t a, std::size_t s, std::size_t i, std::size_t j) {
        const Arc &arc = plan.arcs[a];
        const Grid &grid = setup.grids.at(arc.output);
        Run run;
        run.arc = a;
        run.state = s;
        run.slew = i;
        run.load = j;
        run.ramp = grid.slews[i] * 1e-9 / slew_span;
        run.window = run.ramp + 2 * grid.settle[i * grid.loads.size() + j] * 1e-9 + 50e-12;
        run.starts[0] = 10e-12;
        run.starts[1] = run.starts[0] + run.window;

        for (const std::string &pin : setup.cell.inputs)
            if (pin != arc.input)
                hold(pin, arc.side_states[s].at(pin));
        deck << "alter @" << source(arc.input) << "[pwl] = [ 0 0";
        for (int e = 0; e < 2; ++e) {
            double from = e == 0 ? 0 : vdd;
            deck << " " << spice(run.starts[e]) << " " << spice(from) << " " << spice(run.starts[e] + run.ramp) << " "
                 << spice(vdd - from);
        }
        deck << " ]\n";
        for (const std::string &pin : setup.cell.outputs)
            deck << "alter cload_" << lower(pin) << " = " << spice(grid.loads[j] * 1e-12) << "\n";
        // the step is left to the truncation error at trtol 0.15 up to a fiftieth of the window: on mux2_1 at tt
        // every delay stayed within 0.3% and every slew within 1% of a run at a step of window / 2000, in half
        // the time of the former bound of a quarter ramp
        deck << "tran " << spice(run.window / 2000) << " " << spice(run.starts[1] + 1.01 * run.window) << " 0 "
             << spice(run.window / 50) << "\n";

        std::size_t first = plan.expected.size();
        std::string where = "arc " + arc.input + " to " + arc.output + ", " + levels_text(arc.side_states[s]) +
                            ", slew " + number_text(grid.slews[i]) + " ns, load " + number_text(grid.loads[j]) +
                            " pF, ";
        for (int e = 0; e < 2; ++e) {
            bool rises = arc.follows[s] == (e == 0);
            run.edges[e].where = where + arc.input + (e == 0 ? " rising, " : " falling, ") + arc.output +
                                 (rises ? " rise" : " fall");
            edge_measures(run.edges[e], arc, rises, EdgeWindow{run.starts[e], run.ramp, run.window});
        }
        print(first);
        plan.runs.push_back(run);
        close_block();
    }

    // the whole deck, and the same blocks dealt round into parts that run side by side, the leakage in the first
    void finish(std::size_t parts, std::size_t least) {
        const std::string tail = "quit\n.endc\n.end\n";
        plan.deck = head;
        for (const std::string &block : blocks)
            plan.deck += block;
        plan.deck += tail;

        parts = std::max<std::size_t>(1, std::min(parts, blocks.size() / std::max<std::size_t>(1, least)));
        plan.parts.assign(parts, head);
        for (std::size_t b = 0; b < blocks.size(); ++b)
            plan.parts[b % parts] += blocks[b];
        for (std::string &part : plan.parts)
            part += tail;
    }

private:
    const Setup &setup;
    Plan &plan;
    const double vdd;
    std::ostringstream deck;
    std::string head;
    std::vector<std::string> blocks;

    void close_block() {
        blocks.push_back(deck.str());
        deck.str("");
    }

    std::string source(const std::string &port) const {
        return (plan.volts.count(port) ? "vsupply_" : "vinput_") + lower(port);
    }

    std::size_t expect(const std::string &what) {
        plan.expected.push_back({what});
        return plan.expected.size() - 1;
    }

    void hold(const std::string &pin, bool level) {
        std::string volts = spice(level ? vdd : 0);
        deck << "alter @" << source(pin) << "[pwl] = [ 0 " << volts << " 1 " << volts << " ]\n";
    }

    void print(std::size_t first) {
        std::string names;
        for (std::size_t i = first; i < plan.expected.size(); ++i) {
            deck << "let " << printed_name(i) << " = " << measure_name(i) << "\n";
            names += " " + printed_name(i);
        }
        deck << "print" << names << "\ndestroy all\n";
    }

    void measure(std::size_t index, const std::string &text) {
        deck << "meas tran " << measure_name(index) << " " << text << "\n";
    }

    // the crossings are the last of their level in the window and the charges are over the whole window
    // (edge_window.hpp gives the reasons), as in the sequential runs
    void edge_measures(EdgeMeasures &measures, const Arc &arc, bool rises, const EdgeWindow &window) {
        std::string edge = measures.where + ", ";
        std::string output = "v(" + node(arc.output) + ")";
        measures.lower = expect(edge + "20% crossing");
        measure(measures.lower, crossing_measure(output, 0.2 * vdd, rises, window));
        measures.middle = expect(edge + "50% crossing");
        measure(measures.middle, crossing_measure(output, 0.5 * vdd, rises, window));
        measures.upper = expect(edge + "80% crossing");
        measure(measures.upper, crossing_measure(output, 0.8 * vdd, rises, window));
        measures.level = expect(edge + "level at the end of the window");
        measure(measures.level, level_measure(output, window));
        measures.input_charge = expect(edge + "charge of " + arc.input);
        measure(measures.input_charge, charge_measure(source(arc.input), window));
        for (const std::string &supply : plan.supplies) {
            if (plan.volts.at(supply) == 0)
                continue;
            measures.supply_charges.push_back(expect(edge + "charge of " + supply));
            measure(measures.supply_charges.back(), charge_measure(source(supply), window));
        }
    }
};

}  // namespace

bool supply_volts(const std::string &port, double vdd, double &volts) {
    std::string name = lower(port);
    if (name == "vpwr" || name == "vpb")
        volts = vdd;
    else if (name == "vgnd" || name == "vnb")
        volts = 0;
    else
        return false;
    return true;
}

std::string model_lines(const Setup &setup) {
    if (trim(setup.model_text).empty())
        throw Error(setup.cell.name + " at " + setup.corner.name + ": no model section was read from " +
                    (setup.models.empty() ? "any library" : setup.models));
    return setup.model_text;
}

Plan plan_runs(const Setup &setup, std::size_t parts, std::size_t least) {
    const Description &cell = setup.cell;
    Plan plan;
    plan.arcs = arcs_of(cell);
    if (plan.arcs.empty())
        throw Error("no arc to characterise");

    for (const std::string &port : setup.ports) {
        if (contains(cell.inputs, port) || contains(cell.outputs, port))
            continue;
        double volts = 0;
        if (!supply_volts(port, setup.corner.vdd, volts))
            throw Error("netlist port " + port + " is neither a pin nor a supply");
        plan.supplies.push_back(port);
        plan.volts[port] = volts;
    }
    for (const auto *pins : {&cell.inputs, &cell.outputs})
        for (const std::string &pin : *pins)
            if (!contains(setup.ports, pin))
                throw Error("pin " + pin + " is not a port of the netlist");
    plan.sources = plan.supplies;
    plan.sources.insert(plan.sources.end(), cell.inputs.begin(), cell.inputs.end());

    Writer writer(setup, plan);
    writer.header();
    writer.leakage();
    for (std::size_t a = 0; a < plan.arcs.size(); ++a) {
        const Grid &grid = setup.grids.at(plan.arcs[a].output);
        for (std::size_t s = 0; s < plan.arcs[a].side_states.size(); ++s)
            for (std::size_t i = 0; i < grid.slews.size(); ++i)
                for (std::size_t j = 0; j < grid.loads.size(); ++j)
                    writer.transient(a, s, i, j);
    }
    writer.finish(parts, least);
    return plan;
}

}  // namespace gasc::characteriser
