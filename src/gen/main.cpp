#include <ctime>
#include <cstdio>
#include <iostream>
#include <string>

#include "generate.hpp"

using namespace gasc;

namespace {

int usage() {
    std::cerr << "usage: gasc_gen --kit KIT --rules FILE STICK --mag OUT.mag --cdl OUT.cdl [--stats OUT]\n"
                 "       gasc_gen --kit KIT --rules FILE --site OUT.lef\n";
    return 2;
}

// the router's effort, written whether the cell routed or not; the CPU time is a measurement and no limit
void write_stats(const std::string &path, const GenerateStats &stats, const Generated *generated, std::clock_t start) {
    double seconds = double(std::clock() - start) / CLOCKS_PER_SEC;
    std::string text = "routed " + std::string(generated ? "yes" : "no") + "\n";
    text += "iterations " + std::to_string(stats.iterations) + "\n";
    text += "plans " + std::to_string(stats.plans) + "\n";
    text += "spare_columns " + std::to_string(stats.spare_columns) + "\n";
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "cpu_s %.2f\n", seconds);
    text += buffer;
    if (generated) {
        std::vector<Rect> metal;
        for (const Shape &wire : generated->routing.wires)
            if (wire.layer == Layer::Metal1) metal.push_back(wire.rect);
        std::snprintf(buffer, sizeof buffer, "metal1_um2 %.4f\n",
                      double(union_area(metal)) / (double(units_per_um) * units_per_um));
        text += buffer;
    }
    write_file(path, text);
}

}  // namespace

int main(int argc, char **argv) {
    std::clock_t start = std::clock();
    std::string kit, rules_path, stick, mag, cdl, site, stats_path;
    for (int i = 1; i < argc; i++) {
        std::string arg = argv[i];
        auto value = [&](std::string &into) {
            if (i + 1 >= argc) return false;
            into = argv[++i];
            return true;
        };
        bool ok = true;
        if (arg == "--kit") ok = value(kit);
        else if (arg == "--rules") ok = value(rules_path);
        else if (arg == "--mag") ok = value(mag);
        else if (arg == "--cdl") ok = value(cdl);
        else if (arg == "--site") ok = value(site);
        else if (arg == "--stats") ok = value(stats_path);
        else if (!arg.empty() && arg[0] != '-' && stick.empty()) stick = arg;
        else ok = false;
        if (!ok) return usage();
    }
    if (kit.empty() || rules_path.empty()) return usage();
    if (site.empty() && (stick.empty() || mag.empty() || cdl.empty())) return usage();

    GenerateStats stats;
    auto record = [&](const Generated *generated) {
        if (!stats_path.empty()) write_stats(stats_path, stats, generated, start);
    };
    try {
        Rules rules = Rules::load(rules_path, kit);
        if (!site.empty()) {
            write_file(site, site_lef_text(Template{}));
            return 0;
        }
        Generated generated = generate(stick, rules, {}, &stats);
        write_files({{mag, generated.mag}, {cdl, generated.cdl}});
        record(&generated);
    } catch (const RouteError &error) {
        std::cerr << error.what() << "\n";
        record(nullptr);
        return 1;
    } catch (const InputError &error) {
        std::cerr << error.what() << "\n";
        record(nullptr);
        return 1;
    } catch (const std::exception &error) {
        std::cerr << "gasc_gen: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
