#include "harness.hpp"

#include "common.hpp"
#include "edge_window.hpp"

#include <cmath>
#include <limits>
#include <string>
#include <vector>

namespace {

using namespace gasc::characteriser;

constexpr double femto = 1e-15;

bool near(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::fabs(b); }

// the ramp ends well before the window, so that a measure over the ramp alone shows
const EdgeWindow window{1e-9, 0.2e-9, 0.9e-9};

Grid four_slews() {
    Grid grid;
    grid.slews = {0.01, 0.1, 0.5, 1.5};
    grid.loads = {0.0005, 0.005, 0.05};
    grid.settle.assign(12, 0.1);
    return grid;
}

}  // namespace

// a dip past a level before the real edge must not start the transition
TEST(sequential_crossings_last_in_window) {
    CHECK_EQUAL(crossing_measure("v(n_q)", 0.36, true, window),
                std::string("when v(n_q)=0.36 rise=last from=1e-09 to=1.9e-09"));
    CHECK_EQUAL(crossing_measure("v(n_q)", 1.44, false, window),
                std::string("when v(n_q)=1.44 fall=last from=1e-09 to=1.9e-09"));
    CHECK_EQUAL(level_measure("v(n_q)", window), std::string("find v(n_q) at=1.9e-09"));
}

TEST(sequential_charge_over_whole_window) {
    CHECK_EQUAL(charge_measure("vinput_d", window), std::string("integ i(vinput_d) from=1e-09 to=1.9e-09"));
}

TEST(sequential_window_must_hold_its_ramp) {
    CHECK_EQUAL(charge_measure("vinput_d", EdgeWindow{0, 0.2e-9, 0.2001e-9}),
                std::string("integ i(vinput_d) from=0 to=2.001e-10"));
    CHECK_THROWS(charge_measure("vinput_d", EdgeWindow{0, 0.2e-9, 0.2e-9}), "does not hold its ramp");
    CHECK_THROWS(crossing_measure("v(n_q)", 0.9, true, EdgeWindow{1e-9, 0, 0.9e-9}), "does not hold its ramp");
    CHECK_THROWS(level_measure("v(n_q)", EdgeWindow{-1e-12, 0.2e-9, 0.9e-9}), "does not hold its ramp");
    EdgeWindow garbled = window;
    garbled.span = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(charge_measure("vinput_d", garbled), "does not hold its ramp");
}

TEST(sequential_capacitance_at_every_slew_lightest_load) {
    Grid grid = four_slews();
    for (std::size_t i = 0; i < grid.slews.size(); ++i) {
        CHECK(capacitance_point(grid, i, 0));
        CHECK(!capacitance_point(grid, i, 1));
        CHECK(!capacitance_point(grid, i, 2));
    }

    Grid turned = grid;
    turned.loads = {0.005, 0.0005, 0.05};
    CHECK(!capacitance_point(turned, 0, 0));
    CHECK(capacitance_point(turned, 3, 1));
    CHECK_THROWS(capacitance_point(grid, 4, 0), "outside the grid");
    CHECK_THROWS(capacitance_point(grid, 0, 3), "outside the grid");
}

// the largest charge lies away from the slew nearest 100 ps in both orders, and the heavy load's is not the pin's
TEST(sequential_capacitance_largest_over_slews) {
    Grid grid = four_slews();
    const std::vector<double> rising{5.4, 3.0, 4.0, 2.5};
    const std::vector<double> falling{1.0, 2.7, 1.2, 3.6};
    for (bool reversed : {false, true}) {
        Capacitance pin;
        for (std::size_t i = 0; i < grid.slews.size(); ++i)
            for (std::size_t j = 0; j < grid.loads.size(); ++j) {
                if (!capacitance_point(grid, i, j))
                    continue;
                std::size_t slew = reversed ? grid.slews.size() - 1 - i : i;
                double heavy = j == 0 ? 1.0 : 10.0;
                keep_capacitance(pin, true, heavy * rising[slew] * femto, 1.8);
                keep_capacitance(pin, false, -heavy * falling[slew] * femto, 1.8);
            }
        CHECK(near(pin.rise, 5.4e-3 / 1.8));
        CHECK(near(pin.fall, 3.6e-3 / 1.8));
    }
}

TEST(sequential_capacitance_refuses_missing_charge) {
    Capacitance pin;
    CHECK_THROWS(keep_capacitance(pin, true, std::numeric_limits<double>::quiet_NaN(), 1.8), "no pin charge");
    CHECK_THROWS(keep_capacitance(pin, false, 1 * femto, 0), "no pin charge");
    CHECK_EQUAL(pin.rise, 0.0);
    CHECK_EQUAL(pin.fall, 0.0);
}

// parts that measured the same pin at other slews: the larger of each edge stays, in both orders
TEST(sequential_capacitance_joined_over_parts) {
    std::map<std::string, Capacitance> first = {{"D", {0.0060, 0.0050}}, {"CLK", {0.0020, 0.0021}}};
    std::map<std::string, Capacitance> second = {{"D", {0.0055, 0.0064}}};
    for (bool order : {false, true}) {
        std::map<std::string, Capacitance> kept;
        join_capacitance(kept, order ? second : first);
        join_capacitance(kept, order ? first : second);
        CHECK_EQUAL(kept.size(), 2u);
        CHECK_EQUAL(kept.at("D").rise, 0.0060);
        CHECK_EQUAL(kept.at("D").fall, 0.0064);
        CHECK_EQUAL(kept.at("CLK").fall, 0.0021);
    }
    std::map<std::string, Capacitance> kept;
    CHECK_THROWS(join_capacitance(kept, {{"D", {std::nan(""), 0.001}}}), "capacitance of D is not finite");
}
