#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace gasc::characteriser {

struct Expression {
    enum class Kind { Constant, Name, Not, And, Or, Xor };
    Kind kind = Kind::Constant;
    bool value = false;
    std::string name;
    std::vector<Expression> operands;
    bool grouped = false;  // written in parentheses
};

// operators: ! and ' (not), & and * (and), | and + (or), ^ (xor)
// parentheses are required wherever ^ meets & or |
Expression parse_expression(const std::string &text);
bool evaluate(const Expression &expression, const std::map<std::string, bool> &levels);
std::vector<std::string> names_in(const Expression &expression);
std::string liberty_text(const Expression &expression);
std::string verilog_text(const Expression &expression);

// the state of a flip-flop or latch, which drives the outputs named here
struct Storage {
    enum class Kind { None, Flop, Latch };
    Kind kind = Kind::None;
    std::string clock;        // a flip-flop's clock, a latch's enable
    bool active_high = true;  // captures on the rising edge, or is transparent while high
    std::string data;
    std::map<std::string, bool> outputs;  // each output pin, and whether it carries the inverted state
};

struct Description {
    std::string name;
    std::vector<std::string> pins;  // as declared
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::map<std::string, std::string> functions;  // output to expression, for outputs without state
    Storage storage;
};

enum class Sense { Positive, Negative, Non };
const char *sense_text(Sense sense);

using Levels = std::map<std::string, bool>;

struct Arc {
    std::string input;
    std::string output;
    Sense sense = Sense::Positive;
    std::vector<Levels> side_states;  // the other inputs, each state one in which the output follows the input
    std::vector<bool> follows;        // for each side state, whether the output rises as the input rises
};

// every input to every output whose function it can switch
std::vector<Arc> arcs_of(const Description &cell);

// the condition that exactly these levels hold, as Liberty's when
std::string state_text(const std::vector<std::string> &order, const Levels &levels);

}  // namespace gasc::characteriser
