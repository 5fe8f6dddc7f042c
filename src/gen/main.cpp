#include <iostream>
#include <string>

#include "generate.hpp"

using namespace gasc;

namespace {

int usage() {
    std::cerr << "usage: gasc_gen --kit KIT --rules FILE STICK --mag OUT.mag --cdl OUT.cdl\n"
                 "       gasc_gen --kit KIT --rules FILE --site OUT.lef\n";
    return 2;
}

}  // namespace

int main(int argc, char **argv) {
    std::string kit, rules_path, stick, mag, cdl, site;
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
        else if (!arg.empty() && arg[0] != '-' && stick.empty()) stick = arg;
        else ok = false;
        if (!ok) return usage();
    }
    if (kit.empty() || rules_path.empty()) return usage();
    if (site.empty() && (stick.empty() || mag.empty() || cdl.empty())) return usage();

    try {
        Rules rules = Rules::load(rules_path, kit);
        if (!site.empty()) {
            write_file(site, site_lef_text(Template{}));
            return 0;
        }
        Generated generated = generate(stick, rules);
        write_files({{mag, generated.mag}, {cdl, generated.cdl}});
    } catch (const RouteError &error) {
        std::cerr << error.what() << "\n";
        return 1;
    } catch (const InputError &error) {
        std::cerr << error.what() << "\n";
        return 1;
    } catch (const std::exception &error) {
        std::cerr << "gasc_gen: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
