#include "common.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace gasc::characteriser {

std::string read_file(const std::string &path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_file(const std::string &path, const std::string &text) {
    std::filesystem::path where(path);
    if (where.has_parent_path())
        std::filesystem::create_directories(where.parent_path());
    std::string partial = path + ".partial";
    {
        std::ofstream out(partial, std::ios::binary);
        out << text;
        if (!out)
            throw Error("cannot write " + path);
    }
    std::filesystem::rename(partial, path);
}

std::string trim(const std::string &text) {
    const char *blanks = " \t\r\n\f\v";
    std::size_t first = text.find_first_not_of(blanks);
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(blanks) - first + 1);
}

std::vector<std::string> split(const std::string &text, const std::string &separators) {
    std::vector<std::string> words;
    std::size_t at = text.find_first_not_of(separators);
    while (at != std::string::npos) {
        std::size_t end = text.find_first_of(separators, at);
        words.push_back(text.substr(at, end - at));
        at = text.find_first_not_of(separators, end);
    }
    return words;
}

std::string lower(std::string text) {
    for (char &c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool parse_number(const std::string &text, double &value) {
    if (text.empty() || std::isspace(static_cast<unsigned char>(text[0])))
        return false;
    char *end = nullptr;
    errno = 0;
    double found = std::strtod(text.c_str(), &end);
    if (errno != 0 || end != text.c_str() + text.size() || !std::isfinite(found))
        return false;
    value = found;
    return true;
}

std::string spice(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

std::string number_text(double value) {
    if (value == 0)
        return "0";
    char buffer[40];
    double size = std::fabs(value);
    if (size >= 1e-4 && size < 1e6)
        std::snprintf(buffer, sizeof buffer, "%.7g", value);
    else
        std::snprintf(buffer, sizeof buffer, "%.6e", value);
    return buffer;
}

}  // namespace gasc::characteriser
