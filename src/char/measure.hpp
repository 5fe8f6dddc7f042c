#pragma once

#include <string>
#include <vector>

namespace gasc::characteriser {

// value N of a deck is measured as mN and printed as "gascN = VALUE", and what says in words which it is
struct Expected {
    std::string what;
};

// the value of each expected measure, in order, from an ngspice log
// a value that is missing, failed, repeated, garbled or not finite throws, and so does an ngspice error
std::vector<double> read_measures(const std::string &log, const std::vector<Expected> &expected);

// the first error that ngspice wrote in a log, with the line it names, for a run that failed
std::string first_error(const std::string &log);

std::string measure_name(std::size_t index);
std::string printed_name(std::size_t index);

}  // namespace gasc::characteriser
