#include "harness.hpp"

#include "generate.hpp"
#include "search.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <set>
#include <sys/wait.h>
#include <tuple>
#include <vector>

namespace {

using gasc::Layer;
using gasc::Rect;
using gasc::Shape;
using gasc::centred;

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
        CHECK_EQUAL(listed(error.open_nets), "A");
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
    CHECK(has_word(message, "A"));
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

// corners facing across a gap are measured by the straight line: 0.12 um in x and y is under li.3's 0.17 um
TEST(wiring_corner_spacing) {
    Rect low_left{0, 0, 34, 34};
    CHECK(!check({li(0, low_left), li(1, Rect{58, 58, 92, 92})}).empty());
    CHECK(check({li(0, low_left), li(1, Rect{59, 58, 93, 92})}).empty());
    CHECK(check({li(0, low_left), li(1, Rect{58, 59, 92, 93})}).empty());
    CHECK(!check({mcon(0, low_left), mcon(1, Rect{60, 60, 94, 94})}).empty());
    CHECK(check({mcon(0, low_left), mcon(1, Rect{61, 61, 95, 95})}).empty());
}

// corners of one net facing across such a gap, in both diagonal senses
TEST(wiring_facing_corners) {
    Rect low_left{0, 0, 34, 34};
    CHECK(listed(check({li(0, low_left), li(0, Rect{58, 58, 92, 92})})).find("corner") != std::string::npos);
    CHECK(listed(check({li(0, Rect{58, 0, 92, 34}), li(0, Rect{0, 58, 34, 92})})).find("corner") != std::string::npos);
    CHECK(check({li(0, low_left), li(0, Rect{59, 58, 93, 92})}).empty());
    CHECK(check({li(0, low_left), li(0, Rect{58, 59, 92, 93})}).empty());

    // material of the net between the corners closes the gap
    CHECK(check({li(0, low_left), li(0, Rect{58, 58, 92, 92}), li(0, Rect{0, 0, 92, 92})}).empty());
}

// a wiring shape without a net may belong to any net, so one touching net 0 counts as a short
TEST(wiring_shape_without_net) {
    std::vector<std::string> problems = check({li(-1, Rect{0, 0, 34, 100}), li(0, Rect{34, 0, 68, 100})});
    CHECK(listed(problems).find("short") != std::string::npos);
}

// slot plans

TEST(slot_plans_inverter) {
    int conflict = 0;
    std::vector<gasc::SlotPlan> plans = gasc::slot_plans(parse(inverter), rules(), 24, &conflict);
    CHECK(!plans.empty());
    CHECK_EQUAL(conflict, -1);
}

// crossed selects on fingers too wide for a pad outside the strips: the second column has no slot left
const std::string wide_pair =
    "cell gasc_wide_pair\n"
    "port A0 in\n"
    "port A1 in\n"
    "port S in\n"
    "port SB in\n"
    "port Y out\n"
    "strip n 0\n"
    "col A0 SB/1.60 Y S/1.60 A1\n"
    "strip p 0\n"
    "col A0 S/1.99 Y SB/1.99 A1\n";

TEST(slot_plans_conflict) {
    int conflict = 0;
    CHECK(gasc::slot_plans(parse(wide_pair), rules(), 24, &conflict).empty());
    CHECK_EQUAL(conflict, 3);
}

TEST(slot_plans_spare_column) {
    gasc::Cell pair = parse(wide_pair);
    int conflict = 0;
    gasc::slot_plans(pair, rules(), 24, &conflict);
    gasc::Cell wider = gasc::with_spare_column(pair, conflict - 1);
    CHECK_EQUAL(wider.positions(), pair.positions() + 2);
    CHECK_EQUAL(wider.width_sites(), pair.width_sites() + 1);
    CHECK(!gasc::slot_plans(wider, rules(), 24, &conflict).empty());
    CHECK_EQUAL(conflict, -1);
    CHECK_THROWS(gasc::with_spare_column(pair, -2), "spare column");
    CHECK_THROWS(gasc::with_spare_column(pair, 1), "spare column");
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
        for (const gasc::SlotPlan &plan : gasc::slot_plans(cell, rules(), 1000, &conflict)) {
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

// a poly contact must stay 0.11 um from every psdm hint: below its edge at 3.085 um, or inside a notch
TEST(mag_polycont_below_psdm) {
    std::vector<std::string> mags;
    for (const std::string &name : committed_cells()) {
        gasc::Generated cell = gasc::generate(stick_of(name), rules());
        if (cell.cell.kind == gasc::CellKind::Logic) mags.push_back(cell.mag);
    }
    mags.push_back(gasc::generate_cell(parse(inverter), rules()).mag);
    mags.push_back(gasc::generate_cell(parse(nand2), rules()).mag);

    const int licon_9 = 22;
    for (const std::string &mag : mags) {
        std::vector<Rect> contacts = mag_rects(mag, "polycont");
        std::vector<Rect> hints;
        std::istringstream words(mag_property(mag, "MASKHINTS_PSDM"));
        for (Rect hint; words >> hint.x0 >> hint.y0 >> hint.x1 >> hint.y1;) hints.push_back(hint);
        CHECK(!contacts.empty());
        CHECK(!hints.empty());
        for (const Rect &contact : contacts)
            for (const Rect &hint : hints) {
                bool apart = contact.x1 + licon_9 <= hint.x0 || hint.x1 + licon_9 <= contact.x0 ||
                             contact.y1 + licon_9 <= hint.y0 || hint.y1 + licon_9 <= contact.y0;
                CHECK(apart);
            }
    }
}

// licon.5c: every diffusion contact is enclosed by 0.06 um on both sides in x or in y, and by 0.04 um all round

namespace {

const int licon_5a = 8;   // 0.04 um, the kit's rule manual
const int licon_5c = 12;  // 0.06 um, in one direction

// enclosures left, right, bottom, top of each diffusion contact by its diffusion; "" when every contact keeps both rules
std::string contact_enclosure_faults(const gasc::Layout &layout) {
    std::string faults;
    for (const Shape &contact : layout.shapes) {
        if (contact.layer != Layer::NdiffContact && contact.layer != Layer::PdiffContact) continue;
        Layer diffusion = contact.layer == Layer::NdiffContact ? Layer::Ndiff : Layer::Pdiff;
        const Rect *inside = nullptr;
        for (const Shape &shape : layout.shapes) {
            const Rect &r = shape.rect;
            bool holds = r.x0 <= contact.rect.x0 && contact.rect.x1 <= r.x1 && r.y0 <= contact.rect.y0 &&
                         contact.rect.y1 <= r.y1;
            if (shape.layer == diffusion && holds) inside = &shape.rect;
        }
        std::string where = gasc::format_um(contact.rect.x0) + "," + gasc::format_um(contact.rect.y0);
        if (!inside) {
            faults += " contact at " + where + " outside diffusion;";
            continue;
        }
        int left = contact.rect.x0 - inside->x0, right = inside->x1 - contact.rect.x1;
        int bottom = contact.rect.y0 - inside->y0, top = inside->y1 - contact.rect.y1;
        bool all_round = std::min({left, right, bottom, top}) >= licon_5a;
        bool one_direction = std::min(left, right) >= licon_5c || std::min(bottom, top) >= licon_5c;
        if (!all_round || !one_direction)
            faults += " contact at " + where + " encloses " + std::to_string(left) + " " + std::to_string(right) + " " +
                      std::to_string(bottom) + " " + std::to_string(top) + ";";
    }
    return faults;
}

std::string inverter_of(int n_width, int p_width) {
    std::string n = gasc::format_um(n_width), p = gasc::format_um(p_width);
    return "cell gasc_sweep_1\nport A in\nport Y out\nstrip n 0\ncol VGND A/" + n + " Y A/" + n +
           " VGND\nstrip p 0\ncol VPWR A/" + p + " Y A/" + p + " VPWR\n";
}

}  // namespace

TEST(licon_5c_sweep) {
    gasc::Limits limits = gasc::limits_from(rules());
    int checked = 0, failing = 0;
    std::string faults;
    for (char band : {'n', 'p'}) {
        int low = band == 'n' ? limits.min_width_n : limits.min_width_p;
        int high = band == 'n' ? limits.max_width_n : limits.max_width_p;
        for (int width = low; width <= high; width++) {
            gasc::Cell cell = parse(band == 'n' ? inverter_of(width, 300) : inverter_of(100, width));
            int conflict = 0;
            std::string found;
            for (const gasc::SlotPlan &plan : gasc::slot_plans(cell, rules(), 24, &conflict)) {
                if (found.empty()) found = contact_enclosure_faults(gasc::build_logic(cell, rules(), plan));
                checked++;
            }
            if (found.empty()) continue;
            if (++failing <= 6) faults += std::string(1, band) + " " + gasc::format_um(width) + ":" + found + "\n";
        }
    }
    if (failing > 6) faults += "and " + std::to_string(failing - 6) + " more widths";
    CHECK_EQUAL(faults, "");
    CHECK(checked > 2 * (limits.max_width_n - limits.min_width_n));
}

// the widths where an even spread of contacts once left 0.04 um at a strip end lie inside the sweep
TEST(licon_5c_sweep_range) {
    gasc::Limits limits = gasc::limits_from(rules());
    for (double edge : {0.645, 0.675, 0.985, 1.015, 1.325, 1.355, 1.665, 1.695}) {
        int width = int(edge * 200 + 0.5);
        CHECK(limits.min_width_p <= width - 1 && width + 1 <= limits.max_width_p);
    }
    for (double edge : {0.36, 0.385, 0.69, 0.725, 1.03, 1.065, 1.37, 1.405}) {
        int width = int(edge * 200 + 0.5);
        CHECK(width + 1 <= limits.max_width_n);
    }
    CHECK_EQUAL(limits.min_width_n, 74);
    CHECK_EQUAL(limits.min_width_p, 72);
}

// study cases of the generator faults

namespace {

gasc::Generated generate_case(const std::string &name) {
    return gasc::generate("tests/cases/" + name + ".stick", rules());
}

std::vector<Shape> drawn(const gasc::Generated &cell) {
    std::vector<Shape> shapes = cell.layout.shapes;
    shapes.insert(shapes.end(), cell.routing.wires.begin(), cell.routing.wires.end());
    return shapes;
}

// positions of spare columns, each the empty gate position that a spare adds
std::vector<int> spare_gates(const gasc::Cell &cell) {
    std::vector<int> out;
    for (int position = 1; position < cell.positions(); position += 2) {
        bool spare = false;
        for (const gasc::Strip &strip : cell.strips)
            spare = spare || (position < int(strip.tokens.size()) && strip.tokens[position].spare);
        if (spare) out.push_back(position);
    }
    return out;
}

// two one-track jogs of one sense joined by a straight run (right, up one, right, up one, right) on one net and
// layer, rebuilt from the router's node and step shapes
int staircases(const gasc::Generated &cell) {
    const gasc::Template &grid = cell.layout.grid;
    const int dk[4] = {1, -1, 0, 0}, dj[4] = {0, 0, 1, -1};
    int count = 0;
    for (Layer layer : {Layer::Li, Layer::Metal1}) {
        int size = layer == Layer::Li ? rules().length("li.width") : rules().length("met1.width");
        std::set<std::tuple<int, int, int, int>> steps;  // net, k, j, direction
        for (const Shape &wire : cell.routing.wires) {
            if (wire.layer != layer) continue;
            const Rect &r = wire.rect;
            int x = r.x0 + size / 2, y = r.y0 + size / 2 - grid.track_offset;
            if (x % grid.grid || y % grid.track_pitch) continue;
            int k = x / grid.grid, j = y / grid.track_pitch;
            if (r.width() == size + grid.grid && r.height() == size) {
                steps.insert({wire.net, k, j, 0});
                steps.insert({wire.net, k + 1, j, 1});
            } else if (r.width() == size && r.height() == size + grid.track_pitch) {
                steps.insert({wire.net, k, j, 2});
                steps.insert({wire.net, k, j + 1, 3});
            }
        }

        // a node whose only steps are the two directions given
        auto only = [&](int net, int k, int j, int first, int second) {
            for (int d = 0; d < 4; d++)
                if (bool(steps.count({net, k, j, d})) != (d == first || d == second)) return false;
            return true;
        };
        auto back = [](int d) { return d ^ 1; };
        for (const auto &[net, k, j, unused] : steps) {
            (void)unused;
            for (int along = 0; along < 4; along++) {
                for (int side : along < 2 ? std::vector<int>{2, 3} : std::vector<int>{0, 1}) {
                    // first jog: into the node along, one step to the side, out along
                    if (!only(net, k, j, back(along), side)) continue;
                    int bk = k + dk[side], bj = j + dj[side];
                    if (!only(net, bk, bj, back(side), along)) continue;

                    // straight run to the second jog
                    int ak = bk + dk[along], aj = bj + dj[along];
                    while (only(net, ak, aj, back(along), along)) {
                        ak += dk[along];
                        aj += dj[along];
                    }
                    if (only(net, ak, aj, back(along), side) && only(net, ak + dk[side], aj + dj[side], back(side), along))
                        count++;
                }
            }
        }
    }
    return count;
}

}  // namespace

TEST(staircase_detector) {
    // a path of unit steps through the grid points given, drawn as the router draws it
    auto path = [](const std::vector<std::pair<int, int>> &points) {
        gasc::Generated cell;
        auto node = [](int k, int j) { return centred(46 * k, 34 + 68 * j, 34, 34); };
        for (size_t i = 0; i + 1 < points.size(); i++) {
            auto [k, j] = points[i];
            auto [k2, j2] = points[i + 1];
            while (k != k2 || j != j2) {
                int next_k = k + (k2 > k) - (k2 < k), next_j = j + (j2 > j) - (j2 < j);
                cell.routing.wires.push_back(li(0, node(k, j)));
                cell.routing.wires.push_back(li(0, gasc::bounding(node(k, j), node(next_k, next_j))));
                k = next_k;
                j = next_j;
            }
            cell.routing.wires.push_back(li(0, node(k, j)));
        }
        return cell;
    };
    CHECK(staircases(path({{1, 2}, {2, 2}, {2, 3}, {4, 3}, {4, 4}, {6, 4}})) > 0);
    CHECK(staircases(path({{6, 4}, {4, 4}, {4, 3}, {2, 3}, {2, 2}, {1, 2}})) > 0);

    // one jog turned back makes a U and a Z, and a single jog is no staircase
    CHECK_EQUAL(staircases(path({{1, 2}, {2, 2}, {2, 3}, {4, 3}, {4, 2}, {6, 2}})), 0);
    CHECK_EQUAL(staircases(path({{1, 2}, {2, 2}, {2, 3}, {6, 3}})), 0);
}

// a spare beside shared diffusion repeats it, so the series stack of the clocked inverter stays whole
TEST(spare_beside_shared_diffusion) {
    gasc::Generated cell = generate_case("cinv_cross");
    CHECK(cell.spare_columns >= 1);
    int beside_shared = 0;
    for (int gate : spare_gates(cell.cell)) {
        for (const gasc::Strip &strip : cell.cell.strips) {
            const gasc::Token &copy = strip.tokens[gate + 1];
            if (copy.kind != gasc::TokenKind::Shared) continue;
            beside_shared++;
            CHECK(copy.spare);
            CHECK(strip.tokens[gate - 1].kind == gasc::TokenKind::Shared);
        }
    }
    CHECK(beside_shared >= 1);

    // one diffusion run a strip, from the first contact to the last
    for (Layer layer : {Layer::Ndiff, Layer::Pdiff}) {
        std::vector<Rect> runs;
        for (const Shape &shape : cell.layout.shapes)
            if (shape.layer == layer) runs.push_back(shape.rect);
        CHECK_EQUAL(runs.size(), 1u);
    }
    CHECK_EQUAL(cell.cdl, gasc::cdl_text(parse_file("tests/cases/cinv_cross.stick"), "tests/cases/cinv_cross.stick"));
}

// a cell that does not route at its width is refused with the nets of its clashes named, and the spare that
// routing then needs goes beside them
TEST(spare_beside_open_nets) {
    for (std::string name : {"tinv_tg", "aoi22_folded"}) {
        gasc::Cell source = parse_file("tests/cases/" + name + ".stick");
        gasc::GenerateOptions none;
        none.spare_columns = 0;
        std::vector<std::string> open;
        std::string message;
        try {
            gasc::generate_cell(source, rules(), none);
        } catch (const gasc::RouteError &error) {
            open = error.open_nets;
            message = error.what();
        }
        CHECK_EQUAL(name + (open.empty() ? " routed" : " refused"), name + " refused");
        for (const std::string &net : open) {
            CHECK(has_word(message, net));
            bool known = false;
            for (const gasc::Strip &strip : source.strips)
                for (const gasc::Token &token : strip.tokens) known = known || token.net == net;
            for (const gasc::Port &port : source.ports) known = known || port.name == net;
            CHECK_EQUAL(name + " " + net + (known ? " known" : " unknown"), name + " " + net + " known");
        }

        gasc::Generated cell = gasc::generate_cell(source, rules());
        CHECK_EQUAL(cell.spare_columns, 1);
        std::vector<int> spares = spare_gates(cell.cell);
        CHECK_EQUAL(spares.size(), 1u);
        bool beside = false;
        for (const gasc::Strip &strip : source.strips) {
            for (int position = 0; position < int(strip.tokens.size()); position++) {
                if (std::find(open.begin(), open.end(), strip.tokens[position].net) == open.end()) continue;
                beside = beside || (!spares.empty() && std::abs(spares[0] - position) <= 2);
            }
        }
        CHECK_EQUAL(name + (beside ? " beside" : " away"), name + " beside");
    }
}

// a column of different n and p nets beside a column of one net needs no spare
TEST(slot_split_column_without_spare) {
    gasc::Cell cell = parse_file("tests/cases/tinv.stick");
    int conflict = 0;
    CHECK(!gasc::slot_plans(cell, rules(), 24, &conflict).empty());
    CHECK_EQUAL(conflict, -1);
    gasc::Generated generated = gasc::generate_cell(cell, rules());
    CHECK_EQUAL(generated.spare_columns, 0);
    CHECK_EQUAL(generated.layout.width, cell.width_sites() * 92);
}

TEST(routes_without_staircases) {
    for (std::string name : {"maj3", "tgate_pair", "mux2_tg"}) {
        gasc::Generated cell = generate_case(name);
        CHECK_EQUAL(name + " " + std::to_string(staircases(cell)), name + " 0");
    }
}

// each pin label lies wholly on li1 of its own net
TEST(pins_on_own_li) {
    for (std::string name : {"mux2_tg", "o31a_4", "tinv", "maj3"}) {
        gasc::Generated cell = generate_case(name);
        std::vector<Shape> shapes = drawn(cell);
        for (const gasc::PinPlace &pin : cell.routing.pins) {
            std::vector<Rect> own;
            for (const Shape &shape : shapes)
                if (shape.layer == Layer::Li && shape.net == pin.net) own.push_back(shape.rect);
            CHECK_EQUAL(name + " " + pin.name + " " + (gasc::covered(pin.li, own) ? "on li" : "off li"),
                        name + " " + pin.name + " on li");
        }
    }
}

// two strips a band

namespace {

const std::string folded_inverter =
    "cell gasc_inv_folded\n"
    "port A in\n"
    "port Y out\n"
    "strip n 0\n"
    "col VGND A/0.55 Y A/0.55 VGND\n"
    "strip n 1\n"
    "col VGND A/0.55 Y A/0.55 VGND\n"
    "strip p 0\n"
    "col VPWR A/0.80 Y A/0.80 VPWR\n"
    "strip p 1\n"
    "col VPWR A/0.80 Y A/0.80 VPWR\n";

// B drives only the outer n strip, with no gate beside it in that strip
const std::string outer_gate =
    "cell gasc_nand_outer\n"
    "port A in\n"
    "port B in\n"
    "port Y out\n"
    "net M\n"
    "strip n 0\n"
    "col Y A/0.42 M . .\n"
    "strip n 1\n"
    "col . . M B/0.42 VGND\n"
    "strip p 0\n"
    "col Y A/0.84 VPWR B/0.84 Y\n";

std::vector<Rect> rects_of(const std::vector<Shape> &shapes, Layer layer) {
    std::vector<Rect> out;
    for (const Shape &shape : shapes)
        if (shape.layer == layer) out.push_back(shape.rect);
    return out;
}

}  // namespace

TEST(two_strips_folded_devices) {
    gasc::Generated cell = gasc::generate_cell(parse(folded_inverter), rules());
    CHECK_EQUAL(cdl_devices(cell.cdl).size(), 8u);
    CHECK_EQUAL(cell.spare_columns, 0);

    // each gate column's poly runs through both strips of each band
    std::vector<Rect> poly = rects_of(cell.layout.shapes, Layer::Poly);
    for (int x : {cell.layout.x_of(1), cell.layout.x_of(3)}) {
        int low = 1 << 30, high = -(1 << 30);
        for (const Rect &rect : poly) {
            if (rect.x0 > x || rect.x1 < x) continue;
            low = std::min(low, rect.y0);
            high = std::max(high, rect.y1);
        }
        CHECK(low <= 47 - 26);
        CHECK(high >= 1041 + 26);
    }
}

TEST(two_strips_outer_gate_pad_between) {
    gasc::Generated cell = gasc::generate_cell(parse(outer_gate), rules());
    int b = cell.layout.net_index.at("B");
    std::vector<Rect> inner, outer;
    for (const Shape &shape : cell.layout.shapes) {
        if (shape.layer != Layer::Ndiff) continue;
        (shape.rect.y1 == 387 ? inner : outer).push_back(shape.rect);
    }
    CHECK(!inner.empty() && !outer.empty());
    // B's n gate has its licon between the strips, its p gate one of its own
    int between = 0, contacts = 0;
    for (const Shape &shape : cell.layout.shapes) {
        if (shape.layer != Layer::PolyContact || shape.net != b) continue;
        contacts++;
        between += shape.rect.y0 >= outer[0].y1 + 38 && shape.rect.y1 + 38 <= inner[0].y0;
    }
    CHECK_EQUAL(between, 1);
    CHECK_EQUAL(contacts, 2);
}

TEST(two_strips_refused) {
    // an outer gate of another net beside another outer gate
    CHECK_THROWS(gasc::generate_cell(parse("cell gasc_bad\nport A in\nport B in\nport C in\nport Y out\n"
                                           "strip n 0\ncol Y A/0.42 VGND A/0.42 Y\n"
                                           "strip n 1\ncol Y B/0.42 VGND C/0.42 Y\n"
                                           "strip p 0\ncol VPWR A/0.84 Y B/0.84 VPWR\n"),
                                     rules()),
                 "t.stick:8: gate B at position 1 of strip n 1 carries another net than strip n 0 there");

    // fingers of 0.75 um in both n strips leave 0.2 um between them, under diff.space
    std::string close = folded_inverter;
    for (std::string::size_type at; (at = close.find("A/0.55")) != std::string::npos;) close.replace(at, 6, "A/0.75");
    CHECK_THROWS(gasc::generate_cell(parse(close), rules()), "lies 0.2 um from strip n 0, under diff.space");

    // at 0.715 um they keep exactly 0.27 um
    std::string kept = folded_inverter;
    for (std::string::size_type at; (at = kept.find("A/0.55")) != std::string::npos;) kept.replace(at, 6, "A/0.715");
    CHECK(gasc::generate_cell(parse(kept), rules()).routing.routed);
}

// one diffusion run, one finger width (R21): a step in either order and of one grid step is refused,
// and the same fingers in two runs are not
TEST(mixed_widths_refused) {
    auto inverter = [](const std::string &n_strip) {
        return "cell gasc_t\nport A in\nport Y out\nstrip n 0\n" + n_strip + "\nstrip p 0\n" +
               "col VPWR A/0.84 Y A/0.84 VPWR . . . . . .\n";
    };
    const std::string reason = "t.stick:4: fingers of one diffusion run must share a width";
    CHECK_THROWS(gasc::generate_cell(parse(inverter("col VGND A/0.42 Y A/0.65 VGND . . . . . .")), rules()), reason);
    CHECK_THROWS(gasc::generate_cell(parse(inverter("col VGND A/0.65 Y A/0.42 VGND . . . . . .")), rules()), reason);
    CHECK_THROWS(gasc::generate_cell(parse(inverter("col VGND A/0.42 Y A/0.425 VGND . . . . . .")), rules()), reason);
    CHECK_THROWS(gasc::generate_cell(parse(inverter("col VGND A/0.42 ~ A/0.65 VGND . . . . . .")), rules()), reason);

    gasc::Generated broken = gasc::generate_cell(parse(inverter("col VGND A/0.42 Y . . . Y A/0.65 VGND . .")), rules());
    CHECK(broken.routing.routed);
}

// psdm notches: no poly licon within licon.9 of the PSDM hint, every p-diffusion inside the hint by psd.5a, the band
// under VPWR whole, and every closed hole at least psd.10b's area
TEST(psdm_notches) {
    int notched = 0;
    for (std::string name : {"tgate_pair", "mux2_tg", "tinv_tg"}) {
        gasc::Cell cell = parse_file("tests/cases/" + name + ".stick");
        int conflict = 0;
        for (const gasc::SlotPlan &plan : gasc::slot_plans(cell, rules(), 24, &conflict)) {
            gasc::Layout layout;
            try {
                layout = gasc::build_logic(cell, rules(), plan);
            } catch (const gasc::PlanError &) {
                continue;
            }
            const std::vector<Rect> &hints = layout.psdm_hints;
            notched += hints.size() > 1;
            for (const Rect &licon : rects_of(layout.shapes, Layer::PolyContact)) {
                for (const Rect &hint : hints) {
                    int gx = std::max(hint.x0 - licon.x1, licon.x0 - hint.x1);
                    int gy = std::max(hint.y0 - licon.y1, licon.y0 - hint.y1);
                    bool clear = gx >= 22 || gy >= 22 || (gx > 0 && gy > 0 && gx * gx + gy * gy >= 22 * 22);
                    CHECK_EQUAL(name + (clear ? " clear" : " licon within 0.11 um of PSDM"), name + " clear");
                }
            }
            for (const Rect &pdiff : rects_of(layout.shapes, Layer::Pdiff)) {
                Rect grown{pdiff.x0 - 25, pdiff.y0 - 25, pdiff.x1 + 25, pdiff.y1 + 25};
                Rect inside = gasc::intersection(grown, Rect{0, 617, layout.width, 1088});
                CHECK(gasc::covered(inside, hints));
            }
            CHECK(gasc::covered(Rect{0, 1088 - 76, layout.width, 1088}, hints));

            // holes, on a grid of database units
            int width = layout.width, low = 617, high = 1088;
            std::vector<char> open(size_t(width) * (high - low), 1);
            for (const Rect &hint : hints)
                for (int y = std::max(hint.y0, low); y < std::min(hint.y1, high); y++)
                    for (int x = std::max(hint.x0, 0); x < std::min(hint.x1, width); x++) open[size_t(y - low) * width + x] = 0;
            for (size_t start = 0; start < open.size(); start++) {
                if (!open[start]) continue;
                long area = 0;
                bool at_side = false;
                std::vector<size_t> stack{start};
                open[start] = 0;
                while (!stack.empty()) {
                    size_t at = stack.back();
                    stack.pop_back();
                    area++;
                    int x = int(at % width), y = int(at / width);
                    at_side = at_side || x == 0 || x == width - 1;
                    for (auto [dx, dy] : {std::pair{1, 0}, {-1, 0}, {0, 1}, {0, -1}}) {
                        int nx = x + dx, ny = y + dy;
                        if (nx < 0 || nx >= width || ny < 0 || ny >= high - low) continue;
                        size_t next = size_t(ny) * width + nx;
                        if (open[next]) {
                            open[next] = 0;
                            stack.push_back(next);
                        }
                    }
                }
                CHECK(at_side || area >= 10600);
            }
        }
    }
    CHECK(notched > 0);
}

// the crossed selects of a transmission-gate pair: one select jogs across the gap band from a p gate to the next
// column's n gate
TEST(poly_jog_plan) {
    gasc::Cell pair = parse_file("tests/cases/tgate_pair.stick");
    int conflict = 0, jogs = 0;
    std::vector<gasc::SlotPlan> plans = gasc::slot_plans(pair, rules(), 24, &conflict);
    CHECK(!plans.empty());
    for (const gasc::SlotPlan &plan : plans) {
        for (auto [left, right] : plan.straps) {
            for (const gasc::Pad &a : plan.pads) {
                for (const gasc::Pad &b : plan.pads) {
                    if (a.column != left || b.column != right || a.track != b.track || a.net != b.net) continue;
                    if (a.side == b.side) continue;
                    jogs++;
                    gasc::Layout layout = gasc::build_logic(pair, rules(), plan);
                    int x0 = layout.x_of(left), x1 = layout.x_of(right), y = layout.grid.track_y(a.track);
                    bool drawn = false;
                    for (const Rect &poly : rects_of(layout.shapes, Layer::Poly))
                        drawn = drawn || (poly.x0 <= x0 && poly.x1 >= x1 && poly.y0 < y && y < poly.y1);
                    CHECK(drawn);
                    CHECK_EQUAL(rects_of(layout.shapes, Layer::PolyContact).size(), 3u);
                }
            }
        }
    }
    CHECK(jogs > 0);
    CHECK(plans.front().straps.size() == 1);
}

TEST(two_strips_refused_case) {
    CHECK_THROWS(gasc::generate("tests/cases/generator/two_strip_neighbours.stick", rules()),
                 "two_strip_neighbours.stick:9: gate B at position 1 of strip n 1 carries another net than strip n 0 "
                 "there, so its pad lies between the strips and strip n 1 may hold no gate at position 3");
}

// hvtp encloses each hvt run by 0.18 um and keeps 0.19 um from every edge of the cell
TEST(hvtp_inside_cell) {
    gasc::Generated cell = gasc::generate("cells/gasc_cfglat_1/gasc_cfglat_1.stick", rules());
    std::istringstream words(mag_property(cell.mag, "MASKHINTS_HVTP"));
    std::vector<Rect> hints;
    Rect hint;
    while (words >> hint.x0 >> hint.y0 >> hint.x1 >> hint.y1) hints.push_back(hint);
    std::vector<Rect> hvt = mag_rects(cell.mag, "scpmoshvt");
    CHECK(!hints.empty());
    CHECK(!hvt.empty());
    for (const Rect &device : hvt) {
        bool enclosed = false;
        for (const Rect &band : hints)
            enclosed = enclosed || (band.x0 <= device.x0 - 36 && band.y0 <= device.y0 - 36 &&
                                    band.x1 >= device.x1 + 36 && band.y1 >= device.y1 + 36);
        CHECK(enclosed);
    }
    for (const Rect &band : hints) {
        CHECK(band.x0 >= 38);
        CHECK(band.y1 <= 1088 - 38);
        CHECK(band.x1 <= cell.layout.width - 38);
    }
}

// an hvt run at the cell's end column would carry its hvtp across the side edge
TEST(hvtp_at_edge_refused) {
    CHECK_THROWS(gasc::generate_cell(parse("cell gasc_bad\nport A in\nport Y out\n"
                                           "strip n 0\ncol VGND A/0.42 Y A/0.42 VGND\n"
                                           "strip p 0 hvt\ncol VPWR A/1.40 Y A/1.40 VPWR\n"),
                                     rules()),
                 "within half of hvtp.2 of the cell's edge");
}

// a wide inner p finger under the hvt strip comes within 0.18 um of its hvtp
TEST(hvtp_near_standard_gate_refused) {
    std::string cell = "cell gasc_bad\nport A in\nport Y out\nnet K\n"
                       "strip n 0\ncol VGND A/0.42 Y A/0.42 VGND A/0.42 Y A/0.42 VGND\n"
                       "strip p 0\ncol VPWR A/WIDTH Y A/WIDTH VPWR A/WIDTH Y A/WIDTH VPWR\n"
                       "strip p 1 hvt\ncol . . VPWR A/0.42 K A/0.42 Y . .\n";
    auto with_width = [&](const std::string &width) {
        std::string text = cell;
        for (std::size_t at; (at = text.find("WIDTH")) != std::string::npos;) text.replace(at, 5, width);
        return text;
    };
    // inner strip from 3.21 um, hvtp from 5.07 - 0.42 - 0.18 = 4.47 um, so 1.08 um keeps 0.18 um and 1.09 um does not
    CHECK_THROWS(gasc::generate_cell(parse(with_width("1.09")), rules()), "hvtp.4");
    bool built = true;
    try {
        gasc::generate_cell(parse(with_width("1.08")), rules());
    } catch (const gasc::InputError &error) {
        built = std::string(error.what()).find("hvtp") == std::string::npos;
    } catch (const std::exception &) {
    }
    CHECK(built);
}

// negotiation

// another net's wire is priced by the nets it meets, each once; the net's own li1 is free, its own mcon too close is
// refused
TEST(occupancy_clashes) {
    gasc::Spacing spacing = gasc::spacing_from(rules());
    gasc::Occupancy occupancy(spacing);
    Rect wire = centred(230, 442, 34, 34);
    occupancy.add(1, {{{Layer::Li, wire, 1}}, {{Layer::Li, centred(250, 442, 34, 34), 1}}});
    occupancy.add(2, {{{Layer::Li, centred(230, 442 - 34 - 33, 34, 34), 2}}});
    occupancy.add(3, {{{Layer::Mcon, centred(460, 442, 34, 34), 3}}});

    // the nets met, each once
    std::vector<int> nets;
    auto met = [&]() {
        std::sort(nets.begin(), nets.end());
        size_t count = std::unique(nets.begin(), nets.end()) - nets.begin();
        nets.clear();
        return count;
    };
    CHECK(occupancy.clashes(Layer::Li, wire, 4, nets));
    CHECK_EQUAL(met(), 2u);

    // li1 exactly the spacing above net 1 is no clash, one unit closer is, and net 1's own li1 never is
    CHECK(occupancy.clashes(Layer::Li, centred(230, 442 + 34 + 34, 34, 34), 5, nets));
    CHECK_EQUAL(met(), 0u);
    CHECK(occupancy.clashes(Layer::Li, centred(230, 442 + 34 + 33, 34, 34), 5, nets));
    CHECK_EQUAL(met(), 1u);
    CHECK(occupancy.clashes(Layer::Li, centred(230, 442 + 34 + 33, 34, 34), 1, nets));
    CHECK_EQUAL(met(), 0u);

    // mcon.2 against the net's own mcon refuses, against another net's it is a clash
    CHECK(!occupancy.clashes(Layer::Mcon, centred(460 + 34 + 37, 442, 34, 34), 3, nets));
    nets.clear();
    CHECK(occupancy.clashes(Layer::Mcon, centred(460 + 34 + 37, 442, 34, 34), 5, nets));
    CHECK_EQUAL(met(), 1u);
    CHECK(occupancy.clashes(Layer::Mcon, centred(460 + 34 + 38, 442, 34, 34), 3, nets));
    CHECK_EQUAL(met(), 0u);

    // a removed net clashes no more
    occupancy.remove(2);
    CHECK(occupancy.clashes(Layer::Li, wire, 4, nets));
    CHECK_EQUAL(met(), 1u);
}

// the cell's budget of iterations holds over every plan and spare column: at the count that a cell routes with it
// gives the same layout, and one iteration refuses it naming its nets
TEST(negotiation_budget) {
    gasc::Cell source = parse_file("tests/cases/aoi21.stick");
    gasc::GenerateStats stats;
    gasc::Generated routed = gasc::generate_cell(source, rules(), {}, &stats);
    CHECK(stats.iterations > 1);

    gasc::GenerateOptions exact;
    exact.iteration_budget = stats.iterations;
    gasc::GenerateStats again;
    CHECK_EQUAL(gasc::generate_cell(source, rules(), exact, &again).mag, routed.mag);
    CHECK_EQUAL(again.iterations, stats.iterations);

    gasc::GenerateOptions one;
    one.iteration_budget = 1;
    gasc::GenerateStats refused;
    std::string message;
    try {
        gasc::generate_cell(source, rules(), one, &refused);
    } catch (const gasc::RouteError &error) {
        message = error.what();
        CHECK(!error.open_nets.empty());
    }
    CHECK(message.find("budget of 1 iterations spent") != std::string::npos);
    CHECK_EQUAL(refused.iterations, 1);
}
