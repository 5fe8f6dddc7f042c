#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace gasc::truth {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Term {
    std::string name;
    int weight = 1;  // signed
};

// a linear relation between bits, inputs on the left and outputs on the right, as "x + y - z = 2c - s"
struct Relation {
    std::string text;
    std::vector<Term> inputs;
    std::vector<Term> outputs;
};

Relation parse_relation(const std::string &text);

struct Row {
    std::vector<bool> inputs;   // in the relation's order
    std::vector<bool> outputs;
};

// every input vector, the first input as the most significant bit, with the one output vector that
// meets the relation; a vector that none or several meet is refused
std::vector<Row> truth_table(const Relation &relation);

std::string table_text(const Relation &relation, const std::vector<Row> &table);

// output pin to expression, as a stick file, a Liberty cell or a Verilog model states them
std::map<std::string, std::string> functions_of(const std::string &path);

// one line for each vector and output where the functions differ from the table; empty when they agree
std::vector<std::string> differences(const Relation &relation, const std::vector<Row> &table,
                                     const std::map<std::string, std::string> &functions);

}  // namespace gasc::truth
