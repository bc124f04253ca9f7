#pragma once

#include "jevra/geometry.hpp"
#include "jevra/placement.hpp"
#include "jevra/rules.hpp"
#include "jevra/spice.hpp"

#include <map>
#include <string>
#include <vector>

namespace jevra {

// The tap cell's own figures, from its TOML; it has no devices to place
struct TapPlan {
    int sites = 0;
    double width = 0, ptap_y = 0, ptap_h = 0, ntap_y = 0, ntap_h = 0;  // um
};

TapPlan read_tap(const std::string& path);

struct PinView {
    std::string net;
    std::string direction;
    Coord x = 0, y = 0;
};

struct NetShapes {
    std::map<std::string, PolygonSet> li1;
    std::map<std::string, PolygonSet> met1;
};

// One drawn finger with the diffusion that the placement gives each side; a region that two
// fingers share is split between them, as Magic's extraction splits it
struct DrawnFinger {
    std::string name, drain, gate, source, bulk, model;
    double w = 0, l = 0;                  // um
    double ad = 0, as = 0, pd = 0, ps = 0;  // um2, um
};

struct CellView {
    Layout layout;
    NetShapes nets;
    std::vector<PinView> pins;
    Coord width = 0;
    Coord height = 0;
    bool tap = false;
    std::map<std::string, double> gate_area;  // um2, by input net, the least over the set
    std::vector<std::string> ports;
    std::vector<DrawnFinger> fingers;
};

// The member's schematic with each finger's diffusion, for the balance benches
void write_diffusion_spice(const std::string& path, const CellView& view, const std::string& generator);

// One member of a footprint set, drawn from the set's placement
CellView build_cell(const Placement& plan, const FootprintSet& set, const std::string& member, const Rules& rules);
CellView build_tap(const std::string& name, const TapPlan& plan, const Rules& rules);

}  // namespace jevra
