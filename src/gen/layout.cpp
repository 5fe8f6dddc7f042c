#include "layout.hpp"

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <optional>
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

namespace {

int position_x(int position, int positions, int width, const Template &grid) {
    int last = positions - 1;
    if (position == 0) return grid.end_contact;
    if (position == last) return width - grid.end_contact;
    if (position == 1) return grid.end_gate;
    if (position == last - 1) return width - grid.end_gate;
    return grid.grid * (position + 1);
}

// y extent of a run of finger width in its strip; row 0 lies against the gap band, row 1 against the rail
std::pair<int, int> strip_span(const Strip &strip, int width, const Template &grid) {
    if (strip.type == 'n')
        return strip.row == 0 ? std::pair{grid.n_top - width, grid.n_top} : std::pair{grid.n_floor, grid.n_floor + width};
    if (strip.row == 0) return std::pair{grid.p_bottom, grid.p_bottom + width};
    int ceiling = strip.hvt ? grid.hvt_ceiling() : grid.p_ceiling;
    return std::pair{ceiling - width, ceiling};
}

std::string strip_name(const Strip &strip) {
    return std::string("strip ") + strip.type + " " + std::to_string(strip.row);
}

}  // namespace

int Layout::x_of(int position) const {
    return position_x(position, cell.positions(), width, grid);
}

int Frame::x_of(int position) const {
    return position_x(position, cell->positions(), width, grid);
}

int Frame::strip_count(char type) const {
    int count = 0;
    for (const Strip &strip : cell->strips) count += strip.type == type;
    return count;
}

Frame frame_of(const Cell &cell, const Rules &rules) {
    Frame frame;
    frame.cell = &cell;
    frame.width = cell.width_sites() * frame.grid.site_width;
    int contact_reach = rules.length("licon.size") / 2 + rules.length("diff.licon_enclosure");
    int diff_space = rules.length("diff.space");

    for (int index = 0; index < int(cell.strips.size()); index++) {
        const Strip &strip = cell.strips[index];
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
            if (first == last)
                throw InputError(cell.file, strip.line, "diffusion at position " + std::to_string(first) + " has no gate");

            int width = 0;
            for (int g = first + 1; g < last; g += 2) {
                if (tokens[g].kind != TokenKind::Gate) continue;
                if (width && tokens[g].width != width)
                    throw InputError(cell.file, strip.line,
                                     "fingers of one diffusion run must share a width, because a step between neighbouring "
                                     "gates breaks poly.7 or poly.4; break the run or widen its narrow fingers");
                width = tokens[g].width;
            }
            auto [low, high] = strip_span(strip, width, frame.grid);
            int left = frame.x_of(first) - contact_reach, right = frame.x_of(last) + contact_reach;
            if (left - previous_right < diff_space)
                throw InputError(cell.file, strip.line,
                                 "diffusion break before position " + std::to_string(first) + " is narrower than diff.space");
            previous_right = right;
            frame.runs.push_back(Run{index, first, last, Rect{left, low, right, high}});
        }
    }

    // two strips of one band keep diff.space where their runs face each other
    for (const Run &inner : frame.runs) {
        const Strip &a = cell.strips[inner.strip];
        for (const Run &outer : frame.runs) {
            const Strip &b = cell.strips[outer.strip];
            if (a.type != b.type || a.row != 0 || b.row != 1) continue;
            if (gap_x(inner.rect, outer.rect) >= 0) continue;
            int gap = gap_y(inner.rect, outer.rect);
            if (gap < diff_space)
                throw InputError(cell.file, b.line,
                                 strip_name(b) + " at positions " + std::to_string(outer.first) + " to " +
                                     std::to_string(outer.last) + " lies " + format_um(gap) + " um from " +
                                     strip_name(a) + ", under diff.space");
        }
    }

    // an outer gate of another net than the inner gate has its pad between the strips, where only one track fits
    for (char type : {'n', 'p'}) {
        const Strip *inner = nullptr, *outer = nullptr;
        for (const Strip &strip : cell.strips) {
            if (strip.type == type) (strip.row == 0 ? inner : outer) = &strip;
        }
        if (!inner || !outer) continue;
        auto gate_at = [](const Strip *strip, int position) -> const Token * {
            if (position < 0 || position >= int(strip->tokens.size())) return nullptr;
            const Token &token = strip->tokens[position];
            return token.kind == TokenKind::Gate ? &token : nullptr;
        };
        for (int c = 1; c < int(outer->tokens.size()); c += 2) {
            const Token *gate = gate_at(outer, c);
            if (!gate) continue;
            const Token *below = gate_at(inner, c);
            if (below && below->net == gate->net) continue;
            for (int neighbour : {c - 2, c + 2}) {
                if (!gate_at(outer, neighbour)) continue;
                throw InputError(cell.file, outer->line,
                                 "gate " + gate->net + " at position " + std::to_string(c) + " of " + strip_name(*outer) +
                                     " carries another net than " + strip_name(*inner) +
                                     " there, so its pad lies between the strips and " + strip_name(*outer) +
                                     " may hold no gate at position " + std::to_string(neighbour));
            }
        }
    }
    return frame;
}

namespace {

// gates of one column that one poly stripe and one pad serve
struct Group {
    std::string net;
    std::vector<int> strips;
    int low = 1 << 30, high = -(1 << 30);  // y extent of their diffusion
    bool n = false, p = false;
    bool inner = false;  // holds a gate of a strip against the gap band
};

const Run *run_at(const Frame &frame, int strip, int position) {
    for (const Run &run : frame.runs) {
        if (run.strip == strip && run.first < position && position < run.last) return &run;
    }
    return nullptr;
}

std::vector<Group> column_groups(const Frame &frame, int column) {
    const Cell &cell = *frame.cell;
    int gates[2][2] = {{-1, -1}, {-1, -1}};
    for (int index = 0; index < int(cell.strips.size()); index++) {
        const Strip &strip = cell.strips[index];
        if (column < int(strip.tokens.size()) && strip.tokens[column].kind == TokenKind::Gate)
            gates[strip.type == 'p'][strip.row] = index;
    }
    std::vector<Group> groups;
    auto add = [&](Group &group, int strip) {
        const Run *run = run_at(frame, strip, column);
        group.strips.push_back(strip);
        group.low = std::min(group.low, run->rect.y0);
        group.high = std::max(group.high, run->rect.y1);
        (cell.strips[strip].type == 'n' ? group.n : group.p) = true;
        group.inner = group.inner || cell.strips[strip].row == 0;
    };
    for (int band = 0; band < 2; band++) {
        int inner = gates[band][0], outer = gates[band][1];
        const std::string *inner_net = inner >= 0 ? &cell.strips[inner].tokens[column].net : nullptr;
        const std::string *outer_net = outer >= 0 ? &cell.strips[outer].tokens[column].net : nullptr;
        if (inner_net && outer_net && *inner_net == *outer_net) {
            Group group;
            group.net = *inner_net;
            add(group, inner);
            add(group, outer);
            groups.push_back(group);
            continue;
        }
        for (int strip : {inner, outer}) {
            if (strip < 0) continue;
            Group group;
            group.net = cell.strips[strip].tokens[column].net;
            add(group, strip);
            groups.push_back(group);
        }
    }

    // one net on the inner gates of both bands runs through the gap band as one stripe
    for (size_t a = 0; a < groups.size(); a++) {
        for (size_t b = a + 1; b < groups.size(); b++) {
            if (!(groups[a].n && groups[b].p && groups[a].inner && groups[b].inner && groups[a].net == groups[b].net))
                continue;
            for (int strip : groups[b].strips) groups[a].strips.push_back(strip);
            groups[a].low = std::min(groups[a].low, groups[b].low);
            groups[a].high = std::max(groups[a].high, groups[b].high);
            groups[a].p = true;
            groups.erase(groups.begin() + b);
            return groups;
        }
    }
    return groups;
}

// extent of a group's poly stripe with its pad at y, end caps included
std::pair<int, int> stripe(const Group &group, int y, const Rules &rules) {
    int endcap = rules.length("poly.endcap");
    return {std::min(group.low - endcap, y - 33), std::max(group.high + endcap, y + 33)};
}

// a pad's licon sits within licon.9's reach of the PSDM band, so the PSDM hint takes a notch around it
bool needs_notch(int y, const Rules &rules, const Template &grid) {
    return y + rules.length("licon.size") / 2 + rules.length("licon.poly_psdm_space") > grid.psdm_bottom;
}

// the PSDM notch of one licon: licon.9's space all round, at least psd.2 wide and psd.10b's least hole, reaching up
// to the band that runs under VPWR in every cell, the tap's included, and opened to the cell's side where the
// PSDM left beside it would be narrower than psd.1; none where the licon is too near that band
std::optional<Rect> notch_of(int x, int y, char slot, int width, const Rules &rules, const Template &grid) {
    int size = rules.length("licon.size") + 2 * rules.length("licon.poly_psdm_space");
    int implant = rules.length("implant.width");
    int band = grid.height - implant;
    Rect notch = centred(x, y, size, size);
    if (notch.y1 > band) return std::nullopt;
    if (slot == 'o' || band - notch.y1 < implant) notch.y1 = band;
    if (notch.height() < implant) return std::nullopt;
    long least_area = long(rules.value("implant.hole_area") * units_per_um * units_per_um + 0.5);
    if (long(notch.width()) * notch.height() < least_area) {
        int wide = int((least_area + notch.height() - 1) / notch.height());
        wide += wide % 2;
        notch.x0 = x - wide / 2;
        notch.x1 = x + wide / 2;
    }
    if (notch.x0 < implant) notch.x0 = 0;
    if (width - notch.x1 < implant) notch.x1 = width;
    return notch;
}

// contact columns beside a pad: its li, and the gap band's, clear their li
std::pair<int, int> contact_clamps(const Frame &frame, const Run &run, int position, const std::vector<Pad> &pads,
                                   const Rules &rules) {
    const Template &grid = frame.grid;
    const Strip &strip = frame.cell->strips[run.strip];
    int low = -1000000, high = 1000000;
    if (strip.row == 0 && strip.type == 'n') high = grid.track_y(grid.gap_tracks.front()) - pad_reach(rules);
    if (strip.row == 0 && strip.type == 'p') low = grid.track_y(grid.gap_tracks.back()) + pad_reach(rules);
    int middle = (run.rect.y0 + run.rect.y1) / 2;
    for (const Pad &pad : pads) {
        if (std::abs(pad.column - position) != 1) continue;
        int y = grid.track_y(pad.track);
        if (y < middle) low = std::max(low, y + pad_reach(rules));
        else high = std::min(high, y - pad_reach(rules));
    }
    return {low, high};
}

bool contacts_fit(const Frame &frame, int column, const std::vector<Pad> &pads, const Rules &rules);

// one pad on its own: li clear of the rails, licon.14 to every diffusion, its stripe clear of other strips, room for
// the contacts beside it, and room for a PSDM notch in the P band
bool pad_fits(const Frame &frame, int column, const Group &group, int track, const Rules &rules) {
    const Template &grid = frame.grid;
    int x = frame.x_of(column), y = grid.track_y(track);
    int rail_clear = grid.rail_li_half + rules.length("li.space") + 33;
    if (y < rail_clear || y > grid.height - rail_clear) return false;

    Rect licon = centred(x, y, rules.length("licon.size"), rules.length("licon.size"));
    Rect pad = centred(x, y, 54, 66);
    auto [low, high] = stripe(group, y, rules);
    int half_gate = rules.length("poly.width") / 2;
    Rect poly{x - half_gate, low, x + half_gate, high};
    int poly_diff = rules.length("poly.diff_space");
    for (const Run &run : frame.runs) {
        if (too_close(licon, run.rect, rules.length("licon.poly_diff_space"))) return false;
        if (too_close(pad, run.rect, poly_diff)) return false;
        bool own = std::find(group.strips.begin(), group.strips.end(), run.strip) != group.strips.end() &&
                   run.first < column && column < run.last;
        if (!own && too_close(poly, run.rect, poly_diff)) return false;
    }

    if (needs_notch(y, rules, grid)) {
        char slot = frame.strip_count('p') == 1 ? 'o' : 'm';
        std::optional<Rect> notch = notch_of(x, y, slot, frame.width, rules, grid);
        if (!notch) return false;
        for (const Run &run : frame.runs) {
            if (frame.cell->strips[run.strip].type == 'p' &&
                within_square(*notch, run.rect, rules.length("implant.enclosure")))
                return false;
        }
    }
    Pad alone;
    alone.column = column;
    alone.track = track;
    return contacts_fit(frame, column, {alone}, rules);
}

bool contacts_fit(const Frame &frame, int column, const std::vector<Pad> &pads, const Rules &rules) {
    int size = rules.length("licon.size"), end = rules.length("diff.licon_enclosure_end");
    for (const Run &run : frame.runs) {
        const Strip &strip = frame.cell->strips[run.strip];
        for (int position : {column - 1, column + 1}) {
            if (position < run.first || position > run.last) continue;
            const Token &token = strip.tokens[position];
            if (token.kind != TokenKind::Contact || !token.contacted) continue;
            auto [low, high] = contact_clamps(frame, run, position, pads, rules);
            int bottom = std::max(run.rect.y0 + end, low), top = std::min(run.rect.y1 - end, high);
            if (top - bottom < size) return false;
        }
    }
    return true;
}

// pad options of one column, gap-band pads first, each option one pad a group
std::vector<std::vector<Pad>> column_options(const Frame &frame, int column, const Rules &rules) {
    const Template &grid = frame.grid;
    std::vector<Group> groups = column_groups(frame, column);
    std::vector<std::vector<std::pair<Pad, Group>>> choices;
    for (const Group &group : groups) {
        std::vector<std::pair<char, int>> slots;
        if (group.inner)
            for (int track : grid.gap_tracks) slots.push_back({'g', track});
        // past the strip towards the rail, or between two strips, in each band that the stripe reaches
        if (group.n) {
            char slot = frame.strip_count('n') == 1 ? 'o' : 'm';
            for (int track = grid.gap_tracks.front() - 1; track >= 1; track--) slots.push_back({slot, track});
        }
        if (group.p) {
            char slot = frame.strip_count('p') == 1 ? 'o' : 'm';
            for (int track = grid.gap_tracks.back() + 1; track < grid.tracks - 1; track++) slots.push_back({slot, track});
        }
        std::vector<std::pair<Pad, Group>> valid;
        for (auto [slot, track] : slots) {
            if (!pad_fits(frame, column, group, track, rules)) continue;
            Pad pad;
            pad.column = column;
            pad.track = track;
            pad.net = group.net;
            pad.side = group.n && group.p ? 'b' : (group.n ? 'n' : 'p');
            pad.slot = slot;
            pad.strips = group.strips;
            valid.push_back({pad, group});
        }
        choices.push_back(valid);
    }

    // every combination whose stripes of different nets keep poly.2 and whose contacts still fit
    std::vector<std::pair<int, std::vector<Pad>>> options;
    std::vector<size_t> pick(choices.size(), 0);
    int poly_space = rules.length("poly.space");
    std::function<void(size_t)> combine = [&](size_t index) {
        if (index == choices.size()) {
            std::vector<Pad> pads;
            int outside = 0;
            for (size_t g = 0; g < choices.size(); g++) {
                const auto &[pad, group] = choices[g][pick[g]];
                auto [low, high] = stripe(group, grid.track_y(pad.track), rules);
                for (size_t h = 0; h < g; h++) {
                    const auto &[other_pad, other] = choices[h][pick[h]];
                    if (other.net == group.net) continue;
                    auto [other_low, other_high] = stripe(other, grid.track_y(other_pad.track), rules);
                    if (low < other_high + poly_space && other_low < high + poly_space) return;
                }
                pads.push_back(pad);
                outside += pad.slot != 'g';
            }
            if (!contacts_fit(frame, column, pads, rules)) return;
            options.push_back({outside, pads});
            return;
        }
        for (size_t c = 0; c < choices[index].size(); c++) {
            pick[index] = c;
            combine(index + 1);
        }
    };
    combine(0);
    std::stable_sort(options.begin(), options.end(), [](const auto &a, const auto &b) { return a.first < b.first; });
    std::vector<std::vector<Pad>> out;
    for (auto &option : options) out.push_back(option.second);
    if (out.empty() && !groups.empty()) {
        int line = 0;
        for (const Group &group : groups)
            for (int strip : group.strips) line = std::max(line, frame.cell->strips[strip].line);
        throw InputError(frame.cell->file, line,
                         "no gate contact slot at position " + std::to_string(column) +
                             ": the strips leave no room for a pad that keeps licon.14 and poly.2");
    }
    return out;
}

// notched pads in neighbouring columns would leave PSDM narrower than psd.1 between them
bool compatible(const std::vector<Pad> &left, const std::vector<Pad> &right, const Rules &rules, bool *strap) {
    *strap = false;
    Template grid;
    for (const Pad &a : left) {
        for (const Pad &b : right) {
            if (a.track == b.track && a.net == b.net) {
                *strap = true;
                continue;
            }
            if (std::abs(a.track - b.track) < 2) return false;
            if (needs_notch(grid.track_y(a.track), rules, grid) && needs_notch(grid.track_y(b.track), rules, grid))
                return false;
        }
    }
    return true;
}

}  // namespace

int pad_reach(const Rules &rules) {
    return 33 + rules.length("li.space") + rules.length("li.licon_enclosure_end");
}

std::vector<SlotPlan> slot_plans(const Cell &cell, const Rules &rules, int limit, int *conflict_column) {
    Frame frame = frame_of(cell, rules);
    std::vector<int> columns;
    std::vector<std::vector<std::vector<Pad>>> options;
    for (int column = 1; column < cell.positions(); column += 2) {
        std::vector<std::vector<Pad>> found = column_options(frame, column, rules);
        if (found.empty()) continue;
        columns.push_back(column);
        options.push_back(found);
    }

    // complete plans in search order; those with fewer pads outside the gap band go first, and among plans that
    // need such pads, those with fewer licons
    struct Scored {
        int licons, outside, order;
        SlotPlan plan;
    };
    std::vector<Scored> found_plans;
    const int enumerated = std::max(40 * limit, 1000);
    std::vector<int> choice(columns.size(), 0);
    int deepest_fail = -1;
    std::function<void(size_t)> search = [&](size_t index) {
        if (int(found_plans.size()) >= enumerated) return;
        if (index == columns.size()) {
            Scored scored{0, 0, int(found_plans.size()), {}};
            for (size_t c = 0; c < columns.size(); c++) {
                for (const Pad &pad : options[c][choice[c]]) {
                    scored.plan.pads.push_back(pad);
                    scored.licons++;
                    scored.outside += pad.slot != 'g';
                }
                if (c > 0 && columns[c] - columns[c - 1] == 2) {
                    bool strap = false;
                    compatible(options[c - 1][choice[c - 1]], options[c][choice[c]], rules, &strap);
                    if (!strap) continue;
                    scored.plan.straps.push_back({columns[c - 1], columns[c]});
                    for (const Pad &left : options[c - 1][choice[c - 1]])
                        for (const Pad &right : options[c][choice[c]])
                            scored.licons -= left.track == right.track && left.net == right.net;
                }
            }
            found_plans.push_back(scored);
            return;
        }
        bool any = false;
        for (size_t option = 0; option < options[index].size(); option++) {
            if (index > 0 && columns[index] - columns[index - 1] == 2) {
                bool strap = false;
                if (!compatible(options[index - 1][choice[index - 1]], options[index][option], rules, &strap)) continue;
            }
            any = true;
            choice[index] = int(option);
            search(index + 1);
        }
        if (!any && int(index) > deepest_fail) deepest_fail = int(index);
    };
    search(0);

    std::stable_sort(found_plans.begin(), found_plans.end(), [](const Scored &a, const Scored &b) {
        if (a.outside != b.outside) return a.outside < b.outside;
        if (a.outside > 0 && a.licons != b.licons) return a.licons < b.licons;
        return a.order < b.order;
    });
    std::vector<SlotPlan> plans;
    for (const Scored &scored : found_plans) {
        if (int(plans.size()) >= limit) break;
        plans.push_back(scored.plan);
    }
    if (conflict_column) *conflict_column = plans.empty() && deepest_fail > 0 ? columns[deepest_fail] : -1;
    return plans;
}

Cell with_spare_column(const Cell &cell, int contact_position) {
    if (contact_position < 0 || contact_position % 2 || contact_position >= cell.positions())
        throw std::invalid_argument("no spare column after position " + std::to_string(contact_position));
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
    Frame frame = frame_of(layout.cell, rules);
    layout.net("VGND");
    layout.net("VPWR");
    for (const Port &port : cell.ports) layout.net(port.name);
    for (const std::string &name : cell.nets) layout.net(name);

    add_rails(layout);
    add_wells(layout);
    layout.nsdm_hints.push_back(Rect{0, 0, layout.width, grid.well_edge});

    // diffusion, gates and contacts
    int half_gate = rules.length("poly.width") / 2;
    std::map<std::pair<int, int>, Rect> gates;  // (strip, position) to the gate's rect
    std::vector<int> hvtp_lines;
    for (const Run &run : frame.runs) {
        const Strip &strip = cell.strips[run.strip];
        bool is_n = strip.type == 'n';
        layout.shapes.push_back({is_n ? Layer::Ndiff : Layer::Pdiff, run.rect, -1});
        for (int c = run.first; c <= run.last; c += 2) {
            const Token &token = strip.tokens[c];
            if (token.kind != TokenKind::Contact || !token.contacted) continue;
            auto [low, high] = contact_clamps(frame, run, c, plan.pads, rules);
            add_contact_column(layout, rules, layout.x_of(c), run.rect.y0, run.rect.y1,
                               is_n ? Layer::NdiffContact : Layer::PdiffContact, layout.net(token.net), low, high);
        }
        for (int g = run.first + 1; g < run.last; g += 2) {
            const Token &token = strip.tokens[g];
            if (token.kind != TokenKind::Gate) continue;
            int x = layout.x_of(g);
            Layer fet = is_n ? Layer::Nfet : (strip.hvt ? Layer::PfetHvt : Layer::Pfet);
            Rect rect{x - half_gate, run.rect.y0, x + half_gate, run.rect.y1};
            layout.shapes.push_back({fet, rect, layout.net(token.net)});
            gates[{run.strip, g}] = rect;
        }

        if (strip.hvt) {
            Rect hint{run.rect.x0 - grid.hvtp_enclosure, run.rect.y0 - grid.hvtp_enclosure,
                      run.rect.x1 + grid.hvtp_enclosure, run.rect.y1 + grid.hvtp_enclosure};
            if (hint.x0 < grid.hvtp_edge_space || hint.x1 > layout.width - grid.hvtp_edge_space ||
                hint.y1 > grid.height - grid.hvtp_edge_space)
                throw InputError(cell.file, strip.line,
                                 strip_name(strip) + " puts its hvtp within half of hvtp.2 of the cell's edge");
            layout.hvtp_hints.push_back(hint);
            hvtp_lines.push_back(strip.line);
        }
    }
    for (const Shape &shape : layout.shapes) {
        if (shape.layer != Layer::Pfet) continue;
        Rect grown{shape.rect.x0 - grid.hvtp_enclosure, shape.rect.y0 - grid.hvtp_enclosure,
                   shape.rect.x1 + grid.hvtp_enclosure, shape.rect.y1 + grid.hvtp_enclosure};
        for (std::size_t h = 0; h < layout.hvtp_hints.size(); ++h)
            if (overlaps(grown, layout.hvtp_hints[h]))
                throw InputError(cell.file, hvtp_lines[h],
                                 "a standard-threshold p gate lies within hvtp.4's 0.18 um of this strip's hvtp");
    }

    // gate poly and pads; the right end of a strap shares the left end's licon
    int pad_width = 54, pad_height = 66, contact = rules.length("licon.size");
    int endcap = rules.length("poly.endcap");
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
    std::vector<Rect> notches;
    for (const Pad &pad : plan.pads) {
        int x = layout.x_of(pad.column);
        int y = grid.track_y(pad.track);
        int low = y - pad_height / 2, high = y + pad_height / 2;
        for (int strip : pad.strips) {
            auto found = gates.find({strip, pad.column});
            if (found == gates.end()) throw InputError(cell.file, 0, "pad without a gate at position " + std::to_string(pad.column));
            low = std::min(low, found->second.y0 - endcap);
            high = std::max(high, found->second.y1 + endcap);
        }
        int net = layout.net(pad.net);
        layout.shapes.push_back({Layer::Poly, Rect{x - half_gate, low, x + half_gate, high}, net});
        layout.shapes.push_back({Layer::Poly, centred(x, y, pad_width, pad_height), net});
        if (strapped(pad.column, pad.column + 2, pad)) {
            int x_right = layout.x_of(pad.column + 2);
            layout.shapes.push_back({Layer::Poly, Rect{x, y - pad_height / 2, x_right, y + pad_height / 2}, net});
        }
        if (strapped(pad.column - 2, pad.column, pad)) continue;
        layout.shapes.push_back({Layer::PolyContact, centred(x, y, contact, contact), net});
        Rect li = on_grid(centred(x, y, contact, pad_height), grid);
        layout.shapes.push_back({Layer::Li, li, net});
        layout.terminals.push_back(Terminal{net, {li}, -1});
        if (!needs_notch(y, rules, grid)) continue;
        std::optional<Rect> notch = notch_of(x, y, pad.slot, layout.width, rules, grid);
        if (!notch) throw PlanError("no room for a PSDM notch at position " + std::to_string(pad.column));
        notches.push_back(*notch);
    }

    // PSDM band less the notches, which keep psd.5a's enclosure of p-diffusion
    int implant_space = rules.length("implant.space"), enclosure = rules.length("implant.enclosure");
    for (bool merged = true; merged;) {
        merged = false;
        for (size_t a = 0; a < notches.size() && !merged; a++) {
            for (size_t b = a + 1; b < notches.size() && !merged; b++) {
                if (!within_square(notches[a], notches[b], implant_space)) continue;
                notches[a] = bounding(notches[a], notches[b]);
                notches.erase(notches.begin() + b);
                merged = true;
            }
        }
    }
    for (const Rect &notch : notches) {
        for (const Run &run : frame.runs) {
            if (cell.strips[run.strip].type == 'p' && within_square(notch, run.rect, enclosure))
                throw PlanError("PSDM notch at " + format_um(notch.x0) + "," + format_um(notch.y0) +
                                " comes within psd.5a of p-diffusion");
        }
    }
    std::vector<Rect> psdm{Rect{0, grid.psdm_bottom, layout.width, grid.height}};
    for (const Rect &notch : notches) {
        std::vector<Rect> rest;
        for (const Rect &piece : psdm)
            for (const Rect &part : subtract(piece, notch)) rest.push_back(part);
        psdm.swap(rest);
    }
    layout.psdm_hints = psdm;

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
