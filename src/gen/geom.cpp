#include "geom.hpp"

#include <climits>
#include <cstdio>
#include <set>

namespace gasc {

std::vector<Rect> subtract(const Rect &a, const Rect &b) {
    if (!overlaps(a, b)) return {a};
    std::vector<Rect> out;
    if (b.y0 > a.y0) out.push_back(Rect{a.x0, a.y0, a.x1, b.y0});
    if (b.y1 < a.y1) out.push_back(Rect{a.x0, b.y1, a.x1, a.y1});
    int y0 = std::max(a.y0, b.y0), y1 = std::min(a.y1, b.y1);
    if (b.x0 > a.x0) out.push_back(Rect{a.x0, y0, b.x0, y1});
    if (b.x1 < a.x1) out.push_back(Rect{b.x1, y0, a.x1, y1});
    return out;
}

bool covered(const Rect &area, const std::vector<Rect> &pieces) {
    std::vector<Rect> left{area};
    for (const Rect &piece : pieces) {
        std::vector<Rect> next;
        for (const Rect &rest : left) {
            for (const Rect &part : subtract(rest, piece)) next.push_back(part);
        }
        left.swap(next);
        if (left.empty()) return true;
    }
    return left.empty();
}

long union_area(const std::vector<Rect> &rects) {
    std::vector<int> xs;
    for (const Rect &rect : rects) {
        if (rect.empty()) continue;
        xs.push_back(rect.x0);
        xs.push_back(rect.x1);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    long area = 0;
    for (size_t i = 0; i + 1 < xs.size(); i++) {
        std::vector<std::pair<int, int>> spans;
        for (const Rect &rect : rects) {
            if (!rect.empty() && rect.x0 <= xs[i] && rect.x1 >= xs[i + 1]) spans.push_back({rect.y0, rect.y1});
        }
        std::sort(spans.begin(), spans.end());
        long covered_y = 0;
        int top = INT_MIN;
        for (auto [low, high] : spans) {
            low = std::max(low, top);
            if (high > low) covered_y += high - low;
            top = std::max(top, high);
        }
        area += covered_y * (xs[i + 1] - xs[i]);
    }
    return area;
}

const char *magic_name(Layer layer) {
    switch (layer) {
    case Layer::Nwell: return "nwell";
    case Layer::Pwell: return "pwell";
    case Layer::Ndiff: return "ndiff";
    case Layer::Pdiff: return "pdiff";
    case Layer::Ptap: return "psubdiff";
    case Layer::Ntap: return "nsubdiff";
    case Layer::Nfet: return "scnmos";
    case Layer::Pfet: return "scpmos";
    case Layer::PfetHvt: return "scpmoshvt";
    case Layer::Poly: return "poly";
    case Layer::NdiffContact: return "ndiffc";
    case Layer::PdiffContact: return "pdiffc";
    case Layer::PtapContact: return "psubdiffcont";
    case Layer::NtapContact: return "nsubdiffcont";
    case Layer::PolyContact: return "polycont";
    case Layer::Li: return "locali";
    case Layer::Mcon: return "viali";
    case Layer::Metal1: return "metal1";
    case Layer::Count: break;
    }
    return "?";
}

std::string format_um(int units) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f", units / double(units_per_um));
    std::string text = buffer;
    while (!text.empty() && text.back() == '0') text.pop_back();
    if (!text.empty() && text.back() == '.') text.pop_back();
    if (text == "-0") text = "0";
    return text;
}

}  // namespace gasc
