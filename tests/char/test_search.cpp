#include "harness.hpp"

#include "search.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace {

using namespace gasc::characteriser;

// a cell whose trials pass from edge on, counting the trials it was asked for
struct Threshold {
    double edge;
    int asked = 0;
    bool operator()(double offset) {
        ++asked;
        return offset >= edge;
    }
};

SearchLimits limits() {
    SearchLimits found;
    found.resolution = 0.1e-12;
    found.first_step = 20e-12;
    found.reach = 2e-9;
    found.trials = 60;
    return found;
}

}  // namespace

TEST(search_finds_the_least_passing_offset_from_above_and_below) {
    for (double start : {-300e-12, 0.0, 450e-12}) {
        Threshold cell{123.456e-12};
        SearchResult result = least_passing(std::ref(cell), start, limits(), "setup");
        CHECK(result.value >= cell.edge);
        CHECK(result.value - cell.edge <= 0.1e-12);
        CHECK(result.failed < cell.edge);
        CHECK_EQUAL(result.trials, cell.asked);
    }
}

TEST(search_stops_at_the_resolution_and_not_one_step_past) {
    // a bracket of exactly the resolution is not cut again, one just wider is
    Threshold cell{0.05e-12};
    SearchLimits narrow = limits();
    narrow.first_step = 0.1e-12;
    SearchResult result = least_passing(std::ref(cell), 0.1e-12, narrow, "hold");
    CHECK_EQUAL(result.trials, 2);
    CHECK(std::fabs(result.value - 0.1e-12) < 1e-18);

    Threshold wider{0.05e-12};
    narrow.first_step = 0.1000001e-12;
    SearchResult cut = least_passing(std::ref(wider), 0.1e-12, narrow, "hold");
    CHECK_EQUAL(cut.trials, 3);
}

TEST(search_that_never_passes_fails_by_count_and_reach) {
    auto never = [](double) { return false; };
    CHECK_THROWS(least_passing(never, 0, limits(), "setup of D storing 1"),
                 "setup of D storing 1: fails at every offset up to 2000 ps");
    SearchLimits few = limits();
    few.trials = 4;
    CHECK_THROWS(least_passing(never, 0, few, "setup"), "setup: no result within 4 trials");
}

TEST(search_that_always_passes_fails_and_never_gives_zero) {
    auto always = [](double) { return true; };
    CHECK_THROWS(least_passing(always, 0, limits(), "hold of D storing 0"),
                 "hold of D storing 0: passes at every offset down to -2000 ps");
}

TEST(search_above_a_floor_gives_the_floor_where_it_passes) {
    Threshold easy{-1e-9};
    SearchResult result = least_passing_above(std::ref(easy), 800e-12, 800e-12, limits(), "pulse");
    CHECK_EQUAL(result.value, 800e-12);
    CHECK_EQUAL(result.trials, 1);

    Threshold hard{950e-12};
    SearchResult above = least_passing_above(std::ref(hard), 800e-12, 800e-12, limits(), "pulse");
    CHECK(above.value >= 950e-12 && above.value - 950e-12 <= 0.1e-12);
}

TEST(search_refuses_limits_that_are_not_positive) {
    Threshold cell{0};
    SearchLimits zero = limits();
    zero.resolution = 0;
    CHECK_THROWS(least_passing(std::ref(cell), 0, zero, "setup"), "search limits must be positive");
}

TEST(push_of_exactly_ten_percent_passes_and_just_past_fails) {
    CHECK(within_push(330e-12, 300e-12));
    CHECK(!within_push(330.01e-12, 300e-12));
    CHECK(within_push(290e-12, 300e-12));
    // a slow clock switches the output before its own 50% point
    CHECK(within_push(-0.45e-9, -0.5e-9));
    CHECK(!within_push(-0.449e-9, -0.5e-9));
    CHECK_THROWS(within_push(1e-10, 0), "no delay with early data");
    CHECK_THROWS(within_push(std::nan(""), 1e-10), "no delay with early data");
}

TEST(greatest_keeps_the_larger_in_either_order) {
    CHECK_EQUAL(greatest({0.16, 0.21}, "pulse width"), 0.21);
    CHECK_EQUAL(greatest({0.21, 0.16}, "pulse width"), 0.21);
    CHECK_EQUAL(greatest({-0.05, -0.02}, "hold"), -0.02);
    CHECK_THROWS(greatest({}, "pulse width"), "pulse width: nothing to take the greatest of");
}
