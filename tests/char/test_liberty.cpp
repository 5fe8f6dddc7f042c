#include "harness.hpp"

#include "liberty.hpp"

#include <cmath>
#include <string>

namespace {

using namespace gasc::characteriser;

const std::string kit =
    "library (\"kit\") {\n"
    "    time_unit : \"1ns\";\n"
    "    capacitive_load_unit(1.0000000000, \"pf\");\n"
    "    /* a comment */\n"
    "    lu_table_template (\"del_1_3_2\") {\n"
    "        variable_1 : \"input_net_transition\";\n"
    "        variable_2 : \"total_output_net_capacitance\";\n"
    "        index_1(\"1, 2, 3\");\n"
    "        index_2(\"1, 2\");\n"
    "    }\n"
    "    cell (\"kit_inv\") {\n"
    "        pin (\"A\") {\n"
    "            direction : \"input\";\n"
    "        }\n"
    "        pin (\"Y\") {\n"
    "            direction : \"output\";\n"
    "            function : \"(!A)\";\n"
    "            timing () {\n"
    "                related_pin : \"A\";\n"
    "                cell_rise (\"del_1_3_2\") {\n"
    "                    index_1(\"0.01, 0.1, 1.5\");\n"
    "                    index_2(\"0.0005, 0.33\");\n"
    "                    values(\"0.02, 1.0\", \\\n"
    "                        \"0.05, 1.1\", \\\n"
    "                        \"0.20, 1.4\");\n"
    "                }\n"
    "                rise_transition (\"del_1_3_2\") {\n"
    "                    index_1(\"0.01, 0.1, 1.5\");\n"
    "                    index_2(\"0.0005, 0.33\");\n"
    "                    values(\"0.01, 1.5\", \"0.02, 1.5\", \"0.1, 1.6\");\n"
    "                }\n"
    "            }\n"
    "        }\n"
    "    }\n"
    "}\n";

Grid grid_of(const std::string &text) {
    Group root = parse_liberty(text, "kit.lib");
    return kit_grid(library_group(root, "kit.lib"), "kit_inv", "Y", "kit.lib");
}

std::string kit_with(const std::string &from, const std::string &to) {
    std::string text = kit;
    text.replace(text.find(from), from.size(), to);
    return text;
}

}  // namespace

TEST(liberty_grid_read) {
    Grid grid = grid_of(kit);
    CHECK_EQUAL(grid.slews.size(), 3u);
    CHECK_EQUAL(grid.loads.size(), 2u);
    CHECK_EQUAL(grid.slews[2], 1.5);
    CHECK_EQUAL(grid.loads[1], 0.33);
    CHECK_EQUAL(grid.settle[1], 9.0);
    CHECK(std::abs(grid.settle[4] - 0.6) < 1e-12);
}

TEST(liberty_garbled_refused) {
    CHECK_THROWS(grid_of(kit_with("time_unit : \"1ns\";", "time_unit : \"1ns\"")), "kit.lib:3: expected ';'");
    CHECK_THROWS(grid_of(kit_with("0.05, 1.1", "0.05, 1.l")), "'1.l', which is not a number");
    CHECK_THROWS(grid_of(kit_with("\"0.20, 1.4\");", "\"0.20\");")), "has 5 values for 3 by 2");
    CHECK_THROWS(grid_of(kit_with("index_1(\"0.01, 0.1, 1.5\");", "index_1(\"0.01, 0.1, 0.1\");")), "does not rise");
    CHECK_THROWS(grid_of(kit.substr(0, kit.size() - 2)), "group library is not closed");
    CHECK_THROWS(grid_of(kit_with("/* a comment */", "/* a comment")), "unterminated comment");
    CHECK_THROWS(grid_of(kit_with("\"0.05, 1.1\", \\\n", "\"0.05, 1.1\", \\ x\n")), "stray backslash");
    CHECK_THROWS(grid_of(kit_with("related_pin : \"A\";", "related_pin : ;")), "has no value");
}

TEST(liberty_wrong_content_refused) {
    CHECK_THROWS(grid_of(kit_with("\"1ns\"", "\"1ps\"")), "time_unit is not 1ns");
    CHECK_THROWS(grid_of(kit_with("\"pf\"", "\"ff\"")), "capacitive_load_unit is not 1 pf");
    CHECK_THROWS(grid_of(kit_with("cell (\"kit_inv\")", "cell (\"kit_buf\")")), "no cell kit_inv");
    CHECK_THROWS(grid_of(kit_with("cell_rise (", "cell_riser (")), "has no cell_rise table");
    CHECK_THROWS(grid_of(kit_with("lu_table_template (\"del_1_3_2\")", "lu_table_template (\"other\")")),
                 "no lu_table_template del_1_3_2");
    CHECK_THROWS(grid_of(kit_with("\"input_net_transition\"", "\"input_transition_time\"")),
                 "is not over slew and load");
    CHECK_THROWS(grid_of(kit + "library (\"second\") {\n}\n"), "expected one library group");
}

TEST(liberty_grid_refined) {
    Grid grid = refined(grid_of(kit), 2);
    CHECK_EQUAL(grid.slews.size(), 5u);
    CHECK_EQUAL(grid.loads.size(), 3u);
    CHECK(std::abs(grid.slews[1] - 0.055) < 1e-12);
    CHECK(std::abs(grid.loads[1] - 0.16525) < 1e-12);
    CHECK_EQUAL(grid.slews.back(), 1.5);
    CHECK_EQUAL(grid.settle.size(), 15u);
    CHECK_EQUAL(grid.settle[0], 0.06);
    CHECK_EQUAL(grid.settle[1], 9.0);
    CHECK_EQUAL(grid.settle[3], 0.12);
    CHECK_EQUAL(grid.settle[6], 0.12);
    CHECK_EQUAL(grid.settle[5], 9.0);
    CHECK_EQUAL(refined(grid_of(kit), 1).slews.size(), 3u);
    CHECK_THROWS(refined(grid_of(kit), 0), "one part or more");
}
