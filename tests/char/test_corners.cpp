#include "harness.hpp"

#include "corners.hpp"

#include <string>

namespace {

using namespace gasc::characteriser;

const std::string limits =
    "kind = \"cells\"\n"
    "[[corner]]\n"
    "name = \"tt_025C_1v80\"   # typical\n"
    "process = \"tt\"\n"
    "vdd = 1.8\n"
    "temp = 25\n"
    "lib = [\n"
    "    \"build/lib/a.lib\",\n"
    "]\n"
    "[[corner]]\n"
    "name = \"ss_100C_1v60\"\n"
    "process = \"ss\"\n"
    "vdd = 1.6\n"
    "temp = 100\n"
    "[[spec]]\n"
    "name = \"other\"\n"
    "at = {temp = [-40, 125]}\n";

std::string with(const std::string &from, const std::string &to) {
    std::string text = limits;
    text.replace(text.find(from), from.size(), to);
    return text;
}

}  // namespace

TEST(corners_read) {
    std::vector<Corner> corners = parse_corners(limits, "x.toml");
    CHECK_EQUAL(corners.size(), 2u);
    CHECK_EQUAL(corners[0].name, "tt_025C_1v80");
    CHECK_EQUAL(corners[1].process, "ss");
    CHECK_EQUAL(corners[1].vdd, 1.6);
    CHECK_EQUAL(corners[1].temperature, 100.0);
}

TEST(corners_refused) {
    CHECK_THROWS(parse_corners(with("vdd = 1.6\n", ""), "x.toml"), "x.toml:10: corner has no vdd");
    CHECK_THROWS(parse_corners(with("vdd = 1.6", "vdd = 1.6V"), "x.toml"), "x.toml:13: vdd is not a number");
    CHECK_THROWS(parse_corners(with("process = \"ss\"", "process = ss"), "x.toml"), "process is not a quoted string");
    CHECK_THROWS(parse_corners(with("temp = 25", "temp 25"), "x.toml"), "x.toml:6: expected KEY = VALUE");
    CHECK_THROWS(parse_corners("kind = \"cells\"\n", "x.toml"), "no [[corner]] table");
}
