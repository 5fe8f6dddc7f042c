#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck.hpp"
#include "liberty.hpp"
#include "search.hpp"
#include "tables.hpp"

namespace gasc::characteriser {

// the grids of a sequential cell's constraints, from the kit cell it is compared with (ns)
struct ConstraintGrid {
    std::vector<double> clock_slews;
    std::vector<double> data_slews;
    std::vector<double> pulse_slews;
};

ConstraintGrid constraint_grid(const Group &library, const std::string &cell, const std::string &file);

// where the search of a constraint table's point starts (s): where the points found before it lead, the one to
// the left moved as the row above moved, and 0 at the first point. The kit's own tables are never a start, so
// that a search of a kit cell cannot lean towards the value it is compared with
double search_start(const Table &found, std::size_t row, std::size_t column);

// a trial's longest step (s) for a transient of stop (s): a 400th of it, or a 20th of the settle time at the grid's
// fastest slew and lightest load where that is shorter
double trial_step(const Grid &grid, double stop);

// a span of a trial's transient (s)
struct TimeWindow {
    double begin = 0, end = 0;
};

// the span of a trial that its breakpoints resolve (s): the output's answer after the reference, which is the
// capturing edge's 50% point for a flip-flop and the data edge's for a latch, or before it where the early delay
// is negative. answer (s) is signed: 1.5 times the early trial's delay, within which every passing trial answers,
// or twice the settle time for the early trial itself
TimeWindow answer_window(double reference, double answer);

// a run of a trial's breakpoints: count of them, spacing (s) apart from begin (s)
struct MarkRun {
    double begin = 0, spacing = 0;
    std::size_t count = 0;
};

// a trial's breakpoints: every 100th of the settle time at the grid's fastest slew and lightest load, through
// each window, in one run where windows overlap, and before stop (s), the transient's end
std::vector<MarkRun> trial_marks(const Grid &grid, std::vector<TimeWindow> windows, double stop);

// the span (s) between a trial's edges, from the clock's ramp, the data's ramp and the settle time: the clock's
// ramp, four data ramps, twice the settle time and 50 ps. A latch's holds its enable's ramp twice, so that early
// data, which moves three quarters of a span before the capture and so a quarter span after the middle of the
// enable's reopening, moves only once the enable is fully open
double trial_window(bool latch, double clock_ramp, double data_ramp, double settle);

struct SequentialSetup {
    Setup base;  // cell, corner, ports, netlist, models and the delay grid of each output
    ConstraintGrid constraints;
    SearchLimits limits;
};

struct PinEnergy {
    std::vector<double> slews;     // ns
    std::vector<double> rise, fall;  // pJ
};

struct StateLeakage {
    Levels levels;  // inputs and the stored value, by the output's name
    double power = 0;  // nW
};

struct Sequential {
    std::vector<ArcTables> arcs;  // clock or enable to each output, and a latch's data to each output
    Table setup_rise, setup_fall, hold_rise, hold_fall;  // ns, by clock slew and data slew
    std::vector<double> pulse_slews;  // ns
    std::vector<double> pulse_active, pulse_inactive;  // ns; the second is empty for a latch
    std::map<std::string, PinEnergy> pin_energy;
    std::map<std::string, Capacitance> capacitance;
    std::vector<StateLeakage> leakage;
    int trials = 0;
};

// the levels of the inputs that are neither clock nor data, wherever the stored value is timed: the first state
// in which the most outputs without state read the stored value, so that they load it the most
Levels side_levels(const Description &cell);

// one output edge of a side state, and the slower of two kept, so that each table entry is the slowest state's
struct EdgeFigures {
    double delay = 0, slew = 0, energy = 0;  // s, s, J
    bool found = false;
};
void keep_slower(EdgeFigures &kept, const EdgeFigures &candidate);

// every table of the cell at its corner, in ngspice sessions that run in folder, at most jobs at once
Sequential characterise_sequential(const SequentialSetup &setup, const std::string &folder, unsigned jobs);

std::string sequential_liberty(const SequentialSetup &setup, const Sequential &result, double area,
                               const std::string &origin);

}  // namespace gasc::characteriser
