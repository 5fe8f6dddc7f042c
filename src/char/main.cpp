#include <algorithm>
#include <filesystem>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <thread>

#include "common.hpp"
#include "deck.hpp"
#include "measure.hpp"
#include "models.hpp"
#include "pool.hpp"
#include "sequential.hpp"
#include "sequential_verilog.hpp"
#include "tables.hpp"
#include "verilog.hpp"
#include "views.hpp"
#include "writer.hpp"

using namespace gasc::characteriser;

namespace {

int usage() {
    std::cerr << "usage: gasc_char liberty --corners FILE --models FILE --kit-lib PATTERN --compare KITCELL\n"
                 "                 --netlist FILE --lef FILE (--stick FILE | --kit-cell) --out DIR\n"
                 "                 [--corner NAME] [--work DIR] [--jobs N] [--refine PARTS]\n"
                 "       gasc_char verilog --stick FILE --lib FILE --out FILE\n"
                 "       gasc_char library --corners FILE --corner NAME [--name LIBRARY] --out FILE CELL.lib...\n"
                 "PATTERN holds {corner}, which each corner's name replaces\n";
    return 2;
}

struct Options {
    std::map<std::string, std::string> values;
    std::vector<std::string> files;
    bool kit_cell = false;

    std::string need(const std::string &key) const {
        auto found = values.find(key);
        if (found == values.end())
            throw Error("--" + key + " is missing");
        return found->second;
    }
    std::string get(const std::string &key, const std::string &otherwise) const {
        auto found = values.find(key);
        return found == values.end() ? otherwise : found->second;
    }
};

bool parse_options(int argc, char **argv, Options &options) {
    for (int i = 2; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--kit-cell") {
            options.kit_cell = true;
        } else if (arg.compare(0, 2, "--") == 0) {
            if (i + 1 >= argc)
                return false;
            options.values[arg.substr(2)] = argv[++i];
        } else {
            options.files.push_back(arg);
        }
    }
    return true;
}

// a whole count of one or more
int count_option(const Options &options, const std::string &key, int otherwise) {
    if (!options.values.count(key))
        return otherwise;
    std::string text = options.need(key);
    std::size_t used = 0;
    long value = 0;
    try {
        value = std::stol(text, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (used == 0 || used != text.size() || value < 1 || value > std::numeric_limits<int>::max())
        throw Error("--" + key + " takes a count of 1 or more, not '" + text + "'");
    return static_cast<int>(value);
}

std::string replaced(std::string pattern, const std::string &corner) {
    std::size_t at = pattern.find("{corner}");
    if (at == std::string::npos)
        throw Error("--kit-lib holds no {corner}");
    return pattern.replace(at, 8, corner);
}

// each corner in its own folder, with a share of the jobs, and Liberty only where every corner succeeds
int sequential_cell(const std::vector<SequentialSetup> &setups, const std::string &folder, const std::string &out,
                    double area, const std::string &netlist, const std::string &described, const std::string &compare,
                    unsigned jobs) {
    std::vector<std::string> texts(setups.size());
    std::vector<std::string> errors(setups.size());
    std::vector<std::thread> corners;
    unsigned share = std::max(1u, jobs / static_cast<unsigned>(setups.size()));
    for (std::size_t c = 0; c < setups.size(); ++c)
        corners.emplace_back([&, c]() {
            const SequentialSetup &setup = setups[c];
            try {
                Sequential result = characterise_sequential(setup, folder + "/" + setup.base.corner.name, share);
                std::string origin = netlist + " and " + described + " at " + setup.base.corner.name +
                                     ", on the grid of " + compare + ", in " + std::to_string(result.trials) +
                                     " transients";
                texts[c] = sequential_liberty(setup, result, area, origin);
            } catch (const std::exception &error) {
                errors[c] = error.what();
            }
        });
    for (std::thread &corner : corners)
        corner.join();
    bool failed = false;
    for (std::size_t c = 0; c < setups.size(); ++c)
        if (!errors[c].empty()) {
            std::cerr << "gasc_char: " << setups[c].base.cell.name << " at " << setups[c].base.corner.name << ": "
                      << errors[c] << "\n";
            failed = true;
        }
    for (const SequentialSetup &setup : setups)
        std::filesystem::remove(out + "/" + setup.base.cell.name + "__" + setup.base.corner.name + ".lib");
    if (failed)
        return 1;
    for (std::size_t c = 0; c < setups.size(); ++c)
        write_file(out + "/" + setups[c].base.cell.name + "__" + setups[c].base.corner.name + ".lib", texts[c]);
    return 0;
}

int liberty(const Options &options) {
    int jobs = count_option(options, "jobs", std::max(1u, std::thread::hardware_concurrency()));
    int parts = count_option(options, "refine", 1);
    std::vector<Corner> corners = read_corners(options.need("corners"));
    if (options.values.count("corner")) {
        std::vector<Corner> chosen;
        for (const Corner &corner : corners)
            if (corner.name == options.need("corner"))
                chosen.push_back(corner);
        if (chosen.empty())
            throw Error("no corner " + options.need("corner") + " in " + options.need("corners"));
        corners = chosen;
    }
    if (options.kit_cell == (options.values.count("stick") > 0))
        throw Error("give exactly one of --stick and --kit-cell");

    std::string compare = options.need("compare");
    std::string netlist = options.need("netlist");
    std::string work = options.get("work", "build/char");
    std::string out = options.need("out");
    std::string models = std::filesystem::absolute(options.need("models")).string();
    Description described;
    if (!options.kit_cell)
        described = stick_description(options.need("stick"));
    std::string name = options.kit_cell ? compare : described.name;
    std::vector<std::string> ports = netlist_ports(read_file(netlist), name, netlist);
    double area = lef_area(read_file(options.need("lef")), name, options.need("lef"));

    // one deck and one run folder for each corner
    std::vector<SequentialSetup> sequential;
    std::vector<Setup> setups;
    std::vector<Plan> plans;
    std::vector<Task> tasks;
    std::vector<std::vector<std::size_t>> owned;  // each corner's tasks
    for (const Corner &corner : corners) {
        std::string kit = replaced(options.need("kit-lib"), corner.name);
        Group root = parse_liberty(read_file(kit), kit);
        const Group &library = library_group(root, kit);

        Setup setup;
        setup.cell = options.kit_cell ? liberty_description(library, compare, kit) : described;
        setup.corner = corner;
        setup.ports = ports;
        setup.netlist = std::filesystem::absolute(netlist).string();
        // the process's section of the library in place of .lib, which took ngspice 7 to 10 s a process to
        // read where the section's own files take 0.3 s
        setup.models = models;
        setup.model_text = model_section(models, corner.process);
        for (const std::string &output : setup.cell.outputs)
            setup.grids[output] = refined(kit_grid(library, compare, output, kit), parts);
        if (setup.cell.storage.kind != Storage::Kind::None) {
            sequential.push_back({setup, constraint_grid(library, compare, kit), SearchLimits{}});
            continue;
        }

        // each corner's runs in as many decks as that corner's share of the jobs allows, at least 50 runs a deck
        Plan plan;
        try {
            plan = plan_runs(setup, std::max(1, jobs / static_cast<int>(corners.size())), 50);
        } catch (const Error &error) {
            throw Error(name + " at " + corner.name + ": " + error.what());
        }
        std::string folder = work + "/" + name + "/" + corner.name;
        std::filesystem::remove_all(folder);
        std::vector<std::size_t> mine;
        for (std::size_t p = 0; p < plan.parts.size(); ++p) {
            std::string part = folder + "/part" + std::to_string(p);
            write_file(part + "/deck.sp", plan.parts[p]);
            write_file(part + "/.spiceinit", "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n");
            mine.push_back(tasks.size());
            tasks.push_back({part, "ngspice -b deck.sp > deck.log 2>&1"});
        }
        setups.push_back(setup);
        plans.push_back(std::move(plan));
        owned.push_back(mine);
    }

    if (!sequential.empty())
        return sequential_cell(sequential, work + "/" + name, out, area, netlist, options.kit_cell ? "the kit's Liberty"
                               : options.need("stick"), compare, static_cast<unsigned>(jobs));
    std::vector<int> status = run_all(tasks, jobs);

    std::vector<std::pair<std::string, std::string>> written;
    bool failed = false;
    for (std::size_t c = 0; c < setups.size(); ++c) {
        const Setup &setup = setups[c];
        std::string log = std::filesystem::path(tasks[owned[c].front()].folder).parent_path().string() +
                          "/part*/deck.log";
        try {
            std::string text;
            for (std::size_t t : owned[c]) {
                std::string part = read_file(tasks[t].folder + "/deck.log");
                if (status[t] != 0)
                    throw Error("ngspice failed with status " + std::to_string(status[t]) + " in " +
                                tasks[t].folder + ": " + first_error(part));
                text += part;
            }
            std::vector<double> values = read_measures(text, plans[c].expected);
            Characterised result = assemble(setup, plans[c], values);
            std::string origin = netlist + " and " + (options.kit_cell ? "the kit's Liberty" : options.need("stick")) +
                                 " at " + setup.corner.name + ", on the grid of " + compare;
            written.emplace_back(out + "/" + name + "__" + setup.corner.name + ".lib",
                                 cell_liberty(setup, result, area, origin));
        } catch (const Error &error) {
            std::cerr << "gasc_char: " << name << " at " << setup.corner.name << ": " << error.what() << " (see "
                      << log << ")\n";
            failed = true;
        }
    }

    // a cell that fails at any corner keeps no Liberty at all
    if (failed) {
        for (const Corner &corner : corners)
            std::filesystem::remove(out + "/" + name + "__" + corner.name + ".lib");
        return 1;
    }
    for (const auto &[path, text] : written)
        write_file(path, text);
    return 0;
}

int verilog(const Options &options) {
    std::string stick = options.need("stick");
    std::string lib = options.need("lib");
    Description cell = stick_description(stick);
    Group root = parse_liberty(read_file(lib), lib);
    const Group *group = root.child("cell", cell.name);
    if (!group)
        throw Error(lib + ": no cell " + cell.name);
    if (cell.storage.kind != Storage::Kind::None) {
        write_file(options.need("out"), sequential_verilog_model(cell, *group, stick + " and " + lib));
        return 0;
    }
    std::string text = verilog_model(cell, *group, stick + " and " + lib);
    check_specify(*group, text, options.need("out"));
    write_file(options.need("out"), text);
    return 0;
}

int library(const Options &options) {
    std::string name = options.need("corner");
    Corner chosen;
    for (const Corner &corner : read_corners(options.need("corners")))
        if (corner.name == name)
            chosen = corner;
    if (chosen.name.empty())
        throw Error("no corner " + name + " in " + options.need("corners"));

    std::vector<std::string> cells;
    for (const std::string &file : options.files) {
        std::string ending = "__" + name + ".lib";
        if (file.size() < ending.size() || file.compare(file.size() - ending.size(), ending.size(), ending) != 0)
            throw Error(file + " is not a cell file of corner " + name);
        std::string text = read_file(file);
        Group root = parse_liberty(text, file);
        if (root.groups.size() != 1 || root.groups[0].type != "cell" || !root.attributes.empty())
            throw Error(file + " does not hold exactly one cell group");
        cells.push_back(text);
    }
    std::string text = library_liberty(chosen, options.get("name", "gasc__" + name), cells,
                                       "the cell files of corner " + name);
    parse_liberty(text, options.need("out"));
    write_file(options.need("out"), text);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    if (argc < 2)
        return usage();
    std::string command = argv[1];
    Options options;
    if (!parse_options(argc, argv, options))
        return usage();
    try {
        if (command == "liberty")
            return liberty(options);
        if (command == "verilog")
            return verilog(options);
        if (command == "library")
            return library(options);
    } catch (const std::exception &error) {
        std::cerr << "gasc_char: " << error.what() << "\n";
        return 1;
    }
    return usage();
}
