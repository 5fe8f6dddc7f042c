#pragma once

#include <functional>
#include <string>
#include <vector>

namespace gasc::characteriser {

struct SearchLimits {
    double resolution = 0.1e-12;  // s, the width of the last bracket
    double first_step = 20e-12;   // s, the coarse step away from the start
    double reach = 5e-9;          // s, how far from the start a bracket may grow
    int trials = 60;              // trials a search may spend
};

struct SearchResult {
    double value = 0;    // the least offset that passed
    double failed = 0;   // the greatest offset that failed, within the resolution below it
    int trials = 0;
};

// the least offset at which trial passes, where a larger offset never does worse: coarse steps that double from
// start until the bracket holds a pass and a failure, then bisection down to the resolution. A trial that never
// passes or always passes within the reach, or a search that spends its trials, throws with what in the message
SearchResult least_passing(const std::function<bool(double)> &trial, double start, const SearchLimits &limits,
                           const std::string &what);

// the same search with a floor: where the floor itself passes, the floor is the result
SearchResult least_passing_above(const std::function<bool(double)> &trial, double floor, double start,
                                 const SearchLimits &limits, const std::string &what);

// the greatest over the trials of each one's least passing offset above floor. A later trial runs first at the
// greatest so far and is searched above it only where it fails there, because a least offset below the greatest
// is not needed. The searches keep their own limits, and the result's trials are those of all of them
SearchResult greatest_least_passing(const std::vector<std::function<bool(double)>> &trials, double floor,
                                    const SearchLimits &limits, const std::vector<std::string> &whats);

// the output's delay after a late data or clock edge may exceed its delay with early data by this share of it;
// a slow clock can switch the output before its own 50% point, and then the share is of the magnitude
constexpr double delay_push_share = 0.10;

bool within_push(double delay, double early_delay);

}  // namespace gasc::characteriser
