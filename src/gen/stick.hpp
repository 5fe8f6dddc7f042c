#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace gasc {

// a refused input: file, line and reason
struct InputError : std::runtime_error {
    std::string file;
    int line;
    std::string reason;
    InputError(const std::string &file_, int line_, const std::string &reason_)
        : std::runtime_error(file_ + ":" + std::to_string(line_) + ": " + reason_),
          file(file_), line(line_), reason(reason_) {}
};

enum class TokenKind { Contact, Shared, Gate, Empty };

// one position along a strip: even positions hold contacts, odd ones gates
struct Token {
    TokenKind kind = TokenKind::Empty;
    std::string net;   // contact net or gate net
    int width = 0;     // gate finger width in database units (0.005 um)
    bool contacted = true;  // false for diffusion the generator widens without a contact
    bool spare = false;     // part of a spare column, which continues the diffusion before it
};

struct Strip {
    char type = 'n';   // 'n' or 'p'
    int row = 0;       // 0 next to the gap band, 1 next to the rail
    bool hvt = false;
    std::vector<Token> tokens;
    int line = 0;
};

struct Port {
    std::string name;
    std::string direction;  // in, out, inout
    int line = 0;
};

struct Function {
    std::string pin;
    std::string expression;
    int line = 0;
};

struct PinSite {
    std::string name;
    int site = 0;
    int line = 0;
};

enum class CellKind { Logic, Tap, Fill };

struct Cell {
    std::string file;
    std::string name;
    CellKind kind = CellKind::Logic;
    int sites = 0;  // tap and fill only; logic cells take it from their strips
    std::vector<Port> ports;
    std::vector<std::string> nets;  // internal nets
    std::vector<Function> functions;
    std::vector<Strip> strips;
    std::vector<PinSite> pins;

    int positions() const;  // longest strip
    int width_sites() const;
    bool is_port(const std::string &net) const;
};

struct Limits {
    int min_width_n = 74;   // 0.37 um, the narrowest n finger whose contact keeps licon.5c below a gap pad
    int min_width_p = 72;   // 0.36 um under areaid.standardc
    int max_width_n = 340;  // 1.70 um
    int max_width_p = 399;  // 1.995 um
};

Cell parse_stick(const std::string &path, const Limits &limits);
Cell parse_stick_text(const std::string &text, const std::string &file, const Limits &limits);

bool is_supply(const std::string &net);

}  // namespace gasc
