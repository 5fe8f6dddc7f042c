#include "views.hpp"

#include <regex>

#include "common.hpp"
#include "state.hpp"
#include "stick.hpp"

namespace gasc::characteriser {

std::vector<std::string> netlist_ports(const std::string &text, const std::string &cell, const std::string &file) {
    // continuation lines begin with +
    std::vector<std::string> lines;
    for (const std::string &raw : split(text, "\n")) {
        std::string line = trim(raw);
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back() += " " + line.substr(1);
        else
            lines.push_back(line);
    }
    for (const std::string &line : lines) {
        std::vector<std::string> words = split(line, " \t");
        if (words.size() < 2 || lower(words[0]) != ".subckt" || lower(words[1]) != lower(cell))
            continue;
        std::vector<std::string> ports;
        for (std::size_t i = 2; i < words.size(); ++i) {
            if (words[i].find('=') != std::string::npos)
                break;
            ports.push_back(words[i]);
        }
        if (ports.empty())
            throw Error(file + ": .subckt " + cell + " has no ports");
        return ports;
    }
    throw Error(file + ": no .subckt " + cell);
}

double lef_area(const std::string &text, const std::string &cell, const std::string &file) {
    std::vector<std::string> words = split(text, " \t\r\n");
    for (std::size_t i = 0; i + 1 < words.size(); ++i) {
        if (words[i] != "MACRO" || words[i + 1] != cell)
            continue;
        for (std::size_t k = i + 2; k + 3 < words.size(); ++k) {
            if (words[k] == "END" && words[k + 1] == cell)
                break;
            if (words[k] != "SIZE")
                continue;
            double width = 0;
            double height = 0;
            if (!parse_number(words[k + 1], width) || words[k + 2] != "BY" || !parse_number(words[k + 3], height) ||
                width <= 0 || height <= 0)
                throw Error(file + ": cannot read the SIZE of " + cell);
            return width * height;
        }
        throw Error(file + ": MACRO " + cell + " has no SIZE");
    }
    throw Error(file + ": no MACRO " + cell);
}

Description stick_description(const std::string &path) {
    gasc::Cell stick = gasc::parse_stick(path, gasc::Limits{});
    Description cell;
    cell.name = stick.name;
    for (const gasc::Port &port : stick.ports) {
        if (port.direction == "inout")
            throw Error(path + ": port " + port.name + " is inout, which is not characterised yet");
        cell.pins.push_back(port.name);
        (port.direction == "in" ? cell.inputs : cell.outputs).push_back(port.name);
    }
    for (const gasc::Function &function : stick.functions)
        cell.functions[function.pin] = function.expression;
    take_storage_forms(cell, path);
    return cell;
}

Description liberty_description(const Group &library, const std::string &cell, const std::string &file) {
    const Group &group = cell_group(library, cell, file);
    Description description;
    description.name = cell;
    for (const Group *pin : group.children("pin")) {
        const std::string &name = pin->names.at(0);
        std::string direction = pin->value("direction");
        description.pins.push_back(name);
        if (direction == "input") {
            description.inputs.push_back(name);
        } else if (direction == "output") {
            description.outputs.push_back(name);
            std::string function = pin->value("function");
            if (function.empty())
                throw Error(file + ": " + cell + " pin " + name + " has no function");
            description.functions[name] = function;
        } else {
            throw Error(file + ": " + cell + " pin " + name + " is " + direction + ", which is not characterised");
        }
    }
    take_liberty_storage(description, group, file);
    return description;
}

}  // namespace gasc::characteriser
