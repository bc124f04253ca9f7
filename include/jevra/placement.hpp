#pragma once

#include "jevra/geometry.hpp"
#include "jevra/rules.hpp"
#include "jevra/spice.hpp"

#include <map>
#include <string>
#include <vector>

namespace jevra {

class PlacementError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// LEVELS
// The named levels of the rule table ([template.levels]); nothing is drawn at a bare y
struct LevelTable {
    std::map<std::string, Coord> y;      // every level by name
    std::vector<std::string> wire;       // li1 and met1 nodes, bottom to top
    std::vector<std::string> poly;       // poly nodes of the gate columns, bottom to top
    std::vector<std::string> pad;        // poly contacts
    std::vector<std::string> stair;      // poly across from one gate column to the next
    std::vector<std::string> pin;        // pins, on the li1 x tracks
    std::string n_contact, p_contact;    // where a row's contact meets its wire node
    Coord at(const std::string& name) const;
    int wire_index(const std::string& name) const;
    int poly_index(const std::string& name) const;
};

LevelTable level_table(const Rules& rules);

// ELEMENTS
// Everything a logic cell draws is one of these, on a column (half sites from the left
// edge) and a named level. The placer chooses among them, and the drawer draws them.
enum class Kind { finger, contact, wire, mcon, poly, stair, pad, pin };

struct Element {
    Kind kind = Kind::wire;
    std::string net;      // wire, mcon, poly, stair, pad, pin, contact
    // finger
    std::string device;
    int finger = 0, fingers = 1;
    int row = 0;          // 0 N, 1 P (finger, contact)
    int column = 0;       // finger: gate column; contact, mcon, pad, pin: its column
    int left = 0, right = 0;  // finger: contact columns
    bool flip = false;    // finger: drain on the right
    // wire, poly: from (column, level) to (column2, level2), across or along
    std::string layer;    // wire: li1 or met1
    int column2 = 0;
    std::string level, level2;
    char direction = 'h'; // mcon: met1 extension; pad: li1 extension
    // contact: the narrower finger width beside it over the set, nm
    Coord width = 0;
};

std::string describe(const Element& e);

// A device of a footprint set: one name, the same nets in every member, a width in each
struct SetDevice {
    std::string name, drain, gate, source;
    bool pmos = false;
    double l = 0;
    std::vector<double> widths;  // um, one a member
};

struct FootprintSet {
    std::string name;
    std::vector<std::string> members;
    std::vector<std::string> schematics;
    std::vector<Subcircuit> circuits;
    std::vector<SetDevice> devices;
    std::vector<std::string> ports;
    const SetDevice& device(const std::string& name) const;
};

// The members' schematics; a twin differs from its base only in pfet flavour and width
FootprintSet footprint_set(const std::string& name, const std::vector<std::string>& members,
                           const std::vector<std::string>& schematics);

bool supply(const std::string& net);

struct Placement {
    std::string set;
    std::vector<std::string> members, schematics;
    int sites = 0;
    std::vector<Element> elements;
    std::string solver;  // the solver's record, JSON text, carried through
};

Placement read_placement(const std::string& path);
void write_placement(const std::string& path, const Placement& placement);

// A placement's runs cut into the unit steps of the model: one column along, one level across
std::vector<Element> unit_steps(const std::vector<Element>& elements, const LevelTable& levels);

// The unit steps joined again into runs, for the placement file
std::vector<Element> runs_of(const std::vector<Element>& elements, const LevelTable& levels);

// SHAPES AND CONFLICTS
// The shapes by which the placer and the drawer judge an element: a finger at the set's
// widest member, a contact at the narrower finger beside it
using Shapes = std::map<std::string, std::vector<Rect>>;

// Two corners of one net facing each other across a gap under the spacing rule: a's
// corner looks toward b by (ax, ay), b's the other way
struct Facing {
    std::string layer;
    std::pair<Coord, Coord> a, b;
    int ax = 1, ay = 1;
};

class Geometry {
public:
    Geometry(const Rules& rules, const FootprintSet& set, int sites);

    const Rules& rules() const { return rules_; }
    const LevelTable& levels() const { return levels_; }
    int sites() const { return sites_; }
    Coord width() const { return width_; }
    Coord x(int column) const { return column * rules_.tmpl("site_width") / 2; }

    Shapes shapes(const Element& e) const;
    // the fixed rails and their contacts
    Shapes frame() const;
    // why two elements cannot stand together, or empty; nets count only where a rule is one
    // between different nets
    std::string conflict(const Element& a, const Shapes& sa, const Element& b, const Shapes& sb) const;
    // why an element breaks the side bands or the frame, or empty
    std::string alone(const Element& e, const Shapes& s) const;
    // Two fingers of a row: apart, on one diffusion through a shared contact, overlapping
    // or too near (difftap.3), or too near unless a finger spans the gap from one's
    // contact to the other's
    enum class Gap { none, overlap, bridge };
    Gap diffusion_gap(const Element& a, const Element& b) const;
    std::vector<Facing> facing(const Element& a, const Shapes& sa, const Element& b, const Shapes& sb) const;
    bool covers(const Shapes& s, const std::string& layer, std::pair<Coord, Coord> corner, int sx, int sy) const;
    // the conflict of a finger's diffusion tail beyond its left or right contact, which is
    // drawn only where no finger shares that contact
    std::string tail_conflict(const Element& finger, const Shapes& sf, bool right, const Element& other, const Shapes& so) const;
    // One npc band over every poly contact, from the first to the last and the lowest to
    // the highest, so that no two enclosures stand closer than npc.2
    Rect npc_band(const std::vector<const Element*>& pads) const;
    // npc between two poly contacts closer than npc.2, or empty
    std::vector<Rect> npc_fill(const Element& a, const Element& b) const;

    Coord finger_width(const SetDevice& d, int fingers, bool widest) const;

    // The wiring capacitance that an element adds to its net, aF, from its poly, li1 and met1:
    // area to the substrate, and each edge half free and half beside another net at the layer's
    // spacing rule. A run counts from node to node, so that runs meeting at a node are not
    // counted twice; a finger counts its gate poly off the diffusion, a contact its li1, a pin
    // nothing, since the router's mcon is not drawn.
    double capacitance(const Element& e, const Shapes& s) const;

private:
    const Rules& rules_;
    const FootprintSet& set_;
    LevelTable levels_;
    int sites_;
    Coord width_, height_;
};

// What a layer's shapes break at the sides and edges of a cell W by H, or empty
std::string edge_problem(const Rules& rules, const std::string& layer, const PolygonSet& shapes, Coord W, Coord H);

// The gate net of a finger, and the nets at its left and right contacts
std::string gate_net(const FootprintSet& set, const Element& finger);
std::string left_net(const FootprintSet& set, const Element& finger);
std::string right_net(const FootprintSet& set, const Element& finger);

}  // namespace jevra
