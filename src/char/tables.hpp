#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck.hpp"

namespace gasc::characteriser {

// a delay may fall by the larger of these as the load grows, which covers ngspice's own noise
constexpr double drop_allowed_ns = 0.0005;
constexpr double drop_allowed_share = 0.01;

struct Candidate {
    double delay = 0;
    double slew = 0;
    double energy = 0;
};

// the first of the slowest
std::size_t slowest(const std::vector<Candidate> &candidates);

// throws where a delay falls by more than that as the load grows, with what naming the table
void check_rising(const Table &delays, const std::string &what);

struct ArcTables {
    std::string input;
    std::string output;
    Sense sense = Sense::Positive;
    Table cell_rise, cell_fall, rise_transition, fall_transition;  // ns
    Table rise_power, fall_power;                                  // pJ
};

struct Capacitance {
    double rise = 0;  // pF
    double fall = 0;
};

struct LeakageState {
    Levels inputs;
    double power = 0;  // nW
};

struct Characterised {
    std::vector<ArcTables> arcs;
    std::map<std::string, Capacitance> capacitance;
    std::vector<LeakageState> leakage;
};

// from the values that the plan's deck printed, in the plan's order
Characterised assemble(const Setup &setup, const Plan &plan, const std::vector<double> &values);

}  // namespace gasc::characteriser
