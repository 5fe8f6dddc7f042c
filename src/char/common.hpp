#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace gasc::characteriser {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string read_file(const std::string &path);
void write_file(const std::string &path, const std::string &text);

std::string trim(const std::string &text);
std::vector<std::string> split(const std::string &text, const std::string &separators);
std::string lower(std::string text);

// a whole finite number, or false
bool parse_number(const std::string &text, double &value);

// nine significant digits, as SPICE decks take a number
std::string spice(double value);

// seven significant digits, never in a form that Liberty readers refuse
std::string number_text(double value);

}  // namespace gasc::characteriser
