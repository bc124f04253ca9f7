#pragma once

#include "jevra/geometry.hpp"
#include "jevra/rules.hpp"
#include "jevra/spice.hpp"

#include <map>
#include <string>
#include <vector>

namespace jevra {

// A y on the cell: a named level of the rule table, or a number in um
struct Level {
    std::string name;
    double value = 0;
};

struct Point {
    int column = 0;  // half sites from the left edge
    Level y;
};

struct PadPlan {
    int column = 0;
    Level y;
    std::string net;
    char li1 = 'h';   // direction of the 0.08 um extension (li.5)
    char poly = 'v';  // direction of the 0.08 um extension (licon.8a)
};

struct GatePlan {
    int column = 0;
    std::string n;  // schematic device names; empty for none
    std::string p;
    bool split = false;
    Level n_top;     // split: end of the N half
    Level p_bottom;  // split: end of the P half
};

struct ContactPlan {
    int column = 0;
    std::string n;  // net of the N row contact, empty for none
    std::string p;
};

struct PathPlan {
    std::string net;
    std::string layer;
    std::vector<Point> points;
};

struct ViaPlan {
    std::string net;
    Point at;
    char met1 = 'h';
};

struct PinPlan {
    std::string net;
    Point at;
    std::string direction;
};

// The placement: finger order, flips and tracks. For this release it is read
// from the cell's TOML; the z3 placer fills the same structure.
struct Placement {
    std::string cell;
    int sites = 0;
    std::vector<GatePlan> gates;
    std::vector<ContactPlan> contacts;
    std::vector<PadPlan> pads;
    std::vector<PathPlan> poly;
    std::vector<PathPlan> wires;
    std::vector<ViaPlan> vias;
    std::vector<PinPlan> pins;
    bool tap = false;
    double tap_w = 0, ptap_y = 0, ptap_h = 0, ntap_y = 0, ntap_h = 0;  // um
};

Placement read_placement(const std::string& path);

struct NetShapes {
    std::map<std::string, PolygonSet> li1;
    std::map<std::string, PolygonSet> met1;
};

struct CellView {
    Layout layout;
    NetShapes nets;
    std::vector<PinPlan> pins;
    Coord width = 0;
    Coord height = 0;
    bool tap = false;
    std::map<std::string, double> gate_area;  // um2, by input net
};

CellView build_cell(const Placement& plan, const Subcircuit& schematic, const Rules& rules);

}  // namespace jevra
