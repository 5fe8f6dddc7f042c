#include "sequential_verilog.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>

#include "common.hpp"
#include "verilog.hpp"

namespace gasc::characteriser {

namespace {

const std::vector<std::string> supply_ports = {"VGND", "VNB", "VPB", "VPWR"};

std::string ns_text(double ns) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f", ns);
    return buffer;
}

const Group &timing_of(const Group &pin, const std::string &related, const std::string &type,
                       const std::string &where) {
    const Group *found = nullptr;
    for (const Group *timing : pin.children("timing"))
        if (timing->value("related_pin") == related && timing->value("timing_type") == type) {
            if (found)
                throw Error(where + " has two " + type + " groups");
            found = timing;
        }
    if (!found)
        throw Error(where + " has no " + type + " timing of " + related);
    return *found;
}

const Group &pin_of(const Group &cell, const std::string &name, const std::string &where) {
    const Group *pin = cell.child("pin", name);
    if (!pin)
        throw Error(where + " has no pin " + name);
    return *pin;
}

double middle_entry(const Group &timing, const char *kind, const std::string &where) {
    const Group *group = timing.child(kind);
    if (!group)
        throw Error(where + " has no " + kind);
    Table table = read_table(*group, where + " " + kind);
    return table.at(middle_of(table.index_1.size()), middle_of(table.index_2.size()));
}

// the middle entry of a one-axis table
double middle_single(const Group &timing, const char *kind, const std::string &where) {
    const Group *group = timing.child(kind);
    if (!group)
        throw Error(where + " has no " + kind);
    const Attribute *values = group->attribute("values");
    if (!values || !values->complex || values->values.size() != 1)
        throw Error(where + " " + kind + " has no single row of values");
    std::vector<std::string> words = split(values->values[0], ", ");
    double value = 0;
    if (words.empty() || !parse_number(words[middle_of(words.size())], value))
        throw Error(where + " " + kind + " holds no number in its middle");
    return value;
}

}  // namespace

SequentialFigures sequential_figures(const Description &cell, const Group &liberty_cell) {
    const Storage &storage = cell.storage;
    std::string where = cell.name;
    bool flop = storage.kind == Storage::Kind::Flop;
    bool capture_rises = flop ? storage.active_high : !storage.active_high;
    std::string edge = capture_rises ? "rising" : "falling";
    SequentialFigures figures;

    for (const auto &[output, inverted] : storage.outputs) {
        const Group &pin = pin_of(liberty_cell, output, where);
        std::string clocked = storage.active_high ? "rising_edge" : "falling_edge";
        const Group &timing = timing_of(pin, storage.clock, clocked, where + " " + output);
        figures.paths.push_back({storage.clock, output, middle_entry(timing, "cell_rise", where),
                                 middle_entry(timing, "cell_fall", where)});
        if (!flop) {
            const Group &through = timing_of(pin, storage.data, "combinational", where + " " + output);
            figures.paths.push_back({storage.data, output, middle_entry(through, "cell_rise", where),
                                     middle_entry(through, "cell_fall", where)});
        }
    }

    // the larger of the rising and falling data edge's constraint, so the check is never the looser
    const Group &data = pin_of(liberty_cell, storage.data, where);
    for (bool hold : {false, true}) {
        const Group &timing = timing_of(data, storage.clock, (hold ? "hold_" : "setup_") + edge, where);
        double value = std::max(middle_entry(timing, "rise_constraint", where + " " + edge),
                                middle_entry(timing, "fall_constraint", where + " " + edge));
        (hold ? figures.hold : figures.setup) = value;
    }
    const Group &clock = pin_of(liberty_cell, storage.clock, where);
    const Group &pulse = timing_of(clock, storage.clock, "min_pulse_width", where);
    if (pulse.child("rise_constraint"))
        figures.high = middle_single(pulse, "rise_constraint", where + " min_pulse_width");
    if (pulse.child("fall_constraint"))
        figures.low = middle_single(pulse, "fall_constraint", where + " min_pulse_width");
    if (!(figures.high > 0) && !(figures.low > 0))
        throw Error(where + " has no pulse width");
    return figures;
}

std::string sequential_verilog_model(const Description &cell, const Group &liberty_cell, const std::string &origin) {
    const Storage &storage = cell.storage;
    bool flop = storage.kind == Storage::Kind::Flop;
    SequentialFigures figures = sequential_figures(cell, liberty_cell);
    const char *active = storage.active_high ? "posedge" : "negedge";
    const char *inactive = storage.active_high ? "negedge" : "posedge";

    std::ostringstream out;
    out << "// generated by gasc_char from " << origin << "\n"
        << "`timescale 1ns / 1ps\n"
        << "`celldefine\n"
        << "module " << cell.name << " (\n";
    for (std::size_t i = 0; i < cell.pins.size(); ++i)
        out << "    " << cell.pins[i] << (i + 1 < cell.pins.size() ? ",\n" : "\n");
    out << "`ifdef USE_POWER_PINS\n";
    for (const std::string &supply : supply_ports)
        out << "    , " << supply << "\n";
    out << "`endif\n"
        << ");\n";
    for (const std::string &pin : cell.pins) {
        bool input = std::find(cell.inputs.begin(), cell.inputs.end(), pin) != cell.inputs.end();
        out << "    " << (input ? "input " : "output ") << pin << ";\n";
    }
    out << "`ifdef USE_POWER_PINS\n";
    for (const std::string &supply : supply_ports)
        out << "    input " << supply << ";\n";
    out << "`endif\n\n"
        << "    reg state;\n"
        << "    reg notifier;\n\n";
    if (flop)
        out << "    always @(" << active << " " << storage.clock << ")\n"
            << "        state <= " << storage.data << ";\n";
    else
        out << "    always @(" << storage.clock << " or " << storage.data << ")\n"
            << "        if (" << (storage.active_high ? "" : "!") << storage.clock << ")\n"
            << "            state <= " << storage.data << ";\n";
    out << "    // a violated timing check leaves the stored value unknown\n"
        << "    always @(notifier)\n"
        << "        state <= 1'bx;\n";
    for (const auto &[output, inverted] : storage.outputs)
        out << "    assign " << output << " = " << (inverted ? "~state" : "state") << ";\n";

    out << "\n    specify\n";
    for (const SpecifyPath &path : figures.paths) {
        if (path.input == storage.clock)
            out << "        (" << active << " " << path.input << " => (" << path.output << " +: " << storage.data
                << ")) = (" << ns_text(path.rise) << ", " << ns_text(path.fall) << ");\n";
        else
            out << "        (" << path.input << " +=> " << path.output << ") = (" << ns_text(path.rise) << ", "
                << ns_text(path.fall) << ");\n";
    }
    const char *capture = flop ? active : inactive;
    out << "        $setuphold(" << capture << " " << storage.clock << ", " << storage.data << ", "
        << ns_text(figures.setup) << ", " << ns_text(figures.hold) << ", notifier);\n";
    if (figures.high > 0)
        out << "        $width(posedge " << storage.clock << ", " << ns_text(figures.high) << ", 0, notifier);\n";
    if (figures.low > 0)
        out << "        $width(negedge " << storage.clock << ", " << ns_text(figures.low) << ", 0, notifier);\n";
    out << "    endspecify\n"
        << "endmodule\n"
        << "`endcelldefine\n";
    return out.str();
}

}  // namespace gasc::characteriser
