#include "harness.hpp"

#include "session.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace {

using gasc::characteriser::printed_values;

const std::vector<std::string> names = {"level", "toward", "back"};
const std::vector<bool> optional = {false, true, true};

const std::string trial =
    "ngspice 99 -> meas tran level find v(n_q) at=1.89365813e-09\n"
    "level               =  1.799999e+00\n"
    "ngspice 100 -> meas tran toward when v(n_q)=0.9 rise=1 td=1.26354987e-09\n"
    "toward              =  1.543364e-09\n"
    "ngspice 101 -> meas tran back when v(n_q)=0.9 cross=2 td=1.26354987e-09\n"
    "\n"
    "Error: measure  back  when(WHEN) : out of interval\n"
    " meas tran back when v(n_q)=0.9 cross=2 td=1.26354987e-09 failed!\n"
    "ngspice 102 -> destroy all\n";

std::string replaced(const std::string &from, const std::string &to) {
    std::string text = trial;
    text.replace(text.find(from), from.size(), to);
    return text;
}

}  // namespace

TEST(session_values_with_a_failed_optional_measure) {
    std::vector<double> values = printed_values(trial, names, optional, "trial");
    CHECK_EQUAL(values[0], 1.799999);
    CHECK_EQUAL(values[1], 1.543364e-09);
    CHECK(std::isnan(values[2]));
}

TEST(session_value_with_its_interval_after_it) {
    std::vector<double> values =
        printed_values("c0                  =  3.371667e-09 from=  6.030000e-09 to=  7.030000e-09\n", {"c0"}, {false},
                       "leakage");
    CHECK_EQUAL(values[0], 3.371667e-09);
}

TEST(session_failed_measure_that_must_not_fail) {
    CHECK_THROWS(printed_values(trial, names, {false, true, false}, "trial"), "trial: failed measure");
}

TEST(session_missing_garbled_repeated_and_error) {
    CHECK_THROWS(printed_values(replaced("toward              =  1.543364e-09\n", ""), names, optional, "trial"),
                 "trial: missing value of toward");
    CHECK_THROWS(printed_values(replaced("1.543364e-09", "1.5x3"), names, optional, "trial"),
                 "'1.5x3' is no number for toward");
    CHECK_THROWS(printed_values(replaced("toward              =  1.543364e-09\n",
                                         "toward = 1.5e-09\ntoward = 1.6e-09\n"),
                                names, optional, "trial"),
                 "repeated value of toward");
    CHECK_THROWS(printed_values(replaced("ngspice 102 -> destroy all\n", "Error: no such vector v(n_x)\n"), names,
                                optional, "trial"),
                 "trial: ngspice: Error: no such vector");
    CHECK_THROWS(printed_values("", names, optional, "trial"), "trial: missing value of level");
}
