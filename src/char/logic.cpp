#include "logic.hpp"

#include <algorithm>
#include <cctype>

#include "common.hpp"

namespace gasc::characteriser {

namespace {

class ExpressionParser {
public:
    explicit ExpressionParser(const std::string &text) : text(text) {}

    Expression parse() {
        Expression found = alternatives();
        skip();
        if (at != text.size())
            refuse("unexpected '" + text.substr(at, 1) + "'");
        return found;
    }

private:
    const std::string &text;
    std::size_t at = 0;

    [[noreturn]] void refuse(const std::string &reason) const {
        throw Error("function '" + text + "': " + reason);
    }

    void skip() {
        while (at < text.size() && std::isspace(static_cast<unsigned char>(text[at])))
            ++at;
    }

    bool take(const char *symbols) {
        skip();
        if (at < text.size() && std::string(symbols).find(text[at]) != std::string::npos) {
            ++at;
            return true;
        }
        return false;
    }

    bool next_is(const char *symbols) {
        skip();
        return at < text.size() && std::string(symbols).find(text[at]) != std::string::npos;
    }

    Expression chain(Expression::Kind kind, Expression first, const char *symbols, Expression (ExpressionParser::*part)()) {
        if (!next_is(symbols))
            return first;
        Expression whole;
        whole.kind = kind;
        whole.operands.push_back(std::move(first));
        while (take(symbols))
            whole.operands.push_back((this->*part)());
        return whole;
    }

    static bool bare(const Expression &whole, Expression::Kind kind) {
        return std::any_of(whole.operands.begin(), whole.operands.end(),
                           [&](const Expression &operand) { return operand.kind == kind && !operand.grouped; });
    }

    Expression alternatives() {
        Expression whole = chain(Expression::Kind::Or, exclusive(), "|+", &ExpressionParser::exclusive);
        if (whole.kind == Expression::Kind::Or && bare(whole, Expression::Kind::Xor))
            refuse("write parentheses where ^ meets & or |");
        return whole;
    }

    Expression exclusive() {
        Expression whole = chain(Expression::Kind::Xor, product(), "^", &ExpressionParser::product);
        if (whole.kind == Expression::Kind::Xor && bare(whole, Expression::Kind::And))
            refuse("write parentheses where ^ meets & or |");
        return whole;
    }

    Expression product() { return chain(Expression::Kind::And, factor(), "&*", &ExpressionParser::factor); }

    Expression factor() {
        Expression found;
        if (take("!")) {
            found.kind = Expression::Kind::Not;
            found.operands.push_back(factor());
        } else if (take("(")) {
            found = alternatives();
            if (!take(")"))
                refuse("missing ')'");
            found.grouped = true;
        } else {
            skip();
            std::size_t start = at;
            while (at < text.size() && (std::isalnum(static_cast<unsigned char>(text[at])) || text[at] == '_'))
                ++at;
            if (start == at)
                refuse(at < text.size() ? "unexpected '" + text.substr(at, 1) + "'" : "ends early");
            std::string word = text.substr(start, at - start);
            if (word == "0" || word == "1") {
                found.value = word == "1";
            } else if (std::isalpha(static_cast<unsigned char>(word[0]))) {
                found.kind = Expression::Kind::Name;
                found.name = word;
            } else {
                refuse("bad name '" + word + "'");
            }
        }
        while (take("'")) {
            Expression inverted;
            inverted.kind = Expression::Kind::Not;
            inverted.operands.push_back(std::move(found));
            found = std::move(inverted);
        }
        return found;
    }
};

void collect(const Expression &expression, std::vector<std::string> &names) {
    if (expression.kind == Expression::Kind::Name &&
        std::find(names.begin(), names.end(), expression.name) == names.end())
        names.push_back(expression.name);
    for (const Expression &operand : expression.operands)
        collect(operand, names);
}

std::string written(const Expression &expression, bool verilog, bool top) {
    using Kind = Expression::Kind;
    switch (expression.kind) {
    case Kind::Constant:
        return verilog ? (expression.value ? "1'b1" : "1'b0") : (expression.value ? "1" : "0");
    case Kind::Name:
        return expression.name;
    case Kind::Not: {
        const Expression &inner = expression.operands[0];
        return std::string(verilog ? "~" : "!") + written(inner, verilog, false);
    }
    default:
        break;
    }
    const char *symbol = expression.kind == Kind::And ? "&" : expression.kind == Kind::Or ? "|" : "^";
    std::string text;
    for (const Expression &operand : expression.operands)
        text += (text.empty() ? "" : symbol) + written(operand, verilog, false);
    return top ? text : "(" + text + ")";
}

}  // namespace

Expression parse_expression(const std::string &text) {
    return ExpressionParser(text).parse();
}

bool evaluate(const Expression &expression, const std::map<std::string, bool> &levels) {
    using Kind = Expression::Kind;
    switch (expression.kind) {
    case Kind::Constant:
        return expression.value;
    case Kind::Name: {
        auto found = levels.find(expression.name);
        if (found == levels.end())
            throw Error("no level for " + expression.name);
        return found->second;
    }
    case Kind::Not:
        return !evaluate(expression.operands[0], levels);
    case Kind::And:
        return std::all_of(expression.operands.begin(), expression.operands.end(),
                           [&](const Expression &operand) { return evaluate(operand, levels); });
    case Kind::Or:
        return std::any_of(expression.operands.begin(), expression.operands.end(),
                           [&](const Expression &operand) { return evaluate(operand, levels); });
    case Kind::Xor: {
        bool odd = false;
        for (const Expression &operand : expression.operands)
            odd = odd != evaluate(operand, levels);
        return odd;
    }
    }
    return false;
}

std::vector<std::string> names_in(const Expression &expression) {
    std::vector<std::string> names;
    collect(expression, names);
    return names;
}

std::string liberty_text(const Expression &expression) { return written(expression, false, true); }
std::string verilog_text(const Expression &expression) { return written(expression, true, true); }

const char *sense_text(Sense sense) {
    switch (sense) {
    case Sense::Positive:
        return "positive_unate";
    case Sense::Negative:
        return "negative_unate";
    default:
        return "non_unate";
    }
}

std::vector<Arc> arcs_of(const Description &cell) {
    std::vector<Arc> arcs;
    for (const std::string &output : cell.outputs) {
        auto function = cell.functions.find(output);
        if (function == cell.functions.end())
            throw Error("output " + output + " has no function");
        Expression expression = parse_expression(function->second);
        for (const std::string &name : names_in(expression))
            if (std::find(cell.inputs.begin(), cell.inputs.end(), name) == cell.inputs.end())
                throw Error("the function of " + output + " reads " + name + ", which is no input");

        for (const std::string &input : cell.inputs) {
            std::vector<std::string> others;
            for (const std::string &other : cell.inputs)
                if (other != input)
                    others.push_back(other);
            if (others.size() > 16)
                throw Error("too many inputs to enumerate");

            Arc arc{input, output, Sense::Positive, {}, {}};
            bool rising = false;
            bool falling = false;
            for (unsigned long code = 0; code < (1ul << others.size()); ++code) {
                Levels levels;
                for (std::size_t bit = 0; bit < others.size(); ++bit)
                    levels[others[bit]] = (code >> (others.size() - 1 - bit)) & 1;
                levels[input] = false;
                bool low = evaluate(expression, levels);
                levels[input] = true;
                bool high = evaluate(expression, levels);
                if (low == high)
                    continue;
                levels.erase(input);
                arc.side_states.push_back(levels);
                arc.follows.push_back(high);
                (high ? rising : falling) = true;
            }
            if (arc.side_states.empty())
                continue;
            arc.sense = rising && falling ? Sense::Non : rising ? Sense::Positive : Sense::Negative;
            arcs.push_back(std::move(arc));
        }
    }
    return arcs;
}

std::string state_text(const std::vector<std::string> &order, const Levels &levels) {
    std::string text;
    for (const std::string &name : order) {
        auto found = levels.find(name);
        if (found == levels.end())
            continue;
        text += (text.empty() ? "" : "&") + std::string(found->second ? "" : "!") + name;
    }
    return text.empty() ? "1" : text;
}

}  // namespace gasc::characteriser
