#pragma once

#include <algorithm>
#include <string>
#include <vector>

namespace gasc {

// database units of 0.005 um, as Magic's internal units with magscale 1 2
constexpr int units_per_um = 200;

struct Rect {
    int x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    int width() const { return x1 - x0; }
    int height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool operator==(const Rect &o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
    bool operator<(const Rect &o) const {
        if (x0 != o.x0) return x0 < o.x0;
        if (y0 != o.y0) return y0 < o.y0;
        if (x1 != o.x1) return x1 < o.x1;
        return y1 < o.y1;
    }
};

inline Rect centred(int x, int y, int width, int height) {
    return Rect{x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height};
}

inline bool overlaps(const Rect &a, const Rect &b) {
    return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

// overlap, or a shared edge of positive length; a shared corner alone does not join
inline bool joined(const Rect &a, const Rect &b) {
    int x_len = std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
    int y_len = std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
    return x_len >= 0 && y_len >= 0 && (x_len > 0 || y_len > 0);
}

// gap between a and b along x or y, negative where they overlap in that direction
inline int gap_x(const Rect &a, const Rect &b) { return std::max(b.x0 - a.x1, a.x0 - b.x1); }
inline int gap_y(const Rect &a, const Rect &b) { return std::max(b.y0 - a.y1, a.y0 - b.y1); }

// closer than space, corner to corner by the straight line, as Magic and the kit's KLayout deck measure
inline bool too_close(const Rect &a, const Rect &b, int space) {
    int gx = gap_x(a, b), gy = gap_y(a, b);
    if (gx >= space || gy >= space) return false;
    if (gx <= 0 || gy <= 0) return true;
    return long(gx) * gx + long(gy) * gy < long(space) * space;
}

// closer than space in both x and y, as a grown rectangle measures it
inline bool within_square(const Rect &a, const Rect &b, int space) {
    return gap_x(a, b) < space && gap_y(a, b) < space;
}

inline Rect intersection(const Rect &a, const Rect &b) {
    return Rect{std::max(a.x0, b.x0), std::max(a.y0, b.y0), std::min(a.x1, b.x1), std::min(a.y1, b.y1)};
}

inline Rect bounding(const Rect &a, const Rect &b) {
    return Rect{std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

// pieces of a left after removing b
std::vector<Rect> subtract(const Rect &a, const Rect &b);

// true when the union of pieces covers area
bool covered(const Rect &area, const std::vector<Rect> &pieces);

// area of the union of rects, in square database units
long union_area(const std::vector<Rect> &rects);

// Magic layers, in the order they are written
enum class Layer {
    Nwell, Pwell,
    Ndiff, Pdiff, Ptap, Ntap, Nfet, Pfet, PfetHvt, Poly,
    NdiffContact, PdiffContact, PtapContact, NtapContact, PolyContact,
    Li, Mcon, Metal1,
    Count
};

const char *magic_name(Layer layer);

struct Shape {
    Layer layer;
    Rect rect;
    int net = -1;  // -1: no net
};

std::string format_um(int units);

}  // namespace gasc
