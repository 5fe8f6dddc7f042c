#include "rules.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

#include "geom.hpp"
#include "stick.hpp"

namespace gasc {

namespace {

// the geometry and writers are drawn for this kit's layers only
const char *known_kits[] = {"sky130"};

}  // namespace

Rules Rules::load(const std::string &path, const std::string &kit) {
    bool known = false;
    for (const char *name : known_kits) known = known || kit == name;
    if (!known) throw InputError(path, 0, "unknown kit '" + kit + "'; the generator draws for sky130 only");

    std::ifstream in(path);
    if (!in) throw InputError(path, 0, "cannot read the rule table");
    Rules rules;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        number++;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::string key, text, extra;
        if (!(words >> key)) continue;
        if (!(words >> text) || (words >> extra)) throw InputError(path, number, "expected 'key value'");
        if (key == "kit") {
            rules.kit_ = text;
            continue;
        }
        if (key == "magic_tech") {
            rules.magic_tech_ = text;
            continue;
        }
        char *end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0') throw InputError(path, number, "value '" + text + "' is not a number");
        if (!rules.values_.emplace(key, value).second) throw InputError(path, number, "rule " + key + " given twice");
    }
    if (rules.kit_ != kit) throw InputError(path, 0, "rule table is for kit '" + rules.kit_ + "', not '" + kit + "'");
    if (rules.magic_tech_.empty()) throw InputError(path, 0, "rule table names no magic_tech");
    return rules;
}

double Rules::value(const std::string &key) const {
    auto found = values_.find(key);
    if (found == values_.end()) throw InputError("rule table", 0, "rule " + key + " is missing");
    return found->second;
}

int Rules::length(const std::string &key) const {
    double units = value(key) * units_per_um;
    long rounded = std::lround(units);
    if (std::fabs(units - rounded) > 1e-6) throw InputError("rule table", 0, "rule " + key + " is off the 0.005 um grid");
    return int(rounded);
}

}  // namespace gasc
