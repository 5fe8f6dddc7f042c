#include "measure.hpp"

#include <regex>

#include "common.hpp"

namespace gasc::characteriser {

std::string measure_name(std::size_t index) { return "m" + std::to_string(index); }
std::string printed_name(std::size_t index) { return "gasc" + std::to_string(index); }

namespace {

std::string described(const std::vector<Expected> &expected, const std::string &digits) {
    std::size_t index = 0;
    try {
        index = std::stoul(digits);
    } catch (const std::exception &) {
        return "measure " + digits;
    }
    return index < expected.size() ? expected[index].what : "unknown measure " + digits;
}

}  // namespace

std::string first_error(const std::string &log) {
    static const std::regex netlist_line(R"(Netlist line no\.\s*\d+:?)");
    static const std::regex error_line(R"(.*\b(error|fatal)\b.*)", std::regex::icase);
    static const std::regex location_line(R"(in line no\..*)");

    std::vector<std::string> lines;
    for (const std::string &raw : split(log, "\n"))
        if (!trim(raw).empty())
            lines.push_back(trim(raw));
    for (std::size_t i = 0; i < lines.size(); ++i) {
        std::string next = i + 1 < lines.size() ? lines[i + 1] : "";
        if (std::regex_match(lines[i], netlist_line))
            return lines[i] + " " + next;
        if (std::regex_match(lines[i], error_line))
            return std::regex_match(next, location_line) ? lines[i] + " " + next : lines[i];
    }
    return "no error line in the log";
}

std::vector<double> read_measures(const std::string &log, const std::vector<Expected> &expected) {
    static const std::regex value_line(R"(gasc(\d+)\s*=\s*(\S+))");
    static const std::regex failed_line(R"(.*\bmeas(?:ure)?\s+\w+\s+m(\d+)\b.*failed!.*)", std::regex::icase);
    static const std::regex measure_error(R"(\s*Error:\s*measure\s+m(\d+)\b.*)", std::regex::icase);
    static const std::regex any_error(R"(\s*(Error|Fatal)\b.*|.*simulation\(s\) aborted.*|.*[Tt]imestep too small.*)");

    std::vector<double> values(expected.size(), 0);
    std::vector<bool> seen(expected.size(), false);
    int number = 0;
    for (const std::string &raw : split(log, "\n")) {
        std::string line = trim(raw);
        ++number;
        std::smatch match;
        if (std::regex_match(line, match, failed_line) || std::regex_match(line, match, measure_error))
            throw Error("failed measure: " + described(expected, match[1]));
        if (std::regex_match(line, match, any_error))
            throw Error("ngspice: " + line);
        if (line.compare(0, 4, "gasc") != 0)
            continue;
        if (!std::regex_match(line, match, value_line))
            throw Error("garbled line " + std::to_string(number) + " of the log: " + line);

        std::size_t index = 0;
        try {
            index = std::stoul(match[1]);
        } catch (const std::exception &) {
            throw Error("garbled line " + std::to_string(number) + " of the log: " + line);
        }
        if (index >= expected.size())
            throw Error("unexpected value " + line);
        if (seen[index])
            throw Error("repeated value: " + expected[index].what);
        if (!parse_number(match[2], values[index]))
            throw Error("'" + std::string(match[2]) + "' is no number: " + expected[index].what);
        seen[index] = true;
    }
    for (std::size_t i = 0; i < expected.size(); ++i)
        if (!seen[i])
            throw Error("missing value: " + expected[i].what);
    return values;
}

}  // namespace gasc::characteriser
