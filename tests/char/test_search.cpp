#include "harness.hpp"

#include "search.hpp"
#include "sequential.hpp"

#include <cmath>
#include <functional>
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

TEST(greatest_least_passing_keeps_the_greater_in_either_order) {
    for (bool greater_first : {true, false}) {
        Threshold wide{317.3e-12};
        Threshold narrow{161.2e-12};
        Threshold &first = greater_first ? wide : narrow;
        Threshold &second = greater_first ? narrow : wide;
        SearchResult result = greatest_least_passing({std::ref(first), std::ref(second)}, 16.8e-12, limits(),
                                                     {"pulse width storing 0", "pulse width storing 1"});
        CHECK(result.value >= wide.edge);
        CHECK(result.value - wide.edge <= 0.1e-12);
        CHECK_EQUAL(result.trials, first.asked + second.asked);
        // a narrower second trial passes at the first's width and is not searched further
        if (greater_first)
            CHECK_EQUAL(second.asked, 1);
    }
}

TEST(greatest_least_passing_resolves_a_second_just_past_the_first) {
    Threshold first{200e-12};
    Threshold second{200.15e-12};
    SearchResult result =
        greatest_least_passing({std::ref(first), std::ref(second)}, 10e-12, limits(), {"active", "inactive"});
    CHECK(result.value >= second.edge);
    CHECK(result.value - second.edge <= 0.1e-12);
}

TEST(greatest_least_passing_fails_where_a_later_trial_never_passes) {
    Threshold first{150e-12};
    auto never = [](double) { return false; };
    CHECK_THROWS(greatest_least_passing({std::ref(first), never}, 10e-12, limits(),
                                        {"pulse width storing 0", "pulse width storing 1"}),
                 "pulse width storing 1: fails at every offset up to");
    SearchLimits few = limits();
    few.trials = 3;
    Threshold again{100e-12};
    CHECK_THROWS(greatest_least_passing({std::ref(again), never}, 149e-12, few, {"first", "second"}),
                 "second: no result within 3 trials");
}

TEST(greatest_least_passing_gives_the_floor_where_every_trial_passes_there) {
    auto always = [](double) { return true; };
    SearchResult result = greatest_least_passing({always, always}, 833.4e-12, limits(), {"active", "inactive"});
    CHECK_EQUAL(result.value, 833.4e-12);
    CHECK_EQUAL(result.trials, 2);
    CHECK_THROWS(greatest_least_passing({}, 0, limits(), {}), "no trials");
    CHECK_THROWS(greatest_least_passing({always}, 0, limits(), {"a", "b"}), "not one name each");
}

namespace {

Table grid_table(std::vector<double> values) {
    Table table;
    table.index_1 = {0.01, 0.5, 1.5};
    table.index_2 = {0.01, 0.5, 1.5};
    table.values = values;
    return table;
}

}  // namespace

TEST(search_start_follows_the_points_found) {
    CHECK_EQUAL(search_start(grid_table({}), 0, 0), 0.0);
    CHECK(std::fabs(search_start(grid_table({0.07}), 0, 1) - 0.07e-9) < 1e-18);
    CHECK(std::fabs(search_start(grid_table({0.07, 0.18, 0.25}), 1, 0) - 0.07e-9) < 1e-18);

    // a row and a column that move by unequal amounts, in both orders
    CHECK(std::fabs(search_start(grid_table({0.07, 0.18, 0.25, 0.0}), 1, 1) - (0.0 + 0.18 - 0.07) * 1e-9) < 1e-18);
    CHECK(std::fabs(search_start(grid_table({0.07, 0.0, 0.25, 0.18}), 1, 1) - (0.18 + 0.0 - 0.07) * 1e-9) < 1e-18);
    CHECK(std::fabs(search_start(grid_table({0.05, 0.10, 0.20, 0.30, 0.32}), 1, 2) - (0.32 + 0.20 - 0.10) * 1e-9) <
          1e-18);
    CHECK_THROWS(search_start(grid_table({0.07, 0.18, 0.25, 0.0}), 2, 0), "the points before this one are not all found");
    CHECK_THROWS(search_start(grid_table({0.07}), 1, 1), "the points before this one are not all found");
}

namespace {

// settle times that differ at every point, the fastest slew and lightest load given 0.6 ns
Grid settled_grid(std::vector<double> slews, std::vector<double> loads) {
    Grid grid;
    grid.slews = slews;
    grid.loads = loads;
    for (double slew : slews)
        for (double load : loads)
            grid.settle.push_back(slew < 0.1 && load < 0.001 ? 0.6 : 1.0 + slew + 10 * load);
    return grid;
}

}  // namespace

// a 20th of the settle time at the fastest slew and lightest load, or a 400th of the trial if shorter
TEST(trial_step_bounded_by_settle_and_transient) {
    Grid grid = settled_grid({0.01, 0.5, 1.5}, {0.0005, 0.01, 0.1});
    CHECK(std::fabs(trial_step(grid, 120e-9) - 30e-12) < 1e-18);
    CHECK(std::fabs(trial_step(grid, 12.1e-9) - 30e-12) < 1e-18);
    CHECK(std::fabs(trial_step(grid, 11.9e-9) - 11.9e-9 / 400) < 1e-18);

    // the fastest slew and lightest load wherever they stand in the grid
    Grid turned = settled_grid({1.5, 0.5, 0.01}, {0.1, 0.01, 0.0005});
    CHECK(std::fabs(trial_step(turned, 120e-9) - 30e-12) < 1e-18);
}

TEST(trial_step_refuses_garbled_grid) {
    Grid grid = settled_grid({0.01, 0.5}, {0.0005, 0.01});
    Grid short_settle = grid;
    short_settle.settle.pop_back();
    CHECK_THROWS(trial_step(short_settle, 1e-9), "settle times do not match");
    Grid zero = grid;
    zero.settle[0] = 0;
    CHECK_THROWS(trial_step(zero, 1e-9), "no settle time");
    CHECK_THROWS(trial_step(grid, 0), "no transient");
    CHECK_THROWS(trial_step(Grid{}, 1e-9), "settle times do not match");
}

namespace {

// breakpoints a 100th of 0.6 ns apart, 6 ps
bool run_is(const MarkRun &run, double begin, std::size_t count) {
    return std::fabs(run.begin - begin) < 1e-18 && std::fabs(run.spacing - 6e-12) < 1e-18 && run.count == count;
}

}  // namespace

// a 100th of the settle time at the fastest slew and lightest load, wherever they stand in the grid
TEST(trial_marks_every_100th_of_the_fastest_settle) {
    std::vector<TimeWindow> window = {{1e-9, 1.1e-9}};
    for (const Grid &grid : {settled_grid({0.01, 0.5, 1.5}, {0.0005, 0.01, 0.1}),
                             settled_grid({1.5, 0.5, 0.01}, {0.1, 0.01, 0.0005})}) {
        std::vector<MarkRun> runs = trial_marks(grid, window, 10e-9);
        CHECK(runs.size() == 1 && run_is(runs[0], 1e-9, 17));
    }
    Grid one = settled_grid({0.01}, {0.0005});
    CHECK(run_is(trial_marks(one, {{1e-9, 1.096e-9}}, 10e-9).at(0), 1e-9, 17));
    CHECK(run_is(trial_marks(one, {{1e-9, 1.0959e-9}}, 10e-9).at(0), 1e-9, 16));
}

// overlapping windows in either order give one run, disjoint ones a run each in time order, and none reaches stop
TEST(trial_marks_join_windows_and_end_before_stop) {
    Grid grid = settled_grid({0.01, 0.5}, {0.0005, 0.01});
    for (const std::vector<TimeWindow> &windows : {std::vector<TimeWindow>{{1e-9, 1.1e-9}, {1.05e-9, 1.2e-9}},
                                                   std::vector<TimeWindow>{{1.05e-9, 1.2e-9}, {1e-9, 1.1e-9}},
                                                   std::vector<TimeWindow>{{1.05e-9, 1.07e-9}, {1e-9, 1.2e-9}}}) {
        std::vector<MarkRun> runs = trial_marks(grid, windows, 10e-9);
        CHECK(runs.size() == 1 && run_is(runs[0], 1e-9, 34));
    }
    std::vector<MarkRun> apart = trial_marks(grid, {{2e-9, 2.03e-9}, {1e-9, 1.03e-9}}, 10e-9);
    CHECK(apart.size() == 2 && run_is(apart[0], 1e-9, 6) && run_is(apart[1], 2e-9, 6));
    CHECK(run_is(trial_marks(grid, {{1e-9, 2e-9}}, 1.0239e-9).at(0), 1e-9, 4));
    CHECK(run_is(trial_marks(grid, {{1e-9, 2e-9}}, 1.0241e-9).at(0), 1e-9, 5));
    CHECK(trial_marks(grid, {}, 10e-9).empty());
}

TEST(trial_marks_refuse_garbled_windows_and_grid) {
    Grid grid = settled_grid({0.01, 0.5}, {0.0005, 0.01});
    CHECK_THROWS(trial_marks(grid, {{1.1e-9, 1e-9}}, 10e-9), "not a span");
    CHECK_THROWS(trial_marks(grid, {{0, 1e-9}}, 10e-9), "not a span");
    CHECK_THROWS(trial_marks(grid, {{11e-9, 12e-9}}, 10e-9), "not a span");
    CHECK_THROWS(trial_marks(grid, {{1e-9, std::nan("")}}, 10e-9), "not a span");
    CHECK_THROWS(trial_marks(grid, {{1e-9, 2e-9}}, std::nan("")), "not a span");
    Grid short_settle = grid;
    short_settle.settle.pop_back();
    CHECK_THROWS(trial_marks(short_settle, {{1e-9, 2e-9}}, 10e-9), "settle times do not match");
    Grid zero = grid;
    zero.settle[0] = 0;
    CHECK_THROWS(trial_marks(zero, {{1e-9, 2e-9}}, 10e-9), "no settle time");
}

namespace {

bool window_is(const TimeWindow &window, double begin, double end) {
    return std::fabs(window.begin - begin) < 1e-18 && std::fabs(window.end - end) < 1e-18;
}

}  // namespace

// the answer after the reference, before it where the early delay was negative
TEST(answer_window_follows_the_reference) {
    CHECK(window_is(answer_window(10e-9, 0.6e-9), 10e-9, 10.6e-9));
    CHECK(window_is(answer_window(8e-9, -0.3e-9), 7.7e-9, 8e-9));
    CHECK_THROWS(answer_window(10e-9, 0), "no answer");
    CHECK_THROWS(answer_window(10e-9, std::nan("")), "no answer");
    CHECK_THROWS(answer_window(std::nan(""), 1e-9), "no answer");
}

// A latch's trial closes the enable at its first edge, reopens it a span later and closes it for the capture a
// span after that; early data moves three quarters of a span before the capture. It must begin to move after
// the reopening edge has ended, for a slow enable with sharp data, sharp or slow data with no settle time, and
// a sharp enable with slow data. A flip-flop's window keeps one clock ramp
TEST(trial_window_opens_a_latch_before_early_data) {
    const double cases[][3] = {{8.33e-9, 16.7e-12, 0.6e-9}, {8.33e-9, 16.7e-12, 0}, {8.33e-9, 8.33e-9, 0},
                               {16.7e-12, 8.33e-9, 0.6e-9}, {2.5e-9, 2.5e-9, 0.1e-9}};
    for (const auto &ramps : cases) {
        double clock = ramps[0], data = ramps[1], settle = ramps[2];
        double span = trial_window(true, clock, data, settle);
        double reopened = span + clock / 2;
        double early = 2 * span - 0.75 * span - data / 2;
        CHECK(early > reopened);
        CHECK(std::fabs(trial_window(false, clock, data, settle) - (clock + 4 * data + 2 * settle + 50e-12)) < 1e-18);
    }
}
