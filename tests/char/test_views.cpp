#include "harness.hpp"

#include "views.hpp"

#include <cmath>
#include <string>

namespace {

using namespace gasc::characteriser;

const std::string netlist =
    "* gasc_inv_2, extracted by Magic\n"
    ".subckt gasc_inv_2 A Y VGND VNB\n"
    "+ VPB VPWR\n"
    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    ".ends gasc_inv_2\n";

const std::string lef =
    "MACRO gasc_inv_2\n"
    "  CLASS CORE ;\n"
    "  SIZE 1.380 BY 5.440 ;\n"
    "END gasc_inv_2\n";

}  // namespace

TEST(views_netlist_ports) {
    std::vector<std::string> ports = netlist_ports(netlist, "gasc_inv_2", "x.spice");
    CHECK_EQUAL(ports.size(), 6u);
    CHECK_EQUAL(ports[0], "A");
    CHECK_EQUAL(ports[5], "VPWR");
    CHECK_THROWS(netlist_ports(netlist, "gasc_inv_4", "x.spice"), "x.spice: no .subckt gasc_inv_4");
    CHECK_THROWS(netlist_ports(".subckt gasc_inv_2\n", "gasc_inv_2", "x.spice"), "has no ports");
}

TEST(views_lef_area) {
    CHECK(std::abs(lef_area(lef, "gasc_inv_2", "x.lef") - 7.5072) < 1e-9);
    CHECK_THROWS(lef_area(lef, "gasc_inv_4", "x.lef"), "x.lef: no MACRO gasc_inv_4");
    std::string garbled = lef;
    garbled.replace(garbled.find("5.440"), 5, "5.44x");
    CHECK_THROWS(lef_area(garbled, "gasc_inv_2", "x.lef"), "cannot read the SIZE of gasc_inv_2");
    garbled = lef;
    garbled.replace(garbled.find("  SIZE"), 24, "");
    CHECK_THROWS(lef_area(garbled, "gasc_inv_2", "x.lef"), "MACRO gasc_inv_2 has no SIZE");
}
