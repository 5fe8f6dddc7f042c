#pragma once

#include <string>

#include "layout.hpp"
#include "router.hpp"

namespace gasc {

std::string mag_text(const Layout &layout, const RouteResult &routing, const std::string &magic_tech,
                     const std::string &source);
std::string cdl_text(const Cell &cell, const std::string &source);
std::string site_lef_text(const Template &grid);

// supply ports in the order every view lists them, after the signal ports
std::vector<std::string> supply_ports(const Cell &cell);

}  // namespace gasc
