#include "sequential.hpp"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <future>
#include <memory>
#include <mutex>
#include <sstream>
#include <thread>

#include "common.hpp"
#include "edge_window.hpp"
#include "session.hpp"

namespace gasc::characteriser {

ConstraintGrid constraint_grid(const Group &library, const std::string &cell, const std::string &file) {
    const Group &group = cell_group(library, cell, file);
    ConstraintGrid grid;
    for (const Group *pin : group.children("pin"))
        for (const Group *timing : pin->children("timing")) {
            std::string type = timing->value("timing_type");
            const Group *table = timing->child("rise_constraint");
            if (!table)
                table = timing->child("fall_constraint");
            if (!table)
                continue;
            std::string where = file + ": " + cell + " pin " + pin->names.at(0) + " " + type;
            if (type.rfind("setup_", 0) == 0 && grid.clock_slews.empty()) {
                Table read = read_table(*table, where);
                grid.clock_slews = read.index_1;
                grid.data_slews = read.index_2;
            } else if (type == "min_pulse_width" && grid.pulse_slews.empty()) {
                const Attribute *index = table->attribute("index_1");
                if (!index || !index->complex)
                    throw Error(where + " has no index_1");
                for (const std::string &text : index->values)
                    for (const std::string &word : split(text, ", ")) {
                        double value = 0;
                        if (!parse_number(word, value))
                            throw Error(where + " index_1 holds '" + word + "'");
                        grid.pulse_slews.push_back(value);
                    }
            }
        }
    if (grid.clock_slews.empty())
        throw Error(file + ": " + cell + " has no setup table to take the constraint grid from");
    if (grid.pulse_slews.empty())
        grid.pulse_slews = grid.clock_slews;
    return grid;
}

namespace {

// the input ramp's 20 to 80% share of the swing, which the slew index measures
constexpr double slew_span = 0.6;

// the tables' longest step is a 50th of an edge's window, as in the combinational deck; ngspice's truncation
// error sets the step below it
constexpr double edge_steps = 50;
constexpr double lead = 20e-12;

// A trial's longest step is a 400th of its transient, and at most a 20th of the cell's settle time at its
// fastest slew. At a 400th alone it reached 177 ps for gasc_dff_1 at ss with 2.5 ns slews, far coarser than the
// race at the master gate, and the hold found there was 190 ps where trials with a 2 ps step fail up to 260 ps.
// A ramp needs no bound of its own, because its corners are breakpoints
constexpr double trial_steps = 400;
constexpr double capture_steps = 20;

// Through the output's answer in a setup or hold trial, breakpoints lie a 100th of the same settle time apart.
// ngspice cuts its step to a tenth of the gap after each breakpoint and doubles it from there, so the step there
// is at most about 0.4 of the gap: 2.3 ps for gasc_dff_1 at ss, where such breakpoints from a sharp clock edge
// to twice the settle time after it put its clock-to-Q with a slow D within 0.2 ps of a 2 ps step's. There the
// delay moves 0.4 ps per ps of hold, so an error of the delay moves the hold about three times as far
constexpr double capture_marks = 100;

// the deck's marker source, which carries a trial's run of breakpoints: a flat pulse, whose four corners a
// period are breakpoints
constexpr std::size_t marker_sources = 1;

// a passing trial answers within 1.1 times the early trial's delay; its breakpoints run to 1.5 times it
constexpr double answer_share = 1.5;

std::string node(const std::string &port) { return "n_" + lower(port); }

struct Edge {
    double middle = 0;  // s, the 50% point
    double ramp = 0;    // s, rail to rail
    bool level = false;
};

struct Wave {
    bool start = false;
    std::vector<Edge> edges;

    Wave &to(bool level, double middle, double ramp) {
        edges.push_back({middle, ramp, level});
        return *this;
    }
};

struct Measure {
    std::string name;
    std::string text;
    bool may_fail = false;
};

// the stored value and the output's delay in one trial, and whether it passes next to the trial with early data
struct Outcome {
    bool right = false;
    bool glitch = false;
    double delay = 0;  // s, NaN where the output never moved
};

class Bench {
public:
    Bench(const SequentialSetup &setup, const std::string &folder)
        : setup(setup), cell(setup.base.cell), vdd(setup.base.corner.vdd), session(prepare(folder)) {
        std::string output = session.run("source deck.sp");
        for (const std::string &line : split(output, "\n"))
            if (line.find("Error") != std::string::npos || line.find("rror:") != std::string::npos)
                throw Error(cell.name + " at " + setup.base.corner.name + ": ngspice: " + trim(line));
        for (const std::string &port : setup.base.ports) {
            double volts = 0;
            if (supply_volts(port, vdd, volts)) {
                supplies.push_back(port);
                supply_level[port] = volts;
            }
        }
    }

    // a trial only passes or fails, so it runs at ngspice's own truncation tolerance, which moved the clock-to-Q
    // delay of dfxtp_1 by 0.1 ps at tt and cut a trial's time by four. Gear's damping moved the capture of
    // gasc_dff_1's master at ss by tens of ps at steps that the trapezoidal rule resolves, so trials run
    // trapezoidal
    void for_trials(bool trials) {
        set(trials ? "option trtol=7 method=trap" : "option trtol=0.15 method=gear");
    }

    const SequentialSetup &setup;
    const Description &cell;
    const double vdd;
    std::vector<std::string> supplies;
    std::map<std::string, double> supply_level;
    int trials = 0;

    std::string source(const std::string &port) const {
        return (supply_level.count(port) ? "vsupply_" : "vinput_") + lower(port);
    }

    // sets every input's wave and the load, runs a transient to stop and returns the measures
    // the load goes on the outputs that carry the state, or on the one output named, and 1 fF on the others
    std::vector<double> run(const std::map<std::string, Wave> &waves, double load, double stop,
                            const std::vector<Measure> &measures, const std::string &where, double longest_step = 0,
                            const std::string &loaded = "", const std::vector<MarkRun> &marks = {}) {
        std::ostringstream commands;
        double finest = stop;
        for (const std::string &pin : cell.inputs) {
            auto found = waves.find(pin);
            if (found == waves.end())
                throw Error(where + ": no wave for " + pin);
            commands << "alter @" << source(pin) << "[pwl] = [ " << pwl(found->second, pin, where) << " ]\n";
            for (const Edge &edge : found->second.edges)
                finest = std::min(finest, edge.ramp);
        }
        // a marker source's corners are breakpoints of the transient, and it drives nothing; one without a run
        // starts past the transient
        if (marks.size() > marker_sources)
            throw Error(where + ": " + std::to_string(marks.size()) + " runs of breakpoints for " +
                        std::to_string(marker_sources) + " marker sources");
        for (std::size_t k = 0; k < marker_sources; ++k) {
            MarkRun run = k < marks.size() ? marks[k] : MarkRun{2 * stop, stop, 1};
            if (k < marks.size() &&
                !(run.begin > 0 && run.spacing > 0 && run.count > 0 && run.begin + (run.count - 1) * run.spacing < stop))
                throw Error(where + ": a run of breakpoints from " + spice(run.begin) + " s lies outside the transient");
            std::string spacing = spice(run.spacing);
            commands << "alter @vmark_" << k << "[pulse] = [ 0 0 " << spice(run.begin) << " " << spacing << " "
                     << spacing << " " << spacing << " " << spice(4 * run.spacing) << " " << (run.count + 3) / 4
                     << " ]\n";
        }
        for (const std::string &output : cell.outputs) {
            bool carries = loaded.empty() ? cell.storage.outputs.count(output) > 0 : output == loaded;
            commands << "alter cload_" << lower(output) << " = " << spice(carries ? load : 1e-15) << "\n";
        }
        double step = longest_step > 0 ? longest_step
                                       : std::min(stop / 200, std::max({finest / 4, 5e-12, stop / 2000}));
        // a little past stop, so that a measure at stop itself lies inside the run
        commands << "tran " << spice(stop / 2000) << " " << spice(stop * 1.001 + 1e-12) << " 0 " << spice(step) << "\n";
        std::vector<std::string> names;
        std::vector<bool> may_fail;
        for (const Measure &measure : measures) {
            commands << "meas tran " << measure.name << " " << measure.text << "\n";
            names.push_back(measure.name);
            may_fail.push_back(measure.may_fail);
        }
        commands << "destroy all\n";
        ++trials;
        return printed_values(session.run(commands.str()), names, may_fail,
                              cell.name + " at " + setup.base.corner.name + ", " + where + " (see " +
                                  session.log_path() + ")");
    }

    // a command whose reply holds no error
    void set(const std::string &command) {
        std::string reply = session.run(command);
        if (reply.find("rror") != std::string::npos)
            throw Error(cell.name + ": ngspice refused '" + command + "' (see " + session.log_path() + ")");
    }

private:
    Session session;

    std::string prepare(const std::string &folder) {
        std::filesystem::remove_all(folder);
        std::filesystem::create_directories(folder);
        const Setup &base = setup.base;
        std::ostringstream deck;
        deck << "* gasc_char: " << base.cell.name << " at " << base.corner.name << "\n"
             << model_lines(base)
             << ".include \"" << base.netlist << "\"\n"
             << ".temp " << spice(base.corner.temperature) << "\n"
             << ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12\n"
             << "xcell";
        for (const std::string &port : base.ports)
            deck << " " << node(port);
        deck << " " << base.cell.name << "\n";
        for (const std::string &port : base.ports) {
            double volts = 0;
            if (supply_volts(port, base.corner.vdd, volts))
                deck << "vsupply_" << lower(port) << " " << node(port) << " 0 " << spice(volts) << "\n";
        }
        for (const std::string &pin : base.cell.inputs)
            deck << "vinput_" << lower(pin) << " " << node(pin) << " 0 pwl(0 0 1 0)\n";
        for (const std::string &pin : base.cell.outputs)
            deck << "cload_" << lower(pin) << " " << node(pin) << " 0 1f\n";
        for (std::size_t k = 0; k < marker_sources; ++k)
            deck << "vmark_" << k << " n_mark_" << k << " 0 pulse(0 0 1 1 1 1 4 1)\n";
        deck << ".end\n";
        write_file(folder + "/deck.sp", deck.str());
        write_file(folder + "/.spiceinit", "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n");
        return folder;
    }

    std::string pwl(const Wave &wave, const std::string &pin, const std::string &where) const {
        double level = wave.start ? vdd : 0;
        std::string text = "0 " + spice(level);
        double last = 0;
        for (const Edge &edge : wave.edges) {
            double begin = edge.middle - edge.ramp / 2;
            if (!(begin > last))
                throw Error(where + ": edges of " + pin + " overlap at " + spice(begin) + " s");
            double next = edge.level ? vdd : 0;
            text += " " + spice(begin) + " " + spice(level) + " " + spice(begin + edge.ramp) + " " + spice(next);
            level = next;
            last = begin + edge.ramp;
        }
        return text;
    }
};

// the first output that carries the state, and whether it is inverted
std::pair<std::string, bool> state_output(const Description &cell) {
    if (cell.storage.outputs.empty())
        throw Error(cell.name + " has no output that carries its state");
    return *cell.storage.outputs.begin();
}

std::string side_text(const Levels &levels) {
    std::string text;
    for (const auto &[name, level] : levels)
        text += (text.empty() ? "" : " ") + name + "=" + (level ? "1" : "0");
    return text.empty() ? "no other input" : text;
}

}  // namespace

Levels side_levels(const Description &cell) {
    std::vector<std::string> pins;
    for (const std::string &pin : cell.inputs)
        if (pin != cell.storage.clock && pin != cell.storage.data)
            pins.push_back(pin);
    if (pins.size() > 16)
        throw Error(cell.name + ": too many inputs besides clock and data to enumerate");
    std::vector<std::string> stored;
    for (const auto &[output, inverted] : cell.storage.outputs)
        stored.push_back(output);
    Levels best;
    int most = -1;
    for (unsigned long code = 0; code < (1ul << pins.size()); ++code) {
        Levels levels;
        for (std::size_t bit = 0; bit < pins.size(); ++bit)
            levels[pins[bit]] = (code >> (pins.size() - 1 - bit)) & 1;
        int reading = 0;
        for (const auto &[output, function] : cell.functions) {
            Expression expression = parse_expression(function);
            bool reads = false;
            for (const std::string &name : stored) {
                Levels with = levels;
                for (const std::string &other : stored)
                    with[other] = false;
                bool low = evaluate(expression, with);
                with[name] = true;
                reads = reads || low != evaluate(expression, with);
            }
            reading += reads;
        }
        if (reading > most) {
            most = reading;
            best = levels;
        }
    }
    return best;
}

namespace {

// every input still, the side inputs at their levels
std::map<std::string, Wave> still_waves(const Description &cell) {
    std::map<std::string, Wave> waves;
    for (const std::string &pin : cell.inputs)
        waves[pin] = Wave{};
    for (const auto &[pin, level] : side_levels(cell))
        waves[pin].start = level;
    return waves;
}

std::size_t nearest(const std::vector<double> &values, double wanted) {
    std::size_t best = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (std::fabs(values[i] - wanted) < std::fabs(values[best] - wanted))
            best = i;
    return best;
}

}  // namespace

namespace {

// s: the settle time at the grid's fastest slew and lightest load
double fastest_settle(const Grid &grid, const std::string &what) {
    if (grid.slews.empty() || grid.loads.empty() || grid.settle.size() != grid.slews.size() * grid.loads.size())
        throw Error(what + ": the grid's settle times do not match its slews and loads");
    std::size_t i = std::min_element(grid.slews.begin(), grid.slews.end()) - grid.slews.begin();
    std::size_t j = std::min_element(grid.loads.begin(), grid.loads.end()) - grid.loads.begin();
    double settle = grid.settle[i * grid.loads.size() + j] * 1e-9;
    if (!(settle > 0))
        throw Error(what + ": no settle time to divide");
    return settle;
}

}  // namespace

double trial_step(const Grid &grid, double stop) {
    double settle = fastest_settle(grid, "trial step");
    if (!(stop > 0))
        throw Error("trial step: no transient to divide");
    return std::min(stop / trial_steps, settle / capture_steps);
}

std::vector<MarkRun> trial_marks(const Grid &grid, std::vector<TimeWindow> windows, double stop) {
    double spacing = fastest_settle(grid, "trial marks") / capture_marks;
    for (const TimeWindow &window : windows)
        if (!(window.begin > 0) || !(window.end > window.begin) || !(window.begin < stop) || !std::isfinite(stop))
            throw Error("trial marks: a window from " + spice(window.begin) + " to " + spice(window.end) +
                        " s is not a span of the transient to " + spice(stop) + " s");
    std::sort(windows.begin(), windows.end(),
              [](const TimeWindow &a, const TimeWindow &b) { return a.begin < b.begin; });
    std::vector<MarkRun> runs;
    for (std::size_t at = 0; at < windows.size();) {
        TimeWindow joined = windows[at];
        for (++at; at < windows.size() && windows[at].begin <= joined.end; ++at)
            joined.end = std::max(joined.end, windows[at].end);
        double end = std::min(joined.end, stop * (1 - 1e-12));
        auto count = static_cast<std::size_t>(std::floor((end - joined.begin) / spacing + 1e-9)) + 1;
        if (joined.begin + (count - 1) * spacing >= stop)
            --count;
        runs.push_back({joined.begin, spacing, count});
    }
    return runs;
}

TimeWindow answer_window(double reference, double answer) {
    if (!(answer != 0) || !std::isfinite(answer) || !std::isfinite(reference))
        throw Error("answer window: no answer to resolve");
    return {reference + std::min(0.0, answer), reference + std::max(0.0, answer)};
}

double trial_window(bool latch, double clock_ramp, double data_ramp, double settle) {
    return (latch ? 2 : 1) * clock_ramp + 4 * data_ramp + 2 * settle + 50e-12;
}

namespace {

// s: the time an edge needs to reach the output and settle, at the lightest load and the nearest slew
double settle_time(const SequentialSetup &setup, double slew_ns) {
    const Grid &grid = setup.base.grids.at(state_output(setup.base.cell).first);
    std::size_t i = nearest(grid.slews, slew_ns);
    return grid.settle[i * grid.loads.size()] * 1e-9;
}

// one trial of the stored value: the data moves to value and back, and the clock or enable does as the kind asks
class Trials {
public:
    explicit Trials(Bench &bench) : bench(bench), cell(bench.cell), storage(bench.cell.storage) {
        load = bench.setup.base.grids.at(state_output(cell).first).loads.front() * 1e-12;
    }

    double window(double clock_ramp, double data_ramp) const {
        return trial_window(storage.kind == Storage::Kind::Latch, clock_ramp, data_ramp, settle(clock_ramp));
    }

    double settle(double clock_ramp) const { return settle_time(bench.setup, clock_ramp * slew_span * 1e9); }

    // setup and hold: the data reaches value setup before the capturing edge and leaves it hold after it
    // early is the trial with early data, or null for that trial itself
    Outcome capture(bool value, double clock_ramp, double data_ramp, double setup, double hold,
                    const std::string &where, const Outcome *early = nullptr) {
        double span = window(clock_ramp, data_ramp);
        double first = lead + std::max(clock_ramp, data_ramp) / 2;
        double capture = first + 2 * span;
        std::map<std::string, Wave> waves = quiet();
        Wave &clock = waves[storage.clock];
        Wave &data = waves[storage.data];
        data.start = !value;
        double from = 0;
        double reference = 0;
        if (storage.kind == Storage::Kind::Flop) {
            clock.start = !storage.active_high;
            clock.to(storage.active_high, first, clock_ramp)
                .to(!storage.active_high, first + span, clock_ramp)
                .to(storage.active_high, capture, clock_ramp);
            from = capture - clock_ramp / 2;
            reference = capture;
        } else {
            // the latch holds the opposite value for a span before it opens for the trial, as a written latch
            // does. Held open from the start, gasc_cfglat_1's setup at tt came out 15 ps short
            clock.start = storage.active_high;
            clock.to(!storage.active_high, first, clock_ramp)
                .to(storage.active_high, first + span, clock_ramp)
                .to(!storage.active_high, capture, clock_ramp);
            from = capture - setup - data_ramp / 2;
            reference = capture - setup;
        }
        data.to(value, capture - setup, data_ramp).to(!value, capture + hold, data_ramp);
        // the trial with early data, whose delay is not known yet, is resolved for twice the settle time
        double answer = early ? answer_share * early->delay : 2 * settle(clock_ramp);
        return judge(waves, value, capture + span, from, reference, where,
                     trial_marks(bench.setup.base.grids.at(state_output(cell).first),
                                 {answer_window(reference, answer)}, capture + span));
    }

    // a pulse of the clock or enable at its active level, or for a flip-flop at its inactive level, of width
    Outcome pulse(bool value, bool active, double clock_ramp, double data_ramp, double width,
                  const std::string &where) {
        double span = window(clock_ramp, data_ramp);
        double first = lead + std::max(clock_ramp, data_ramp) / 2;
        std::map<std::string, Wave> waves = quiet();
        Wave &clock = waves[storage.clock];
        Wave &data = waves[storage.data];
        data.start = !value;
        bool high = storage.active_high;
        double capture = 0;
        double stop = 0;
        if (storage.kind == Storage::Kind::Flop && active) {
            capture = first + 2 * span;
            clock.start = !high;
            clock.to(high, first, clock_ramp).to(!high, first + span, clock_ramp).to(high, capture, clock_ramp)
                .to(!high, capture + width, clock_ramp);
            data.to(value, first + 1.5 * span, data_ramp);
            stop = capture + width + span;
        } else if (storage.kind == Storage::Kind::Flop) {
            capture = first + span + width;
            clock.start = !high;
            clock.to(high, first, clock_ramp).to(!high, first + span, clock_ramp).to(high, capture, clock_ramp);
            data.to(value, first + 0.5 * span, data_ramp);
            stop = capture + span;
        } else {
            capture = first + span;
            clock.start = high;
            clock.to(!high, first, clock_ramp).to(high, capture, clock_ramp).to(!high, capture + width, clock_ramp);
            data.to(value, first + 0.5 * span, data_ramp);
            stop = capture + width + span;
        }
        return judge(waves, value, stop, capture - clock_ramp / 2, capture, where);
    }

private:
    Bench &bench;
    const Description &cell;
    const Storage &storage;
    double load = 0;

    std::map<std::string, Wave> quiet() const { return still_waves(cell); }

    Outcome judge(const std::map<std::string, Wave> &waves, bool value, double stop, double from, double reference,
                  const std::string &where, const std::vector<MarkRun> &marks = {}) {
        auto [output, inverted] = state_output(cell);
        bool high = value != inverted;
        std::string wire = "v(" + node(output) + ")";
        std::string half = spice(bench.vdd / 2);
        std::vector<double> found = bench.run(
            waves, load, stop,
            {{"level", "find " + wire + " at=" + spice(stop), false},
             {"toward", "when " + wire + "=" + half + (high ? " rise=1" : " fall=1") + " td=" + spice(from), true},
             {"back", "when " + wire + "=" + half + " cross=2 td=" + spice(from), true}},
            where, trial_step(bench.setup.base.grids.at(output), stop), "", marks);
        Outcome outcome;
        outcome.right = std::fabs(found[0] - (high ? bench.vdd : 0)) < 0.1 * bench.vdd;
        outcome.glitch = !std::isnan(found[2]);
        outcome.delay = found[1] - reference;
        return outcome;
    }
};

bool passes(const Outcome &trial, const Outcome &early) {
    return trial.right && !trial.glitch && !std::isnan(trial.delay) && within_push(trial.delay, early.delay);
}

Outcome early_outcome(const Outcome &early, const std::string &where) {
    if (!early.right || early.glitch || std::isnan(early.delay) || early.delay == 0)
        throw Error(where + ": the cell does not store the value even with early data");
    return early;
}

}  // namespace

double search_start(const Table &found, std::size_t row, std::size_t column) {
    std::size_t columns = found.index_2.size();
    if (row >= found.index_1.size() || column >= columns || found.values.size() != row * columns + column)
        throw Error("search start: the points before this one are not all found");
    double start = 0;
    if (row > 0 && column > 0)
        start = found.at(row, column - 1) + found.at(row - 1, column) - found.at(row - 1, column - 1);
    else if (column > 0)
        start = found.at(row, column - 1);
    else if (row > 0)
        start = found.at(row - 1, column);
    return start * 1e-9;
}

namespace {

// the trials with early data of one stored value, which the setup search runs and the hold search takes, so
// that the tables and the count of transients do not depend on which session ran first. A setup search that
// stops passes its error on to every point it did not reach
class EarlyTrials {
public:
    explicit EarlyTrials(std::size_t points) : promised(points), taken(points) {
        for (std::size_t at = 0; at < points; ++at)
            taken[at] = promised[at].get_future().share();
    }

    void give(std::size_t at, const Outcome &outcome) {
        promised.at(at).set_value(outcome);
        given = at + 1;
    }

    void fail(std::exception_ptr error) {
        for (std::size_t at = given; at < promised.size(); ++at)
            promised[at].set_exception(error);
        given = promised.size();
    }

    Outcome take(std::size_t at) const { return taken.at(at).get(); }

private:
    std::vector<std::promise<Outcome>> promised;
    std::vector<std::shared_future<Outcome>> taken;
    std::size_t given = 0;
};

// setup or hold over the grid of clock and data slews, for the data edge that ends at value
Table constraint_table(Bench &bench, bool hold, bool value, EarlyTrials &earlier) {
    const ConstraintGrid &grid = bench.setup.constraints;
    Trials trials(bench);
    Table table;
    table.index_1 = grid.clock_slews;
    table.index_2 = grid.data_slews;
    SearchLimits limits = bench.setup.limits;
    std::size_t columns = grid.data_slews.size();

    for (std::size_t i = 0; i < grid.clock_slews.size(); ++i)
        for (std::size_t k = 0; k < columns; ++k) {
            double start = search_start(table, i, k);
            double clock_ramp = grid.clock_slews[i] * 1e-9 / slew_span;
            double data_ramp = grid.data_slews[k] * 1e-9 / slew_span;
            double span = trials.window(clock_ramp, data_ramp);
            double far = 0.75 * span;
            limits.first_step = i == 0 && k == 0 ? bench.setup.limits.first_step : bench.setup.limits.first_step / 4;
            std::string where = std::string(hold ? "hold" : "setup") + " of " + bench.cell.storage.data +
                                (value ? " storing 1" : " storing 0") + ", clock slew " +
                                number_text(grid.clock_slews[i]) + " ns, data slew " + number_text(grid.data_slews[k]) +
                                " ns";
            std::size_t at = i * columns + k;
            Outcome early;
            if (hold) {
                early = early_outcome(earlier.take(at), where);
            } else {
                Outcome outcome = trials.capture(value, clock_ramp, data_ramp, far, far, where + ", early data");
                earlier.give(at, outcome);
                early = early_outcome(outcome, where);
            }
            SearchLimits here = limits;
            double lowest = -(far - 2 * data_ramp - 0.1 * span);
            auto trial = [&](double offset) {
                Outcome outcome = hold ? trials.capture(value, clock_ramp, data_ramp, far, offset, where, &early)
                                       : trials.capture(value, clock_ramp, data_ramp, offset, far, where, &early);
                return passes(outcome, early);
            };
            start = std::max(0.5 * lowest, std::min(-0.5 * lowest, start));
            here.reach = start - lowest;
            SearchResult result = least_passing(trial, start, here, where);
            table.values.push_back(result.value * 1e9);
        }
    return table;
}

// the least width of a pulse of the clock at its active or inactive level at each slew, the greater over both values
std::vector<double> pulse_widths(Bench &bench, bool active) {
    const ConstraintGrid &grid = bench.setup.constraints;
    Trials trials(bench);
    std::vector<double> result;
    double data_ramp = grid.data_slews.front() * 1e-9 / slew_span;
    for (double slew : grid.pulse_slews) {
        double clock_ramp = slew * 1e-9 / slew_span;
        double span = trials.window(clock_ramp, data_ramp);
        std::vector<std::function<bool(double)>> searches;
        std::vector<std::string> whats;
        for (bool value : {false, true}) {
            std::string where = std::string("pulse width of ") + bench.cell.storage.clock +
                                (active ? " active" : " inactive") + (value ? ", storing 1" : ", storing 0") +
                                ", slew " + number_text(slew) + " ns";
            Outcome early = early_outcome(trials.pulse(value, active, clock_ramp, data_ramp, span, where), where);
            searches.push_back([&trials, value, active, clock_ramp, data_ramp, early, where](double width) {
                return passes(trials.pulse(value, active, clock_ramp, data_ramp, width, where), early);
            });
            whats.push_back(where);
        }
        SearchLimits limits = bench.setup.limits;
        limits.reach = span;

        // a pulse is never shorter than its own ramp, which keeps both edges whole
        double floor = clock_ramp + limits.resolution;
        result.push_back(greatest_least_passing(searches, floor, limits, whats).value * 1e9);
    }
    return result;
}

// the tables of delay, slew and energy, and leakage and capacitance
class TableRuns {
public:
    TableRuns(Bench &bench, Sequential &result) : bench(bench), cell(bench.cell), result(result) {}

    // the standing power of every state (W), which the tables take to leave it out of each edge's energy
    std::map<Levels, double> leakage() {
        const Storage &storage = cell.storage;
        auto [output, inverted] = state_output(cell);
        std::vector<std::string> sources = bench.supplies;
        for (const std::string &pin : cell.inputs)
            sources.push_back(pin);
        // gmin far below the devices' own leakage
        bench.set("option gmin=1e-15");
        for (bool clock : {false, true})
            for (bool data : {false, true})
                for (bool stored : {false, true}) {
                    if (storage.kind == Storage::Kind::Latch && clock == storage.active_high && stored != data)
                        continue;
                    double span = 1e-9;
                    double first = lead + 10e-12;
                    std::map<std::string, Wave> waves = still_waves(cell);
                    Wave &clock_wave = waves[storage.clock];
                    Wave &data_wave = waves[storage.data];
                    data_wave.start = stored;
                    bool high = storage.active_high;
                    if (storage.kind == Storage::Kind::Flop) {
                        clock_wave.start = !high;
                        clock_wave.to(high, first, 20e-12);
                        if (clock != high)
                            clock_wave.to(clock, first + span, 20e-12);
                    } else {
                        clock_wave.start = high;
                        clock_wave.to(!high, first, 20e-12);
                        if (clock == high)
                            clock_wave.to(clock, first + 2 * span, 20e-12);
                    }
                    if (data != stored)
                        data_wave.to(data, first + 1.5 * span, 20e-12);
                    // inner nodes of the stacks settle through leakage alone, over microseconds
                    double stop = 1e-3;
                    std::vector<Measure> measures;
                    for (std::size_t k = 0; k < sources.size(); ++k)
                        measures.push_back(
                            {"c" + std::to_string(k), "find i(" + bench.source(sources[k]) + ") at=" + spice(stop), false});
                    measures.push_back({"stored", "find v(" + node(output) + ") at=" + spice(stop), false});
                    Levels levels = side_levels(cell);
                    levels[storage.clock] = clock;
                    levels[storage.data] = data;
                    levels[output] = stored != inverted;
                    std::string where = "leakage at " + state_text(order(), levels);
                    std::vector<double> currents = bench.run(waves, 1e-15, stop, measures, where, stop / 10);
                    if (std::fabs(currents.back() - (levels.at(output) ? bench.vdd : 0)) > 0.1 * bench.vdd)
                        throw Error(cell.name + ", " + where + ": " + output + " is at " + number_text(currents.back()) +
                                    " V");
                    double watts = 0;
                    for (std::size_t k = 0; k < sources.size(); ++k) {
                        double volts = k < bench.supplies.size() ? bench.supply_level.at(sources[k])
                                                                 : (levels.at(sources[k]) ? bench.vdd : 0);
                        watts += -volts * currents[k];
                    }
                    result.leakage.push_back({levels, watts * 1e9});
                    standing[levels] = watts;
                }
        bench.set("option gmin=1e-12");
        return standing;
    }

    void take_standing(const std::map<Levels, double> &power) { standing = power; }

    // at every grid point a sequence of edges, each in a window of its own, as the kind asks; the rows of slew
    // from first on, every share-th, so that sessions share them
    void tables(std::size_t first, std::size_t share) {
        auto [output, inverted] = state_output(cell);
        const Grid &grid = bench.setup.base.grids.at(output);
        const Storage &storage = cell.storage;
        std::vector<std::string> inputs = {storage.clock};
        if (storage.kind == Storage::Kind::Latch)
            inputs.push_back(storage.data);
        for (const std::string &input : inputs) {
            ArcTables arc;
            arc.input = input;
            arc.output = output;
            arc.sense = input == storage.clock ? Sense::Non : inverted ? Sense::Negative : Sense::Positive;
            for (Table *table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition,
                                 &arc.rise_power, &arc.fall_power}) {
                table->index_1 = grid.slews;
                table->index_2 = grid.loads;
                table->values.assign(grid.slews.size() * grid.loads.size(), 0);
            }
            result.arcs.push_back(arc);
        }
        for (const std::string &pin : {storage.clock, storage.data}) {
            PinEnergy &energy = result.pin_energy[pin];
            energy.slews = grid.slews;
            energy.rise.assign(grid.slews.size(), 0);
            energy.fall.assign(grid.slews.size(), 0);
        }
        for (std::size_t i = first; i < grid.slews.size(); i += share)
            for (std::size_t j = 0; j < grid.loads.size(); ++j)
                point(grid, i, j, j == 0, capacitance_point(grid, i, j));
    }

private:
    Bench &bench;
    const Description &cell;
    Sequential &result;
    std::map<Levels, double> standing;  // W

    std::vector<std::string> order() const {
        std::vector<std::string> names = cell.inputs;
        names.push_back(state_output(cell).first);
        return names;
    }

    struct Step {
        std::string pin;
        bool level = false;
        int arc = -1;        // the arc whose tables this edge fills, or -1
        bool energy = false;  // the pin's own energy, the output still
    };

    void point(const Grid &grid, std::size_t i, std::size_t j, bool energies, bool capacitance) {
        const Storage &storage = cell.storage;
        auto [output, inverted] = state_output(cell);
        bool high = storage.active_high;
        double ramp = grid.slews[i] * 1e-9 / slew_span;
        double load = grid.loads[j] * 1e-12;
        double span = ramp + 2 * grid.settle[i * grid.loads.size() + j] * 1e-9 + 50e-12;
        std::string clock = storage.clock;
        std::string data = storage.data;

        // each step is one edge at the start of its window
        std::vector<Step> steps;
        Levels levels{{clock, storage.kind == Storage::Kind::Flop ? !high : high}, {data, false}};
        if (storage.kind == Storage::Kind::Flop)
            steps = {{clock, high, -1, false},  {clock, !high, -1, false}, {data, true, -1, true},
                     {clock, high, 0, false},   {clock, !high, -1, true},  {data, false, -1, true},
                     {clock, high, 0, false},   {clock, !high, -1, false}, {clock, high, -1, true}};
        else
            steps = {{clock, !high, -1, false}, {data, true, -1, true},  {clock, high, 0, false},
                     {data, false, 1, false},   {data, true, 1, false},  {clock, !high, -1, true},
                     {data, false, -1, true},   {clock, high, 0, false}, {clock, !high, -1, false},
                     {clock, high, -1, true}};

        std::map<std::string, Wave> waves = still_waves(cell);
        waves[clock].start = levels[clock];
        waves[data].start = false;
        std::vector<Measure> measures;
        std::string wire = "v(" + node(output) + ")";
        bool stored = false;
        std::vector<bool> after_state;
        for (std::size_t s = 0; s < steps.size(); ++s) {
            const Step &step = steps[s];
            double begin = lead + s * span;
            waves[step.pin].to(step.level, begin + ramp / 2, ramp);
            levels[step.pin] = step.level;
            bool open = levels[clock] == high;
            if (open && (storage.kind == Storage::Kind::Latch || step.pin == clock))
                stored = levels[data];
            after_state.push_back(stored);
            std::string tag = std::to_string(s);
            EdgeWindow window{begin, ramp, span};
            if (step.arc >= 0) {
                bool rises = stored != inverted;
                for (double share : {0.2, 0.5, 0.8})
                    measures.push_back({"q" + std::to_string(int(share * 100)) + "_" + tag,
                                        crossing_measure(wire, share * bench.vdd, rises, window), false});
                measures.push_back({"end_" + tag, level_measure(wire, window), false});
            }
            if (step.arc >= 0 || (energies && step.energy)) {
                for (const std::string &supply : bench.supplies)
                    if (bench.supply_level.at(supply) != 0)
                        measures.push_back(
                            {"s" + lower(supply) + "_" + tag, charge_measure(bench.source(supply), window), false});
            }
            if (capacitance)
                measures.push_back({"in_" + tag, charge_measure(bench.source(step.pin), window), false});
        }
        double stop = lead + steps.size() * span;
        std::string where = "tables at slew " + number_text(grid.slews[i]) + " ns, load " +
                            number_text(grid.loads[j]) + " pF";
        std::vector<double> values = bench.run(waves, load, stop, measures, where, span / edge_steps);
        std::map<std::string, double> found;
        for (std::size_t m = 0; m < measures.size(); ++m)
            found[measures[m].name] = values[m];

        // figures of each edge, with the standing power of the state it reaches
        Levels state = side_levels(cell);
        state[clock] = storage.kind == Storage::Kind::Flop ? !high : high;
        state[data] = false;
        for (std::size_t s = 0; s < steps.size(); ++s) {
            const Step &step = steps[s];
            std::string tag = std::to_string(s);
            state[step.pin] = step.level;
            state[output] = after_state[s] != inverted;
            double supply = 0;
            bool energy = step.arc >= 0 || (energies && step.energy);
            if (energy) {
                for (const std::string &name : bench.supplies)
                    if (bench.supply_level.at(name) != 0)
                        supply += -bench.supply_level.at(name) * found.at("s" + lower(name) + "_" + tag);
                auto standing_power = standing.find(state);
                if (standing_power == standing.end())
                    throw Error(cell.name + ": no leakage for the state " + state_text(order(), state));
                supply -= standing_power->second * span;
            }
            if (capacitance)
                keep_capacitance(result.capacitance[step.pin], step.level, found.at("in_" + tag), bench.vdd);
            std::size_t at = i * grid.loads.size() + j;
            if (step.arc >= 0) {
                ArcTables &arc = result.arcs[step.arc];
                bool rises = state[output];
                double begin = lead + s * span;
                double lower = found.at("q20_" + tag);
                double upper = found.at("q80_" + tag);
                double delay = found.at("q50_" + tag) - (begin + ramp / 2);
                double slew = rises ? upper - lower : lower - upper;
                double level = found.at("end_" + tag);
                if (std::fabs(level - (rises ? bench.vdd : 0)) > 0.01 * bench.vdd)
                    throw Error(cell.name + " at " + bench.setup.base.corner.name + ", " + where + ": " + output +
                                " is at " + number_text(level) + " V, not settled, after the edge of " + step.pin);
                if (!(slew > 0))
                    throw Error(cell.name + ", " + where + ": no positive slew of " + output);
                if (rises)
                    supply -= load * bench.vdd * bench.vdd;
                (rises ? arc.cell_rise : arc.cell_fall).values[at] = delay * 1e9;
                (rises ? arc.rise_transition : arc.fall_transition).values[at] = slew * 1e9;
                (rises ? arc.rise_power : arc.fall_power).values[at] = supply * 1e12;
            } else if (energies && step.energy) {
                PinEnergy &pin = result.pin_energy[step.pin];
                (step.level ? pin.rise : pin.fall)[i] = supply * 1e12;
            }
        }
    }
};

// outputs without state that read the stored value (a readback mux's RO = RE ? Q : RI): an arc from each input of
// their function, the stored value's taken by the data while the latch is open and by the enable as it opens, each
// entry from the slowest side state. The stored value is written before each run, and the inputs that only these
// outputs read get their capacitance and energy here
class ReadbackRuns {
public:
    ReadbackRuns(Bench &bench, Sequential &result) : bench(bench), cell(bench.cell), result(result) {
        if (!cell.functions.empty() && cell.storage.kind != Storage::Kind::Latch)
            throw Error(cell.name + ": outputs without state are timed on latches only");
        auto [output, inverted] = state_output(cell);
        stored_output = output;
        stored_inverted = inverted;
        view.name = cell.name;
        for (const auto &[pin, level] : side_levels(cell))
            view.inputs.push_back(pin);
        view.inputs.push_back(stored_output);
        for (const auto &[out, function] : cell.functions) {
            view.outputs.push_back(out);
            view.functions[out] = function;
        }
    }

    bool any() const { return !view.outputs.empty(); }

    // every share-th of the arcs and side inputs' energies, from the first-th on, so that sessions share them
    void tables(std::size_t first, std::size_t share) {
        std::vector<std::function<void()>> jobs;
        std::vector<Arc> arcs = arcs_of(view);
        for (const Arc &arc : arcs) {
            if (arc.input != stored_output) {
                jobs.push_back([this, arc] { measure(arc, Kind::Side, arc.input, arc.sense); });
                continue;
            }
            Sense through = arc.sense;
            if (stored_inverted && through != Sense::Non)
                through = through == Sense::Positive ? Sense::Negative : Sense::Positive;
            jobs.push_back([this, arc, through] { measure(arc, Kind::Data, cell.storage.data, through); });
            jobs.push_back([this, arc] { measure(arc, Kind::Enable, cell.storage.clock, Sense::Non); });
        }
        for (const auto &[pin, level] : side_levels(cell))
            jobs.push_back([this, pin = pin] { input_energy(pin); });
        for (std::size_t j = first; j < jobs.size(); j += share)
            jobs[j]();
    }

private:
    enum class Kind { Side, Data, Enable };

    Bench &bench;
    const Description &cell;
    Sequential &result;
    Description view;
    std::string stored_output;
    bool stored_inverted = false;

    using Edge = EdgeFigures;

    const Grid &grid_of(const std::string &output) const { return bench.setup.base.grids.at(output); }

    // one run: the stored value written, the side state set, then the input's two edges at t1 and t2
    std::map<std::string, Wave> waves_for(Kind kind, const std::string &input, const Levels &side, bool stored,
                                          double ramp, double span, double &first_edge, double &second_edge) const {
        const Storage &storage = cell.storage;
        bool high = storage.active_high;
        std::map<std::string, Wave> waves;
        for (const std::string &pin : cell.inputs)
            waves[pin] = Wave{};
        for (const auto &[pin, level] : side)
            if (waves.count(pin))
                waves[pin].start = level;
        Wave &clock = waves[storage.clock];
        Wave &data = waves[storage.data];
        double first = lead + ramp / 2;
        clock.start = high;
        if (kind == Kind::Side) {
            data.start = stored;
            clock.to(!high, first, ramp);
            first_edge = first + span;
            second_edge = first + 2 * span;
            waves[input].start = false;
            waves[input].to(true, first_edge, ramp).to(false, second_edge, ramp);
        } else if (kind == Kind::Data) {
            data.start = false;
            first_edge = first + span;
            second_edge = first + 2 * span;
            data.to(true, first_edge, ramp).to(false, second_edge, ramp);
        } else {
            data.start = false;
            first_edge = first + 2 * span;
            second_edge = first + 5 * span;
            clock.to(!high, first, ramp)
                .to(high, first_edge, ramp)
                .to(!high, first_edge + span, ramp)
                .to(high, second_edge, ramp);
            data.to(true, first + span, ramp).to(false, first_edge + 2 * span, ramp);
        }
        return waves;
    }

    void measure(const Arc &arc, Kind kind, const std::string &input, Sense sense) {
        const Grid &grid = grid_of(arc.output);
        ArcTables tables;
        tables.input = input;
        tables.output = arc.output;
        tables.sense = sense;
        for (Table *table : {&tables.cell_rise, &tables.cell_fall, &tables.rise_transition, &tables.fall_transition,
                             &tables.rise_power, &tables.fall_power}) {
            table->index_1 = grid.slews;
            table->index_2 = grid.loads;
            table->values.assign(grid.slews.size() * grid.loads.size(), 0);
        }
        for (std::size_t i = 0; i < grid.slews.size(); ++i)
            for (std::size_t j = 0; j < grid.loads.size(); ++j) {
                Edge rise, fall;
                for (std::size_t s = 0; s < arc.side_states.size(); ++s) {
                    Levels side = arc.side_states[s];
                    bool stored = side.count(stored_output) ? side.at(stored_output) != stored_inverted : false;
                    side.erase(stored_output);
                    bool follows = arc.follows[s];
                    auto [up, down] = run(kind, input, arc.output, side, stored, follows, grid, i, j,
                                          kind == Kind::Side && capacitance_point(grid, i, j));
                    keep_slower(follows ? rise : fall, up);
                    keep_slower(follows ? fall : rise, down);
                }
                std::size_t at = i * grid.loads.size() + j;
                tables.cell_rise.values[at] = rise.delay * 1e9;
                tables.rise_transition.values[at] = rise.slew * 1e9;
                tables.rise_power.values[at] = rise.energy * 1e12;
                tables.cell_fall.values[at] = fall.delay * 1e9;
                tables.fall_transition.values[at] = fall.slew * 1e9;
                tables.fall_power.values[at] = fall.energy * 1e12;
            }
        result.arcs.push_back(tables);
    }

    // the output's edge after each of the input's two edges: the first in the sense of follows, the second back
    std::pair<Edge, Edge> run(Kind kind, const std::string &input, const std::string &output, const Levels &side,
                              bool stored, bool follows, const Grid &grid, std::size_t i, std::size_t j,
                              bool capacitance) {
        double ramp = grid.slews[i] * 1e-9 / slew_span;
        double load = grid.loads[j] * 1e-12;
        // the enable's edge goes through the latch and then the readback path, so its window is longer
        double settle = grid.settle[i * grid.loads.size() + j] * 1e-9;
        double span = ramp + (kind == Kind::Enable ? 3 : 2) * settle + 100e-12;
        double first_edge = 0, second_edge = 0;
        std::map<std::string, Wave> waves =
            waves_for(kind, input, side, stored, ramp, span, first_edge, second_edge);
        std::string wire = "v(" + node(output) + ")";
        std::vector<Measure> measures;
        for (int e = 0; e < 2; ++e) {
            EdgeWindow window{(e == 0 ? first_edge : second_edge) - ramp / 2, ramp, span};
            bool rises = (e == 0) == follows;
            std::string tag = std::to_string(e);
            for (double share : {0.2, 0.5, 0.8})
                measures.push_back({"q" + std::to_string(int(share * 100)) + "_" + tag,
                                    crossing_measure(wire, share * bench.vdd, rises, window), false});
            measures.push_back({"end_" + tag, level_measure(wire, window), false});
            for (const std::string &supply : bench.supplies)
                if (bench.supply_level.at(supply) != 0)
                    measures.push_back(
                        {"s" + lower(supply) + "_" + tag, charge_measure(bench.source(supply), window), false});
            if (capacitance)
                measures.push_back({"in_" + tag, charge_measure(bench.source(input), window), false});
        }
        double stop = second_edge - ramp / 2 + span;
        std::string where = "arc " + input + " to " + output + " at " + side_text(side) + ", stored " +
                            (stored ? "1" : "0") + ", slew " + number_text(grid.slews[i]) + " ns, load " +
                            number_text(grid.loads[j]) + " pF";
        std::vector<double> values = bench.run(waves, load, stop, measures, where, span / edge_steps, output);
        std::map<std::string, double> found;
        for (std::size_t m = 0; m < measures.size(); ++m)
            found[measures[m].name] = values[m];

        std::pair<Edge, Edge> edges;
        for (int e = 0; e < 2; ++e) {
            std::string tag = std::to_string(e);
            double middle = e == 0 ? first_edge : second_edge;
            bool rises = (e == 0) == follows;
            double level = found.at("end_" + tag);
            if (std::fabs(level - (rises ? bench.vdd : 0)) > 0.01 * bench.vdd)
                throw Error(cell.name + " at " + bench.setup.base.corner.name + ", " + where + ": " + output +
                            " is at " + number_text(level) + " V, not settled");
            Edge edge;
            edge.found = true;
            edge.delay = found.at("q50_" + tag) - middle;
            edge.slew = rises ? found.at("q80_" + tag) - found.at("q20_" + tag)
                              : found.at("q20_" + tag) - found.at("q80_" + tag);
            if (!(edge.slew > 0))
                throw Error(cell.name + ", " + where + ": no positive slew of " + output);
            // leakage over the window is below a part in 10^5 of these energies and is left in
            for (const std::string &supply : bench.supplies)
                if (bench.supply_level.at(supply) != 0)
                    edge.energy += -bench.supply_level.at(supply) * found.at("s" + lower(supply) + "_" + tag);
            if (rises)
                edge.energy -= load * bench.vdd * bench.vdd;
            (e == 0 ? edges.first : edges.second) = edge;
            if (capacitance)
                keep_capacitance(result.capacitance[input], e == 0, found.at("in_" + tag), bench.vdd);
        }
        return edges;
    }

    // the energy of a side input's own edges, in a state where no output moves
    void input_energy(const std::string &pin) {
        Levels still;
        bool chosen = false;
        std::vector<std::string> others;
        for (const std::string &name : view.inputs)
            if (name != pin)
                others.push_back(name);
        for (unsigned long code = 0; code < (1ul << others.size()) && !chosen; ++code) {
            Levels levels;
            for (std::size_t bit = 0; bit < others.size(); ++bit)
                levels[others[bit]] = (code >> (others.size() - 1 - bit)) & 1;
            bool moves = false;
            for (const std::string &output : view.outputs) {
                Expression expression = parse_expression(view.functions.at(output));
                levels[pin] = false;
                bool low = evaluate(expression, levels);
                levels[pin] = true;
                moves = moves || low != evaluate(expression, levels);
            }
            levels.erase(pin);
            if (!moves) {
                still = levels;
                chosen = true;
            }
        }
        if (!chosen)
            throw Error(cell.name + ": every state of the other inputs lets " + pin + " move an output");
        bool stored = still.at(stored_output) != stored_inverted;
        still.erase(stored_output);

        const Grid &grid = grid_of(view.outputs.front());
        PinEnergy &energy = result.pin_energy[pin];
        energy.slews = grid.slews;
        energy.rise.assign(grid.slews.size(), 0);
        energy.fall.assign(grid.slews.size(), 0);
        for (std::size_t i = 0; i < grid.slews.size(); ++i) {
            double ramp = grid.slews[i] * 1e-9 / slew_span;
            double span = ramp + 2 * grid.settle[i * grid.loads.size()] * 1e-9 + 100e-12;
            double first_edge = 0, second_edge = 0;
            std::map<std::string, Wave> waves =
                waves_for(Kind::Side, pin, still, stored, ramp, span, first_edge, second_edge);
            std::vector<Measure> measures;
            for (int e = 0; e < 2; ++e) {
                double begin = (e == 0 ? first_edge : second_edge) - ramp / 2;
                for (const std::string &supply : bench.supplies)
                    if (bench.supply_level.at(supply) != 0)
                        measures.push_back({"s" + lower(supply) + "_" + std::to_string(e),
                                            "integ i(" + bench.source(supply) + ") from=" + spice(begin) +
                                                " to=" + spice(begin + span),
                                            false});
            }
            std::string where = "energy of " + pin + " at " + side_text(still) + ", slew " +
                                number_text(grid.slews[i]) + " ns";
            std::vector<double> values = bench.run(waves, grid.loads.front() * 1e-12, second_edge - ramp / 2 + span,
                                                   measures, where, 0, view.outputs.front());
            std::size_t m = 0;
            for (int e = 0; e < 2; ++e) {
                double supply = 0;
                for (const std::string &name : bench.supplies)
                    if (bench.supply_level.at(name) != 0)
                        supply += -bench.supply_level.at(name) * values[m++];
                (e == 0 ? energy.rise : energy.fall)[i] = supply * 1e12;
            }
        }
    }
};

}  // namespace

void keep_slower(EdgeFigures &kept, const EdgeFigures &candidate) {
    if (!candidate.found)
        throw Error("an edge of a side state was not measured");
    if (!kept.found || candidate.delay > kept.delay)
        kept = candidate;
}

Sequential characterise_sequential(const SequentialSetup &setup, const std::string &folder, unsigned jobs) {
    const Description &cell = setup.base.cell;
    if (cell.storage.kind == Storage::Kind::None)
        throw Error(cell.name + " holds no state");
    Sequential result;
    result.pulse_slews = setup.constraints.pulse_slews;
    bool flop = cell.storage.kind == Storage::Kind::Flop;

    // the parts, about the longest first, shared among the sessions. The hold parts take the early trials of the
    // setup parts and the table parts the standing power of the leakage part, each of which comes before them in
    // the list, so that a single session never waits on itself. A part that fails passes its error on
    std::promise<std::map<Levels, double>> leakage_done;
    std::shared_future<std::map<Levels, double>> standing = leakage_done.get_future().share();
    struct Part {
        std::string name;
        std::function<void(Bench &, Sequential &)> run;
        std::function<void(std::exception_ptr)> failed;
    };
    std::vector<Part> parts;
    std::size_t points = setup.constraints.clock_slews.size() * setup.constraints.data_slews.size();
    EarlyTrials early_one(points), early_zero(points);
    for (bool hold : {false, true})
        for (bool value : {true, false})
            parts.push_back({std::string(hold ? "hold" : "setup") + (value ? " storing 1" : " storing 0"),
                             [hold, value, &early_one, &early_zero](Bench &bench, Sequential &part) {
                                 bench.for_trials(true);
                                 Table table = constraint_table(bench, hold, value, value ? early_one : early_zero);
                                 // a hold's rise table times D rising after the edge, so it stores 0
                                 (hold ? (value ? part.hold_fall : part.hold_rise)
                                       : (value ? part.setup_rise : part.setup_fall)) = table;
                             },
                             [hold, value, &early_one, &early_zero](std::exception_ptr error) {
                                 if (!hold)
                                     (value ? early_one : early_zero).fail(error);
                             }});
    parts.push_back({"leakage",
                     [&](Bench &bench, Sequential &part) {
                         bench.for_trials(false);
                         TableRuns runs(bench, part);
                         leakage_done.set_value(runs.leakage());
                     },
                     [&](std::exception_ptr error) { leakage_done.set_exception(error); }});
    constexpr std::size_t table_parts = 2;
    std::size_t table_first = parts.size();
    for (std::size_t share = 0; share < table_parts; ++share)
        parts.push_back({"tables " + std::to_string(share + 1) + " of " + std::to_string(table_parts),
                         [&, share](Bench &bench, Sequential &part) {
                             bench.for_trials(false);
                             TableRuns runs(bench, part);
                             runs.take_standing(standing.get());
                             runs.tables(share, table_parts);
                         },
                         nullptr});
    for (bool active : {true, false})
        if (active || flop)
            parts.push_back({std::string("pulse width ") + (active ? "active" : "inactive"),
                             [active](Bench &bench, Sequential &part) {
                                 bench.for_trials(true);
                                 (active ? part.pulse_active : part.pulse_inactive) = pulse_widths(bench, active);
                             },
                             nullptr});
    constexpr std::size_t readback_parts = 3;
    for (std::size_t share = 0; share < readback_parts; ++share)
        parts.push_back({"readback " + std::to_string(share + 1) + " of " + std::to_string(readback_parts),
                         [share](Bench &bench, Sequential &part) {
                             bench.for_trials(false);
                             ReadbackRuns runs(bench, part);
                             if (runs.any())
                                 runs.tables(share, readback_parts);
                         },
                         nullptr});

    std::vector<Sequential> done(parts.size());
    std::vector<std::string> errors(parts.size());
    std::vector<double> seconds(parts.size(), 0);
    std::vector<int> counts(parts.size(), 0);
    std::atomic<std::size_t> next{0};
    auto work = [&](unsigned worker) {
        std::unique_ptr<Bench> bench;
        for (std::size_t p = next++; p < parts.size(); p = next++) {
            auto begin = std::chrono::steady_clock::now();
            try {
                if (!bench)
                    bench = std::make_unique<Bench>(setup, folder + "/session" + std::to_string(worker));
                int before = bench->trials;
                parts[p].run(*bench, done[p]);
                counts[p] = bench->trials - before;
            } catch (const std::exception &error) {
                errors[p] = error.what();
                if (parts[p].failed)
                    parts[p].failed(std::current_exception());
            }
            seconds[p] = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
        }
    };
    std::vector<std::thread> workers;
    for (unsigned w = 0; w < std::max(1u, std::min<unsigned>(jobs, parts.size())); ++w)
        workers.emplace_back(work, w);
    for (std::thread &worker : workers)
        worker.join();

    std::ostringstream times;
    for (std::size_t p = 0; p < parts.size(); ++p) {
        char line[160];
        std::snprintf(line, sizeof line, "%-24s %8.1f s %6d transients\n", parts[p].name.c_str(), seconds[p],
                      counts[p]);
        times << line;
    }
    write_file(folder + "/parts.txt", times.str());
    for (const std::string &error : errors)
        if (!error.empty())
            throw Error(error);

    // each table from the part that made it
    for (std::size_t p = 0; p < parts.size(); ++p) {
        Sequential &part = done[p];
        result.trials += counts[p];
        for (auto [from, to] : {std::pair{&part.setup_rise, &result.setup_rise}, {&part.setup_fall, &result.setup_fall},
                                {&part.hold_rise, &result.hold_rise}, {&part.hold_fall, &result.hold_fall}})
            if (!from->values.empty())
                *to = *from;
        if (!part.pulse_active.empty())
            result.pulse_active = part.pulse_active;
        if (!part.pulse_inactive.empty())
            result.pulse_inactive = part.pulse_inactive;
        result.leakage.insert(result.leakage.end(), part.leakage.begin(), part.leakage.end());
        join_capacitance(result.capacitance, part.capacitance);
    }

    // the rows of the delay tables from the parts that shared them
    result.arcs = done[table_first].arcs;
    result.pin_energy = done[table_first].pin_energy;
    std::size_t loads = setup.base.grids.at(state_output(cell).first).loads.size();
    for (std::size_t share = 1; share < table_parts; ++share) {
        const Sequential &part = done[table_first + share];
        for (std::size_t a = 0; a < result.arcs.size(); ++a)
            for (Table ArcTables::*table : {&ArcTables::cell_rise, &ArcTables::cell_fall, &ArcTables::rise_transition,
                                            &ArcTables::fall_transition, &ArcTables::rise_power, &ArcTables::fall_power}) {
                const std::vector<double> &from = (part.arcs.at(a).*table).values;
                std::vector<double> &to = (result.arcs[a].*table).values;
                for (std::size_t at = share * loads; at < to.size(); at += table_parts * loads)
                    std::copy_n(from.begin() + at, loads, to.begin() + at);
            }
        for (auto &[pin, energy] : result.pin_energy)
            for (std::size_t i = share; i < energy.slews.size(); i += table_parts) {
                energy.rise[i] = part.pin_energy.at(pin).rise[i];
                energy.fall[i] = part.pin_energy.at(pin).fall[i];
            }
    }

    // then the arcs of outputs without state
    for (std::size_t p = table_first + table_parts; p < parts.size(); ++p) {
        result.arcs.insert(result.arcs.end(), done[p].arcs.begin(), done[p].arcs.end());
        for (const auto &[pin, energy] : done[p].pin_energy)
            result.pin_energy[pin] = energy;
    }
    return result;
}

}  // namespace gasc::characteriser
