#pragma once

#include <string>
#include <vector>

namespace gasc::characteriser {

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temperature = 0;
};

// the [[corner]] tables of a signoff limits file
std::vector<Corner> parse_corners(const std::string &text, const std::string &file);
std::vector<Corner> read_corners(const std::string &path);

}  // namespace gasc::characteriser
