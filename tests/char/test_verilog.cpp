#include "harness.hpp"

#include "common.hpp"
#include "liberty.hpp"
#include "verilog.hpp"

#include <filesystem>
#include <string>

namespace {

using namespace gasc::characteriser;

const std::string cell_file =
    "/* generated */\n"
    "cell (\"gasc_inv_9\") {\n"
    "    pin (\"A\") { direction : input; }\n"
    "    pin (\"Y\") {\n"
    "        direction : output;\n"
    "        function : \"!A\";\n"
    "        timing () {\n"
    "            related_pin : \"A\";\n"
    "            timing_sense : negative_unate;\n"
    "            cell_rise (\"del_1_3_3\") {\n"
    "                index_1 (\"0.01, 0.1, 1\");\n"
    "                index_2 (\"0.001, 0.01, 0.1\");\n"
    "                values (\"0.01, 0.02, 0.1\", \"0.02, 0.0456, 0.2\", \"0.1, 0.2, 0.5\");\n"
    "            }\n"
    "            cell_fall (\"del_1_3_3\") {\n"
    "                index_1 (\"0.01, 0.1, 1\");\n"
    "                index_2 (\"0.001, 0.01, 0.1\");\n"
    "                values (\"0.01, 0.02, 0.1\", \"0.02, 0.0321, 0.2\", \"0.1, 0.2, 0.5\");\n"
    "            }\n"
    "        }\n"
    "    }\n"
    "}\n";

Group cell_group_of(const std::string &text) {
    return *parse_liberty(text, "x.lib").child("cell", "gasc_inv_9");
}

Description inverter() {
    Description cell;
    cell.name = "gasc_inv_9";
    cell.pins = {"A", "Y"};
    cell.inputs = {"A"};
    cell.outputs = {"Y"};
    cell.functions["Y"] = "!A";
    return cell;
}

std::string model() { return verilog_model(inverter(), cell_group_of(cell_file), "test"); }

std::string model_with(const std::string &from, const std::string &to) {
    std::string text = model();
    text.replace(text.find(from), from.size(), to);
    return text;
}

// the project's root, from this file's own path
std::string root() {
    std::string here = __FILE__;
    return here.substr(0, here.rfind("tests/char/"));
}

}  // namespace

TEST(specify_is_the_middle_entry) {
    std::string text = model();
    CHECK(text.find("(A -=> Y) = (0.046, 0.032);") != std::string::npos);
    std::vector<SpecifyPath> paths = read_specify(text, "x.v");
    CHECK_EQUAL(paths.size(), 1u);
    CHECK_EQUAL(paths[0].rise, 0.046);
    check_specify(cell_group_of(cell_file), text, "x.v");
}

TEST(specify_mismatch_refused) {
    Group cell = cell_group_of(cell_file);
    check_specify(cell, model_with("(0.046, 0.032)", "(0.0452, 0.0325)"), "x.v");
    CHECK_THROWS(check_specify(cell, model_with("(0.046, 0.032)", "(0.0450, 0.032)"), "x.v"),
                 "x.v: (A => Y) rises in 0.045 ns, and the middle of cell_rise is 0.0456");
    CHECK_THROWS(check_specify(cell, model_with("(0.046, 0.032)", "(0.046, 0.0327)"), "x.v"),
                 "falls in 0.0327 ns, and the middle of cell_fall is 0.0321");
    CHECK_THROWS(check_specify(cell, model_with("(A -=> Y) = (0.046, 0.032);", ""), "x.v"), "is given 0 times");
    CHECK_THROWS(check_specify(cell, model_with("(A -=> Y)", "(B -=> Y)"), "x.v"), "(A => Y) is given 0 times");
}

TEST(specify_garbled_refused) {
    Group cell = cell_group_of(cell_file);
    CHECK_THROWS(check_specify(cell, model_with("(0.046, 0.032)", "(0.046 0.032)"), "x.v"),
                 "cannot read the specify entry");
    CHECK_THROWS(check_specify(cell, model_with("0.046", "0.04x"), "x.v"), "cannot read the specify entry");
    CHECK_THROWS(check_specify(cell, model_with("endspecify", ""), "x.v"), "no specify block");
    CHECK_THROWS(check_specify(cell, model_with("1ps", "10ps"), "x.v"), "no `timescale 1ns / 1ps");
}

// every committed model against its committed typical Liberty
TEST(specify_of_committed_cells) {
    int checked = 0;
    for (const auto &entry : std::filesystem::directory_iterator(root() + "cells")) {
        std::string name = entry.path().filename().string();
        std::string stem = entry.path().string() + "/" + name;
        if (!std::filesystem::exists(stem + ".v"))
            continue;
        std::string lib = stem + "__tt_025C_1v80.lib";
        Group parsed = parse_liberty(read_file(lib), lib);
        const Group *cell = parsed.child("cell", name);
        CHECK(cell != nullptr);
        // a flip-flop's or latch's specify holds edge paths and timing checks, which the sequential writer's tests cover
        if (cell->child("ff") || cell->child("latch"))
            continue;
        check_specify(*cell, read_file(stem + ".v"), stem + ".v");
        ++checked;
    }
    CHECK(checked > 0);
}
