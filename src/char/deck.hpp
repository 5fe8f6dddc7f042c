#pragma once

#include <map>
#include <string>
#include <vector>

#include "corners.hpp"
#include "liberty.hpp"
#include "logic.hpp"
#include "measure.hpp"

namespace gasc::characteriser {

struct Setup {
    Description cell;
    Corner corner;
    std::vector<std::string> ports;  // in the netlist's order
    std::string netlist;             // as the deck includes it
    std::string models;              // the kit's sky130.lib.spice
    std::string model_text;          // its section of the corner's process, as the decks hold it
    std::map<std::string, Grid> grids;  // by output
};

struct EdgeMeasures {
    std::string where;       // arc, side state, grid point and edge, in words
    std::size_t middle = 0;  // the output's 50% crossing
    std::size_t lower = 0;   // its 20% and 80% crossings
    std::size_t upper = 0;
    std::size_t level = 0;   // the output at the end of the window
    std::size_t input_charge = 0;
    std::vector<std::size_t> supply_charges;  // for each supply that is not at 0 V
};

// one arc, side state and grid point: the input rises at starts[0] and falls at starts[1]
struct Run {
    std::size_t arc = 0;
    std::size_t state = 0;
    std::size_t slew = 0;
    std::size_t load = 0;
    double ramp = 0;    // s, rail to rail
    double window = 0;  // s, from the start of an edge to the start of the next
    double starts[2] = {0, 0};
    EdgeMeasures edges[2];
};

struct LeakageRun {
    Levels inputs;
    std::vector<std::size_t> currents;  // for each source, supplies first
};

struct Plan {
    std::vector<Arc> arcs;
    std::vector<std::string> supplies;     // ports held at a fixed voltage
    std::map<std::string, double> volts;   // of the supplies
    std::vector<std::string> sources;      // supplies, then inputs
    std::vector<Run> runs;
    std::vector<LeakageRun> leakage;
    std::vector<Expected> expected;
    std::string deck;                 // every run
    std::vector<std::string> parts;   // the same runs, in decks that ngspice can run side by side
};

// the rail a supply port is held at, or false for a port that is no supply
bool supply_volts(const std::string &port, double vdd, double &volts);

// parts: the most decks to deal the runs into, each with at least least blocks
// the deck lines of the models, which must have been read
std::string model_lines(const Setup &setup);

Plan plan_runs(const Setup &setup, std::size_t parts = 1, std::size_t least = 1);

}  // namespace gasc::characteriser
