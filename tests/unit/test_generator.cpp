#include "harness.hpp"

#include "generate.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace {

using gasc::Layer;
using gasc::Rect;
using gasc::Shape;

const gasc::Rules &rules() {
    static const gasc::Rules loaded = gasc::Rules::load("tech/sky130.rules", "sky130");
    return loaded;
}

gasc::Cell parse(const std::string &text) {
    return gasc::parse_stick_text(text, "t.stick", gasc::limits_from(rules()));
}

gasc::Cell parse_file(const std::string &path) {
    return gasc::parse_stick(path, gasc::limits_from(rules()));
}

std::string read_text(const std::string &path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string stick_of(const std::string &cell) {
    return "cells/" + cell + "/" + cell + ".stick";
}

std::string listed(const std::vector<std::string> &items) {
    std::string text;
    for (const std::string &item : items) text += (text.empty() ? "" : "; ") + item;
    return text;
}

// "" when the texts are equal, else the first line where they part
std::string difference(const std::string &name, const std::string &left, const std::string &right) {
    if (left == right) return "";
    std::istringstream left_lines(left), right_lines(right);
    std::string left_line, right_line;
    for (int number = 1;; number++) {
        bool more_left = bool(std::getline(left_lines, left_line));
        bool more_right = bool(std::getline(right_lines, right_line));
        if (!more_left) left_line = "(end)";
        if (!more_right) right_line = "(end)";
        if (left_line != right_line || !more_left || !more_right)
            return name + " line " + std::to_string(number) + ": " + left_line + " | " + right_line;
    }
}

bool has_word(const std::string &text, const std::string &word) {
    auto is_name = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; };
    for (std::size_t at = text.find(word); at != std::string::npos; at = text.find(word, at + 1)) {
        bool left = at == 0 || !is_name(text[at - 1]);
        bool right = at + word.size() == text.size() || !is_name(text[at + word.size()]);
        if (left && right) return true;
    }
    return false;
}

// rects of one layer section of a .mag text
std::vector<Rect> mag_rects(const std::string &mag, const std::string &layer) {
    std::vector<Rect> rects;
    std::istringstream lines(mag);
    std::string line;
    bool inside = false;
    while (std::getline(lines, line)) {
        if (line.rfind("<< ", 0) == 0) {
            inside = line == "<< " + layer + " >>";
            continue;
        }
        if (!inside || line.rfind("rect ", 0) != 0) continue;
        std::istringstream words(line.substr(5));
        Rect rect;
        words >> rect.x0 >> rect.y0 >> rect.x1 >> rect.y1;
        rects.push_back(rect);
    }
    return rects;
}

// value of "string KEY VALUE" in the properties, or "" when absent
std::string mag_property(const std::string &mag, const std::string &key) {
    std::istringstream lines(mag);
    std::string line, prefix = "string " + key + " ";
    while (std::getline(lines, line)) {
        if (line.rfind(prefix, 0) == 0) return line.substr(prefix.size());
    }
    return "";
}

std::vector<std::string> cdl_devices(const std::string &cdl) {
    std::vector<std::string> devices;
    std::istringstream lines(cdl);
    std::string line;
    while (std::getline(lines, line)) {
        if (!line.empty() && line[0] == 'X') devices.push_back(line);
    }
    return devices;
}

std::vector<std::string> words_of(const std::string &line) {
    std::vector<std::string> words;
    std::istringstream in(line);
    std::string word;
    while (in >> word) words.push_back(word);
    return words;
}

std::vector<std::string> committed_cells() {
    std::vector<std::string> names;
    for (const auto &entry : std::filesystem::directory_iterator("cells")) {
        if (entry.is_directory()) names.push_back(entry.path().filename().string());
    }
    std::sort(names.begin(), names.end());
    return names;
}

Shape li(int net, Rect rect) {
    return Shape{Layer::Li, rect, net};
}

Shape metal(int net, Rect rect) {
    return Shape{Layer::Metal1, rect, net};
}

Shape mcon(int net, Rect rect) {
    return Shape{Layer::Mcon, rect, net};
}

std::vector<std::string> check(const std::vector<Shape> &shapes) {
    return gasc::wiring_violations(shapes, rules());
}

const std::string inverter =
    "cell gasc_inv_1\n"
    "port A in\n"
    "port Y out\n"
    "strip n 0\n"
    "col VGND A/0.42 Y A/0.42 VGND\n"
    "strip p 0\n"
    "col VPWR A/1.40 Y A/1.40 VPWR\n";

const std::string nand2 =
    "cell gasc_nand2_1\n"
    "port A in\n"
    "port B in\n"
    "port Y out\n"
    "strip n 0\n"
    "col Y A/0.65 ~ B/0.65 VGND\n"
    "strip p 0\n"
    "col VPWR A/1.00 Y B/1.00 VPWR\n";

const std::string nor2 =
    "cell gasc_nor2_1\n"
    "port A in\n"
    "port B in\n"
    "port Y out\n"
    "strip n 0\n"
    "col VGND A/0.65 Y B/0.65 VGND\n"
    "strip p 0\n"
    "col VPWR A/1.00 ~ B/1.00 Y\n";

// column 3 splits A below from C above, between columns of A alone and C alone
const std::string split_column =
    "cell gasc_split_4\n"
    "port A in\n"
    "port B in\n"
    "port C in\n"
    "port Y out\n"
    "strip n 0\n"
    "col VGND A/0.42 Y A/0.42 VGND C/0.42 Y B/0.42 VGND\n"
    "strip p 0\n"
    "col VPWR A/0.84 Y C/0.84 VPWR C/0.84 Y B/0.84 VPWR\n";

const std::vector<std::string> library_cells{"gasc_inv_2", "gasc_tap", "gasc_fill_1"};

}  // namespace

// kit

TEST(generator_unknown_kit) {
    CHECK_THROWS(gasc::Rules::load("tech/sky130.rules", "nokit"), "unknown kit");
}

TEST(generator_known_kit) {
    gasc::Rules loaded = gasc::Rules::load("tech/sky130.rules", "sky130");
    CHECK_EQUAL(loaded.kit(), "sky130");
    CHECK_EQUAL(loaded.magic_tech(), "sky130A");
    CHECK_EQUAL(loaded.length("li.space"), 34);
    CHECK_EQUAL(loaded.length("met1.space"), 28);
    CHECK_EQUAL(loaded.length("mcon.space"), 38);
}

// views

TEST(generator_repeatable) {
    for (const std::string &cell : library_cells) {
        gasc::Generated first = gasc::generate(stick_of(cell), rules());
        gasc::Generated second = gasc::generate(stick_of(cell), rules());
        CHECK(!first.mag.empty());
        CHECK(!first.cdl.empty());
        CHECK_EQUAL(difference(cell + ".mag", first.mag, second.mag), "");
        CHECK_EQUAL(difference(cell + ".cdl", first.cdl, second.cdl), "");
    }
}

// routing

TEST(router_output_passes_input_pad) {
    gasc::Generated cell = gasc::generate_cell(parse(inverter), rules());
    const gasc::Layout &layout = cell.layout;
    int a = layout.net_index.at("A"), y = layout.net_index.at("Y");

    std::vector<Rect> pads, contacts;
    for (const Shape &shape : layout.shapes) {
        if (shape.layer != Layer::Li) continue;
        if (shape.net == a) pads.push_back(shape.rect);
        if (shape.net == y) contacts.push_back(shape.rect);
    }
    CHECK_EQUAL(pads.size(), 1u);
    CHECK_EQUAL(contacts.size(), 2u);

    // y contacts lie below and above the pad, too close beside it for a straight li run
    const Rect &pad = pads[0];
    CHECK(contacts[0].y1 < pad.y0 && pad.y1 < contacts[1].y0);
    CHECK(pad.x1 <= contacts[0].x0 && contacts[0].x0 - pad.x1 < rules().length("li.space"));

    CHECK(cell.routing.routed);
    std::vector<Shape> shapes = layout.shapes;
    shapes.insert(shapes.end(), cell.routing.wires.begin(), cell.routing.wires.end());
    CHECK_EQUAL(listed(gasc::wiring_violations(shapes, rules())), "");
}

TEST(generator_unroutable_pin) {
    const std::string stick = "tests/cases/generator/blocked_pin.stick";
    bool threw = false;
    try {
        gasc::generate_cell(parse_file(stick), rules());
    } catch (const gasc::RouteError &error) {
        threw = true;
        CHECK_EQUAL(listed(error.open_nets), "Y");
    }
    CHECK(threw);

    const std::string generator = "build/bin/gasc_gen";
    const std::string out = "build/tests/generator/gasc_blocked_pin";
    CHECK(std::filesystem::exists(generator));
    std::filesystem::create_directories("build/tests/generator");
    for (const char *suffix : {".mag", ".cdl", ".err"}) std::filesystem::remove(out + suffix);

    std::string command = generator + " --kit sky130 --rules tech/sky130.rules " + stick + " --mag " + out +
                          ".mag --cdl " + out + ".cdl 2>" + out + ".err";
    int status = std::system(command.c_str());
    CHECK(WIFEXITED(status));
    CHECK(WEXITSTATUS(status) != 0);
    std::string message = read_text(out + ".err");
    CHECK(message.find("does not route") != std::string::npos);
    CHECK(has_word(message, "Y"));
    CHECK(!std::filesystem::exists(out + ".mag"));
    CHECK(!std::filesystem::exists(out + ".cdl"));
}

// wiring check, at each limit and just past it

TEST(wiring_li_spacing) {
    Rect left{0, 0, 34, 100};
    CHECK(!check({li(0, left), li(1, Rect{67, 0, 101, 100})}).empty());
    CHECK(check({li(0, left), li(1, Rect{68, 0, 102, 100})}).empty());
    CHECK(!check({li(0, left), li(1, Rect{0, 133, 34, 233})}).empty());
    CHECK(check({li(0, left), li(1, Rect{0, 134, 34, 234})}).empty());
}

TEST(wiring_metal_spacing) {
    Rect left{0, 0, 28, 100};
    CHECK(!check({metal(0, left), metal(1, Rect{55, 0, 83, 100})}).empty());
    CHECK(check({metal(0, left), metal(1, Rect{56, 0, 84, 100})}).empty());
    CHECK(!check({metal(0, left), metal(1, Rect{0, 127, 28, 227})}).empty());
    CHECK(check({metal(0, left), metal(1, Rect{0, 128, 28, 228})}).empty());
}

TEST(wiring_mcon_spacing) {
    Rect left{0, 0, 34, 34};
    CHECK(!check({mcon(0, left), mcon(1, Rect{71, 0, 105, 34})}).empty());
    CHECK(check({mcon(0, left), mcon(1, Rect{72, 0, 106, 34})}).empty());
    CHECK(!check({mcon(0, left), mcon(1, Rect{0, 71, 34, 105})}).empty());
    CHECK(check({mcon(0, left), mcon(1, Rect{0, 72, 34, 106})}).empty());

    // contacts of one net keep the same spacing
    CHECK(!check({mcon(0, left), mcon(0, Rect{71, 0, 105, 34})}).empty());
    CHECK(check({mcon(0, left), mcon(0, Rect{72, 0, 106, 34})}).empty());
}

TEST(wiring_short) {
    std::vector<std::string> touching = check({li(0, Rect{0, 0, 34, 100}), li(1, Rect{34, 0, 68, 100})});
    CHECK(listed(touching).find("short") != std::string::npos);
    std::vector<std::string> overlapping = check({metal(0, Rect{0, 0, 28, 100}), metal(1, Rect{0, 50, 28, 150})});
    CHECK(listed(overlapping).find("short") != std::string::npos);
}

TEST(wiring_notch) {
    Rect left{0, 0, 34, 100}, right{54, 0, 88, 100};
    std::vector<std::string> open = check({li(0, left), li(0, right)});
    CHECK(listed(open).find("notch") != std::string::npos);
    CHECK(check({li(0, left), li(0, right), li(0, Rect{34, 0, 54, 100})}).empty());

    Rect lower{0, 0, 100, 34}, upper{0, 54, 100, 88};
    CHECK(listed(check({li(0, lower), li(0, upper)})).find("notch") != std::string::npos);
    CHECK(check({li(0, lower), li(0, upper), li(0, Rect{0, 34, 100, 54})}).empty());
}

// a wiring shape without a net may belong to any net, so one touching net 0 counts as a short
TEST(wiring_shape_without_net) {
    std::vector<std::string> problems = check({li(-1, Rect{0, 0, 34, 100}), li(0, Rect{34, 0, 68, 100})});
    CHECK(listed(problems).find("short") != std::string::npos);
}

// slot plans

TEST(slot_plans_inverter) {
    int conflict = 0;
    std::vector<gasc::SlotPlan> plans = gasc::slot_plans(parse(inverter), 24, &conflict);
    CHECK(!plans.empty());
    CHECK_EQUAL(conflict, -1);
}

TEST(slot_plans_conflict) {
    gasc::Cell pair = parse_file("tests/cases/tgate_pair.stick");
    int conflict = 0;
    CHECK(gasc::slot_plans(pair, 24, &conflict).empty());
    CHECK_EQUAL(conflict, 3);
}

TEST(slot_plans_spare_column) {
    gasc::Cell pair = parse_file("tests/cases/tgate_pair.stick");
    int conflict = 0;
    gasc::slot_plans(pair, 24, &conflict);
    gasc::Cell wider = gasc::with_spare_column(pair, conflict - 1);
    CHECK_EQUAL(wider.positions(), pair.positions() + 2);
    CHECK_EQUAL(wider.width_sites(), pair.width_sites() + 1);
    CHECK(!gasc::slot_plans(wider, 24, &conflict).empty());
    CHECK_EQUAL(conflict, -1);
}

TEST(slot_plans_pad_distance) {
    gasc::Cell pair = parse_file("tests/cases/tgate_pair.stick");
    std::vector<gasc::Cell> cells{parse(inverter),
                                  parse(nand2),
                                  parse(nor2),
                                  parse(split_column),
                                  parse_file("tests/cases/tgate_single.stick"),
                                  gasc::with_spare_column(pair, 2)};
    int plan_count = 0;
    for (const gasc::Cell &cell : cells) {
        int conflict = 0;
        for (const gasc::SlotPlan &plan : gasc::slot_plans(cell, 1000, &conflict)) {
            plan_count++;
            for (const gasc::Pad &left : plan.pads) {
                for (const gasc::Pad &right : plan.pads) {
                    if (right.column != left.column + 2) continue;
                    bool strap = left.net == right.net && left.track == right.track;
                    CHECK(strap || std::abs(left.track - right.track) >= 2);
                }
            }
        }
    }
    CHECK(plan_count >= int(cells.size()));
}

// cdl

TEST(cdl_inverter) {
    gasc::Cell cell = parse_file(stick_of("gasc_inv_2"));
    std::string cdl = gasc::generate(stick_of("gasc_inv_2"), rules()).cdl;
    CHECK(cdl.find("\n.SUBCKT gasc_inv_2 A Y VGND VNB VPB VPWR\n") != std::string::npos);

    std::vector<int> widths;
    for (const gasc::Strip &strip : cell.strips) {
        for (const gasc::Token &token : strip.tokens) {
            if (token.kind == gasc::TokenKind::Gate) widths.push_back(token.width);
        }
    }
    std::vector<std::string> devices = cdl_devices(cdl);
    CHECK_EQUAL(devices.size(), 4u);
    CHECK_EQUAL(widths.size(), devices.size());

    for (std::size_t i = 0; i < devices.size(); i++) {
        std::vector<std::string> words = words_of(devices[i]);
        CHECK_EQUAL(words.size(), 8u);
        bool n_type = words[0].rfind("XMN", 0) == 0;
        CHECK_EQUAL(words[2], "A");
        CHECK_EQUAL(words[4], n_type ? "VNB" : "VPB");
        CHECK_EQUAL(words[5], n_type ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8");
        CHECK_EQUAL(words[6], "w=" + gasc::format_um(widths[i]));
        CHECK_EQUAL(words[7], "l=0.15");
    }
    CHECK_EQUAL(words_of(devices[0])[6], "w=0.65");
    CHECK_EQUAL(words_of(devices[3])[6], "w=1.99");
}

// mag rules a library user relies on

TEST(mag_fixed_bbox) {
    for (const std::string &name : committed_cells()) {
        gasc::Generated cell = gasc::generate(stick_of(name), rules());
        std::string expected = "0 0 " + std::to_string(cell.cell.width_sites() * 92) + " 1088";
        CHECK_EQUAL(mag_property(cell.mag, "FIXED_BBOX"), expected);
        CHECK_EQUAL(cell.layout.width, cell.cell.width_sites() * 92);
    }
}

TEST(mag_implant_hints) {
    int logic_cells = 0;
    for (const std::string &name : committed_cells()) {
        gasc::Generated cell = gasc::generate(stick_of(name), rules());
        if (cell.cell.kind != gasc::CellKind::Logic) continue;
        logic_cells++;
        std::string width = std::to_string(cell.layout.width);
        CHECK_EQUAL(mag_property(cell.mag, "MASKHINTS_NSDM"), "0 0 " + width + " 510");
        CHECK_EQUAL(mag_property(cell.mag, "MASKHINTS_PSDM").substr(0, 6), "0 617 ");
    }
    CHECK(logic_cells > 0);
}

// a poly contact top edge must stay 0.11 um below the psdm edge at 3.085 um
TEST(mag_polycont_below_psdm) {
    std::vector<std::string> mags;
    for (const std::string &name : committed_cells()) {
        gasc::Generated cell = gasc::generate(stick_of(name), rules());
        if (cell.cell.kind == gasc::CellKind::Logic) mags.push_back(cell.mag);
    }
    mags.push_back(gasc::generate_cell(parse(inverter), rules()).mag);
    mags.push_back(gasc::generate_cell(parse(nand2), rules()).mag);

    for (const std::string &mag : mags) {
        std::vector<Rect> contacts = mag_rects(mag, "polycont");
        CHECK(!contacts.empty());
        for (const Rect &contact : contacts) CHECK(contact.y1 <= 595);
    }
}
