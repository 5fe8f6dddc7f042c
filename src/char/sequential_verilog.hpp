#pragma once

#include <string>
#include <vector>

#include "liberty.hpp"
#include "logic.hpp"
#include "verilog.hpp"

namespace gasc::characteriser {

// what the model of a flip-flop or latch takes from the middle entries of its tt Liberty (ns)
struct SequentialFigures {
    std::vector<SpecifyPath> paths;  // the clock or enable to each output, and a latch's data to each output
    double setup = 0;
    double hold = 0;
    double high = 0;  // least pulse widths, 0 where Liberty gives none
    double low = 0;
};

SequentialFigures sequential_figures(const Description &cell, const Group &liberty_cell);

std::string sequential_verilog_model(const Description &cell, const Group &liberty_cell, const std::string &origin);

}  // namespace gasc::characteriser
