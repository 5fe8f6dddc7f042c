#pragma once

#include <string>
#include <vector>

#include "corners.hpp"
#include "tables.hpp"

namespace gasc::characteriser {

// one cell group, led by a comment line that says it is generated and from what
std::string cell_liberty(const Setup &setup, const Characterised &result, double area, const std::string &origin);

// the library group around cell groups of this corner: conditions, units, thresholds and the templates they use
std::string library_liberty(const Corner &corner, const std::string &name, const std::vector<std::string> &cells,
                            const std::string &origin);

}  // namespace gasc::characteriser
