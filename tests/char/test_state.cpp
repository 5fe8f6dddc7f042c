#include "harness.hpp"

#include "common.hpp"
#include "state.hpp"

#include <string>

namespace {

using namespace gasc::characteriser;

Description flop_cell(const std::string &function) {
    Description cell;
    cell.name = "gasc_test";
    cell.pins = {"CLK", "D", "Q"};
    cell.inputs = {"CLK", "D"};
    cell.outputs = {"Q"};
    cell.functions["Q"] = function;
    return cell;
}

}  // namespace

TEST(storage_forms_of_a_flip_flop_and_a_latch) {
    Description flop = flop_cell("ff(CLK, D)");
    take_storage_forms(flop, "t.stick");
    CHECK(flop.storage.kind == Storage::Kind::Flop);
    CHECK_EQUAL(flop.storage.clock, "CLK");
    CHECK_EQUAL(flop.storage.data, "D");
    CHECK(flop.storage.active_high);
    CHECK(flop.functions.empty());
    CHECK(!flop.storage.outputs.at("Q"));

    Description latch = flop_cell("!latch(!CLK,D)");
    take_storage_forms(latch, "t.stick");
    CHECK(latch.storage.kind == Storage::Kind::Latch);
    CHECK(!latch.storage.active_high);
    CHECK(latch.storage.outputs.at("Q"));

    Description plain = flop_cell("!D");
    take_storage_forms(plain, "t.stick");
    CHECK(plain.storage.kind == Storage::Kind::None);
    CHECK_EQUAL(plain.functions.at("Q"), "!D");
}

TEST(storage_forms_garbled) {
    for (const char *bad : {"ff(CLK)", "ff(CLK, D, E)", "ff(CLK, !D)", "latch(CLK & D, D)", "ff(CLK, CLK)", "!ff(CLK,)"}) {
        Description cell = flop_cell(bad);
        CHECK_THROWS(take_storage_forms(cell, "t.stick"), "function '");
    }
    Description unknown = flop_cell("ff(CK, D)");
    CHECK_THROWS(take_storage_forms(unknown, "t.stick"), "t.stick: CK is not an input of gasc_test");
}

TEST(storage_of_a_kit_flip_flop) {
    Group root = parse_liberty("cell (f) { ff (\"IQ\", \"IQ_N\") { clocked_on : \"CLK\"; next_state : \"D\"; } }", "t.lib");
    Description cell = flop_cell("IQ");
    take_liberty_storage(cell, root.groups[0], "t.lib");
    CHECK(cell.storage.kind == Storage::Kind::Flop);
    CHECK(!cell.storage.outputs.at("Q"));

    Description inverted = flop_cell("IQ_N");
    take_liberty_storage(inverted, root.groups[0], "t.lib");
    CHECK(inverted.storage.outputs.at("Q"));

    Group wrong = parse_liberty("cell (f) { latch (\"IQ\", \"IQ_N\") { enable : \"G\"; data_in : \"D\"; } }", "t.lib");
    Description latch = flop_cell("IQ");
    CHECK_THROWS(take_liberty_storage(latch, wrong.groups[0], "t.lib"), "G is not an input");

    Group bare = parse_liberty("cell (f) { ff (\"IQ\", \"IQ_N\") { clocked_on : \"CLK\"; } }", "t.lib");
    Description none = flop_cell("IQ");
    CHECK_THROWS(take_liberty_storage(none, bare.groups[0], "t.lib"), "is not a plain clock and data");
}
