#include "edge_window.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "common.hpp"

namespace gasc::characteriser {

namespace {

const EdgeWindow &checked(const EdgeWindow &window) {
    bool finite = std::isfinite(window.begin) && std::isfinite(window.ramp) && std::isfinite(window.span);
    if (!finite || window.begin < 0 || !(window.ramp > 0) || !(window.span > window.ramp))
        throw Error("edge window from " + number_text(window.begin) + " s over " + number_text(window.span) +
                    " s does not hold its ramp of " + number_text(window.ramp) + " s");
    return window;
}

std::string span_text(const EdgeWindow &window) {
    return " from=" + spice(window.begin) + " to=" + spice(window.begin + window.span);
}

}  // namespace

std::string crossing_measure(const std::string &wire, double level, bool rises, const EdgeWindow &window) {
    return "when " + wire + "=" + spice(level) + (rises ? " rise=last" : " fall=last") +
           span_text(checked(window));
}

std::string level_measure(const std::string &wire, const EdgeWindow &window) {
    return "find " + wire + " at=" + spice(checked(window).begin + window.span);
}

std::string charge_measure(const std::string &source, const EdgeWindow &window) {
    return "integ i(" + source + ")" + span_text(checked(window));
}

bool capacitance_point(const Grid &grid, std::size_t slew, std::size_t load) {
    if (slew >= grid.slews.size() || load >= grid.loads.size())
        throw Error("grid point outside the grid");
    return grid.loads[load] == *std::min_element(grid.loads.begin(), grid.loads.end());
}

void keep_capacitance(Capacitance &pin, bool input_rises, double charge, double vdd) {
    if (!std::isfinite(charge) || !(vdd > 0))
        throw Error("no pin charge to take a capacitance from");
    double picofarads = std::fabs(charge) / vdd * 1e12;
    double &kept = input_rises ? pin.rise : pin.fall;
    kept = std::max(kept, picofarads);
}

void join_capacitance(std::map<std::string, Capacitance> &kept, const std::map<std::string, Capacitance> &part) {
    for (const auto &[pin, load] : part) {
        if (!std::isfinite(load.rise) || !std::isfinite(load.fall))
            throw Error("capacitance of " + pin + " is not finite");
        Capacitance &joined = kept[pin];
        joined.rise = std::max(joined.rise, load.rise);
        joined.fall = std::max(joined.fall, load.fall);
    }
}

}  // namespace gasc::characteriser
