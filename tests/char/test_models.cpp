#include "harness.hpp"

#include "models.hpp"

#include <string>

namespace {

using namespace gasc::characteriser;

const std::string library =
    "* two corners\n"
    ".lib tt\n"
    ".param corner_factor=1\n"
    "\n"
    ".include continuous/parameters_tt.spice\n"
    ".inc \"/abs/models_fet.spice\"\n"
    ".lib ../other.lib.spice mos_tt\n"
    ".endl tt\n"
    "\n"
    ".lib ss\n"
    ".include continuous/parameters_ss.spice\n"
    ".endl\n";

}  // namespace

TEST(models_section_paths_made_absolute) {
    std::string tt = model_section(library, "/kit/combined/sky130.lib.spice", "tt");
    CHECK_EQUAL(tt, std::string(".param corner_factor=1\n"
                                "\n"
                                ".include \"/kit/combined/continuous/parameters_tt.spice\"\n"
                                ".include \"/abs/models_fet.spice\"\n"
                                ".lib \"/kit/other.lib.spice\" mos_tt\n"));
    std::string ss = model_section(library, "/kit/combined/sky130.lib.spice", "SS");
    CHECK_EQUAL(ss, std::string(".include \"/kit/combined/continuous/parameters_ss.spice\"\n"));
}

TEST(models_section_missing_or_garbled) {
    CHECK_THROWS(model_section(library, "/kit/x.lib.spice", "ff"), "/kit/x.lib.spice: no section ff");
    CHECK_THROWS(model_section(".lib tt\n.include a.spice\n", "/kit/x.lib.spice", "tt"), "section tt has no .endl");
    CHECK_THROWS(model_section(".lib tt\n.include\n.endl tt\n", "/kit/x.lib.spice", "tt"),
                 "/kit/x.lib.spice:2: an include needs exactly one path");
    CHECK_THROWS(model_section(".lib tt\n.lib other.spice\n.endl\n", "/kit/x.lib.spice", "tt"),
                 "/kit/x.lib.spice:2: a library reference needs a path and a section");
    CHECK_THROWS(model_section(".lib tt\n.endl ss\n", "/kit/x.lib.spice", "tt"), "section tt ends with .endl ss");
    CHECK_THROWS(model_section("/nonexistent/nokit.lib.spice", "tt"), "cannot read /nonexistent/nokit.lib.spice");
}

// a reference to a section from another library is no section start
TEST(models_section_reference_not_start) {
    std::string text = ".lib other.spice tt\n.lib tt\nR1 a b 1\n.endl\n";
    CHECK_EQUAL(model_section(text, "/kit/x.lib.spice", "tt"), std::string("R1 a b 1\n"));
}
