#include "wiring.hpp"

#include <map>
#include <set>

namespace gasc {

Spacing spacing_from(const Rules &rules) {
    Spacing s;
    s.li = rules.length("li.space");
    s.metal = rules.length("met1.space");
    s.mcon = rules.length("mcon.space");
    s.li_width = rules.length("li.width");
    s.metal_width = rules.length("met1.width");
    s.mcon_size = rules.length("mcon.size");
    int side = rules.length("met1.mcon_enclosure"), end = rules.length("met1.mcon_enclosure_end");

    // m1.5 asks the longer enclosure on one pair of opposite sides; along x it leaves the horizontal met1 tracks
    // above and below the pad to the block router
    s.pad_width = s.mcon_size + 2 * end;
    s.pad_height = s.mcon_size + 2 * side;
    s.pin_pad_width = s.mcon_size + 2 * side;
    s.pin_pad_height = s.mcon_size + 2 * end;
    return s;
}

namespace {

std::vector<Rect> same_net(const std::vector<Shape> &list, int net) {
    std::vector<Rect> out;
    for (const Shape &shape : list) {
        if (shape.net == net) out.push_back(shape.rect);
    }
    return out;
}

}  // namespace

void World::add(const Shape &shape) {
    if (shape.layer == Layer::Li) li_.push_back(shape);
    else if (shape.layer == Layer::Metal1) metal_.push_back(shape);
    else if (shape.layer == Layer::Mcon) mcon_.push_back(shape);
}

bool World::fits(Layer layer, const Rect &rect, int net, std::string *why, bool lenient,
                 const std::vector<Rect> &also) const {
    if (layer == Layer::Mcon) {
        for (const Shape &other : mcon_) {
            if (other.rect == rect && other.net == net) continue;
            if (too_close(rect, other.rect, spacing_.mcon)) {
                if (why) *why = "mcon spacing";
                return false;
            }
        }
        return true;
    }
    const std::vector<Shape> &list = layer == Layer::Li ? li_ : metal_;
    int space = layer == Layer::Li ? spacing_.li : spacing_.metal;
    for (const Shape &other : list) {
        if (joined(rect, other.rect)) {
            if (other.net != net) {
                if (why) *why = "short to net " + std::to_string(other.net);
                return false;
            }
            continue;
        }
        int gx = gap_x(rect, other.rect), gy = gap_y(rect, other.rect);
        if (!too_close(rect, other.rect, space)) continue;
        if (other.net != net) {
            if (why) *why = "spacing";
            return false;
        }
        if (lenient || (gx == 0 && gy == 0)) continue;
        std::vector<Rect> cover = same_net(list, net);
        cover.insert(cover.end(), also.begin(), also.end());
        cover.push_back(rect);
        if (!covered(window(rect, other.rect), cover)) {
            if (why) *why = "notch";
            return false;
        }
    }
    return true;
}

Rect World::window(const Rect &a, const Rect &b) {
    Rect w;
    if (gap_x(a, b) > 0) {
        w.x0 = std::min(a.x1, b.x1);
        w.x1 = std::max(a.x0, b.x0);
    } else {
        w.x0 = std::max(a.x0, b.x0);
        w.x1 = std::min(a.x1, b.x1);
    }
    if (gap_y(a, b) > 0) {
        w.y0 = std::min(a.y1, b.y1);
        w.y1 = std::max(a.y0, b.y0);
    } else {
        w.y0 = std::max(a.y0, b.y0);
        w.y1 = std::min(a.y1, b.y1);
    }
    return w;
}

namespace {

// runs of unit rects joined into larger ones
std::vector<Rect> merge_rects(const std::vector<std::pair<Layer, Rect>> &pieces) {
    std::set<std::pair<int, int>> points;
    for (auto &piece : pieces) {
        for (int y = piece.second.y0; y < piece.second.y1; y++) {
            for (int x = piece.second.x0; x < piece.second.x1; x++) points.insert({y, x});
        }
    }
    std::vector<Rect> rows;
    for (auto it = points.begin(); it != points.end();) {
        int y = it->first, x0 = it->second, x1 = x0 + 1;
        ++it;
        while (it != points.end() && it->first == y && it->second == x1) {
            x1++;
            ++it;
        }
        rows.push_back(Rect{x0, y, x1, y + 1});
    }
    std::vector<Rect> out;
    std::vector<bool> used(rows.size(), false);
    for (size_t i = 0; i < rows.size(); i++) {
        if (used[i]) continue;
        Rect rect = rows[i];
        for (size_t k = i + 1; k < rows.size(); k++) {
            if (used[k]) continue;
            if (rows[k].y0 == rect.y1 && rows[k].x0 == rect.x0 && rows[k].x1 == rect.x1) {
                rect.y1 = rows[k].y1;
                used[k] = true;
            } else if (rows[k].y0 > rect.y1) {
                break;
            }
        }
        out.push_back(rect);
    }
    return out;
}
// one layer drawn on the database grid, each point holding its net
class Bitmap {
public:
    Bitmap(const std::vector<Shape> &shapes, Layer layer) : layer_(layer) {
        bool first = true;
        for (const Shape &shape : shapes) {
            if (shape.layer != layer) continue;
            area_ = first ? shape.rect : bounding(area_, shape.rect);
            first = false;
        }
        if (first) area_ = Rect{0, 0, 1, 1};
        width_ = area_.width();
        height_ = area_.height();
        cells_.assign(size_t(width_) * height_, -1);
        for (const Shape &shape : shapes) {
            if (shape.layer != layer) continue;
            paint(shape.rect, shape.net);
        }
    }

    void paint(const Rect &rect, int net) {
        for (int y = rect.y0; y < rect.y1; y++) {
            for (int x = rect.x0; x < rect.x1; x++) {
                int &cell = at(x, y);
                if (cell >= 0 && cell != net) shorted_ = true;
                cell = net;
            }
        }
    }

    // gaps narrower than space along rows and columns: (net on one side, net on the other, rect of the gap)
    struct Gap { int left, right; Rect rect; };
    std::vector<Gap> gaps(int space) const {
        std::vector<Gap> out;
        for (int y = area_.y0; y < area_.y1; y++) {
            int last_x = -1, last_net = -1;
            for (int x = area_.x0; x < area_.x1; x++) {
                int net = at(x, y);
                if (net < 0) continue;
                if (last_x >= 0 && x - last_x - 1 > 0 && x - last_x - 1 < space)
                    out.push_back({last_net, net, Rect{last_x + 1, y, x, y + 1}});
                last_x = x;
                last_net = net;
            }
        }
        for (int x = area_.x0; x < area_.x1; x++) {
            int last_y = -1, last_net = -1;
            for (int y = area_.y0; y < area_.y1; y++) {
                int net = at(x, y);
                if (net < 0) continue;
                if (last_y >= 0 && y - last_y - 1 > 0 && y - last_y - 1 < space)
                    out.push_back({last_net, net, Rect{x, last_y + 1, x + 1, y}});
                last_y = y;
                last_net = net;
            }
        }
        return out;
    }

    bool shorted() const { return shorted_; }
    int net_at(int x, int y) const { return at(x, y); }

private:
    int &at(int x, int y) { return cells_[size_t(y - area_.y0) * width_ + (x - area_.x0)]; }
    int at(int x, int y) const { return cells_[size_t(y - area_.y0) * width_ + (x - area_.x0)]; }

    Layer layer_;
    Rect area_;
    int width_ = 1, height_ = 1;
    bool shorted_ = false;
    std::vector<int> cells_;
};
// convex corners of one net that face each other closer than the spacing, with the space between them empty;
// Magic and KLayout measure these as a spacing fault although the net is one
struct Corner {
    int net;
    Rect first, second, window;
};

std::vector<Corner> facing_corners(const std::vector<Shape> &shapes, Layer layer, int space) {
    std::map<int, std::vector<Rect>> by_net;
    for (const Shape &shape : shapes) {
        if (shape.layer == layer && shape.net >= 0) by_net[shape.net].push_back(shape.rect);
    }
    std::vector<Corner> out;
    for (auto &entry : by_net) {
        const std::vector<Rect> &rects = entry.second;
        for (size_t a = 0; a < rects.size(); a++) {
            for (size_t b = a + 1; b < rects.size(); b++) {
                int gx = gap_x(rects[a], rects[b]), gy = gap_y(rects[a], rects[b]);
                if (gx <= 0 || gy <= 0 || !too_close(rects[a], rects[b], space)) continue;
                Rect window = World::window(rects[a], rects[b]);
                if (covered(window, rects)) continue;
                out.push_back({entry.first, rects[a], rects[b], window});
            }
        }
    }
    return out;
}

// a block over both corners, reaching a wire's width into each shape; a smaller one that met a shape only at
// its corner would leave a neck narrower than the width rule
Rect corner_block(const Corner &corner, int width) {
    const Rect &a = corner.first, &b = corner.second;
    const Rect &left = a.x1 <= b.x0 ? a : b, &right = a.x1 <= b.x0 ? b : a;
    const Rect &low = a.y1 <= b.y0 ? a : b, &high = a.y1 <= b.y0 ? b : a;
    return Rect{std::max(left.x0, left.x1 - width), std::max(low.y0, low.y1 - width),
                std::min(right.x1, right.x0 + width), std::min(high.y1, high.y0 + width)};
}

}  // namespace

void fill_notches(const std::vector<Shape> &fixed, std::vector<Shape> &wires, const Spacing &spacing) {
    for (Layer layer : {Layer::Li, Layer::Metal1}) {
        int space = layer == Layer::Li ? spacing.li : spacing.metal;
        int width = layer == Layer::Li ? spacing.li_width : spacing.metal_width;
        for (int round = 0; round < 3; round++) {
            std::vector<Shape> all = fixed;
            for (const Shape &shape : wires) all.push_back(shape);
            Bitmap bitmap(all, layer);
            World world(spacing);
            for (const Shape &shape : all) world.add(shape);
            std::map<int, std::vector<std::pair<Layer, Rect>>> by_net;
            for (const Bitmap::Gap &gap : bitmap.gaps(space)) {
                if (gap.left != gap.right || gap.left < 0) continue;
                by_net[gap.left].push_back({layer, gap.rect});
            }
            std::vector<Corner> corners = facing_corners(all, layer, space);
            if (by_net.empty() && corners.empty()) break;
            bool changed = false;
            for (auto &entry : by_net) {
                for (const Rect &rect : merge_rects(entry.second)) {
                    if (!world.fits(layer, rect, entry.first, nullptr, true)) continue;
                    wires.push_back({layer, rect, entry.first});
                    world.add(wires.back());
                    changed = true;
                }
            }
            for (const Corner &corner : corners) {
                Rect block = corner_block(corner, width);
                if (!world.fits(layer, block, corner.net, nullptr, true)) continue;
                wires.push_back({layer, block, corner.net});
                world.add(wires.back());
                changed = true;
            }
            if (!changed) break;
        }
    }
}
std::vector<WiringProblem> check_wiring(const std::vector<Shape> &shapes, const Spacing &spacing) {
    std::vector<WiringProblem> problems;
    auto add = [&](int net, int other, Layer layer, const Rect &rect, const char *what) {
        problems.push_back({net, other, layer, rect,
                            std::string(magic_name(layer)) + " at " + format_um(rect.x0) + "," + format_um(rect.y0) +
                                ": " + what});
    };

    // other nets: shorts and spacing, shape by shape
    std::map<Layer, std::vector<const Shape *>> by_layer;
    for (const Shape &shape : shapes) by_layer[shape.layer].push_back(&shape);
    for (Layer layer : {Layer::Li, Layer::Metal1, Layer::Mcon}) {
        int space = layer == Layer::Li ? spacing.li : layer == Layer::Metal1 ? spacing.metal : spacing.mcon;
        auto &list = by_layer[layer];
        for (size_t a = 0; a < list.size(); a++) {
            for (size_t b = a + 1; b < list.size(); b++) {
                const Shape &first = *list[a], &second = *list[b];
                bool same = first.net == second.net && first.net >= 0;
                if (layer == Layer::Mcon) {
                    if (same && first.rect == second.rect) continue;
                } else if (same) {
                    continue;
                } else if (joined(first.rect, second.rect)) {
                    add(first.net, second.net, layer, first.rect, "short");
                    continue;
                }
                if (too_close(first.rect, second.rect, space))
                    add(first.net, same ? -1 : second.net, layer, first.rect, "spacing");
            }
        }
    }

    // one net: notches along rows and columns, and corners facing across a gap
    for (Layer layer : {Layer::Li, Layer::Metal1}) {
        int space = layer == Layer::Li ? spacing.li : spacing.metal;
        Bitmap bitmap(shapes, layer);
        for (const Bitmap::Gap &gap : bitmap.gaps(space)) {
            add(gap.left, gap.left == gap.right ? -1 : gap.right, layer, gap.rect,
                gap.left == gap.right ? "notch" : "spacing");
            break;
        }
        for (const Corner &corner : facing_corners(shapes, layer, space))
            add(corner.net, -1, layer, corner.window, "corner");
    }
    return problems;
}

}  // namespace gasc
