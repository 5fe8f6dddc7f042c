#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom.hpp"
#include "rules.hpp"
#include "stick.hpp"

namespace gasc {

// a slot plan that cannot be drawn; the generator tries the next one
struct PlanError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// template of site gasc_16t, in database units
struct Template {
    int site_width = 92;
    int height = 1088;
    int grid = 46;            // x = 0.23 k
    int track_offset = 34;    // y = 0.17 + 0.34 j
    int track_pitch = 68;
    int tracks = 16;
    int rail_metal_half = 48;
    int rail_li_half = 17;
    int end_contact = 54;     // 0.27 um from the edge
    int end_gate = 96;        // 0.48 um from the edge
    int n_top = 387;          // n strip edge next to the gap band
    int p_bottom = 642;       // p strip edge next to the gap band
    int n_floor = 47;         // outer edge of a second n strip: poly end cap and half poly.2 from the cell edge
    int p_ceiling = 1041;
    int well_edge = 510;      // n-well and NSDM edge
    int psdm_bottom = 617;    // 0.11 um above a track 8 poly licon
    int well_overhang = 38;
    int hvtp_enclosure = 36;  // hvtp.3 round an hvt gate, and hvtp.4 from any other p gate
    int hvtp_edge_space = 38; // half of hvtp.2, so flipped and abutted cells keep their hvtp apart

    // an hvt strip against the rail sits lower than p_ceiling, so its hvtp stays clear of the mirror image
    // that the flipped row above puts across VPWR
    int hvt_ceiling() const { return height - hvtp_edge_space - hvtp_enclosure; }
    std::vector<int> gap_tracks{6, 7, 8};

    int track_y(int j) const { return track_offset + track_pitch * j; }
};

struct Pad {
    int column = 0;   // gate position
    int track = 0;
    std::string net;
    char side = 'b';  // 'n', 'p' or 'b' for a stripe that serves both bands
    char slot = 'g';  // 'g' gap band, 'o' outside the strip towards the rail, 'm' between two strips of a band
    std::vector<int> strips;  // strips whose gates in this column the pad's poly joins
};

// a diffusion run of one strip, from contact position first to last
struct Run {
    int strip = 0;
    int first = 0, last = 0;
    Rect rect;
};

// what a cell's strips fix before any slot is chosen: the cell width and every diffusion run
struct Frame {
    const Cell *cell = nullptr;
    Template grid;
    int width = 0;
    std::vector<Run> runs;

    int x_of(int position) const;
    int strip_count(char type) const;
};

// refuses strips that break diff.space, share a run between widths, or break the same-net rule of two strips
Frame frame_of(const Cell &cell, const Rules &rules);

struct Terminal {
    int net = -1;
    std::vector<Rect> li;
    int only_track = -1;  // rails: reached from this track alone
};

struct PinSpot {
    int net = -1;
    std::string name;
    std::vector<std::pair<int, int>> candidates;  // grid (k, j), best first
};

struct Layout {
    Cell cell;
    Template grid;
    int width = 0;
    std::vector<std::string> nets;
    std::map<std::string, int> net_index;
    std::vector<Shape> shapes;
    std::vector<Terminal> terminals;
    std::vector<PinSpot> pins;
    std::vector<Rect> nsdm_hints, psdm_hints, hvtp_hints;
    std::string lef_class = "CORE";

    int net(const std::string &name);
    int x_of(int position) const;
};

// gate pads of one column, and the choices the slot search made
struct SlotPlan {
    std::vector<Pad> pads;
    std::vector<std::pair<int, int>> straps;  // pairs of gate positions joined by poly on one track
};

// every slot plan of a cell, best first; empty when no assignment exists
std::vector<SlotPlan> slot_plans(const Cell &cell, const Rules &rules, int limit, int *conflict_column);

// least distance from a gate pad's centre to the licon of a diffusion contact beside it, in y
int pad_reach(const Rules &rules);

// widen the cell by one site after contact position
Cell with_spare_column(const Cell &cell, int contact_position);

Layout build_logic(const Cell &cell, const Rules &rules, const SlotPlan &plan);
Layout build_tap(const Cell &cell, const Rules &rules);
Layout build_fill(const Cell &cell, const Rules &rules);

}  // namespace gasc
