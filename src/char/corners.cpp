#include "corners.hpp"

#include <regex>

#include "common.hpp"

namespace gasc::characteriser {

namespace {

std::string without_comment(const std::string &line) {
    bool quoted = false;
    for (std::size_t i = 0; i < line.size(); ++i) {
        if (line[i] == '"')
            quoted = !quoted;
        else if (line[i] == '#' && !quoted)
            return line.substr(0, i);
    }
    return line;
}

int depth_change(const std::string &text) {
    int depth = 0;
    bool quoted = false;
    for (char c : text) {
        if (c == '"')
            quoted = !quoted;
        else if (!quoted && (c == '[' || c == '{'))
            ++depth;
        else if (!quoted && (c == ']' || c == '}'))
            --depth;
    }
    return depth;
}

}  // namespace

std::vector<Corner> parse_corners(const std::string &text, const std::string &file) {
    static const std::regex header(R"(\[\[?\s*[A-Za-z_][A-Za-z0-9_.]*\s*\]\]?)");
    static const std::regex quoted(R"re("([^"\\]*)")re");

    std::vector<Corner> corners;
    std::vector<int> starts;
    std::vector<std::vector<std::string>> given;
    bool inside = false;
    int open = 0;
    int number = 0;
    std::size_t at = 0;
    while (at <= text.size()) {
        std::size_t end = text.find('\n', at);
        if (end == std::string::npos)
            end = text.size();
        std::string line = trim(without_comment(text.substr(at, end - at)));
        at = end + 1;
        ++number;
        std::string where = file + ":" + std::to_string(number) + ": ";

        if (open > 0) {
            open += depth_change(line);
            continue;
        }
        if (line.empty())
            continue;
        if (std::regex_match(line, header)) {
            inside = line == "[[corner]]";
            if (inside) {
                corners.emplace_back();
                starts.push_back(number);
                given.emplace_back();
            }
            continue;
        }

        std::size_t equals = line.find('=');
        if (equals == std::string::npos)
            throw Error(where + "expected KEY = VALUE");
        std::string key = trim(line.substr(0, equals));
        std::string value = trim(line.substr(equals + 1));
        open = depth_change(value);
        if (!inside)
            continue;

        Corner &corner = corners.back();
        std::smatch match;
        if (key == "name" || key == "process") {
            if (!std::regex_match(value, match, quoted))
                throw Error(where + key + " is not a quoted string");
            (key == "name" ? corner.name : corner.process) = match[1];
        } else if (key == "vdd" || key == "temp") {
            double figure = 0;
            if (!parse_number(value, figure))
                throw Error(where + key + " is not a number");
            (key == "vdd" ? corner.vdd : corner.temperature) = figure;
        } else {
            continue;
        }
        given.back().push_back(key);
    }

    if (corners.empty())
        throw Error(file + ": no [[corner]] table");
    for (std::size_t i = 0; i < corners.size(); ++i)
        for (const char *key : {"name", "process", "vdd", "temp"}) {
            bool found = false;
            for (const std::string &seen : given[i])
                found = found || seen == key;
            if (!found)
                throw Error(file + ":" + std::to_string(starts[i]) + ": corner has no " + key);
        }
    return corners;
}

std::vector<Corner> read_corners(const std::string &path) {
    return parse_corners(read_file(path), path);
}

}  // namespace gasc::characteriser
