#include "writers.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

namespace gasc {

namespace {

int priority(Layer layer) {
    switch (layer) {
    case Layer::NdiffContact: case Layer::PdiffContact: case Layer::PtapContact:
    case Layer::NtapContact: case Layer::PolyContact: case Layer::Mcon:
        return 4;
    case Layer::Nfet: case Layer::Pfet: case Layer::PfetHvt:
        return 3;
    case Layer::Ndiff: case Layer::Pdiff: case Layer::Ptap: case Layer::Ntap:
        return 2;
    default:
        return 1;
    }
}

enum PlaneId { WellPlane, ActivePlane, LiPlane, MetalPlane };

// contacts are written once, in the plane where Magic keeps them; li and metal1 leave room for them
std::vector<std::pair<PlaneId, Layer>> planes_of(Layer layer) {
    switch (layer) {
    case Layer::Nwell: case Layer::Pwell:
        return {{WellPlane, layer}};
    case Layer::Li:
        return {{LiPlane, layer}};
    case Layer::Metal1:
        return {{MetalPlane, layer}};
    case Layer::Mcon:
        return {{LiPlane, layer}, {MetalPlane, layer}};
    case Layer::NdiffContact: case Layer::PdiffContact: case Layer::PtapContact:
    case Layer::NtapContact: case Layer::PolyContact:
        return {{ActivePlane, layer}, {LiPlane, layer}};
    default:
        return {{ActivePlane, layer}};
    }
}

// exclusive rectangles of one plane: the higher priority wins where shapes overlap
std::map<Layer, std::vector<Rect>> decompose(const std::vector<std::pair<Layer, Rect>> &shapes) {
    std::vector<int> xs, ys;
    for (auto &shape : shapes) {
        xs.push_back(shape.second.x0);
        xs.push_back(shape.second.x1);
        ys.push_back(shape.second.y0);
        ys.push_back(shape.second.y1);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    int nx = int(xs.size()) - 1, ny = int(ys.size()) - 1;
    std::map<Layer, std::vector<Rect>> out;
    if (nx <= 0 || ny <= 0) return out;
    std::vector<int> cell(size_t(nx) * ny, -1);
    auto index_of = [](const std::vector<int> &values, int v) {
        return int(std::lower_bound(values.begin(), values.end(), v) - values.begin());
    };
    for (auto &shape : shapes) {
        int i0 = index_of(xs, shape.second.x0), i1 = index_of(xs, shape.second.x1);
        int j0 = index_of(ys, shape.second.y0), j1 = index_of(ys, shape.second.y1);
        for (int j = j0; j < j1; j++) {
            for (int i = i0; i < i1; i++) {
                int &slot = cell[size_t(j) * nx + i];
                if (slot < 0 || priority(Layer(slot)) < priority(shape.first)) slot = int(shape.first);
            }
        }
    }

    // runs along x, then runs of equal runs along y
    struct Run { int i0, i1, layer; };
    std::vector<std::vector<Run>> rows(ny);
    for (int j = 0; j < ny; j++) {
        int i = 0;
        while (i < nx) {
            int layer = cell[size_t(j) * nx + i];
            int start = i;
            while (i < nx && cell[size_t(j) * nx + i] == layer) i++;
            if (layer >= 0) rows[j].push_back({start, i, layer});
        }
    }
    std::vector<std::vector<bool>> used(ny);
    for (int j = 0; j < ny; j++) used[j].assign(rows[j].size(), false);
    for (int j = 0; j < ny; j++) {
        for (size_t r = 0; r < rows[j].size(); r++) {
            if (used[j][r]) continue;
            Run run = rows[j][r];
            int top = j + 1;
            while (top < ny) {
                bool found = false;
                for (size_t s = 0; s < rows[top].size(); s++) {
                    const Run &other = rows[top][s];
                    if (!used[top][s] && other.i0 == run.i0 && other.i1 == run.i1 && other.layer == run.layer) {
                        used[top][s] = true;
                        found = true;
                        break;
                    }
                }
                if (!found) break;
                top++;
            }
            out[Layer(run.layer)].push_back(Rect{xs[run.i0], ys[j], xs[run.i1], ys[top]});
        }
    }
    return out;
}

const char *direction_of(const std::string &direction) {
    if (direction == "in") return "input";
    if (direction == "out") return "output";
    return "bidirectional";
}

std::string rect_text(const Rect &rect) {
    std::ostringstream out;
    out << rect.x0 << " " << rect.y0 << " " << rect.x1 << " " << rect.y1;
    return out.str();
}

}  // namespace

std::vector<std::string> supply_ports(const Cell &cell) {
    if (cell.kind == CellKind::Tap) return {"VGND", "VPWR"};
    return {"VGND", "VNB", "VPB", "VPWR"};
}

std::string mag_text(const Layout &layout, const RouteResult &routing, const std::string &magic_tech,
                     const std::string &source) {
    std::vector<Shape> all = layout.shapes;
    for (const Shape &shape : routing.wires) all.push_back(shape);

    std::map<PlaneId, std::vector<std::pair<Layer, Rect>>> planes;
    for (const Shape &shape : all) {
        for (auto &plane : planes_of(shape.layer)) planes[plane.first].push_back({plane.second, shape.rect});
    }
    std::map<Layer, std::set<Rect>> written;
    for (auto &plane : planes) {
        for (auto &entry : decompose(plane.second)) {
            for (const Rect &rect : entry.second) written[entry.first].insert(rect);
        }
    }

    std::ostringstream out;
    out << "magic\n";
    out << "tech " << magic_tech << "\n";
    out << "magscale 1 2\n";
    out << "timestamp 1\n";
    for (int index = 0; index < int(Layer::Count); index++) {
        Layer layer = Layer(index);
        auto found = written.find(layer);
        if (found == written.end() || found->second.empty()) continue;
        out << "<< " << magic_name(layer) << " >>\n";
        std::vector<Rect> rects(found->second.begin(), found->second.end());
        std::sort(rects.begin(), rects.end(), [](const Rect &a, const Rect &b) {
            if (a.y0 != b.y0) return a.y0 < b.y0;
            return a.x0 < b.x0;
        });
        for (const Rect &rect : rects) out << "rect " << rect_text(rect) << "\n";
    }

    // labels, ports numbered as in the CDL
    const Cell &cell = layout.cell;
    const Template &grid = layout.grid;
    out << "<< labels >>\n";
    int number = 1;
    for (const Port &port : cell.ports) {
        for (const PinPlace &pin : routing.pins) {
            if (pin.name != port.name) continue;
            out << "flabel locali s " << rect_text(pin.li) << " 0 FreeSans 200 0 0 0 " << port.name << "\n";
            out << "port " << number << " nsew signal " << direction_of(port.direction) << "\n";
        }
        number++;
    }
    int width = layout.width, top = grid.height;
    for (const std::string &supply : supply_ports(cell)) {
        if (supply == "VGND") {
            out << "flabel metal1 s " << rect_text(Rect{0, -grid.rail_metal_half, width, grid.rail_metal_half})
                << " 0 FreeSans 200 0 0 0 VGND\n";
            out << "port " << number << " nsew ground bidirectional abutment\n";
        } else if (supply == "VPWR") {
            out << "flabel metal1 s " << rect_text(Rect{0, top - grid.rail_metal_half, width, top + grid.rail_metal_half})
                << " 0 FreeSans 200 0 0 0 VPWR\n";
            out << "port " << number << " nsew power bidirectional abutment\n";
        } else if (supply == "VPB") {
            out << "flabel nwell s " << rect_text(Rect{36, top - 10, 56, top + 10}) << " 0 FreeSans 200 0 0 0 VPB\n";
            out << "port " << number << " nsew power bidirectional\n";
        } else if (supply == "VNB") {
            out << "flabel pwell s " << rect_text(Rect{36, -10, 56, 10}) << " 0 FreeSans 200 0 0 0 VNB\n";
            out << "port " << number << " nsew ground bidirectional\n";
        }
        number++;
    }

    out << "<< properties >>\n";
    out << "string FIXED_BBOX 0 0 " << width << " " << top << "\n";
    out << "string GENERATOR gasc_gen " << source << "\n";
    out << "string LEFclass " << layout.lef_class << "\n";
    out << "string LEFsite gasc_16t\n";
    out << "string LEFsymmetry X Y\n";
    auto hints = [&](const char *name, const std::vector<Rect> &rects) {
        if (rects.empty()) return;
        out << "string " << name;
        for (const Rect &rect : rects) out << " " << rect_text(rect);
        out << "\n";
    };
    hints("MASKHINTS_HVTP", layout.hvtp_hints);
    hints("MASKHINTS_NSDM", layout.nsdm_hints);
    hints("MASKHINTS_PSDM", layout.psdm_hints);
    out << "<< end >>\n";
    return out.str();
}

std::string cdl_text(const Cell &cell, const std::string &source) {
    std::ostringstream out;
    out << "* generated by gasc_gen from " << source << "\n";
    out << ".SUBCKT " << cell.name;
    for (const Port &port : cell.ports) out << " " << port.name;
    for (const std::string &supply : supply_ports(cell)) out << " " << supply;
    out << "\n";
    int n_count = 0, p_count = 0;
    for (const Strip &strip : cell.strips) {
        bool is_n = strip.type == 'n';
        auto node = [&](int position) {
            const Token &token = strip.tokens[position];
            if (token.kind == TokenKind::Contact) return token.net;
            return std::string("x") + strip.type + std::to_string(strip.row) + "_" + std::to_string(position);
        };
        for (int g = 1; g + 1 < int(strip.tokens.size()); g += 2) {
            const Token &token = strip.tokens[g];
            if (token.kind != TokenKind::Gate) continue;
            std::string model;
            bool narrow = token.width < 84;
            if (is_n) model = narrow ? "sky130_fd_pr__special_nfet_01v8" : "sky130_fd_pr__nfet_01v8";
            else if (strip.hvt) model = narrow ? "sky130_fd_pr__special_pfet_01v8_hvt" : "sky130_fd_pr__pfet_01v8_hvt";
            else model = "sky130_fd_pr__pfet_01v8";
            out << "XM" << (is_n ? "N" : "P") << (is_n ? n_count++ : p_count++) << " " << node(g - 1) << " "
                << token.net << " " << node(g + 1) << " " << (is_n ? "VNB" : "VPB") << " " << model
                << " w=" << format_um(token.width) << " l=0.15\n";
        }
    }
    out << ".ENDS " << cell.name << "\n";
    return out.str();
}

std::string site_lef_text(const Template &grid) {
    std::ostringstream out;
    out << "# generated by gasc_gen --site\n";
    out << "VERSION 5.7 ;\n";
    out << "BUSBITCHARS \"[]\" ;\n";
    out << "DIVIDERCHAR \"/\" ;\n\n";
    out << "SITE gasc_16t\n";
    out << "  CLASS CORE ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SIZE " << format_um(grid.site_width) << " BY " << format_um(grid.height) << " ;\n";
    out << "END gasc_16t\n\n";
    out << "END LIBRARY\n";
    return out.str();
}

}  // namespace gasc
