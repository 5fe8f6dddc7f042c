#pragma once

#include <string>
#include <vector>

#include "geom.hpp"
#include "rules.hpp"

namespace gasc {

struct Spacing {
    int li = 34, metal = 28, mcon = 38;
    int li_width = 34, metal_width = 28, mcon_size = 34;
    int pad_width = 58, pad_height = 46;          // an mcon's met1 pad, its longer enclosure along x
    int pin_pad_width = 46, pin_pad_height = 58;  // met1 kept free above a pin
};

Spacing spacing_from(const Rules &rules);

// shapes fixed before routing, against which a wire of another net is refused
class World {
public:
    explicit World(const Spacing &spacing) : spacing_(spacing) {}

    void add(const Shape &shape);

    // lenient: same-net shapes close by are left for the notch fill and the final check
    bool fits(Layer layer, const Rect &rect, int net, std::string *why = nullptr, bool lenient = false,
              const std::vector<Rect> &also = {}) const;

    // the space between a and b, or their overlap
    static Rect window(const Rect &a, const Rect &b);

private:
    Spacing spacing_;
    std::vector<Shape> li_, metal_, mcon_;
};

// a fault of the final check: the net of the shape that breaks the rule, the other net where there is one
struct WiringProblem {
    int net = -1, other = -1;
    Layer layer = Layer::Li;
    Rect rect;
    std::string text;
};

// shorts and spacing between nets, notches and facing corners within one net, over the whole wiring
std::vector<WiringProblem> check_wiring(const std::vector<Shape> &shapes, const Spacing &spacing);

// close gaps narrower than the spacing between two parts of one net, where other nets leave room
void fill_notches(const std::vector<Shape> &fixed, std::vector<Shape> &wires, const Spacing &spacing);

}  // namespace gasc
