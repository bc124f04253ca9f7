#include "check.hpp"

#include "jevra/placement.hpp"
#include "jevra/rules.hpp"

#include <cmath>
#include <filesystem>

using namespace jevra;
using testing::expect;

namespace fs = std::filesystem;

namespace {

void close(double got, double wanted, const std::string& what) {
    expect(std::abs(got - wanted) < 1e-6, what + ": got " + std::to_string(got) + " aF, wanted " + std::to_string(wanted));
}

// HAND FIGURES
// aF a um of edge: half free, half beside another net at the spacing rule (sky130A.tech, ngspice())
const double kLi1Edge = (40.70 + 25.5 / (0.17 + 0.14)) / 2;
const double kMet1Edge = (40.57 + 44.0 / (0.14 + 0.25)) / 2;
const double kPolyEdge = (55.27 + 16.0 / 0.21) / 2;
// a run's centre line: its width of area and both sides
const double kLi1Run = 36.99 * 0.17 + 2 * kLi1Edge;
const double kMet1Run = 25.78 * 0.14 + 2 * kMet1Edge;
const double kPolyRun = 106.13 * 0.15 + 2 * kPolyEdge;

double rect(double area_cap, double edge, double w, double h) { return area_cap * w * h + edge * 2 * (w + h); }

void elements(const Rules& rules, const FootprintSet& set) {
    Geometry geo(rules, set, 3);
    auto cost = [&](const Element& e) { return geo.capacitance(e, geo.shapes(e)); };
    Element e;
    e.kind = Kind::wire, e.net = "Y", e.layer = "li1", e.column = 1, e.column2 = 2, e.level = e.level2 = "lane1";
    close(cost(e), 0.24 * kLi1Run, "li1 one column along");
    e.layer = "met1", e.column2 = 1, e.level2 = "lane2";
    close(cost(e), 0.34 * kMet1Run, "met1 lane1 to lane2");
    e.layer = "li1", e.level = "lane4", e.level2 = "join";
    close(cost(e), 0.25 * kLi1Run, "li1 lane4 to join");

    Element p;
    p.kind = Kind::stair, p.net = "A", p.column = 1, p.column2 = 3, p.level = p.level2 = "stair_low";
    close(cost(p), 0.48 * kPolyRun, "a stair over two columns");
    p.kind = Kind::poly, p.column2 = 1, p.level = "lane1", p.level2 = "lane2";
    close(cost(p), 0.34 * kPolyRun, "poly lane1 to lane2");

    // an mcon's li1 square of ct.1 and its met1 of m1.5 past the cut along and m1.4 across
    Element m;
    m.kind = Kind::mcon, m.net = "Y", m.column = 2, m.level = "lane1", m.direction = 'h';
    close(cost(m), rect(36.99, kLi1Edge, 0.17, 0.17) + rect(25.78, kMet1Edge, 0.29, 0.23), "an mcon");

    // a poly contact: poly of licon.8 and licon.8a round the cut, li1 of li.5 along
    Element pad;
    pad.kind = Kind::pad, pad.net = "A", pad.column = 3, pad.level = "lane2", pad.direction = 'v';
    close(cost(pad), rect(106.13, kPolyEdge, 0.27, 0.33) + rect(36.99, kLi1Edge, 0.17, 0.33), "a poly contact");

    // the N finger's gate from poly.8 under the diffusion to poly.1a / 2 over stair_low, less
    // the 0.42 um over the diffusion: 0.13 + (0.88 - 0.655)
    Element f;
    f.kind = Kind::finger, f.device = "XN", f.row = 0, f.column = 3, f.left = 2, f.right = 4;
    close(cost(f), 106.13 * 0.15 * 0.355 + kPolyEdge * (2 * 0.355 + 2 * 0.15), "an N finger's gate off the diffusion");

    // a contact's li1 strap as drawn
    Element c;
    c.kind = Kind::contact, c.net = "Y", c.row = 0, c.column = 2, c.width = 420;
    const Rect r = geo.shapes(c).at("li1").front();
    close(cost(c), rect(36.99, kLi1Edge, width(r) / 1000.0, height(r) / 1000.0), "an N contact's li1");
    expect(height(r) > 300 && height(r) < 500, "the N contact's li1 runs from its licons to n_contact");

    Element pin;
    pin.kind = Kind::pin, pin.net = "A", pin.column = 3, pin.column2 = 3, pin.level = "lane2", pin.layer = "input";
    close(cost(pin), 0, "a pin adds nothing: the router's mcon is not drawn");
}

// A rule table without a layer's values loads, and asking for them names what it lacks; the
// placer's own message is jv_place_capacitance_missing
void missing(const fs::path& cases) {
    Rules rules = Rules::load((cases / "rules_capacitance_area_least.toml").string());
    testing::throws_naming<RuleError>([&] { rules.capacitance("met1"); }, {"[capacitance]", "'met1'"}, "no met1 values");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: test_capacitance RULES CASES_DIR\n";
        return 2;
    }
    const fs::path cases = argv[2];
    Rules rules = Rules::load(argv[1]);
    FootprintSet set = footprint_set("inv", {"jv_place_inv"}, {(cases / "place_inverter.spice").string()});
    elements(rules, set);
    missing(cases);
    return testing::result("capacitance");
}
