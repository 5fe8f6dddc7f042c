#include "relation.hpp"

#include <cctype>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "logic.hpp"
#include "stick.hpp"

namespace gasc::truth {

namespace {

bool is_name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool is_name_part(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

std::vector<Term> parse_side(const std::string &relation, const std::string &side) {
    auto refuse = [&](const std::string &reason) -> Error {
        return Error("relation '" + relation + "': " + reason);
    };

    std::vector<Term> terms;
    std::size_t at = 0;
    auto skip = [&] {
        while (at < side.size() && std::isspace(static_cast<unsigned char>(side[at])))
            ++at;
    };

    skip();
    if (at == side.size())
        throw refuse("a side holds no term");
    while (at < side.size()) {
        int sign = 1;
        if (side[at] == '+' || side[at] == '-') {
            sign = side[at] == '-' ? -1 : 1;
            ++at;
            skip();
        } else if (!terms.empty()) {
            throw refuse("'+' or '-' expected before '" + side.substr(at) + "'");
        }

        int weight = 1;
        if (at < side.size() && std::isdigit(static_cast<unsigned char>(side[at]))) {
            std::size_t end = at;
            while (end < side.size() && std::isdigit(static_cast<unsigned char>(side[end])))
                ++end;
            if (end - at > 3)
                throw refuse("weight '" + side.substr(at, end - at) + "' is too large");
            weight = std::stoi(side.substr(at, end - at));
            if (weight == 0)
                throw refuse("a weight of 0");
            at = end;
            skip();
        }

        if (at == side.size() || !is_name_start(side[at]))
            throw refuse(at == side.size() ? "ends after a sign or weight" : "unexpected '" + side.substr(at, 1) + "'");
        std::size_t end = at;
        while (end < side.size() && is_name_part(side[end]))
            ++end;
        terms.push_back({side.substr(at, end - at), sign * weight});
        at = end;
        skip();
    }
    return terms;
}

std::string bit_text(const std::vector<Term> &terms, const std::vector<bool> &bits) {
    std::string text;
    for (std::size_t i = 0; i < terms.size(); ++i)
        text += (i ? " " : "") + terms[i].name + "=" + (bits[i] ? "1" : "0");
    return text;
}

std::vector<bool> bits_of(unsigned value, std::size_t count) {
    std::vector<bool> bits(count);
    for (std::size_t i = 0; i < count; ++i)
        bits[i] = (value >> (count - 1 - i)) & 1u;
    return bits;
}

int sum_of(const std::vector<Term> &terms, const std::vector<bool> &bits) {
    int sum = 0;
    for (std::size_t i = 0; i < terms.size(); ++i)
        sum += bits[i] ? terms[i].weight : 0;
    return sum;
}

std::string read_text(const std::string &path) {
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot be read");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string ending(const std::string &path) {
    std::size_t dot = path.rfind('.');
    return dot == std::string::npos ? "" : path.substr(dot + 1);
}

std::map<std::string, std::string> stick_functions(const std::string &path) {
    Cell cell;
    try {
        cell = parse_stick(path, Limits{});
    } catch (const InputError &error) {
        throw Error(error.what());
    }
    std::map<std::string, std::string> functions;
    for (const Function &function : cell.functions)
        functions[function.pin] = function.expression;
    return functions;
}

// pin ("c") { ... function : "..." ; the pin name may stand without quotes
std::map<std::string, std::string> liberty_functions(const std::string &path) {
    std::string text = read_text(path);
    std::map<std::string, std::string> functions;
    std::regex pin_pattern(R"re(\bpin\s*\(\s*"?([A-Za-z_][A-Za-z0-9_\[\]]*)"?\s*\))re");
    std::regex function_pattern(R"re(^\s*function\s*:\s*"([^"]*)"\s*;)re");
    std::string pin;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::smatch found;
        if (std::regex_search(line, found, pin_pattern)) {
            pin = found[1];
        } else if (std::regex_search(line, found, function_pattern)) {
            if (pin.empty())
                throw Error(path + ":" + std::to_string(number) + ": function outside a pin");
            functions[pin] = found[1];
        } else if (line.find("function") != std::string::npos) {
            throw Error(path + ":" + std::to_string(number) + ": unread function line");
        }
    }
    return functions;
}

// assign c = (x&y)|...; with Verilog's ~ read as !
std::map<std::string, std::string> verilog_functions(const std::string &path) {
    std::string text = read_text(path);
    std::map<std::string, std::string> functions;
    std::regex assign_pattern(R"re(^\s*assign\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^;]*);)re");
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::smatch found;
        if (std::regex_search(line, found, assign_pattern)) {
            std::string expression = found[2];
            for (char &c : expression)
                if (c == '~')
                    c = '!';
            functions[found[1]] = expression;
        } else if (line.find("assign") != std::string::npos) {
            throw Error(path + ":" + std::to_string(number) + ": unread assign line");
        }
    }
    return functions;
}

}  // namespace

Relation parse_relation(const std::string &text) {
    std::size_t equals = text.find('=');
    if (equals == std::string::npos || text.find('=', equals + 1) != std::string::npos)
        throw Error("relation '" + text + "': exactly one '=' expected");

    Relation relation;
    relation.text = text;
    relation.inputs = parse_side(text, text.substr(0, equals));
    relation.outputs = parse_side(text, text.substr(equals + 1));

    std::set<std::string> names;
    for (const std::vector<Term> *side : {&relation.inputs, &relation.outputs})
        for (const Term &term : *side)
            if (!names.insert(term.name).second)
                throw Error("relation '" + text + "': " + term.name + " appears twice");
    if (relation.inputs.size() > 8 || relation.outputs.size() > 8)
        throw Error("relation '" + text + "': more than 8 bits on a side");
    return relation;
}

std::vector<Row> truth_table(const Relation &relation) {
    std::size_t inputs = relation.inputs.size();
    std::size_t outputs = relation.outputs.size();
    std::vector<Row> table;
    for (unsigned vector = 0; vector < (1u << inputs); ++vector) {
        Row row;
        row.inputs = bits_of(vector, inputs);
        int value = sum_of(relation.inputs, row.inputs);

        int found = 0;
        for (unsigned candidate = 0; candidate < (1u << outputs); ++candidate) {
            std::vector<bool> bits = bits_of(candidate, outputs);
            if (sum_of(relation.outputs, bits) != value)
                continue;
            if (++found > 1)
                throw Error("relation '" + relation.text + "': " + bit_text(relation.inputs, row.inputs) +
                            " is met by more than one output vector");
            row.outputs = bits;
        }
        if (found == 0)
            throw Error("relation '" + relation.text + "': no output vector meets " +
                        bit_text(relation.inputs, row.inputs));
        table.push_back(row);
    }
    return table;
}

std::string table_text(const Relation &relation, const std::vector<Row> &table) {
    std::ostringstream text;
    text << "#";
    for (const Term &term : relation.inputs)
        text << " " << term.name;
    text << " |";
    for (const Term &term : relation.outputs)
        text << " " << term.name;
    text << "\n";
    for (const Row &row : table) {
        text << " ";
        for (bool bit : row.inputs)
            text << " " << bit;
        text << "  ";
        for (bool bit : row.outputs)
            text << " " << bit;
        text << "\n";
    }
    return text.str();
}

std::map<std::string, std::string> functions_of(const std::string &path) {
    std::string kind = ending(path);
    std::map<std::string, std::string> functions;
    if (kind == "stick")
        functions = stick_functions(path);
    else if (kind == "lib")
        functions = liberty_functions(path);
    else if (kind == "v")
        functions = verilog_functions(path);
    else
        throw Error(path + ": neither a stick file, a Liberty file nor a Verilog model");
    if (functions.empty())
        throw Error(path + ": states no function");
    return functions;
}

std::vector<std::string> differences(const Relation &relation, const std::vector<Row> &table,
                                     const std::map<std::string, std::string> &functions) {
    std::vector<std::string> found;
    for (const Term &output : relation.outputs)
        if (!functions.count(output.name))
            found.push_back("no function of " + output.name);
    for (const auto &[pin, text] : functions) {
        bool known = false;
        for (const Term &output : relation.outputs)
            known = known || output.name == pin;
        if (!known)
            found.push_back("function of " + pin + ", which the relation does not name");
    }
    if (!found.empty())
        return found;

    std::set<std::string> inputs;
    for (const Term &input : relation.inputs)
        inputs.insert(input.name);
    std::map<std::string, characteriser::Expression> parsed;
    for (const auto &[pin, text] : functions) {
        try {
            parsed[pin] = characteriser::parse_expression(text);
        } catch (const std::exception &error) {
            throw Error(std::string(error.what()));
        }
        for (const std::string &name : characteriser::names_in(parsed[pin]))
            if (!inputs.count(name))
                found.push_back("function of " + pin + " reads " + name + ", which is no input of the relation");
    }
    if (!found.empty())
        return found;

    for (const Row &row : table) {
        characteriser::Levels levels;
        for (std::size_t i = 0; i < relation.inputs.size(); ++i)
            levels[relation.inputs[i].name] = row.inputs[i];
        for (std::size_t i = 0; i < relation.outputs.size(); ++i) {
            bool given = characteriser::evaluate(parsed.at(relation.outputs[i].name), levels);
            if (given != row.outputs[i])
                found.push_back(bit_text(relation.inputs, row.inputs) + ": " + relation.outputs[i].name + " is " +
                                (given ? "1" : "0") + " where the relation gives " + (row.outputs[i] ? "1" : "0"));
        }
    }
    return found;
}

}  // namespace gasc::truth
