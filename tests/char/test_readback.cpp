#include "harness.hpp"

#include "liberty.hpp"
#include "sequential.hpp"
#include "sequential_verilog.hpp"

#include <string>

namespace {

using namespace gasc::characteriser;

bool has(const std::string &text, const std::string &part) { return text.find(part) != std::string::npos; }

// a latch with a readback mux: RO = RE ? Q : RI
Description readback_latch() {
    Description cell;
    cell.name = "gasc_readback_test";
    cell.pins = {"D", "WE", "RE", "RI", "Q", "RO"};
    cell.inputs = {"D", "WE", "RE", "RI"};
    cell.outputs = {"Q", "RO"};
    cell.functions["RO"] = "(RI&!RE)|(Q&RE)";
    cell.storage.kind = Storage::Kind::Latch;
    cell.storage.clock = "WE";
    cell.storage.data = "D";
    cell.storage.outputs["Q"] = false;
    return cell;
}

Table table(double value) {
    Table t;
    t.index_1 = {0.01, 0.5, 1.5};
    t.index_2 = {0.001, 0.01, 0.1};
    t.values.assign(9, value);
    return t;
}

ArcTables arc(const std::string &input, const std::string &output, Sense sense, double rise, double fall) {
    ArcTables tables;
    tables.input = input;
    tables.output = output;
    tables.sense = sense;
    tables.cell_rise = table(rise);
    tables.cell_fall = table(fall);
    tables.rise_transition = tables.fall_transition = table(0.05);
    tables.rise_power = tables.fall_power = table(0.001);
    return tables;
}

std::string liberty_of(const Description &cell) {
    SequentialSetup setup;
    setup.base.cell = cell;
    setup.base.ports = {"D", "WE", "RE", "RI", "Q", "RO", "VGND", "VNB", "VPB", "VPWR"};
    Grid grid;
    grid.slews = {0.01, 0.5, 1.5};
    grid.loads = {0.001, 0.01, 0.1};
    setup.base.grids["Q"] = grid;
    setup.base.grids["RO"] = grid;
    Sequential result;
    result.setup_rise = result.setup_fall = result.hold_rise = result.hold_fall = table(0.1);
    result.pulse_slews = {0.01, 0.5, 1.5};
    result.pulse_active = {0.07, 0.83, 2.5};
    for (const std::string &pin : cell.inputs) {
        result.capacitance[pin] = Capacitance{0.002, 0.003};
        result.pin_energy[pin] = PinEnergy{{0.01, 0.5, 1.5}, {0.001, 0.001, 0.001}, {0.001, 0.001, 0.001}};
    }
    result.leakage.push_back({{{"D", false}, {"WE", false}, {"RE", true}, {"RI", false}, {"Q", false}}, 1.0});
    result.arcs = {arc("WE", "Q", Sense::Non, 0.25, 0.2), arc("D", "Q", Sense::Positive, 0.21, 0.2),
                   arc("RE", "RO", Sense::Non, 0.27, 0.23), arc("RI", "RO", Sense::Positive, 0.19, 0.18),
                   arc("D", "RO", Sense::Positive, 0.37, 0.34), arc("WE", "RO", Sense::Non, 0.41, 0.35)};
    return sequential_liberty(setup, result, 45.0, "t.stick");
}

}  // namespace

TEST(readback_output_reads_the_latch_state) {
    std::string text = liberty_of(readback_latch());
    CHECK(has(text, "pin (\"RO\") {\n            direction : output;\n            function : \"(RI&!RE)|(IQ&RE)\";"));
    CHECK(has(text, "pin (\"Q\") {\n            direction : output;\n            function : \"IQ\";"));
    CHECK(has(text, "when : \"!D&!WE&RE&!RI&!Q\";"));
}

TEST(readback_paths_in_verilog) {
    std::string wrapped = "library (t) {\n" + liberty_of(readback_latch()) + "}\n";
    Group root = parse_liberty(wrapped, "t.lib");
    const Group *cell = root.groups[0].child("cell", "gasc_readback_test");
    CHECK(cell != nullptr);
    std::string model = sequential_verilog_model(readback_latch(), *cell, "t");
    CHECK(has(model, "assign RO = (RI&~RE)|(Q&RE);"));
    CHECK(has(model, "(RE => RO) = (0.270, 0.230);"));
    CHECK(has(model, "(RI +=> RO) = (0.190, 0.180);"));
    CHECK(has(model, "(D +=> RO) = (0.370, 0.340);"));
    CHECK(has(model, "(posedge WE => (RO +: D)) = (0.410, 0.350);"));
}

TEST(readback_without_timing_fails) {
    std::string wrapped = "library (t) {\n" + liberty_of(readback_latch()) + "}\n";
    // RO's timing groups name a pin that the model does not know
    std::string renamed = wrapped;
    for (std::size_t at; (at = renamed.find("pin (\"RO\")")) != std::string::npos;)
        renamed.replace(at, 10, "pin (\"RX\")");
    Group root = parse_liberty(renamed, "t.lib");
    CHECK_THROWS(sequential_verilog_model(readback_latch(), *root.groups[0].child("cell", "gasc_readback_test"), "t"),
                 "has no pin RO");
}

TEST(side_levels_load_the_stored_output) {
    CHECK_EQUAL(side_levels(readback_latch()).at("RE"), true);
    CHECK_EQUAL(side_levels(readback_latch()).at("RI"), false);
    // the same mux with the select's sense turned over reads the stored value with RE low
    Description turned = readback_latch();
    turned.functions["RO"] = "(RI&RE)|(Q&!RE)";
    CHECK_EQUAL(side_levels(turned).at("RE"), false);
    // without outputs that read it, every state ties and the first, all low, is kept
    Description plain = readback_latch();
    plain.functions.clear();
    CHECK_EQUAL(side_levels(plain).at("RE"), false);
    CHECK_EQUAL(side_levels(plain).at("RI"), false);
}

TEST(keep_slower_in_either_order) {
    EdgeFigures fast{1e-10, 2e-11, 1e-15, true};
    EdgeFigures slow{3e-10, 1e-11, 5e-15, true};
    EdgeFigures kept;
    keep_slower(kept, fast);
    keep_slower(kept, slow);
    CHECK_EQUAL(kept.delay, 3e-10);
    CHECK_EQUAL(kept.energy, 5e-15);
    EdgeFigures other;
    keep_slower(other, slow);
    keep_slower(other, fast);
    CHECK_EQUAL(other.delay, 3e-10);
    CHECK_EQUAL(other.slew, 1e-11);
    CHECK_THROWS(keep_slower(other, EdgeFigures{}), "was not measured");
}
