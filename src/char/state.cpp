#include "state.hpp"

#include <algorithm>
#include <regex>

#include "common.hpp"

namespace gasc::characteriser {

bool storage_form(const std::string &function, Storage &storage, bool &inverted) {
    static const std::regex shape(R"(\s*(!?)\s*(ff|latch)\s*\((.*)\)\s*)");
    static const std::regex name(R"(\s*(!?)\s*([A-Za-z]\w*)\s*)");
    std::smatch match;
    if (!std::regex_match(function, match, shape)) {
        if (std::regex_search(function, std::regex(R"(\b(ff|latch)\s*\()")))
            throw Error("function '" + function + "': expected ff(CLOCK, DATA) or latch(ENABLE, DATA)");
        return false;
    }
    inverted = match[1] == "!";
    Storage found;
    found.kind = match[2] == "ff" ? Storage::Kind::Flop : Storage::Kind::Latch;
    std::vector<std::string> arguments = split(match[3], ",");
    std::smatch clock, data;
    if (std::count(function.begin(), function.end(), ',') != 1 || arguments.size() != 2 ||
        !std::regex_match(arguments[0], clock, name) || !std::regex_match(arguments[1], data, name) ||
        data[1] == "!")
        throw Error("function '" + function + "': expected ff(CLOCK, DATA) or latch(ENABLE, DATA), each a pin");
    found.clock = clock[2];
    found.active_high = clock[1] != "!";
    found.data = data[2];
    if (found.clock == found.data)
        throw Error("function '" + function + "': the clock and the data are one pin");
    storage.kind = found.kind;
    storage.clock = found.clock;
    storage.active_high = found.active_high;
    storage.data = found.data;
    return true;
}

namespace {

bool is_input(const Description &cell, const std::string &pin) {
    return std::find(cell.inputs.begin(), cell.inputs.end(), pin) != cell.inputs.end();
}

void check_inputs(const Description &cell, const std::string &where) {
    const Storage &storage = cell.storage;
    for (const std::string *pin : {&storage.clock, &storage.data})
        if (!is_input(cell, *pin))
            throw Error(where + ": " + *pin + " is not an input of " + cell.name);
}

}  // namespace

void take_storage_forms(Description &cell, const std::string &file) {
    for (auto function = cell.functions.begin(); function != cell.functions.end();) {
        Storage found;
        bool inverted = false;
        if (!storage_form(function->second, found, inverted)) {
            ++function;
            continue;
        }
        Storage &storage = cell.storage;
        if (storage.kind != Storage::Kind::None &&
            (storage.kind != found.kind || storage.clock != found.clock || storage.data != found.data ||
             storage.active_high != found.active_high))
            throw Error(file + ": " + cell.name + " holds two different storage forms");
        std::map<std::string, bool> outputs = storage.outputs;
        storage = found;
        storage.outputs = outputs;
        storage.outputs[function->first] = inverted;
        function = cell.functions.erase(function);
    }
    if (cell.storage.kind != Storage::Kind::None)
        check_inputs(cell, file);
}

void take_liberty_storage(Description &cell, const Group &group, const std::string &file) {
    const Group *flop = group.child("ff");
    const Group *latch = group.child("latch");
    if (!flop && !latch)
        return;
    if (flop && latch)
        throw Error(file + ": " + cell.name + " has both an ff and a latch group");
    const Group &state = flop ? *flop : *latch;
    if (state.names.size() != 2)
        throw Error(file + ": " + cell.name + " " + state.type + " does not name two states");
    std::string clock = state.value(flop ? "clocked_on" : "enable");
    std::string data = state.value(flop ? "next_state" : "data_in");
    std::string form = std::string(flop ? "ff(" : "latch(") + clock + ", " + data + ")";
    Storage &storage = cell.storage;
    bool inverted = false;
    if (clock.empty() || data.empty() || !storage_form(form, storage, inverted))
        throw Error(file + ": " + cell.name + " " + state.type + " group is not a plain clock and data");
    for (auto function = cell.functions.begin(); function != cell.functions.end();) {
        std::string text = trim(function->second);
        if (text == state.names[0] || text == state.names[1]) {
            storage.outputs[function->first] = text == state.names[1];
            function = cell.functions.erase(function);
        } else {
            ++function;
        }
    }
    if (storage.outputs.empty())
        throw Error(file + ": no output of " + cell.name + " carries its state");
    check_inputs(cell, file);
}

}  // namespace gasc::characteriser
