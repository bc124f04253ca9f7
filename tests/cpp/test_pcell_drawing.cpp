#include "check.hpp"

#include "jevra/pcell.hpp"

#include <algorithm>
#include <map>
#include <set>

using namespace jevra;
using testing::expect;
using testing::same;

namespace {

using namespace gtl::operators;
using Shape = gtl::polygon_90_with_holes_data<Coord>;

std::string str(double v) {
    std::ostringstream s;
    s << v;
    return s.str();
}

std::vector<Shape> shapes_of(const Layout& cell, const std::string& layer) {
    std::vector<Shape> out;
    cell.shapes(layer).get(out);
    return out;
}

Rect box_of(const std::vector<Rect>& rects) {
    if (rects.empty()) return Rect(0, 0, 0, 0);
    Rect box = rects.front();
    for (const auto& r : rects) gtl::encompass(box, r);
    return box;
}

Rect box_of(const Shape& shape) {
    Rect box;
    gtl::extents(box, shape);
    return box;
}

long long squared_distance(const Rect& a, const Rect& b) {
    long long dx = std::max({0, gtl::xl(a) - gtl::xh(b), gtl::xl(b) - gtl::xh(a)});
    long long dy = std::max({0, gtl::yl(a) - gtl::yh(b), gtl::yl(b) - gtl::yh(a)});
    return dx * dx + dy * dy;
}

long long area_of(const Rect& r) { return static_cast<long long>(width(r)) * height(r); }

long long least_area(const Rules& rules, const std::string& rule) { return std::llround(rules.value(rule) * 1e6); }

bool inside(const Rect& outer, const Rect& inner) { return gtl::contains(outer, inner, true); }

// Every pair of cuts keeps the space, measured corner to corner
void pairs_apart(const std::vector<Rect>& cuts, Coord space, const std::string& what) {
    const long long least = static_cast<long long>(space) * space;
    int close = 0;
    for (size_t i = 0; i < cuts.size(); ++i)
        for (size_t j = i + 1; j < cuts.size(); ++j)
            if (squared_distance(cuts[i], cuts[j]) < least) ++close;
    same(close, 0, what + ": pairs closer than " + std::to_string(space) + " nm");
}

// Index of the shape that holds the point, or -1
int shape_at(const std::vector<Shape>& shapes, Coord x, Coord y) {
    for (size_t k = 0; k < shapes.size(); ++k)
        if (gtl::contains(shapes[k], gtl::point_data<Coord>(x, y), true)) return static_cast<int>(k);
    return -1;
}

std::vector<Rect> rectangles_of(const Shape& shape) {
    PolygonSet set;
    set.insert(shape);
    std::vector<Rect> out;
    set.get_rectangles(out);
    return out;
}

long long squared_distance(const Shape& a, const Shape& b) {
    long long least = -1;
    for (const auto& ra : rectangles_of(a))
        for (const auto& rb : rectangles_of(b)) {
            long long d = squared_distance(ra, rb);
            if (least < 0 || d < least) least = d;
        }
    return least;
}

// VIA STACK
// The pad must enclose the cuts by along at both ends in the direction and by
// across on the other two sides
void encloses(const Rect& pad, const Rect& cuts, Coord along, Coord across, char direction,
              const std::string& what) {
    const Coord left = gtl::xl(cuts) - gtl::xl(pad), right = gtl::xh(pad) - gtl::xh(cuts);
    const Coord bottom = gtl::yl(cuts) - gtl::yl(pad), top = gtl::yh(pad) - gtl::yh(cuts);
    const bool h = direction == 'h';
    const Coord x_least = h ? along : across, y_least = h ? across : along;
    expect(left >= x_least && right >= x_least,
           what + ": x enclosure " + std::to_string(std::min(left, right)) + " nm, wanted " + std::to_string(x_least));
    expect(bottom >= y_least && top >= y_least,
           what + ": y enclosure " + std::to_string(std::min(bottom, top)) + " nm, wanted " + std::to_string(y_least));
}

// The one rectangle of a pad
Rect pad_of(const Layout& cell, const std::string& layer, const std::string& what) {
    auto rects = cell.rectangles(layer);
    same(rects.size(), size_t(1), what + ": " + layer + " pads");
    if (rects.empty()) return make_rect(0, 0, 1, 1);
    return box_of(rects);
}

void cut_array(const Layout& cell, const std::string& layer, int count, Coord size, Coord space,
               const std::string& what) {
    auto cuts = cell.rectangles(layer);
    same(cuts.size(), size_t(count), what + ": " + layer + " cuts");
    for (const auto& c : cuts) {
        same(width(c), size, what + ": " + layer + " width");
        same(height(c), size, what + ": " + layer + " height");
        expect(on_grid(gtl::xl(c)) && on_grid(gtl::yl(c)), what + ": " + layer + " on the grid");
    }
    pairs_apart(cuts, space, what + ": " + layer);
}

void via_stack_drawing(const ViaStackParams& p, const Rules& rules) {
    const std::string what = "via_stack " + p.bottom + " to " + p.top + " " + std::to_string(p.columns) + "x" +
                             std::to_string(p.rows) + " " + p.direction;
    Layout cell = via_stack(p, rules, "stack");
    const bool mcon = p.bottom == "li1", via = p.top == "met2";
    const char d = p.direction;
    const int count = p.columns * p.rows;

    // LI1 AND MCON
    if (mcon) {
        cut_array(cell, "mcon", count, rules.length("ct.1"), rules.length("ct.2"), what);
        const Rect cuts = box_of(cell.rectangles("mcon"));
        const Rect li = pad_of(cell, "li1", what);
        expect(inside(li, cuts), what + ": li1 covers the mcons");
        expect(area_of(li) >= least_area(rules, "li.6"), what + ": li1 area " + std::to_string(area_of(li)) + " nm2 under li.6");
        const Rect m1 = pad_of(cell, "met1", what);
        encloses(m1, cuts, rules.length("m1.5"), rules.length("m1.4"), d, what + ": met1 over mcon (m1.4, m1.5)");
    } else {
        expect(!cell.has("mcon") && !cell.has("li1"), what + ": no mcon or li1");
    }

    // MET1
    const Rect m1 = pad_of(cell, "met1", what);
    expect(area_of(m1) >= least_area(rules, "m1.6"), what + ": met1 area " + std::to_string(area_of(m1)) + " nm2 under m1.6");

    // VIA AND MET2
    if (via) {
        cut_array(cell, "via", count, rules.length("via.1a"), rules.length("via.2"), what);
        const Rect cuts = box_of(cell.rectangles("via"));
        encloses(m1, cuts, rules.length("via.5a"), rules.length("via.4a"), d, what + ": met1 under via (via.4a, via.5a)");
        const Rect m2 = pad_of(cell, "met2", what);
        encloses(m2, cuts, rules.length("m2.5"), rules.length("m2.4"), d, what + ": met2 over via (m2.4, m2.5)");
        expect(area_of(m2) >= least_area(rules, "m2.6"),
               what + ": met2 area " + std::to_string(area_of(m2)) + " nm2 under m2.6");
    } else {
        expect(!cell.has("via") && !cell.has("met2"), what + ": no via or met2");
    }

    // PIN
    const Rect top = pad_of(cell, p.top, what);
    const Rect pin = pad_of(cell, p.top + ".pin", what);
    expect(pin == top, what + ": the pin is the top pad");
    same(cell.labels().size(), size_t(1), what + ": labels");
    for (const auto& l : cell.labels()) {
        same(l.layer, p.top + ".label", what + ": label layer");
        same(l.text, std::string("A"), what + ": label text");
        expect(gtl::contains(pin, gtl::point_data<Coord>(l.x, l.y), true), what + ": label on the pin");
    }
}

// GUARD RING
// The ring is one shape with one hole, the opening, on tap and on li1
void closed(const Layout& cell, const std::string& layer, const Rect& outer, const Rect& opening,
            const std::string& what) {
    auto shapes = shapes_of(cell, layer);
    same(shapes.size(), size_t(1), what + ": " + layer + " shapes");
    if (shapes.size() != 1) return;
    same(shapes[0].size_holes(), size_t(1), what + ": " + layer + " holes");
    expect(box_of(shapes[0]) == outer, what + ": " + layer + " outer edge");
    if (shapes[0].size_holes() == 1) {
        Rect hole;
        gtl::extents(hole, *shapes[0].begin_holes());
        expect(hole == opening, what + ": " + layer + " opening");
    }
    same(static_cast<long long>(gtl::area(shapes[0])), area_of(outer) - area_of(opening),
         what + ": " + layer + " area");
}

void guard_ring_drawing(const GuardRingParams& p, const Rules& rules) {
    const std::string what = std::string("guard_ring ") + (p.n_tap ? "ntap" : "ptap") + " " + str(p.inner_w) + " x " +
                             str(p.inner_h) + " width " + str(p.width);
    Layout cell = guard_ring(p, rules, "ring");
    const Coord t = nm(p.width), iw = nm(p.inner_w), ih = nm(p.inner_h);
    const Rect outer = make_rect(-t, -t, iw + t, ih + t), opening = make_rect(0, 0, iw, ih);
    closed(cell, "tap", outer, opening, what);
    closed(cell, "li1", outer, opening, what);

    // LICONS
    auto licons = cell.rectangles("licon1");
    expect(!licons.empty(), what + ": licons");
    const Coord size = rules.length("licon.1");
    PolygonSet tap = cell.shapes("tap");
    for (const auto& c : licons) {
        same(width(c), size, what + ": licon width");
        same(height(c), size, what + ": licon height");
        expect(on_grid(gtl::xl(c)) && on_grid(gtl::yl(c)), what + ": licon on the grid");
    }
    PolygonSet outside = cell.shapes("licon1");
    outside -= tap;
    expect(outside.empty(), what + ": licons inside the tap");
    pairs_apart(licons, rules.length("licon.2"), what + ": licon.2");

    // a licon on every side long enough to hold one
    const Coord space = rules.length("licon.2");
    int bottom = 0, top = 0, left = 0, right = 0;
    for (const auto& c : licons) {
        bottom += gtl::yh(c) <= 0;
        top += gtl::yl(c) >= ih;
        left += gtl::xh(c) <= 0 && gtl::yl(c) > 0 && gtl::yh(c) < ih;
        right += gtl::xl(c) >= iw && gtl::yl(c) > 0 && gtl::yh(c) < ih;
    }
    expect(bottom > 0 && top > 0, what + ": licons on the bottom and top sides");
    if (ih >= size + 2 * space) expect(left > 0 && right > 0, what + ": licons on the left and right sides");

    // PIN
    same(cell.labels().size(), size_t(1), what + ": labels");
    for (const auto& l : cell.labels()) {
        same(l.layer, std::string("li1.label"), what + ": label layer");
        same(l.text, std::string("B"), what + ": label text");
        expect(shape_at(shapes_of(cell, "li1.pin"), l.x, l.y) >= 0, what + ": B on its pin");
        expect(shape_at(shapes_of(cell, "li1"), l.x, l.y) >= 0, what + ": B on li1");
    }
}

// LONE FET
void lone_fet_drawing(const FetParams& p, const Rules& rules) {
    const std::string what = "lone_fet " + model_name(p.type) + " w " + str(p.w) + " l " + str(p.l) + " nf " +
                             std::to_string(p.nf) + " contacts " + std::to_string(p.contacts) +
                             (p.pitch != 0.0 ? " pitch " + str(p.pitch) : "");
    Layout cell("fet");
    try {
        cell = lone_fet(p, rules, "fet");
    } catch (const std::exception& e) {
        expect(false, what + ": threw: " + e.what());
        return;
    }

    // GATES
    PolygonSet channel = cell.shapes("poly");
    channel &= cell.shapes("diff");
    std::vector<Rect> gates;
    channel.get_rectangles(gates);
    same(gates.size(), size_t(p.nf), what + ": gates");
    for (const auto& g : gates) {
        same(width(g), nm(p.l), what + ": gate length");
        same(height(g), nm(p.w), what + ": gate width");
    }
    std::sort(gates.begin(), gates.end(), [](const Rect& a, const Rect& b) { return gtl::xl(a) < gtl::xl(b); });

    // CONTACT COLUMNS
    // Count the licon columns in each source and drain, between the gates
    PolygonSet on_diff = cell.shapes("licon1");
    on_diff &= cell.shapes("diff");
    std::vector<Rect> contacts;
    on_diff.get_rectangles(contacts);
    std::vector<std::set<Coord>> columns(p.nf + 1);
    for (const auto& c : contacts) {
        size_t region = 0;
        while (region < gates.size() && gtl::xl(c) >= gtl::xh(gates[region])) ++region;
        columns[region].insert(gtl::xl(c));
    }
    for (int k = 0; k <= p.nf; ++k)
        same(columns[k].size(), size_t(p.contacts),
             what + ": licon columns in " + (k % 2 ? "drain " : "source ") + std::to_string(k));
    pairs_apart(cell.rectangles("licon1"), rules.length("licon.2"), what + ": every licon, licon.2");

    // PINS
    std::map<std::string, int> count;
    for (const auto& l : cell.labels()) ++count[l.layer + " " + l.text];
    same(cell.labels().size(), size_t(4), what + ": labels");
    for (const auto& pin : {"met1.label D", "met1.label G", "met1.label S", "li1.label B"})
        same(count[pin], 1, what + ": " + pin);

    const auto m1 = shapes_of(cell, "met1");
    const auto m1_pins = shapes_of(cell, "met1.pin");
    std::map<std::string, int> net, pin;
    for (const auto& l : cell.labels()) {
        if (l.layer != "met1.label") continue;
        net[l.text] = shape_at(m1, l.x, l.y);
        pin[l.text] = shape_at(m1_pins, l.x, l.y);
        expect(net[l.text] >= 0, what + ": " + l.text + " on met1");
        expect(pin[l.text] >= 0, what + ": " + l.text + " on met1.pin");
    }
    const Coord m1_space = rules.length("m1.2");
    const long long least = static_cast<long long>(m1_space) * m1_space;
    for (auto [a, b] : {std::pair{"D", "S"}, std::pair{"D", "G"}, std::pair{"G", "S"}}) {
        const std::string pair = what + ": " + a + " and " + b;
        if (net[a] < 0 || net[b] < 0 || pin[a] < 0 || pin[b] < 0) continue;
        expect(net[a] != net[b], pair + " on one met1 shape");
        expect(pin[a] != pin[b], pair + " on one met1.pin shape");
        if (pin[a] != pin[b])
            expect(squared_distance(m1_pins[pin[a]], m1_pins[pin[b]]) >= least, pair + " pins closer than m1.2");
        if (net[a] != net[b])
            expect(squared_distance(m1[net[a]], m1[net[b]]) >= least, pair + " met1 closer than m1.2");
    }
    for (const auto& l : cell.labels()) {
        if (l.layer != "li1.label") continue;
        expect(shape_at(shapes_of(cell, "li1.pin"), l.x, l.y) >= 0, what + ": B on li1.pin");
        expect(shape_at(shapes_of(cell, "tap"), l.x, l.y) >= 0, what + ": B on the ring's tap");
    }

    // GUARD RING
    // One tap shape, closed, with the diffusion difftap.3 or more inside it
    auto ring = shapes_of(cell, "tap");
    same(ring.size(), size_t(1), what + ": tap shapes");
    if (ring.size() == 1 && ring[0].size_holes() == 1) {
        Rect opening;
        gtl::extents(opening, *ring[0].begin_holes());
        Rect diff = box_of(cell.rectangles("diff"));
        const Coord clear = rules.length("difftap.3");
        Rect wanted = make_rect(gtl::xl(diff) - clear, gtl::yl(diff) - clear, gtl::xh(diff) + clear,
                                gtl::yh(diff) + clear);
        expect(inside(opening, wanted), what + ": diffusion difftap.3 inside the ring");
        same(shapes_of(cell, "diff").size(), size_t(1), what + ": diffusion shapes");
    } else {
        expect(false, what + ": the ring is not one shape with one hole");
    }
    same(cell.has("nwell"), is_pfet(p.type), what + ": nwell");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_pcell_drawing RULES\n";
        return 2;
    }
    Rules rules = Rules::load(argv[1]);

    for (char d : {'v', 'h'}) {
        for (auto [columns, rows] : {std::pair{1, 1}, std::pair{2, 3}, std::pair{3, 2}}) {
            via_stack_drawing(ViaStackParams{"li1", "met2", columns, rows, d}, rules);
            via_stack_drawing(ViaStackParams{"li1", "met1", columns, rows, d}, rules);
            via_stack_drawing(ViaStackParams{"met1", "met2", columns, rows, d}, rules);
        }
    }

    for (bool n_tap : {false, true})
        for (double width : {0.17, 0.175, 0.29, 0.5, 1.0})
            for (auto [inner_w, inner_h] : {std::pair{0.27, 0.27}, std::pair{0.51, 0.51}, std::pair{1.5, 1.0},
                                            std::pair{0.335, 2.005}, std::pair{3.07, 0.845}})
                guard_ring_drawing(GuardRingParams{n_tap, inner_w, inner_h, width}, rules);

    const int most = static_cast<int>(rules.number("fet_contacts_max"));
    const std::vector<FetParams> fets = {
        {FetType::nfet_01v8, 0.42, 0.15, 1, 0.0, 1},
        {FetType::nfet_01v8, 0.42, 0.15, 2, 0.0, 3},
        {FetType::nfet_01v8, 2.0, 0.15, 4, 0.0, 3},
        {FetType::pfet_01v8, 0.42, 0.15, 1, 0.0, 3},
        {FetType::pfet_01v8, 2.0, 0.15, 3, 0.0, 2},
        {FetType::pfet_01v8_hvt, 1.1, 0.15, 2, 0.0, 3},
        {FetType::nfet_01v8_lvt, 0.42, 0.15, 5, 0.0, 1},
        {FetType::pfet_01v8_lvt, 2.0, 0.35, 2, 0.0, 3},
        {FetType::nfet_01v8, 0.42, 1.0, 2, 0.0, most},
        {FetType::nfet_01v8, 0.65, 0.15, 3, 1.2, 3},
    };
    for (const auto& p : fets) lone_fet_drawing(p, rules);
    return testing::result("pcell_drawing");
}
