#include "stick.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace gasc {

int Cell::positions() const {
    std::size_t longest = 0;
    for (const Strip &strip : strips)
        longest = std::max(longest, strip.tokens.size());
    return static_cast<int>(longest);
}

int Cell::width_sites() const {
    if (kind != CellKind::Logic)
        return sites;
    return (positions() + 1) / 2;
}

bool Cell::is_port(const std::string &net) const {
    for (const Port &port : ports)
        if (port.name == net)
            return true;
    return false;
}

bool is_supply(const std::string &net) {
    return net == "VPWR" || net == "VGND" || net == "VPB" || net == "VNB";
}

namespace {

const char *const blanks = " \t\r\f\v";

std::vector<std::string> split(const std::string &text) {
    std::vector<std::string> words;
    std::size_t at = text.find_first_not_of(blanks);
    while (at != std::string::npos) {
        std::size_t end = text.find_first_of(blanks, at);
        words.push_back(text.substr(at, end - at));
        at = text.find_first_not_of(blanks, end);
    }
    return words;
}

std::string trim(const std::string &text) {
    std::size_t first = text.find_first_not_of(blanks);
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(blanks);
    return text.substr(first, last - first + 1);
}

bool is_digit(char c) { return c >= '0' && c <= '9'; }
bool is_lower(char c) { return c >= 'a' && c <= 'z'; }
bool is_letter(char c) { return is_lower(c) || (c >= 'A' && c <= 'Z'); }

bool all_digits(const std::string &text) {
    return !text.empty() && std::all_of(text.begin(), text.end(), is_digit);
}

bool is_cell_name(const std::string &name) {
    if (name.size() <= 5 || name.compare(0, 5, "gasc_") != 0)
        return false;
    return std::all_of(name.begin(), name.end(),
                       [](char c) { return is_lower(c) || is_digit(c) || c == '_'; });
}

bool is_net_name(const std::string &name) {
    if (name.empty() || !is_letter(name[0]))
        return false;
    return std::all_of(name.begin(), name.end(),
                       [](char c) { return is_letter(c) || is_digit(c) || c == '_'; });
}

// small whole numbers (sites); -1 when the text is not one
int parse_count(const std::string &text) {
    if (!all_digits(text) || text.size() > 6)
        return -1;
    return std::stoi(text);
}

enum class WidthText { Good, NotNumber, OffGrid };

// exact decimal um to 0.005 um units, without going through floating point
WidthText parse_width(const std::string &text, long long &units) {
    std::size_t point = text.find('.');
    std::string whole = text.substr(0, point);
    std::string fraction = point == std::string::npos ? "" : text.substr(point + 1);
    if (!all_digits(whole))
        return WidthText::NotNumber;
    if (point != std::string::npos && !all_digits(fraction))
        return WidthText::NotNumber;

    // anything past a metre is too wide anyway
    long long um = whole.size() > 6 ? 1000000 : std::stoll(whole);
    long long milli = um * 1000;
    for (std::size_t i = 0; i < fraction.size(); ++i) {
        int digit = fraction[i] - '0';
        if (i < 3)
            milli += digit * (i == 0 ? 100 : i == 1 ? 10 : 1);
        else if (digit != 0)
            return WidthText::OffGrid;
    }
    if (milli % 5 != 0)
        return WidthText::OffGrid;
    units = milli / 5;
    return WidthText::Good;
}

std::string format_um(long long units) {
    long long milli = units * 5;
    std::string fraction = std::to_string(milli % 1000);
    fraction.insert(0, 3 - fraction.size(), '0');
    if (fraction.back() == '0')
        fraction.pop_back();
    return std::to_string(milli / 1000) + "." + fraction;
}

std::string strip_label(const Strip &strip) {
    return std::string("strip ") + strip.type + " " + std::to_string(strip.row);
}

class Reader {
public:
    Reader(const std::string &file, const Limits &limits) : limits(limits) { cell.file = file; }

    Cell read(const std::string &text) {
        std::istringstream lines(text);
        std::string raw;
        int number = 0;
        while (std::getline(lines, raw)) {
            ++number;
            std::string body = raw.substr(0, raw.find('#'));
            std::vector<std::string> words = split(body);
            if (!words.empty())
                statement(number, body, words);
        }

        if (cell_line == 0)
            refuse(std::max(number, 1), "missing cell statement");
        if (cell.kind != CellKind::Logic) {
            check_special();
            return cell;
        }
        if (cell.strips.empty())
            refuse(cell_line, "cell " + cell.name + " has no strip");

        check_functions();
        for (std::size_t i = 0; i < cell.strips.size(); ++i)
            check_strip(i);
        check_pins();
        check_connected();
        return cell;
    }

private:
    Cell cell;
    const Limits &limits;
    int cell_line = 0;
    int special_line = 0;
    std::map<std::string, int> net_lines;
    std::vector<std::vector<int>> token_lines;  // per strip, the line holding each position

    [[noreturn]] void refuse(int line, const std::string &reason) const {
        throw InputError(cell.file, line, reason);
    }

    bool is_net(const std::string &name) const { return net_lines.count(name) != 0; }

    void statement(int line, const std::string &body, const std::vector<std::string> &words) {
        static const std::set<std::string> keywords = {
            "cell", "port", "net", "function", "strip", "col", "pin", "tap", "fill"};
        const std::string &keyword = words[0];
        if (keywords.count(keyword) == 0)
            refuse(line, "unknown statement '" + keyword + "'");
        if (keyword == "cell") {
            cell_statement(line, words);
            return;
        }
        if (cell_line == 0)
            refuse(line, "missing cell statement before '" + keyword + "'");

        if (keyword == "port")
            port_statement(line, words);
        else if (keyword == "net")
            net_statement(line, words);
        else if (keyword == "function")
            function_statement(line, body);
        else if (keyword == "strip")
            strip_statement(line, words);
        else if (keyword == "col")
            col_statement(line, words);
        else if (keyword == "pin")
            pin_statement(line, words);
        else
            special_statement(line, words);
    }

    void cell_statement(int line, const std::vector<std::string> &words) {
        if (cell_line != 0)
            refuse(line, "repeated cell statement");
        if (words.size() != 2)
            refuse(line, "expected 'cell NAME'");
        if (!is_cell_name(words[1]))
            refuse(line, "bad cell name '" + words[1] + "' (gasc_ then a-z, 0-9 or _)");
        cell.name = words[1];
        cell_line = line;
    }

    void port_statement(int line, const std::vector<std::string> &words) {
        if (words.size() != 3)
            refuse(line, "expected 'port NAME in|out|inout'");
        const std::string &name = words[1];
        const std::string &direction = words[2];
        if (is_supply(name))
            refuse(line, "supply " + name + " is implicit and cannot be a port");
        if (!is_net_name(name))
            refuse(line, "bad port name '" + name + "'");
        if (direction != "in" && direction != "out" && direction != "inout")
            refuse(line, "bad direction '" + direction + "' for port " + name);
        if (cell.is_port(name))
            refuse(line, "repeated port " + name);
        if (is_net(name))
            refuse(line, "port " + name + " is already declared as a net");
        cell.ports.push_back({name, direction, line});
    }

    void net_statement(int line, const std::vector<std::string> &words) {
        if (words.size() < 2)
            refuse(line, "expected 'net NAME ...'");
        for (std::size_t i = 1; i < words.size(); ++i) {
            const std::string &name = words[i];
            if (is_supply(name))
                refuse(line, "supply " + name + " cannot be declared as a net");
            if (!is_net_name(name))
                refuse(line, "bad net name '" + name + "'");
            if (cell.is_port(name))
                refuse(line, "port " + name + " cannot be declared as a net");
            if (is_net(name))
                refuse(line, "repeated net " + name);
            cell.nets.push_back(name);
            net_lines[name] = line;
        }
    }

    // the expression is free text, so the line is cut at '=' rather than into words
    void function_statement(int line, const std::string &body) {
        std::size_t start = body.find("function") + 8;
        std::size_t equals = body.find('=', start);
        if (equals == std::string::npos)
            refuse(line, "expected 'function PIN = EXPR'");
        std::vector<std::string> target = split(body.substr(start, equals - start));
        std::string expression = trim(body.substr(equals + 1));
        if (target.size() != 1 || expression.empty())
            refuse(line, "expected 'function PIN = EXPR'");
        for (const Function &function : cell.functions)
            if (function.pin == target[0])
                refuse(line, "repeated function for " + target[0]);
        cell.functions.push_back({target[0], expression, line});
    }

    void strip_statement(int line, const std::vector<std::string> &words) {
        if (words.size() != 3 && words.size() != 4)
            refuse(line, "expected 'strip n|p ROW [hvt]'");
        const std::string &type = words[1];
        const std::string &row = words[2];
        if (type != "n" && type != "p")
            refuse(line, "unknown device '" + type + "'");
        if (row != "0" && row != "1")
            refuse(line, "bad row '" + row + "' (0 or 1)");
        bool hvt = false;
        if (words.size() == 4) {
            if (words[3] != "hvt")
                refuse(line, "unknown device '" + type + " " + words[3] + "'");
            if (type == "n")
                refuse(line, "unknown device 'n hvt'");
            hvt = true;
        }

        Strip strip;
        strip.type = type[0];
        strip.row = row[0] - '0';
        strip.hvt = hvt;
        strip.line = line;
        for (const Strip &other : cell.strips)
            if (other.type == strip.type && other.row == strip.row)
                refuse(line, "repeated " + strip_label(strip));
        cell.strips.push_back(strip);
        token_lines.emplace_back();
    }

    void col_statement(int line, const std::vector<std::string> &words) {
        if (cell.strips.empty())
            refuse(line, "col before any strip");
        if (words.size() < 2)
            refuse(line, "expected 'col TOKEN ...'");
        Strip &strip = cell.strips.back();
        for (std::size_t i = 1; i < words.size(); ++i) {
            strip.tokens.push_back(position(line, strip, words[i]));
            token_lines.back().push_back(line);
        }
    }

    Token position(int line, const Strip &strip, const std::string &text) {
        std::size_t index = strip.tokens.size();
        std::string where = std::to_string(index);
        bool contact = index % 2 == 0;
        std::size_t slash = text.find('/');
        Token token;

        if (text == ".")
            return token;
        if (contact) {
            if (slash != std::string::npos)
                refuse(line, "gate entry " + text + " on contact position " + where);
            if (text == "~") {
                token.kind = TokenKind::Shared;
                return token;
            }
            token.kind = TokenKind::Contact;
            token.net = text;
            return token;
        }

        if (text == "~")
            refuse(line, "shared diffusion ~ on gate position " + where);
        if (slash == std::string::npos)
            refuse(line, "contact net " + text + " on gate position " + where);
        token.kind = TokenKind::Gate;
        token.net = text.substr(0, slash);
        std::string width_text = text.substr(slash + 1);
        if (token.net.empty())
            refuse(line, "gate entry " + text + " has no net");

        long long units = 0;
        WidthText parsed = parse_width(width_text, units);
        if (parsed == WidthText::NotNumber)
            refuse(line, "width '" + width_text + "' in " + text + " is not a number");
        if (parsed == WidthText::OffGrid)
            refuse(line, "width " + width_text + " in " + text + " is not a multiple of 0.005 um");
        int widest = strip.type == 'n' ? limits.max_width_n : limits.max_width_p;
        int narrowest = strip.type == 'n' ? limits.min_width_n : limits.min_width_p;
        if (units < narrowest)
            refuse(line, "finger " + text + " is narrower than the " + strip.type + " minimum of " +
                             format_um(narrowest) + " um");
        if (units > widest)
            refuse(line, "finger " + text + " is wider than the " + strip.type + " maximum of " +
                             format_um(widest) + " um");
        token.width = static_cast<int>(units);
        return token;
    }

    void pin_statement(int line, const std::vector<std::string> &words) {
        if (words.size() != 3)
            refuse(line, "expected 'pin NAME SITE'");
        int site = parse_count(words[2]);
        if (site < 0)
            refuse(line, "bad pin site '" + words[2] + "'");
        for (const PinSite &pin : cell.pins)
            if (pin.name == words[1])
                refuse(line, "repeated pin for " + words[1]);
        cell.pins.push_back({words[1], site, line});
    }

    void special_statement(int line, const std::vector<std::string> &words) {
        const std::string &keyword = words[0];
        if (words.size() != 2)
            refuse(line, "expected '" + keyword + " SITES'");
        if (special_line != 0)
            refuse(line, "second tap or fill statement '" + keyword + "'");
        int sites = parse_count(words[1]);
        if (sites <= 0)
            refuse(line, "bad site count '" + words[1] + "'");
        cell.kind = keyword == "tap" ? CellKind::Tap : CellKind::Fill;
        cell.sites = sites;
        special_line = line;
    }

    // tap and fill cells hold rails and wells only
    void check_special() const {
        std::string kind = cell.kind == CellKind::Tap ? "tap" : "fill";
        int line = 0;
        std::string what;
        auto earliest = [&](int candidate, const std::string &name) {
            if (candidate != 0 && (line == 0 || candidate < line)) {
                line = candidate;
                what = name;
            }
        };
        if (!cell.ports.empty())
            earliest(cell.ports.front().line, "port");
        for (const auto &net : net_lines)
            earliest(net.second, "net");
        if (!cell.functions.empty())
            earliest(cell.functions.front().line, "function");
        if (!cell.strips.empty())
            earliest(cell.strips.front().line, "strip");
        if (!cell.pins.empty())
            earliest(cell.pins.front().line, "pin");
        if (line != 0)
            refuse(line, kind + " cell " + cell.name + " cannot have a " + what);
    }

    void check_functions() const {
        for (const Function &function : cell.functions) {
            const std::string &pin = function.pin;
            if (is_supply(pin) || is_net(pin))
                refuse(function.line, "function on " + pin + ", which is not a port");
            if (!cell.is_port(pin))
                refuse(function.line, "unknown net " + pin + " in function");
            for (const Port &port : cell.ports)
                if (port.name == pin && port.direction == "in")
                    refuse(function.line, "function on input port " + pin);
            check_storage_form(function);
        }
    }

    // ff(CLOCK, DATA) and latch(ENABLE, DATA), with ! allowed before the form and the clock, name input ports
    void check_storage_form(const Function &function) const {
        std::string text = function.expression;
        text.erase(std::remove_if(text.begin(), text.end(), [](char c) { return c == ' ' || c == '\t'; }), text.end());
        std::size_t start = text.compare(0, 1, "!") == 0 ? 1 : 0;
        std::string kind;
        for (const char *form : {"ff(", "latch("})
            if (text.compare(start, std::string(form).size(), form) == 0)
                kind = form;
        if (kind.empty())
            return;
        std::string inside = text.substr(start + kind.size());
        std::size_t comma = inside.find(',');
        if (inside.empty() || inside.back() != ')' || comma == std::string::npos)
            refuse(function.line, "expected " + kind + "CLOCK, DATA) for " + function.pin);
        std::string clock = inside.substr(0, comma);
        std::string data = inside.substr(comma + 1, inside.size() - comma - 2);
        if (clock.compare(0, 1, "!") == 0)
            clock.erase(0, 1);
        for (const std::string &pin : {clock, data}) {
            bool input = false;
            for (const Port &port : cell.ports)
                input = input || (port.name == pin && port.direction == "in");
            if (!input)
                refuse(function.line, "the " + kind.substr(0, kind.size() - 1) + " of " + function.pin + " reads '" +
                                          pin + "', which is no input port");
        }
    }

    void check_strip(std::size_t index) const {
        const Strip &strip = cell.strips[index];
        const std::vector<Token> &tokens = strip.tokens;
        std::size_t count = tokens.size();
        if (count < 5 || count % 2 == 0)
            refuse(strip.line, strip_label(strip) + " has " + std::to_string(count) +
                                   " positions, not an odd count of 5 or more");

        bool gated = std::any_of(tokens.begin(), tokens.end(),
                                 [](const Token &token) { return token.kind == TokenKind::Gate; });
        if (!gated)
            refuse(strip.line, strip_label(strip) + " has no gate");

        for (std::size_t i = 0; i < count; ++i) {
            const Token &token = tokens[i];
            int line = token_lines[index][i];
            std::string where = " at position " + std::to_string(i);
            bool gate_before = i > 0 && tokens[i - 1].kind == TokenKind::Gate;
            bool gate_after = i + 1 < count && tokens[i + 1].kind == TokenKind::Gate;

            if (token.kind == TokenKind::Contact || token.kind == TokenKind::Gate) {
                if (token.net == "VPB" || token.net == "VNB")
                    refuse(line, "well net " + token.net + " cannot be used in a strip");
                if (token.net != "VPWR" && token.net != "VGND" && !cell.is_port(token.net) &&
                    !is_net(token.net))
                    refuse(line, "unknown net " + token.net);
            }

            if (token.kind == TokenKind::Shared && !(gate_before && gate_after))
                refuse(line, "~" + where + " needs a gate on both sides");
            if (token.kind == TokenKind::Contact && !gate_before && !gate_after)
                refuse(line, "contact " + token.net + where + " has no gate beside it");
            if (token.kind == TokenKind::Gate &&
                (tokens[i - 1].kind == TokenKind::Empty || tokens[i + 1].kind == TokenKind::Empty))
                refuse(line, "gate " + token.net + "/" + format_um(token.width) + where +
                                 " needs diffusion on both sides");
        }
    }

    void check_pins() const {
        int width = cell.width_sites();
        for (const PinSite &pin : cell.pins) {
            if (is_supply(pin.name) || is_net(pin.name))
                refuse(pin.line, "pin on " + pin.name + ", which is not a port");
            if (!cell.is_port(pin.name))
                refuse(pin.line, "unknown net " + pin.name + " in pin");
            if (pin.site >= width)
                refuse(pin.line, "pin site " + std::to_string(pin.site) + " of " + pin.name +
                                     " is outside the cell, which is " + std::to_string(width) +
                                     " sites wide");
        }
    }

    void check_connected() const {
        std::set<std::string> used;
        for (const Strip &strip : cell.strips)
            for (const Token &token : strip.tokens)
                if (!token.net.empty())
                    used.insert(token.net);
        for (const Port &port : cell.ports)
            if (used.count(port.name) == 0)
                refuse(port.line, "port " + port.name + " is not connected");
        for (const std::string &net : cell.nets)
            if (used.count(net) == 0)
                refuse(net_lines.at(net), "net " + net + " is not connected");
    }
};

}  // namespace

Cell parse_stick_text(const std::string &text, const std::string &file, const Limits &limits) {
    return Reader(file, limits).read(text);
}

Cell parse_stick(const std::string &path, const Limits &limits) {
    // a directory opens as a stream on Linux and only fails on the first read
    std::error_code error;
    std::ifstream in(path, std::ios::binary);
    if (!in || std::filesystem::is_directory(path, error))
        throw InputError(path, 0, "cannot be read");

    // copying an empty file marks the copy failed, so only the source is checked
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad())
        throw InputError(path, 0, "cannot be read");
    return parse_stick_text(text.str(), path, limits);
}

}  // namespace gasc
