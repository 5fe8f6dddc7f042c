#include "harness.hpp"

#include "liberty.hpp"
#include "sequential_verilog.hpp"

#include <string>

namespace {

using namespace gasc::characteriser;

std::string table(const char *kind, const char *values) {
    return std::string(kind) + " (\"t\") { index_1 (\"0.01, 0.5, 1.5\"); index_2 (\"0.01, 0.5, 1.5\"); values (" +
           values + "); }\n";
}

// setup and hold cross zero, and the rising data edge's setup is the larger, the falling edge's hold
std::string flop_liberty(const char *clock_type = "rising_edge") {
    return std::string("cell (gasc_dff_test) {\n"
                       "pin (CLK) { timing () { related_pin : \"CLK\"; timing_type : min_pulse_width;\n"
                       "  rise_constraint (\"c\") { index_1 (\"0.01, 0.5, 1.5\"); values (\"0.16, 0.83, 2.5\"); }\n"
                       "  fall_constraint (\"c\") { index_1 (\"0.01, 0.5, 1.5\"); values (\"0.23, 0.84, 2.5\"); } } }\n"
                       "pin (D) {\n"
                       "  timing () { related_pin : \"CLK\"; timing_type : setup_rising;\n") +
           table("rise_constraint", "\"0.07, 0.17, 0.24\", \"0.003, 0.102, 0.159\", \"0.005, 0.094, 0.143\"") +
           table("fall_constraint", "\"0.11, 0.33, 0.65\", \"0.01, 0.0875, 0.55\", \"-0.05, 0.15, 0.47\"") +
           "  }\n  timing () { related_pin : \"CLK\"; timing_type : hold_rising;\n" +
           table("rise_constraint", "\"-0.03, -0.12, -0.15\", \"0.02, -0.066, -0.11\", \"0.02, -0.06, -0.10\"") +
           table("fall_constraint", "\"-0.03, -0.23, -0.49\", \"0.06, -0.142, -0.43\", \"0.12, -0.07, -0.36\"") +
           "  } }\n"
           "pin (Q) { timing () { related_pin : \"CLK\"; timing_type : " +
           clock_type + ";\n" + table("cell_rise", "\"0.3, 0.4, 0.5\", \"0.31, 0.38, 0.51\", \"0.32, 0.43, 0.52\"") +
           table("cell_fall", "\"0.2, 0.3, 0.4\", \"0.21, 0.366, 0.41\", \"0.22, 0.33, 0.42\"") + "} }\n}\n";
}

Description flop() {
    Description cell;
    cell.name = "gasc_dff_test";
    cell.pins = {"CLK", "D", "Q"};
    cell.inputs = {"CLK", "D"};
    cell.outputs = {"Q"};
    cell.storage.kind = Storage::Kind::Flop;
    cell.storage.clock = "CLK";
    cell.storage.data = "D";
    cell.storage.outputs["Q"] = false;
    return cell;
}

bool has(const std::string &text, const std::string &part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST(sequential_verilog_takes_the_middle_entries_and_the_larger_edge) {
    Group root = parse_liberty(flop_liberty(), "t.lib");
    std::string text = sequential_verilog_model(flop(), root.groups[0], "t.stick and t.lib");
    CHECK(has(text, "always @(posedge CLK)\n        state <= D;"));
    CHECK(has(text, "(posedge CLK => (Q +: D)) = (0.380, 0.366);"));
    CHECK(has(text, "$setuphold(posedge CLK, D, 0.102, -0.066, notifier);"));
    CHECK(has(text, "$width(posedge CLK, 0.830, 0, notifier);"));
    CHECK(has(text, "$width(negedge CLK, 0.840, 0, notifier);"));
    CHECK(has(text, "always @(notifier)"));
}

TEST(sequential_verilog_keeps_the_larger_in_either_order) {
    // the falling edge's setup made the larger
    std::string swapped = flop_liberty();
    swapped.replace(swapped.find("0.0875"), 6, "0.2500");
    Group root = parse_liberty(swapped, "t.lib");
    CHECK(has(sequential_verilog_model(flop(), root.groups[0], "t"), "$setuphold(posedge CLK, D, 0.250, -0.066,"));
}

TEST(sequential_verilog_missing_timing_fails) {
    Group root = parse_liberty(flop_liberty("falling_edge"), "t.lib");
    CHECK_THROWS(sequential_verilog_model(flop(), root.groups[0], "t"), "has no rising_edge timing of CLK");
    std::string bare = flop_liberty();
    bare.replace(bare.find("hold_rising"), 11, "hold_falling");
    Group no_hold = parse_liberty(bare, "t.lib");
    CHECK_THROWS(sequential_verilog_model(flop(), no_hold.groups[0], "t"), "has no hold_rising timing of CLK");
}
