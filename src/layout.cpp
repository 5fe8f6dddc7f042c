#include "layout.hpp"

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <set>

namespace gasc {

int Layout::net(const std::string &name) {
    auto found = net_index.find(name);
    if (found != net_index.end()) return found->second;
    int index = int(nets.size());
    nets.push_back(name);
    net_index[name] = index;
    return index;
}

int Layout::x_of(int position) const {
    int last = cell.positions() - 1;
    if (position == 0) return grid.end_contact;
    if (position == last) return width - grid.end_contact;
    if (position == 1) return grid.end_gate;
    if (position == last - 1) return width - grid.end_gate;
    return grid.grid * (position + 1);
}

namespace {

struct ColumnNeed {
    int position = 0;
    std::string n_net, p_net;
    int n_width = 0;
};

std::vector<ColumnNeed> column_needs(const Cell &cell) {
    std::map<int, ColumnNeed> needs;
    for (const Strip &strip : cell.strips) {
        for (int i = 1; i < int(strip.tokens.size()); i += 2) {
            const Token &token = strip.tokens[i];
            if (token.kind != TokenKind::Gate) continue;
            ColumnNeed &need = needs[i];
            need.position = i;
            if (strip.type == 'n') {
                need.n_net = token.net;
                need.n_width = token.width;
            } else {
                need.p_net = token.net;
            }
        }
    }
    std::vector<ColumnNeed> out;
    for (auto &entry : needs) out.push_back(entry.second);
    return out;
}

// pad options of one column, in the order the search tries them
std::vector<std::vector<Pad>> column_options(const ColumnNeed &need, const Rules &rules, const Template &grid) {
    std::vector<std::vector<Pad>> options;
    bool has_n = !need.n_net.empty(), has_p = !need.p_net.empty();
    std::vector<int> below = has_n ? tracks_below_n(need.n_width, rules, grid) : std::vector<int>{};

    // a pad on track 6 would touch the poly end cap of an n gate that is contacted from below
    if (has_n && has_p && need.n_net != need.p_net) {
        options.push_back({Pad{need.position, 6, need.n_net, 'n'}, Pad{need.position, 8, need.p_net, 'p'}});
        for (int p_track : {7, 8}) {
            for (int track : below)
                options.push_back({Pad{need.position, track, need.n_net, 'n'}, Pad{need.position, p_track, need.p_net, 'p'}});
        }
        return options;
    }
    std::string net = has_n ? need.n_net : need.p_net;
    char side = has_n && has_p ? 'b' : (has_n ? 'n' : 'p');
    for (int track : grid.gap_tracks) options.push_back({Pad{need.position, track, net, side}});
    for (int track : below) options.push_back({Pad{need.position, track, net, side}});
    return options;
}

bool compatible(const std::vector<Pad> &left, const std::vector<Pad> &right, bool *strap) {
    *strap = false;
    for (const Pad &a : left) {
        for (const Pad &b : right) {
            if (a.track == b.track && a.net == b.net) {
                *strap = true;
                continue;
            }
            if (std::abs(a.track - b.track) < 2) return false;
        }
    }
    return true;
}

}  // namespace

int pad_reach(const Rules &rules) {
    return 33 + rules.length("li.space") + rules.length("li.licon_enclosure_end");
}

std::vector<int> tracks_below_n(int n_width, const Rules &rules, const Template &grid) {
    int half_contact = rules.length("licon.size") / 2;
    int rail_clear = grid.rail_li_half + rules.length("li.space") + 33;
    int diff_bottom = grid.n_top - n_width;
    int contact_top = std::min(grid.n_top - rules.length("diff.licon_enclosure_end"),
                               grid.track_y(grid.gap_tracks.front()) - pad_reach(rules));
    std::vector<int> tracks;
    for (int track = grid.gap_tracks.front() - 1; track >= 1; track--) {
        int y = grid.track_y(track);
        if (y + half_contact + rules.length("licon.poly_diff_space") > diff_bottom) continue;
        if (y < rail_clear) continue;

        // the neighbouring contact columns must still hold a contact above the pad's li
        if (contact_top - (y + pad_reach(rules)) < rules.length("licon.size")) continue;
        tracks.push_back(track);
    }
    return tracks;
}

std::vector<SlotPlan> slot_plans(const Cell &cell, const Rules &rules, int limit, int *conflict_column) {
    Template grid;
    std::vector<ColumnNeed> needs = column_needs(cell);
    std::vector<std::vector<std::vector<Pad>>> options;
    for (const ColumnNeed &need : needs) options.push_back(column_options(need, rules, grid));

    std::vector<SlotPlan> plans;
    std::vector<int> choice(needs.size(), 0);
    int deepest_fail = -1;

    std::function<void(size_t)> search = [&](size_t index) {
        if (int(plans.size()) >= limit) return;
        if (index == needs.size()) {
            SlotPlan plan;
            for (size_t c = 0; c < needs.size(); c++) {
                for (const Pad &pad : options[c][choice[c]]) plan.pads.push_back(pad);
                if (c > 0 && needs[c].position - needs[c - 1].position == 2) {
                    bool strap = false;
                    compatible(options[c - 1][choice[c - 1]], options[c][choice[c]], &strap);
                    if (strap) plan.straps.push_back({needs[c - 1].position, needs[c].position});
                }
            }
            plans.push_back(plan);
            return;
        }
        bool any = false;
        for (size_t option = 0; option < options[index].size(); option++) {
            if (index > 0 && needs[index].position - needs[index - 1].position == 2) {
                bool strap = false;
                if (!compatible(options[index - 1][choice[index - 1]], options[index][option], &strap)) continue;
            }
            any = true;
            choice[index] = int(option);
            search(index + 1);
        }
        if (!any && int(index) > deepest_fail) deepest_fail = int(index);
    };
    search(0);

    if (conflict_column) *conflict_column = plans.empty() && deepest_fail > 0 ? needs[deepest_fail].position : -1;
    return plans;
}

Cell with_spare_column(const Cell &cell, int contact_position) {
    Cell wider = cell;
    for (Strip &strip : wider.strips) {
        if (contact_position >= int(strip.tokens.size())) continue;
        Token gap;
        gap.kind = TokenKind::Empty;
        gap.spare = true;
        Token copy = strip.tokens[contact_position];
        if (copy.kind == TokenKind::Contact) copy.contacted = false;
        copy.spare = copy.kind != TokenKind::Empty;
        strip.tokens.insert(strip.tokens.begin() + contact_position + 1, {gap, copy});
    }
    for (PinSite &pin : wider.pins) {
        if (2 * pin.site > contact_position) pin.site++;
    }
    return wider;
}

namespace {

void add_rails(Layout &layout) {
    const Template &grid = layout.grid;
    int vgnd = layout.net("VGND"), vpwr = layout.net("VPWR");
    int width = layout.width, top = grid.height;
    layout.shapes.push_back({Layer::Metal1, Rect{0, -grid.rail_metal_half, width, grid.rail_metal_half}, vgnd});
    layout.shapes.push_back({Layer::Metal1, Rect{0, top - grid.rail_metal_half, width, top + grid.rail_metal_half}, vpwr});
    Rect ground_li{0, -grid.rail_li_half, width, grid.rail_li_half};
    Rect power_li{0, top - grid.rail_li_half, width, top + grid.rail_li_half};
    layout.shapes.push_back({Layer::Li, ground_li, vgnd});
    layout.shapes.push_back({Layer::Li, power_li, vpwr});
    for (int x = grid.grid; x < width; x += grid.site_width) {
        layout.shapes.push_back({Layer::Mcon, centred(x, 0, 34, 34), vgnd});
        layout.shapes.push_back({Layer::Mcon, centred(x, top, 34, 34), vpwr});
    }
    layout.terminals.push_back(Terminal{vgnd, {ground_li}, 0});
    layout.terminals.push_back(Terminal{vpwr, {power_li}, grid.tracks - 1});
}

void add_wells(Layout &layout) {
    const Template &grid = layout.grid;
    layout.shapes.push_back({Layer::Nwell,
                             Rect{-grid.well_overhang, grid.well_edge, layout.width + grid.well_overhang,
                                  grid.height + grid.well_overhang},
                             -1});
    layout.shapes.push_back({Layer::Pwell, Rect{34, -12, 58, 12}, -1});
}

// li of a terminal widened to cover the nearest router column, so that wires leaving it make no jog
Rect on_grid(const Rect &li, const Template &grid) {
    int centre = (li.x0 + li.x1) / 2;
    int column = (centre + grid.grid / 2) / grid.grid * grid.grid;
    int half = li.width() / 2;
    return Rect{std::min(li.x0, column - half), li.y0, std::max(li.x1, column + half), li.y1};
}

// contacts spread evenly over a finger, with their li kept clear of the li rails
std::vector<int> contact_centres(int low, int high, const Rules &rules, int end_enclosure, const Template &grid,
                                 int clamp_low = -1000000, int clamp_high = 1000000) {
    int size = rules.length("licon.size"), pitch = size + rules.length("licon.space");
    int li_end = rules.length("li.licon_enclosure_end"), li_space = rules.length("li.space");
    int floor = grid.rail_li_half + li_space + li_end;
    int ceiling = grid.height - grid.rail_li_half - li_space - li_end;
    int bottom = std::max({low + end_enclosure, floor, clamp_low});
    int top = std::min({high - end_enclosure, ceiling, clamp_high});
    int room = top - bottom - size;
    std::vector<int> centres;
    if (room < 0) return centres;
    int count = room / pitch + 1;
    int span = (count - 1) * pitch + size;
    int offset = (top - bottom - span) / 2;
    for (int i = 0; i < count; i++) centres.push_back(bottom + offset + size / 2 + i * pitch);
    return centres;
}

// a column of diffusion contacts between clamp_low and clamp_high, which keep its li clear of gate pads beside it
void add_contact_column(Layout &layout, const Rules &rules, int x, int low, int high, Layer contact, int net,
                        int clamp_low, int clamp_high) {
    int size = rules.length("licon.size"), li_end = rules.length("li.licon_enclosure_end");
    int end_enclosure = rules.length("diff.licon_enclosure_end");
    std::vector<int> centres = contact_centres(low, high, rules, end_enclosure, layout.grid, clamp_low, clamp_high);
    if (centres.empty()) throw InputError(layout.cell.file, 0, "diffusion too narrow for a contact");
    for (int y : centres) layout.shapes.push_back({contact, centred(x, y, size, size), net});
    Rect li = on_grid(Rect{x - size / 2, centres.front() - size / 2 - li_end, x + size / 2, centres.back() + size / 2 + li_end},
                      layout.grid);
    layout.shapes.push_back({Layer::Li, li, net});
    layout.terminals.push_back(Terminal{net, {li}, -1});
}

struct GateSpan {
    std::string net;
    int low = 0, high = 0;
    bool present = false;
};

}  // namespace

Layout build_logic(const Cell &cell, const Rules &rules, const SlotPlan &plan) {
    Layout layout;
    layout.cell = cell;
    layout.width = cell.width_sites() * layout.grid.site_width;
    const Template &grid = layout.grid;
    layout.net("VGND");
    layout.net("VPWR");
    for (const Port &port : cell.ports) layout.net(port.name);
    for (const std::string &name : cell.nets) layout.net(name);

    add_rails(layout);
    add_wells(layout);
    layout.nsdm_hints.push_back(Rect{0, 0, layout.width, grid.well_edge});
    layout.psdm_hints.push_back(Rect{0, grid.psdm_bottom, layout.width, grid.height});

    int half_gate = rules.length("poly.width") / 2;
    int contact_reach = rules.length("licon.size") / 2 + rules.length("diff.licon_enclosure");
    int endcap = rules.length("poly.endcap");
    int diff_space = rules.length("diff.space");
    std::map<int, GateSpan> n_gates, p_gates;

    // contacts keep their li clear of gap-band pads on tracks 6 and 8, and of pads below the n strip
    int gap_clamp_high = grid.track_y(grid.gap_tracks.front()) - pad_reach(rules);
    int gap_clamp_low = grid.track_y(grid.gap_tracks.back()) + pad_reach(rules);
    std::map<int, int> below_pad_clamp;
    for (const Pad &pad : plan.pads) {
        if (pad.track < grid.gap_tracks.front()) below_pad_clamp[pad.column] = grid.track_y(pad.track) + pad_reach(rules);
    }
    for (int c = -1; c <= cell.positions(); c++) below_pad_clamp.emplace(c, -1000000);

    for (const Strip &strip : cell.strips) {
        if (strip.row != 0) throw InputError(cell.file, strip.line, "two strips in one band are not built yet");
        bool is_n = strip.type == 'n';
        const auto &tokens = strip.tokens;
        int count = int(tokens.size());
        int previous_right = -1000000;
        int i = 0;
        while (i < count) {
            if (tokens[i].kind == TokenKind::Empty) {
                i += 2;
                continue;
            }
            int first = i;
            auto continues = [&](int at) {
                if (at + 2 >= count || tokens[at + 2].kind == TokenKind::Empty) return false;
                return tokens[at + 1].kind == TokenKind::Gate || tokens[at + 2].spare;
            };
            while (continues(i)) i += 2;
            int last = i;
            i += 2;
            if (first == last) throw InputError(cell.file, strip.line, "diffusion at position " + std::to_string(first) + " has no gate");

            int width = 0;
            for (int g = first + 1; g < last; g += 2) {
                if (tokens[g].kind != TokenKind::Gate) continue;
                if (width && tokens[g].width != width)
                    throw InputError(cell.file, strip.line,
                                     "fingers of one diffusion run must share a width (stepped diffusion is not built yet)");
                width = tokens[g].width;
            }
            int low = is_n ? grid.n_top - width : grid.p_bottom;
            int high = is_n ? grid.n_top : grid.p_bottom + width;
            int left = layout.x_of(first) - contact_reach, right = layout.x_of(last) + contact_reach;
            if (left - previous_right < diff_space)
                throw InputError(cell.file, strip.line,
                                 "diffusion break before position " + std::to_string(first) + " is narrower than diff.space");
            previous_right = right;
            layout.shapes.push_back({is_n ? Layer::Ndiff : Layer::Pdiff, Rect{left, low, right, high}, -1});

            for (int c = first; c <= last; c += 2) {
                const Token &token = tokens[c];
                if (token.kind != TokenKind::Contact || !token.contacted) continue;
                int clamp_low = is_n ? std::max(below_pad_clamp[c - 1], below_pad_clamp[c + 1]) : gap_clamp_low;
                int clamp_high = is_n ? gap_clamp_high : 1000000;
                add_contact_column(layout, rules, layout.x_of(c), low, high,
                                   is_n ? Layer::NdiffContact : Layer::PdiffContact, layout.net(token.net), clamp_low,
                                   clamp_high);
            }
            for (int g = first + 1; g < last; g += 2) {
                const Token &token = tokens[g];
                if (token.kind != TokenKind::Gate) continue;
                int x = layout.x_of(g);
                Layer fet = is_n ? Layer::Nfet : (strip.hvt ? Layer::PfetHvt : Layer::Pfet);
                layout.shapes.push_back({fet, Rect{x - half_gate, low, x + half_gate, high}, layout.net(token.net)});
                GateSpan &span = (is_n ? n_gates : p_gates)[g];
                span = GateSpan{token.net, low, high, true};
                if (strip.hvt) layout.hvtp_hints.push_back(Rect{left - 36, low - 36, right + 36, high + 36});
            }
        }
    }

    // gate poly and pads
    int pad_width = 54, pad_height = 66, contact = rules.length("licon.size");
    auto strapped = [&](int left, int right, const Pad &pad) {
        int other_column = pad.column == left ? right : left;
        for (auto &strap : plan.straps) {
            if (strap.first != left || strap.second != right) continue;
            for (const Pad &other : plan.pads) {
                if (other.column == other_column && other.track == pad.track && other.net == pad.net) return true;
            }
        }
        return false;
    };
    for (const Pad &pad : plan.pads) {
        int x = layout.x_of(pad.column);
        int y = grid.track_y(pad.track);
        const GateSpan &n = n_gates[pad.column];
        const GateSpan &p = p_gates[pad.column];
        if (pad.side == 'n' && !n.present) throw InputError(cell.file, 0, "pad without an n gate");
        if (pad.side == 'p' && !p.present) throw InputError(cell.file, 0, "pad without a p gate");
        int low = y, high = y;
        if ((pad.side == 'b' || pad.side == 'n') && n.present) {
            low = std::min(low, n.low - endcap);
            high = std::max(high, n.high + endcap);
        }
        if ((pad.side == 'b' || pad.side == 'p') && p.present) {
            low = std::min(low, p.low - endcap);
            high = std::max(high, p.high + endcap);
        }
        int net = layout.net(pad.net);
        layout.shapes.push_back({Layer::Poly, Rect{x - half_gate, low, x + half_gate, high}, net});
        layout.shapes.push_back({Layer::Poly, centred(x, y, pad_width, pad_height), net});
        if (strapped(pad.column, pad.column + 2, pad)) {
            int x_right = layout.x_of(pad.column + 2);
            layout.shapes.push_back({Layer::Poly, Rect{x, y - pad_height / 2, x_right, y + pad_height / 2}, net});
        }

        // the right end of a strap shares the left end's contact
        if (strapped(pad.column - 2, pad.column, pad)) continue;
        layout.shapes.push_back({Layer::PolyContact, centred(x, y, contact, contact), net});
        Rect li = on_grid(centred(x, y, contact, pad_height), grid);
        layout.shapes.push_back({Layer::Li, li, net});
        layout.terminals.push_back(Terminal{net, {li}, -1});
    }

    // pin spots: gap tracks first, and on each track the sites nearest the net first
    std::vector<int> track_order{7, 6, 8, 5, 9, 4, 10, 3, 11, 2, 12, 1, 13, 14};
    int sites = cell.width_sites();
    for (const Port &port : cell.ports) {
        PinSpot spot;
        spot.name = port.name;
        spot.net = layout.net(port.name);
        long sum = 0;
        int count = 0;
        for (const Terminal &terminal : layout.terminals) {
            if (terminal.net != spot.net) continue;
            for (const Rect &rect : terminal.li) {
                sum += (rect.x0 + rect.x1) / 2;
                count++;
            }
        }
        int centre = count ? int(sum / count) : layout.width / 2;
        std::vector<int> site_order;
        for (const PinSite &pin : cell.pins) {
            if (pin.name == port.name) site_order.push_back(pin.site);
        }
        if (site_order.empty()) {
            for (int m = 0; m < sites; m++) site_order.push_back(m);
            std::stable_sort(site_order.begin(), site_order.end(), [&](int a, int b) {
                return std::abs(grid.grid * (2 * a + 1) - centre) < std::abs(grid.grid * (2 * b + 1) - centre);
            });
        }
        for (int track : track_order) {
            for (int m : site_order) spot.candidates.push_back({2 * m + 1, track});
        }
        layout.pins.push_back(spot);
    }
    return layout;
}

Layout build_tap(const Cell &cell, const Rules &rules) {
    Layout layout;
    layout.cell = cell;
    layout.width = cell.width_sites() * layout.grid.site_width;
    layout.lef_class = "CORE WELLTAP";
    const Template &grid = layout.grid;
    add_rails(layout);
    layout.shapes.push_back({Layer::Nwell,
                             Rect{-grid.well_overhang, grid.well_edge, layout.width + grid.well_overhang,
                                  grid.height + grid.well_overhang},
                             -1});
    int vgnd = layout.net("VGND"), vpwr = layout.net("VPWR");
    int implant_width = rules.length("implant.width");
    int tap_end = rules.length("tap.licon_enclosure_end");

    // implant islands over the taps, bands under the rails
    int ptap_island_top = grid.psdm_bottom - rules.length("implant.space");
    int ntap_island_bottom = grid.well_edge + rules.length("implant.space");
    layout.nsdm_hints.push_back(Rect{0, 0, layout.width, implant_width});
    layout.psdm_hints.push_back(Rect{0, implant_width, layout.width, ptap_island_top});
    layout.nsdm_hints.push_back(Rect{0, ntap_island_bottom, layout.width, grid.height - implant_width});
    layout.psdm_hints.push_back(Rect{0, grid.height - implant_width, layout.width, grid.height});

    for (int x = grid.grid; x < layout.width; x += grid.site_width) {
        Rect ptap{x - 17, 102, x + 17, 388};
        Rect ntap{x - 17, 642, x + 17, 928};
        layout.shapes.push_back({Layer::Ptap, ptap, -1});
        layout.shapes.push_back({Layer::Ntap, ntap, -1});
        std::vector<int> low_centres = contact_centres(ptap.y0, ptap.y1, rules, tap_end, grid);
        std::vector<int> high_centres = contact_centres(ntap.y0, ntap.y1, rules, tap_end, grid);
        for (int y : low_centres) layout.shapes.push_back({Layer::PtapContact, centred(x, y, 34, 34), vgnd});
        for (int y : high_centres) layout.shapes.push_back({Layer::NtapContact, centred(x, y, 34, 34), vpwr});
        layout.shapes.push_back({Layer::Li, Rect{x - 17, 0, x + 17, low_centres.back() + 17 + 16}, vgnd});
        layout.shapes.push_back({Layer::Li, Rect{x - 17, high_centres.front() - 17 - 16, x + 17, grid.height}, vpwr});
    }
    return layout;
}

Layout build_fill(const Cell &cell, const Rules &) {
    Layout layout;
    layout.cell = cell;
    layout.width = cell.width_sites() * layout.grid.site_width;
    layout.lef_class = "CORE SPACER";
    add_rails(layout);
    add_wells(layout);
    layout.nsdm_hints.push_back(Rect{0, 0, layout.width, layout.grid.well_edge});
    layout.psdm_hints.push_back(Rect{0, layout.grid.psdm_bottom, layout.width, layout.grid.height});
    return layout;
}

}  // namespace gasc
