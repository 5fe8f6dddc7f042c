#pragma once

#include <string>
#include <vector>

namespace gasc::characteriser {

struct Attribute {
    std::string name;
    std::vector<std::string> values;  // one for a simple attribute, the arguments of a complex one
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;
    std::vector<std::string> names;
    int line = 0;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;

    const Attribute *attribute(const std::string &name) const;
    std::string value(const std::string &name) const;  // a simple attribute, or ""
    const Group *child(const std::string &type, const std::string &name = "") const;
    std::vector<const Group *> children(const std::string &type) const;
};

// the statements of the text, as the groups and attributes of an unnamed root
Group parse_liberty(const std::string &text, const std::string &file);

struct Table {
    std::string template_name;
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<double> values;  // index_1 major

    double at(std::size_t first, std::size_t second) const { return values[first * index_2.size() + second]; }
};

// a two-axis table group, which where names in errors
Table read_table(const Group &group, const std::string &where);

struct Grid {
    std::vector<double> slews;   // ns, 20 to 80%
    std::vector<double> loads;   // pF
    std::vector<double> settle;  // ns at each point: the kit cell's slowest delay, or six of its transitions if longer
};

const Group &library_group(const Group &root, const std::string &file);
const Group &cell_group(const Group &library, const std::string &cell, const std::string &file);

// the grid of the cell_rise table of one output (or of the first output with one), with the library's units checked
Grid kit_grid(const Group &library, const std::string &cell, const std::string &pin, const std::string &file);

// the grid with each interval cut into parts equal steps, where a new point settles as slowly as its slowest neighbour
Grid refined(const Grid &grid, int parts);

}  // namespace gasc::characteriser
