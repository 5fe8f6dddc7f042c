#include "harness.hpp"

#include "measure.hpp"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace {

using gasc::characteriser::first_error;

std::string root() {
    std::string here = __FILE__;
    return here.substr(0, here.rfind("tests/char/"));
}

const std::string scratch = "build/tests/char";

struct Outcome {
    int status = 0;
    std::string message;
};

// gasc_char liberty on the committed gasc_inv_2 at tt, with the given netlist and extra options
Outcome characterise(const std::string &netlist, const std::string &extra) {
    std::filesystem::remove_all(root() + scratch);
    std::filesystem::create_directories(root() + scratch);
    const char *kit = std::getenv("PDK_ROOT");
    std::string pdk = kit ? kit : "";
    std::string command = "cd '" + root() + "' && build/bin/gasc_char liberty --corners signoff/gasc.limits.toml" +
                          " --models " + pdk + "/sky130A/libs.tech/combined/sky130.lib.spice" + " --kit-lib '" + pdk +
                          "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib'" +
                          " --compare sky130_fd_sc_hd__inv_2 --netlist " + netlist +
                          " --stick cells/gasc_inv_2/gasc_inv_2.stick --lef cells/gasc_inv_2/gasc_inv_2.lef" +
                          " --corner tt_025C_1v80 --out " + scratch + "/out --work " + scratch + "/work " + extra +
                          " 2>" + scratch + "/stderr";
    int status = std::system(command.c_str());
    Outcome outcome;
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::ifstream file(root() + scratch + "/stderr");
    std::ostringstream text;
    text << file.rdbuf();
    outcome.message = text.str();
    return outcome;
}

bool contains(const std::string &text, const std::string &part) { return text.find(part) != std::string::npos; }

const std::string formula_log =
    "Netlist line no. 4:\n"
    " Misplaced operator\n"
    "Netlist line no. 4:\n"
    " Formula() error.\n"
    "\n"
    "ERROR: fatal error in ngspice, exit(1)\n"
    "\n"
    "Note: Compatibility modes selected: hs a\n"
    "\n"
    "Circuit: * gasc_char: gasc_inv_2 at tt_025c_1v80\n"
    "option SCALE: Scale is set to 1e-06 for instance and model parameters\n";

const std::string subckt_log =
    "Error: unknown subckt: xcell.x0 n_vgnd n_a n_y n_vnb xcell.sky130_fd_pr__nfet_01v9\n"
    "    in line no. 3 from file \"cell.spice\"\n"
    "    Simulation interrupted due to error!\n"
    "\n"
    "Error: incomplete or empty netlist\n"
    "Note: Compatibility modes selected: hs a\n";

}  // namespace

TEST(main_first_error_of_log) {
    CHECK_EQUAL(first_error(formula_log), "Netlist line no. 4: Misplaced operator");
    CHECK_EQUAL(first_error(subckt_log),
                "Error: unknown subckt: xcell.x0 n_vgnd n_a n_y n_vnb xcell.sky130_fd_pr__nfet_01v9 "
                "in line no. 3 from file \"cell.spice\"");
    CHECK_EQUAL(first_error("Note: Compatibility modes selected: hs a\nfatal: no memory\n"), "fatal: no memory");
    CHECK_EQUAL(first_error("Note: Compatibility modes selected: hs a\n"), "no error line in the log");
    CHECK_EQUAL(first_error(""), "no error line in the log");
}

TEST(main_jobs_below_one_refused) {
    for (const char *jobs : {"0", "-1", "-0", "2x", "1.5", "99999999999", "''"}) {
        Outcome outcome = characterise("build/extracted/no_such_cell.spice", std::string("--jobs ") + jobs);
        CHECK(outcome.status == 1);
        CHECK(contains(outcome.message, "--jobs takes a count of 1 or more"));
        CHECK(!std::filesystem::exists(root() + scratch + "/out"));
        CHECK(!std::filesystem::exists(root() + scratch + "/work"));
    }
    Outcome outcome = characterise("build/extracted/no_such_cell.spice", "--jobs 2 --refine 0");
    CHECK(outcome.status == 1);
    CHECK(contains(outcome.message, "--refine takes a count of 1 or more, not '0'"));
    CHECK(!std::filesystem::exists(root() + scratch + "/work"));
}

TEST(main_garbled_netlist_names_first_error) {
    Outcome outcome = characterise("tests/cases/char/gasc_inv_2_garbled.spice", "--jobs 1");
    CHECK(outcome.status == 1);
    CHECK(contains(outcome.message, "ngspice failed with status"));
    CHECK(contains(outcome.message, "Netlist line no. 4: Misplaced operator"));
    CHECK(!contains(outcome.message, "Compatibility"));
    CHECK(!std::filesystem::exists(root() + scratch + "/out/gasc_inv_2__tt_025C_1v80.lib"));
}
