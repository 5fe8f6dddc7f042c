#pragma once

#include <string>
#include <vector>

#include "liberty.hpp"
#include "logic.hpp"

namespace gasc::characteriser {

// each specify delay is the middle entry of its cell_rise or cell_fall table
std::size_t middle_of(std::size_t count);

std::string verilog_model(const Description &cell, const Group &liberty_cell, const std::string &origin);

struct SpecifyPath {
    std::string input;
    std::string output;
    double rise = 0;  // ns
    double fall = 0;
};

std::vector<SpecifyPath> read_specify(const std::string &text, const std::string &file);

// throws unless the model has one path for each arc of the Liberty cell, with the middle entries as its delays
void check_specify(const Group &liberty_cell, const std::string &text, const std::string &file);

}  // namespace gasc::characteriser
