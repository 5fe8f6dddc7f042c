#include "harness.hpp"

#include "logic.hpp"

#include <string>

namespace {

using namespace gasc::characteriser;

Description cell_of(const std::string &function, const std::vector<std::string> &inputs) {
    Description cell;
    cell.name = "gasc_test";
    cell.inputs = inputs;
    cell.outputs = {"Y"};
    cell.pins = inputs;
    cell.pins.push_back("Y");
    cell.functions["Y"] = function;
    return cell;
}

}  // namespace

TEST(logic_expressions) {
    Levels levels{{"A", true}, {"B", false}, {"C", true}};
    CHECK(!evaluate(parse_expression("!A"), levels));
    CHECK(!evaluate(parse_expression("A'"), levels));
    CHECK(evaluate(parse_expression("(A&B)|C"), levels));
    CHECK(evaluate(parse_expression("A ^ B"), levels));
    CHECK(!evaluate(parse_expression("A^B^C"), levels));
    CHECK(evaluate(parse_expression("A*C + B"), levels));
    CHECK_EQUAL(liberty_text(parse_expression("!((A1&A2)|B1)")), "!((A1&A2)|B1)");
    CHECK_EQUAL(verilog_text(parse_expression("(A&!B)|(!A&B)")), "(A&~B)|(~A&B)");
}

TEST(logic_refused) {
    CHECK_THROWS(parse_expression("A^B&C"), "write parentheses");
    CHECK_THROWS(parse_expression("A|B^C"), "write parentheses");
    CHECK_THROWS(parse_expression("(A&B"), "missing ')'");
    CHECK_THROWS(parse_expression("A&"), "ends early");
    CHECK_THROWS(parse_expression("A$B"), "unexpected '$'");
    CHECK_THROWS(arcs_of(cell_of("!(A&D)", {"A", "B"})), "reads D, which is no input");
}

TEST(logic_senses_and_side_states) {
    std::vector<Arc> arcs = arcs_of(cell_of("!(A&(B|C))", {"A", "B", "C"}));
    CHECK_EQUAL(arcs.size(), 3u);
    CHECK(arcs[0].sense == Sense::Negative);
    CHECK_EQUAL(arcs[0].side_states.size(), 3u);
    CHECK_EQUAL(arcs[1].side_states.size(), 1u);
    CHECK(arcs[1].side_states[0].at("A") && !arcs[1].side_states[0].at("C"));

    arcs = arcs_of(cell_of("A^B", {"A", "B"}));
    CHECK(arcs[0].sense == Sense::Non);
    CHECK_EQUAL(arcs[0].side_states.size(), 2u);
    CHECK(arcs[0].follows[0] && !arcs[0].follows[1]);
    CHECK_EQUAL(std::string(sense_text(arcs[0].sense)), "non_unate");

    arcs = arcs_of(cell_of("A&B", {"A", "B", "C"}));
    CHECK_EQUAL(arcs.size(), 2u);
    CHECK(arcs[1].sense == Sense::Positive);
    CHECK_EQUAL(state_text({"A", "B", "C"}, arcs[1].side_states[1]), "A&C");
}
