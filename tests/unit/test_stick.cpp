#include "harness.hpp"

#include "stick.hpp"

#include <string>

namespace {

using gasc::CellKind;
using gasc::TokenKind;

const gasc::Limits limits;

const std::string inverter =
    "cell gasc_inv_2\n"
    "port A in\n"
    "port Y out\n"
    "function Y = !A\n"
    "strip n 0\n"
    "col VGND A/0.42 Y A/0.42 VGND\n"
    "strip p 0\n"
    "col VPWR A/1.40 Y A/1.40 VPWR\n"
    "pin A 0\n"
    "pin Y 1\n";

// the inverter with line `number` (from 1) replaced by `text`
std::string inverter_with(int number, const std::string &text) {
    std::string result;
    std::size_t start = 0;
    for (int line = 1; start < inverter.size(); ++line) {
        std::size_t end = inverter.find('\n', start) + 1;
        result += line == number ? text + "\n" : inverter.substr(start, end - start);
        start = end;
    }
    return result;
}

gasc::Cell parse(const std::string &text) {
    return gasc::parse_stick_text(text, "t.stick", limits);
}

gasc::Cell parse(const std::string &text, const gasc::Limits &other) {
    return gasc::parse_stick_text(text, "t.stick", other);
}

// case files sit beside the unit tests, found from this file's own path
std::string case_file(const std::string &name) {
    std::string here = __FILE__;
    std::size_t unit = here.rfind("unit/");
    return here.substr(0, unit) + "cases/stick/" + name;
}

}  // namespace

// good cells

TEST(stick_inverter) {
    gasc::Cell cell = gasc::parse_stick(case_file("gasc_inv_2.stick"), limits);
    CHECK_EQUAL(cell.name, "gasc_inv_2");
    CHECK(cell.kind == CellKind::Logic);
    CHECK_EQUAL(cell.file, case_file("gasc_inv_2.stick"));

    CHECK_EQUAL(cell.ports.size(), 2u);
    CHECK_EQUAL(cell.ports[0].name, "A");
    CHECK_EQUAL(cell.ports[0].direction, "in");
    CHECK_EQUAL(cell.ports[0].line, 2);
    CHECK_EQUAL(cell.ports[1].name, "Y");
    CHECK_EQUAL(cell.ports[1].direction, "out");
    CHECK(cell.nets.empty());

    CHECK_EQUAL(cell.functions.size(), 1u);
    CHECK_EQUAL(cell.functions[0].pin, "Y");
    CHECK_EQUAL(cell.functions[0].expression, "!A");
    CHECK_EQUAL(cell.functions[0].line, 4);

    CHECK_EQUAL(cell.strips.size(), 2u);
    const gasc::Strip &n = cell.strips[0];
    CHECK_EQUAL(n.type, 'n');
    CHECK_EQUAL(n.row, 0);
    CHECK(!n.hvt);
    CHECK_EQUAL(n.line, 5);
    CHECK_EQUAL(n.tokens.size(), 5u);
    CHECK(n.tokens[0].kind == TokenKind::Contact);
    CHECK_EQUAL(n.tokens[0].net, "VGND");
    CHECK(n.tokens[1].kind == TokenKind::Gate);
    CHECK_EQUAL(n.tokens[1].net, "A");
    CHECK_EQUAL(n.tokens[1].width, 84);
    CHECK(n.tokens[2].kind == TokenKind::Contact);
    CHECK_EQUAL(n.tokens[2].net, "Y");
    CHECK_EQUAL(n.tokens[3].width, 84);
    CHECK_EQUAL(n.tokens[4].net, "VGND");

    const gasc::Strip &p = cell.strips[1];
    CHECK_EQUAL(p.type, 'p');
    CHECK_EQUAL(p.tokens[0].net, "VPWR");
    CHECK_EQUAL(p.tokens[1].width, 280);
    CHECK_EQUAL(p.tokens[3].width, 280);

    CHECK_EQUAL(cell.pins.size(), 2u);
    CHECK_EQUAL(cell.pins[0].name, "A");
    CHECK_EQUAL(cell.pins[0].site, 0);
    CHECK_EQUAL(cell.pins[1].name, "Y");
    CHECK_EQUAL(cell.pins[1].site, 1);
    CHECK_EQUAL(cell.pins[1].line, 10);

    CHECK_EQUAL(cell.positions(), 5);
    CHECK_EQUAL(cell.width_sites(), 3);
    CHECK(cell.is_port("A"));
    CHECK(cell.is_port("Y"));
    CHECK(!cell.is_port("VPWR"));
    CHECK(!cell.is_port("B"));
}

TEST(stick_shared_diffusion) {
    gasc::Cell cell = gasc::parse_stick(case_file("gasc_nand2_1.stick"), limits);
    const gasc::Strip &n = cell.strips[0];
    CHECK_EQUAL(n.line, 8);
    CHECK(n.tokens[2].kind == TokenKind::Shared);
    CHECK(n.tokens[2].net.empty());
    CHECK_EQUAL(n.tokens[1].width, 130);
    CHECK_EQUAL(n.tokens[3].net, "B");
    CHECK_EQUAL(cell.strips[1].tokens[1].width, 200);
    CHECK_EQUAL(cell.functions[0].expression, "!(A&B)");
    CHECK_EQUAL(cell.pins[2].site, 2);
}

TEST(stick_every_form) {
    std::string text =
        "# comment line\n"
        "\n"
        "cell gasc_mix_1\n"
        "\tport A in\r\n"
        "port  EN   in\n"
        "port Y inout\n"
        "net x1 x2\n"
        "function Y = A # trailing comment\n"
        "strip n 0\n"
        "col VGND A/0.42 x1\n"
        "col EN/0.42 Y\n"
        "strip n 1\n"
        "col VGND EN/0.37 x2 . x2 A/0.50 VGND\n"
        "strip p 0 hvt\n"
        "col VPWR A/0.42 ~ EN/0.42 Y\n"
        "strip p 1\n"
        "col . . x2 A/0.420 VPWR\n"
        "pin Y 3\n";
    gasc::Cell cell = parse(text);
    CHECK_EQUAL(cell.name, "gasc_mix_1");
    CHECK_EQUAL(cell.ports.size(), 3u);
    CHECK_EQUAL(cell.ports[1].name, "EN");
    CHECK_EQUAL(cell.ports[1].line, 5);
    CHECK_EQUAL(cell.ports[2].direction, "inout");
    CHECK_EQUAL(cell.nets.size(), 2u);
    CHECK_EQUAL(cell.nets[1], "x2");
    CHECK_EQUAL(cell.functions[0].expression, "A");

    CHECK_EQUAL(cell.strips.size(), 4u);
    CHECK_EQUAL(cell.strips[0].tokens.size(), 5u);
    CHECK_EQUAL(cell.strips[0].tokens[3].net, "EN");
    CHECK_EQUAL(cell.strips[1].row, 1);
    CHECK_EQUAL(cell.strips[1].tokens[1].width, 74);
    CHECK(cell.strips[1].tokens[3].kind == TokenKind::Empty);
    CHECK(cell.strips[2].hvt);
    CHECK(!cell.strips[3].hvt);
    CHECK(cell.strips[3].tokens[0].kind == TokenKind::Empty);
    CHECK(cell.strips[3].tokens[1].kind == TokenKind::Empty);
    CHECK_EQUAL(cell.strips[3].tokens[3].width, 84);

    CHECK_EQUAL(cell.positions(), 7);
    CHECK_EQUAL(cell.width_sites(), 4);
    CHECK_EQUAL(cell.pins[0].site, 3);
    CHECK(!cell.is_port("x1"));
}

TEST(stick_crlf) {
    std::string text;
    for (char c : inverter)
        text += c == '\n' ? std::string("\r\n") : std::string(1, c);
    gasc::Cell cell = parse(text);
    CHECK_EQUAL(cell.functions[0].expression, "!A");
    CHECK_EQUAL(cell.strips[1].tokens[4].net, "VPWR");
    CHECK_EQUAL(cell.pins[1].site, 1);
}

TEST(stick_tap_and_fill) {
    gasc::Cell tap = parse("cell gasc_tap\ntap 2\n");
    CHECK(tap.kind == CellKind::Tap);
    CHECK_EQUAL(tap.width_sites(), 2);
    CHECK(tap.strips.empty());

    gasc::Cell fill = parse("cell gasc_fill_1\nfill 1\n");
    CHECK(fill.kind == CellKind::Fill);
    CHECK_EQUAL(fill.width_sites(), 1);
}

TEST(stick_longest_strip_in_both_orders) {
    std::string short_first = inverter_with(8, "col VPWR A/1.40 Y A/1.40 VPWR . Y A/1.40 VPWR");
    std::string long_first = inverter_with(6, "col VGND A/0.42 Y A/0.42 VGND . Y A/0.42 VGND");
    CHECK_EQUAL(parse(short_first).positions(), 9);
    CHECK_EQUAL(parse(short_first).width_sites(), 5);
    CHECK_EQUAL(parse(long_first).positions(), 9);
    CHECK_EQUAL(parse(long_first).width_sites(), 5);
}

TEST(stick_supplies) {
    CHECK(gasc::is_supply("VPWR"));
    CHECK(gasc::is_supply("VGND"));
    CHECK(gasc::is_supply("VPB"));
    CHECK(gasc::is_supply("VNB"));
    CHECK(!gasc::is_supply("vpwr"));
    CHECK(!gasc::is_supply("A"));
}

TEST(stick_exact_widths) {
    CHECK_EQUAL(parse(inverter_with(6, "col VGND A/0.65 Y A/0.650 VGND")).strips[0].tokens[1].width, 130);
    CHECK_EQUAL(parse(inverter_with(6, "col VGND A/0.65 Y A/0.650 VGND")).strips[0].tokens[3].width, 130);
    CHECK_EQUAL(parse(inverter_with(6, "col VGND A/0.4250 Y A/1 VGND")).strips[0].tokens[1].width, 85);
    CHECK_EQUAL(parse(inverter_with(6, "col VGND A/0.4250 Y A/1 VGND")).strips[0].tokens[3].width, 200);
}

// width limits, just past each bound

TEST(stick_minimum_width) {
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.365 Y A/0.42 VGND")),
                 "t.stick:6: finger A/0.365 is narrower than the n minimum of 0.37 um");
    CHECK_THROWS(parse(inverter_with(8, "col VPWR A/1.40 Y A/0.355 VPWR")),
                 "t.stick:8: finger A/0.355 is narrower than the p minimum of 0.36 um");
    CHECK_EQUAL(parse(inverter_with(6, "col VGND A/0.37 Y A/0.37 VGND")).strips[0].tokens[1].width, 74);
    CHECK_EQUAL(parse(inverter_with(8, "col VPWR A/0.36 Y A/0.36 VPWR")).strips[1].tokens[3].width, 72);
}

TEST(stick_maximum_width_n) {
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/1.705 Y A/0.42 VGND")),
                 "t.stick:6: finger A/1.705 is wider than the n maximum of 1.70 um");
    CHECK_EQUAL(parse(inverter_with(6, "col VGND A/1.70 Y A/1.70 VGND")).strips[0].tokens[1].width, 340);
}

TEST(stick_maximum_width_p) {
    CHECK_THROWS(parse(inverter_with(8, "col VPWR A/1.40 Y A/2.000 VPWR")),
                 "t.stick:8: finger A/2.000 is wider than the p maximum of 1.995 um");
    CHECK_EQUAL(parse(inverter_with(8, "col VPWR A/1.995 Y A/1.995 VPWR")).strips[1].tokens[3].width, 399);
}

TEST(stick_limits_from_caller) {
    gasc::Limits tight;
    tight.min_width_n = 80;
    tight.max_width_p = 200;
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.395 Y A/0.42 VGND"), tight),
                 "t.stick:6: finger A/0.395 is narrower than the n minimum of 0.40 um");
    CHECK_THROWS(parse(inverter, tight), "t.stick:8: finger A/1.40 is wider than the p maximum of 1.00 um");
    CHECK_EQUAL(parse(inverter_with(8, "col VPWR A/1.0 Y A/0.4 VPWR"), tight).strips[1].tokens[3].width, 80);
}

TEST(stick_width_off_grid) {
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.423 Y A/0.42 VGND")),
                 "t.stick:6: width 0.423 in A/0.423 is not a multiple of 0.005 um");
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.42 Y A/0.4201 VGND")),
                 "t.stick:6: width 0.4201 in A/0.4201 is not a multiple of 0.005 um");
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.42 Y A/0.4205 VGND")),
                 "t.stick:6: width 0.4205 in A/0.4205 is not a multiple of 0.005 um");
}

TEST(stick_width_not_a_number) {
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/wide Y A/0.42 VGND")),
                 "t.stick:6: width 'wide' in A/wide is not a number");
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/ Y A/0.42 VGND")),
                 "t.stick:6: width '' in A/ is not a number");
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/-0.42 Y A/0.42 VGND")), "is not a number");
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/.42 Y A/0.42 VGND")), "is not a number");
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.4.2 Y A/0.42 VGND")), "is not a number");
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/42e-2 Y A/0.42 VGND")), "is not a number");
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0. Y A/0.42 VGND")), "is not a number");
}

// refusals

TEST(stick_unknown_statement) {
    CHECK_THROWS(parse(inverter_with(9, "wire A Y")), "t.stick:9: unknown statement 'wire'");
}

TEST(stick_missing_file) {
    CHECK_THROWS(gasc::parse_stick(case_file("absent.stick"), limits), "absent.stick:0: cannot be read");
    CHECK_THROWS(gasc::parse_stick(case_file(""), limits), "stick/:0: cannot be read");
}

TEST(stick_missing_cell) {
    CHECK_THROWS(parse(inverter_with(1, "# no cell")), "t.stick:2: missing cell statement before 'port'");
    CHECK_THROWS(parse(""), "t.stick:1: missing cell statement");
    CHECK_THROWS(parse("# only\n\n# comments\n"), "t.stick:3: missing cell statement");
}

TEST(stick_repeated_cell) {
    CHECK_THROWS(parse(inverter_with(9, "cell gasc_inv_4")), "t.stick:9: repeated cell statement");
}

TEST(stick_bad_cell_name) {
    CHECK_THROWS(parse(inverter_with(1, "cell inv_2")), "t.stick:1: bad cell name 'inv_2'");
    CHECK_THROWS(parse(inverter_with(1, "cell gasc_Inv_2")), "t.stick:1: bad cell name 'gasc_Inv_2'");
    CHECK_THROWS(parse(inverter_with(1, "cell gasc_")), "t.stick:1: bad cell name 'gasc_'");
    CHECK_THROWS(parse(inverter_with(1, "cell gasc_inv-2")), "t.stick:1: bad cell name 'gasc_inv-2'");
}

TEST(stick_bad_net_name) {
    CHECK_THROWS(parse(inverter_with(2, "port A/B in")), "t.stick:2: bad port name 'A/B'");
    CHECK_THROWS(parse(inverter_with(2, "port 1A in")), "t.stick:2: bad port name '1A'");
    CHECK_THROWS(parse(inverter_with(4, "net x1 x~2")), "t.stick:4: bad net name 'x~2'");
}

TEST(stick_bad_direction) {
    CHECK_THROWS(parse(inverter_with(2, "port A input")), "t.stick:2: bad direction 'input' for port A");
}

TEST(stick_repeated_port) {
    CHECK_THROWS(parse(inverter_with(3, "port A out")), "t.stick:3: repeated port A");
}

TEST(stick_repeated_net) {
    CHECK_THROWS(parse(inverter_with(4, "net x1 x1")), "t.stick:4: repeated net x1");
    CHECK_THROWS(parse(inverter_with(4, "net x1\nnet x1")), "t.stick:5: repeated net x1");
}

TEST(stick_supply_or_port_as_net) {
    CHECK_THROWS(parse(inverter_with(4, "net VPWR")), "t.stick:4: supply VPWR cannot be declared as a net");
    CHECK_THROWS(parse(inverter_with(4, "net x1 VNB")), "t.stick:4: supply VNB cannot be declared as a net");
    CHECK_THROWS(parse(inverter_with(4, "net Y")), "t.stick:4: port Y cannot be declared as a net");
    CHECK_THROWS(parse(inverter_with(3, "net Y\nport Y out")),
                 "t.stick:4: port Y is already declared as a net");
    CHECK_THROWS(parse(inverter_with(3, "port VGND inout")),
                 "t.stick:3: supply VGND is implicit and cannot be a port");
}

TEST(stick_unknown_net) {
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.42 Z A/0.42 VGND")), "t.stick:6: unknown net Z");
    CHECK_THROWS(parse(inverter_with(8, "col VPWR B/1.40 Y A/1.40 VPWR")), "t.stick:8: unknown net B");
    CHECK_THROWS(parse(inverter_with(10, "pin Z 1")), "t.stick:10: unknown net Z in pin");
    CHECK_THROWS(parse(inverter_with(4, "function Z = !A")), "t.stick:4: unknown net Z in function");
    CHECK_THROWS(parse(inverter_with(6, "col VGND /0.42 Y A/0.42 VGND")),
                 "t.stick:6: gate entry /0.42 has no net");
}

TEST(stick_well_net_in_strip) {
    CHECK_THROWS(parse(inverter_with(6, "col VNB A/0.42 Y A/0.42 VGND")),
                 "t.stick:6: well net VNB cannot be used in a strip");
    CHECK_THROWS(parse(inverter_with(8, "col VPWR VPB/1.40 Y A/1.40 VPWR")),
                 "t.stick:8: well net VPB cannot be used in a strip");
}

TEST(stick_unconnected_port) {
    CHECK_THROWS(parse(inverter_with(2, "port A in\nport B in")), "t.stick:3: port B is not connected");
}

TEST(stick_unconnected_net) {
    CHECK_THROWS(parse(inverter_with(4, "net x1 x2")), "t.stick:4: net x1 is not connected");
}

TEST(stick_gate_on_contact_position) {
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.42 A/0.42 Y VGND")),
                 "t.stick:6: gate entry A/0.42 on contact position 2");
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.42 Y\ncol A/0.42 A/0.42")),
                 "t.stick:7: gate entry A/0.42 on contact position 4");
}

TEST(stick_contact_on_gate_position) {
    CHECK_THROWS(parse(inverter_with(6, "col VGND Y A/0.42 Y VGND")),
                 "t.stick:6: contact net Y on gate position 1");
    CHECK_THROWS(parse(inverter_with(6, "col VGND ~ Y A/0.42 VGND")),
                 "t.stick:6: shared diffusion ~ on gate position 1");
}

TEST(stick_unknown_device) {
    CHECK_THROWS(parse(inverter_with(5, "strip x 0")), "t.stick:5: unknown device 'x'");
    CHECK_THROWS(parse(inverter_with(5, "strip n 0 hvt")), "t.stick:5: unknown device 'n hvt'");
    CHECK_THROWS(parse(inverter_with(7, "strip p 0 lvt")), "t.stick:7: unknown device 'p lvt'");
    CHECK(parse(inverter_with(7, "strip p 0 hvt")).strips[1].hvt);
}

TEST(stick_bad_row) {
    CHECK_THROWS(parse(inverter_with(5, "strip n 2")), "t.stick:5: bad row '2'");
    CHECK_EQUAL(parse(inverter_with(5, "strip n 1")).strips[0].row, 1);
}

TEST(stick_repeated_strip) {
    CHECK_THROWS(parse(inverter_with(7, "strip n 0")), "t.stick:7: repeated strip n 0");
}

TEST(stick_col_before_strip) {
    CHECK_THROWS(parse(inverter_with(5, "col VGND A/0.42 Y A/0.42 VGND\nstrip n 0")),
                 "t.stick:5: col before any strip");
}

TEST(stick_logic_cell_without_strip) {
    CHECK_THROWS(parse("cell gasc_inv_2\nport A in\nport Y out\n"),
                 "t.stick:1: cell gasc_inv_2 has no strip");
}

TEST(stick_strip_without_gate) {
    CHECK_THROWS(parse(inverter_with(6, "col . . . . .")), "t.stick:5: strip n 0 has no gate");
    CHECK_THROWS(parse(inverter_with(6, "col VGND . Y . VGND")), "t.stick:5: strip n 0 has no gate");
}

TEST(stick_position_count) {
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.42 Y")),
                 "t.stick:5: strip n 0 has 3 positions, not an odd count of 5 or more");
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.42 Y A/0.42")),
                 "t.stick:5: strip n 0 has 4 positions, not an odd count of 5 or more");
    CHECK_THROWS(parse(inverter_with(8, "col VPWR A/1.40 Y A/1.40 VPWR A/1.40")),
                 "t.stick:7: strip p 0 has 6 positions, not an odd count of 5 or more");
    CHECK_THROWS(parse(inverter_with(6, "")), "t.stick:5: strip n 0 has 0 positions");
}

TEST(stick_shared_needs_gates) {
    CHECK_THROWS(parse(inverter_with(6, "col ~ A/0.42 Y A/0.42 VGND")),
                 "t.stick:6: ~ at position 0 needs a gate on both sides");
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.42 Y A/0.42 VGND\ncol A/0.42 ~ . Y")),
                 "t.stick:7: ~ at position 6 needs a gate on both sides");
}

TEST(stick_gate_needs_diffusion) {
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.42 . A/0.42 Y")),
                 "t.stick:6: gate A/0.42 at position 1 needs diffusion on both sides");
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.42 Y A/0.42 .")),
                 "t.stick:6: gate A/0.42 at position 3 needs diffusion on both sides");
}

TEST(stick_lone_contact) {
    CHECK_THROWS(parse(inverter_with(6, "col VGND A/0.42 Y . VGND")),
                 "t.stick:6: contact VGND at position 4 has no gate beside it");
}

TEST(stick_function_on_input) {
    CHECK_THROWS(parse(inverter_with(4, "function A = !Y")), "t.stick:4: function on input port A");
}

TEST(stick_function_on_other_nets) {
    CHECK_THROWS(parse(inverter_with(4, "function VPWR = 1")),
                 "t.stick:4: function on VPWR, which is not a port");
    CHECK_THROWS(parse(inverter_with(4, "net x1\nfunction x1 = A")),
                 "t.stick:5: function on x1, which is not a port");
}

TEST(stick_function_form) {
    CHECK_THROWS(parse(inverter_with(4, "function Y !A")), "t.stick:4: expected 'function PIN = EXPR'");
    CHECK_THROWS(parse(inverter_with(4, "function Y =")), "t.stick:4: expected 'function PIN = EXPR'");
    CHECK_THROWS(parse(inverter_with(4, "function Y = # !A")), "t.stick:4: expected 'function PIN = EXPR'");
    CHECK_THROWS(parse(inverter_with(4, "function = !A")), "t.stick:4: expected 'function PIN = EXPR'");
    CHECK_THROWS(parse(inverter_with(4, "function Y A = !A")), "t.stick:4: expected 'function PIN = EXPR'");
    CHECK_EQUAL(parse(inverter_with(4, "function Y=!A")).functions[0].expression, "!A");
    CHECK_THROWS(parse(inverter_with(4, "function Y = !A\nfunction Y = A")),
                 "t.stick:5: repeated function for Y");
}

TEST(stick_pin_outside_cell) {
    CHECK_THROWS(parse(inverter_with(10, "pin Y 3")),
                 "t.stick:10: pin site 3 of Y is outside the cell, which is 3 sites wide");
    CHECK_EQUAL(parse(inverter_with(10, "pin Y 2")).pins[1].site, 2);
}

TEST(stick_bad_pin) {
    CHECK_THROWS(parse(inverter_with(10, "pin Y -1")), "t.stick:10: bad pin site '-1'");
    CHECK_THROWS(parse(inverter_with(10, "pin Y one")), "t.stick:10: bad pin site 'one'");
    CHECK_THROWS(parse(inverter_with(10, "pin A 1")), "t.stick:10: repeated pin for A");
    CHECK_THROWS(parse(inverter_with(10, "pin VGND 1")), "t.stick:10: pin on VGND, which is not a port");
}

TEST(stick_statement_form) {
    CHECK_THROWS(parse(inverter_with(1, "cell gasc_inv_2 gasc_inv_4")), "t.stick:1: expected 'cell NAME'");
    CHECK_THROWS(parse(inverter_with(2, "port A")), "t.stick:2: expected 'port NAME in|out|inout'");
    CHECK_THROWS(parse(inverter_with(4, "net")), "t.stick:4: expected 'net NAME ...'");
    CHECK_THROWS(parse(inverter_with(5, "strip n")), "t.stick:5: expected 'strip n|p ROW [hvt]'");
    CHECK_THROWS(parse(inverter_with(6, "col")), "t.stick:6: expected 'col TOKEN ...'");
    CHECK_THROWS(parse(inverter_with(9, "pin A")), "t.stick:9: expected 'pin NAME SITE'");
}

TEST(stick_tap_and_fill_refusals) {
    CHECK_THROWS(parse("cell gasc_tap\ntap 0\n"), "t.stick:2: bad site count '0'");
    CHECK_THROWS(parse("cell gasc_tap\ntap\n"), "t.stick:2: expected 'tap SITES'");
    CHECK_THROWS(parse("cell gasc_tap\ntap 2\nfill 1\n"), "t.stick:3: second tap or fill statement 'fill'");
    CHECK_THROWS(parse("cell gasc_tap\nport A in\ntap 2\n"),
                 "t.stick:2: tap cell gasc_tap cannot have a port");
    CHECK_THROWS(parse("cell gasc_fill_1\nfill 1\nnet x1\n"),
                 "t.stick:3: fill cell gasc_fill_1 cannot have a net");
    CHECK_THROWS(parse("cell gasc_fill_1\nfill 1\nstrip n 0\ncol VGND A/0.42 Y A/0.42 VGND\n"),
                 "t.stick:3: fill cell gasc_fill_1 cannot have a strip");
    CHECK_THROWS(parse("cell gasc_tap\ntap 2\nfunction Y = 1\n"),
                 "t.stick:3: tap cell gasc_tap cannot have a function");
}

TEST(stick_storage_forms) {
    // a pass-gate stand-in: the strips only have to name every net
    const std::string flop =
        "cell gasc_dff_test\n"
        "port CLK in\n"
        "port D in\n"
        "port Q out\n"
        "function Q = FORM\n"
        "strip n 0\n"
        "col VGND CLK/0.42 Q D/0.42 VGND\n"
        "strip p 0\n"
        "col VPWR CLK/1.40 Q D/1.40 VPWR\n";
    auto with = [&](const std::string &form) {
        std::string text = flop;
        text.replace(text.find("FORM"), 4, form);
        return text;
    };
    CHECK_EQUAL(parse(with("ff(CLK, D)")).functions[0].expression, "ff(CLK, D)");
    CHECK_EQUAL(parse(with("!latch(!CLK,D)")).functions[0].expression, "!latch(!CLK,D)");
    CHECK_THROWS(parse(with("ff(CLK, Q)")), "t.stick:5: the ff of Q reads 'Q', which is no input port");
    CHECK_THROWS(parse(with("latch(EN, D)")), "t.stick:5: the latch of Q reads 'EN', which is no input port");
    CHECK_THROWS(parse(with("ff(CLK D)")), "t.stick:5: expected ff(CLOCK, DATA) for Q");
    CHECK_THROWS(parse(with("ff(CLK, D")), "t.stick:5: expected ff(CLOCK, DATA) for Q");
}
