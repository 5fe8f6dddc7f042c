#include "liberty.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>

#include "common.hpp"

namespace gasc::characteriser {

const Attribute *Group::attribute(const std::string &name) const {
    for (const Attribute &attribute : attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

std::string Group::value(const std::string &name) const {
    const Attribute *found = attribute(name);
    return found && !found->complex && !found->values.empty() ? found->values[0] : "";
}

const Group *Group::child(const std::string &type, const std::string &name) const {
    for (const Group &group : groups)
        if (group.type == type && (name.empty() || (!group.names.empty() && group.names[0] == name)))
            return &group;
    return nullptr;
}

std::vector<const Group *> Group::children(const std::string &type) const {
    std::vector<const Group *> found;
    for (const Group &group : groups)
        if (group.type == type)
            found.push_back(&group);
    return found;
}

namespace {

enum class Kind { Word, String, Symbol, End };

struct Token {
    Kind kind = Kind::End;
    std::string text;
    int line = 0;
};

class Parser {
public:
    Parser(const std::string &text, const std::string &file) : text(text), file(file) { advance(); }

    Group parse() {
        Group root;
        statements(root, true);
        return root;
    }

private:
    const std::string &text;
    const std::string &file;
    std::size_t at = 0;
    int line = 1;
    Token token;

    [[noreturn]] void refuse(const std::string &reason, int where) const {
        throw Error(file + ":" + std::to_string(where) + ": " + reason);
    }

    bool special(char c) const { return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ','; }

    void skip_blanks() {
        while (at < text.size()) {
            char c = text[at];
            if (c == '\n') {
                ++line;
                ++at;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++at;
            } else if (c == '\\') {
                // a line continuation: the backslash may only have blanks after it
                std::size_t next = at + 1;
                while (next < text.size() && (text[next] == ' ' || text[next] == '\t' || text[next] == '\r'))
                    ++next;
                if (next >= text.size() || text[next] != '\n')
                    refuse("stray backslash", line);
                at = next;
            } else if (c == '/' && at + 1 < text.size() && text[at + 1] == '*') {
                int start = line;
                std::size_t end = text.find("*/", at + 2);
                if (end == std::string::npos)
                    refuse("unterminated comment", start);
                for (std::size_t i = at; i < end; ++i)
                    line += text[i] == '\n';
                at = end + 2;
            } else {
                return;
            }
        }
    }

    void advance() {
        skip_blanks();
        token = Token{};
        token.line = line;
        if (at >= text.size())
            return;
        char c = text[at];
        if (c == '"') {
            std::size_t end = at + 1;
            std::string value;
            while (end < text.size() && text[end] != '"') {
                if (text[end] == '\n')
                    refuse("unterminated string", token.line);
                value += text[end++];
            }
            if (end >= text.size())
                refuse("unterminated string", token.line);
            token.kind = Kind::String;
            token.text = value;
            at = end + 1;
        } else if (special(c)) {
            token.kind = Kind::Symbol;
            token.text = std::string(1, c);
            ++at;
        } else {
            std::size_t end = at;
            while (end < text.size() && !special(text[end]) && text[end] != '"' && text[end] != '\\' &&
                   !std::isspace(static_cast<unsigned char>(text[end])))
                ++end;
            token.kind = Kind::Word;
            token.text = text.substr(at, end - at);
            at = end;
        }
    }

    bool is(const char *symbol) const { return token.kind == Kind::Symbol && token.text == symbol; }

    void expect(const char *symbol) {
        if (!is(symbol))
            refuse(std::string("expected '") + symbol + "'" + found(), token.line);
        advance();
    }

    std::string found() const {
        if (token.kind == Kind::End)
            return " before the end of the file";
        return " at '" + token.text + "'";
    }

    void statements(Group &group, bool top) {
        while (true) {
            if (token.kind == Kind::End) {
                if (!top)
                    refuse("group " + group.type + " is not closed", group.line);
                return;
            }
            if (is("}")) {
                if (top)
                    refuse("unmatched '}'", token.line);
                advance();
                return;
            }
            if (is(";")) {
                advance();
                continue;
            }
            if (token.kind != Kind::Word)
                refuse("expected a name" + found(), token.line);
            statement(group);
        }
    }

    void statement(Group &group) {
        std::string name = token.text;
        int where = token.line;
        advance();

        if (is(":")) {
            advance();
            std::string value;
            while (token.kind == Kind::Word || token.kind == Kind::String) {
                value += (value.empty() ? "" : " ") + token.text;
                advance();
            }
            if (value.empty())
                refuse("attribute " + name + " has no value", where);
            expect(";");
            group.attributes.push_back({name, {value}, false, where});
            return;
        }

        expect("(");
        std::vector<std::string> arguments;
        while (!is(")")) {
            if (token.kind != Kind::Word && token.kind != Kind::String)
                refuse("bad argument of " + name + found(), token.line);
            arguments.push_back(token.text);
            advance();
            if (is(","))
                advance();
            else if (!is(")"))
                refuse("expected ',' or ')' in " + name + found(), token.line);
        }
        advance();

        if (is("{")) {
            advance();
            Group child;
            child.type = name;
            child.names = arguments;
            child.line = where;
            statements(child, false);
            group.groups.push_back(std::move(child));
            return;
        }
        expect(";");
        group.attributes.push_back({name, arguments, true, where});
    }
};

std::vector<double> numbers(const std::vector<std::string> &texts, const std::string &what) {
    std::vector<double> found;
    for (const std::string &text : texts)
        for (const std::string &word : split(text, ", \t\r\n")) {
            double value = 0;
            if (!parse_number(word, value))
                throw Error(what + " holds '" + word + "', which is not a number");
            found.push_back(value);
        }
    if (found.empty())
        throw Error(what + " is empty");
    return found;
}

std::vector<double> index(const Group &group, const std::string &name, const std::string &where) {
    const Attribute *found = group.attribute(name);
    if (!found || !found->complex)
        throw Error(where + " has no " + name);
    std::vector<double> values = numbers(found->values, where + " " + name);
    if (values[0] < 0)
        throw Error(where + " " + name + " starts below zero");
    for (std::size_t i = 1; i < values.size(); ++i)
        if (values[i] <= values[i - 1])
            throw Error(where + " " + name + " does not rise");
    return values;
}

}  // namespace

Group parse_liberty(const std::string &text, const std::string &file) {
    return Parser(text, file).parse();
}

Table read_table(const Group &group, const std::string &where) {
    Table table;
    table.template_name = group.names.empty() ? "" : group.names[0];
    table.index_1 = index(group, "index_1", where);
    table.index_2 = index(group, "index_2", where);
    const Attribute *values = group.attribute("values");
    if (!values || !values->complex)
        throw Error(where + " has no values");
    table.values = numbers(values->values, where + " values");
    if (table.values.size() != table.index_1.size() * table.index_2.size())
        throw Error(where + " has " + std::to_string(table.values.size()) + " values for " +
                    std::to_string(table.index_1.size()) + " by " + std::to_string(table.index_2.size()));
    return table;
}

const Group &library_group(const Group &root, const std::string &file) {
    std::vector<const Group *> found = root.children("library");
    if (found.size() != 1 || root.groups.size() != 1)
        throw Error(file + ": expected one library group");
    return *found[0];
}

const Group &cell_group(const Group &library, const std::string &cell, const std::string &file) {
    const Group *found = library.child("cell", cell);
    if (!found)
        throw Error(file + ": no cell " + cell);
    return *found;
}

Grid kit_grid(const Group &library, const std::string &cell, const std::string &pin, const std::string &file) {
    std::string where = file + ": " + cell;
    if (library.value("time_unit") != "1ns")
        throw Error(file + ": time_unit is not 1ns");
    const Attribute *load_unit = library.attribute("capacitive_load_unit");
    double scale = 0;
    if (!load_unit || load_unit->values.size() != 2 || !parse_number(load_unit->values[0], scale) || scale != 1 ||
        lower(load_unit->values[1]) != "pf")
        throw Error(file + ": capacitive_load_unit is not 1 pf");

    auto timed = [](const Group *candidate) {
        for (const Group *timing : candidate->children("timing"))
            if (timing->child("cell_rise"))
                return true;
        return false;
    };
    const Group &group = cell_group(library, cell, file);
    const Group *chosen = group.child("pin", pin);
    if (!chosen || !timed(chosen)) {
        chosen = nullptr;
        for (const Group *candidate : group.children("pin"))
            if (!chosen && timed(candidate))
                chosen = candidate;
    }
    if (!chosen)
        throw Error(where + " has no cell_rise table");
    where += " pin " + chosen->names.at(0);

    Grid grid;
    for (const Group *timing : chosen->children("timing")) {
        for (const char *kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
            const Group *found = timing->child(kind);
            if (!found)
                continue;
            Table table = read_table(*found, where + " " + kind);
            if (grid.slews.empty()) {
                const Group *shape = nullptr;
                for (const Group *candidate : library.children("lu_table_template"))
                    if (!candidate->names.empty() && candidate->names[0] == table.template_name)
                        shape = candidate;
                if (!shape)
                    throw Error(where + ": no lu_table_template " + table.template_name);
                if (shape->value("variable_1") != "input_net_transition" ||
                    shape->value("variable_2") != "total_output_net_capacitance")
                    throw Error(where + ": template " + table.template_name + " is not over slew and load");
                grid.slews = table.index_1;
                grid.loads = table.index_2;
                grid.settle.assign(table.values.size(), 0);
            }
            if (table.values.size() != grid.settle.size())
                continue;
            double weight = std::string(kind).find("transition") != std::string::npos ? 6 : 1;
            for (std::size_t i = 0; i < table.values.size(); ++i)
                grid.settle[i] = std::max(grid.settle[i], weight * std::fabs(table.values[i]));
        }
    }
    return grid;
}

Grid refined(const Grid &grid, int parts) {
    if (parts < 1)
        throw Error("a grid is cut into one part or more");

    // each new point keeps the original points around it, one where it is itself one
    using Span = std::pair<std::size_t, std::size_t>;
    auto cut = [parts](const std::vector<double> &index, std::vector<Span> &around) {
        std::vector<double> points;
        for (std::size_t k = 0; k + 1 < index.size(); ++k)
            for (int step = 0; step < parts; ++step) {
                points.push_back(index[k] + (index[k + 1] - index[k]) * step / parts);
                around.push_back({k, step == 0 ? k : k + 1});
            }
        points.push_back(index.back());
        around.push_back({index.size() - 1, index.size() - 1});
        return points;
    };
    std::vector<Span> slews, loads;
    Grid finer;
    finer.slews = cut(grid.slews, slews);
    finer.loads = cut(grid.loads, loads);
    for (const Span &slew : slews)
        for (const Span &load : loads) {
            double slowest = 0;
            for (std::size_t a = slew.first; a <= slew.second; ++a)
                for (std::size_t b = load.first; b <= load.second; ++b)
                    slowest = std::max(slowest, grid.settle[a * grid.loads.size() + b]);
            finer.settle.push_back(slowest);
        }
    return finer;
}

}  // namespace gasc::characteriser
