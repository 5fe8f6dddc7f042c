#pragma once

#include <map>
#include <string>

namespace gasc {

class Rules {
public:
    static Rules load(const std::string &path, const std::string &kit);

    const std::string &kit() const { return kit_; }
    const std::string &magic_tech() const { return magic_tech_; }
    int length(const std::string &key) const;   // database units
    double value(const std::string &key) const; // as written

private:
    std::string kit_;
    std::string magic_tech_;
    std::map<std::string, double> values_;
};

}  // namespace gasc
