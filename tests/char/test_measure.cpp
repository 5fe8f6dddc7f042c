#include "harness.hpp"

#include "measure.hpp"

#include <string>
#include <vector>

namespace {

using gasc::characteriser::Expected;
using gasc::characteriser::read_measures;

const std::vector<Expected> three = {
    {"arc A to Y, slew 0.01 ns, load 0.0005 pF, Y fall 50% crossing"},
    {"arc A to Y, slew 0.01 ns, load 0.0005 pF, Y fall 20% crossing"},
    {"arc A to Y, slew 0.01 ns, load 0.0005 pF, Y fall 80% crossing"},
};

const std::string good =
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
    "m0                  =  2.106427e-10\n"
    "gasc0 = 2.1064270000e-10\n"
    "gasc1 = 2.2000000000e-10\n"
    "gasc2 = 1.9000000000e-10\n"
    "ngspice-45 done\n";

std::string replaced(const std::string &from, const std::string &to) {
    std::string text = good;
    text.replace(text.find(from), from.size(), to);
    return text;
}

}  // namespace

TEST(measure_values_in_order) {
    std::vector<double> values = read_measures(good, three);
    CHECK_EQUAL(values.size(), 3u);
    CHECK_EQUAL(values[0], 2.106427e-10);
    CHECK_EQUAL(values[2], 1.9e-10);
}

TEST(measure_missing_value) {
    CHECK_THROWS(read_measures(replaced("gasc1 = 2.2000000000e-10\n", ""), three),
                 "missing value: arc A to Y, slew 0.01 ns, load 0.0005 pF, Y fall 20% crossing");
}

TEST(measure_failed) {
    std::string log = replaced("gasc2 = 1.9000000000e-10\n", " meas tran m2 when v(n_y)=1.44 fall=1 td=1e-11 failed!\n");
    CHECK_THROWS(read_measures(log, three), "failed measure: arc A to Y, slew 0.01 ns, load 0.0005 pF, Y fall 80%");
    log = replaced("gasc2 = 1.9000000000e-10\n", "Error: measure  m2  when(WHEN) : out of interval\n");
    CHECK_THROWS(read_measures(log, three), "failed measure: arc A to Y, slew 0.01 ns, load 0.0005 pF, Y fall 80%");
}

TEST(measure_garbled) {
    CHECK_THROWS(read_measures(replaced("gasc1 = 2.2000000000e-10", "gasc1 = 2.2000000000e-1x"), three),
                 "is no number: arc A to Y");
    CHECK_THROWS(read_measures(replaced("gasc1 = 2.2000000000e-10", "gasc1 2.2e-10"), three), "garbled line 4");
    CHECK_THROWS(read_measures(replaced("gasc1 = 2.2000000000e-10", "gasc1 = "), three), "garbled line 4");
    CHECK_THROWS(read_measures(replaced("gasc1 = 2.2000000000e-10", "gasc1 = nan"), three), "is no number");
    CHECK_THROWS(read_measures(replaced("gasc1 = 2.2000000000e-10", "gasc1 = inf"), three), "is no number");
}

TEST(measure_repeated_or_unknown) {
    CHECK_THROWS(read_measures(good + "gasc2 = 1.9e-10\n", three), "repeated value: arc A to Y");
    CHECK_THROWS(read_measures(good + "gasc3 = 1.9e-10\n", three), "unexpected value gasc3");
}

TEST(measure_ngspice_error) {
    CHECK_THROWS(read_measures(good + "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", three),
                 "ngspice: doAnalyses");
    CHECK_THROWS(read_measures("Error: no such vector m1\n" + good, three), "ngspice: Error: no such vector");
    CHECK_THROWS(read_measures("", three), "missing value");
}
