#include "harness.hpp"

#include "liberty.hpp"
#include "writer.hpp"

#include <string>

namespace {

using namespace gasc::characteriser;

bool has(const std::string &text, const std::string &part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST(library_templates_of_a_sequential_cell) {
    std::string cell = "    cell (\"c\") {\n"
                       "        pin (\"CLK\") { internal_power () { rise_power (\"power_inputs_7\") { } }\n"
                       "            timing () { rise_constraint (\"constraint_3\") { } } }\n"
                       "        pin (\"D\") { timing () { rise_constraint (\"vio_3_3\") { } } }\n"
                       "        pin (\"Q\") { timing () { cell_rise (\"del_1_7_7\") { } } }\n"
                       "    }\n";
    std::string text = library_liberty({"tt_025C_1v80", "tt", 1.8, 25}, "l", {cell}, "a test");
    Group root = parse_liberty(text, "l.lib");
    const Group &library = library_group(root, "l.lib");
    const Group *constraint = nullptr;
    const Group *pulse = nullptr;
    const Group *input = nullptr;
    for (const Group *group : library.children("lu_table_template")) {
        if (group->names.at(0) == "vio_3_3")
            constraint = group;
        if (group->names.at(0) == "constraint_3")
            pulse = group;
    }
    for (const Group *group : library.children("power_lut_template"))
        if (group->names.at(0) == "power_inputs_7")
            input = group;
    CHECK(constraint && pulse && input);
    CHECK_EQUAL(constraint->value("variable_1"), "related_pin_transition");
    CHECK_EQUAL(constraint->value("variable_2"), "constrained_pin_transition");
    CHECK_EQUAL(pulse->value("variable_1"), "related_pin_transition");
    CHECK(pulse->value("variable_2").empty());
    CHECK_EQUAL(input->value("variable_1"), "input_transition_time");
    CHECK(has(text, "lu_table_template (\"del_1_7_7\")"));
}
