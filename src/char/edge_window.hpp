#pragma once

#include <cstddef>
#include <map>
#include <string>

#include "liberty.hpp"
#include "tables.hpp"

namespace gasc::characteriser {

// one input edge of a sequential bench and the window it owns (s)
struct EdgeWindow {
    double begin = 0;  // the start of the input's ramp
    double ramp = 0;   // rail to rail
    double span = 0;   // from begin to the start of the next window
};

// the output's crossing of level (V), the last in the window, because an output that dips past the level and
// recovers before its real edge would otherwise take its slew from the dip
std::string crossing_measure(const std::string &wire, double level, bool rises, const EdgeWindow &window);

// the output's level at the end of the window
std::string level_measure(const std::string &wire, const EdgeWindow &window);

// the charge of a source over the whole window, because behind a pass gate the inner node goes on drawing
// charge from the pin after the input's own ramp has ended
std::string charge_measure(const std::string &source, const EdgeWindow &window);

// pin capacitance is measured at every slew of the grid, at its lightest load
bool capacitance_point(const Grid &grid, std::size_t slew, std::size_t load);

// keeps the larger of the pin's capacitance and the charge (C) over the swing, in pF
void keep_capacitance(Capacitance &pin, bool input_rises, double charge, double vdd);

// joins the capacitance that one part of a cell's runs found into the cell's, keeping the larger of each edge
void join_capacitance(std::map<std::string, Capacitance> &kept, const std::map<std::string, Capacitance> &part);

}  // namespace gasc::characteriser
