#pragma once

#include <string>
#include <vector>

#include "liberty.hpp"
#include "logic.hpp"

namespace gasc::characteriser {

// the ports of .subckt CELL, in order
std::vector<std::string> netlist_ports(const std::string &text, const std::string &cell, const std::string &file);

// um2, from SIZE in the cell's MACRO
double lef_area(const std::string &text, const std::string &cell, const std::string &file);

// pins and functions from a stick file
Description stick_description(const std::string &path);

// pins and functions of a kit cell, from the kit's own Liberty
Description liberty_description(const Group &library, const std::string &cell, const std::string &file);

}  // namespace gasc::characteriser
