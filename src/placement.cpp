#include "jevra/placement.hpp"

#include "jevra/pcell.hpp"

#include <boost/json.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>
#include <tuple>

namespace jevra {

namespace json = boost::json;
using namespace gtl::operators;

namespace {

[[noreturn]] void fail(const std::string& what) { throw PlacementError(what); }

std::string text_um(Coord v) {
    std::ostringstream s;
    s.setf(std::ios::fixed);
    s.precision(3);
    s << um(v);
    return s.str();
}

}  // namespace

// LEVELS
Coord LevelTable::at(const std::string& name) const {
    auto it = y.find(name);
    if (it == y.end()) fail("no level '" + name + "' in [template.levels]");
    return it->second;
}

int LevelTable::wire_index(const std::string& name) const {
    auto it = std::find(wire.begin(), wire.end(), name);
    return it == wire.end() ? -1 : static_cast<int>(it - wire.begin());
}

int LevelTable::poly_index(const std::string& name) const {
    auto it = std::find(poly.begin(), poly.end(), name);
    return it == poly.end() ? -1 : static_cast<int>(it - poly.begin());
}

LevelTable level_table(const Rules& rules) {
    LevelTable t;
    t.y = rules.levels();
    t.wire = rules.level_use("wire");
    t.poly = rules.level_use("poly");
    t.pad = rules.level_use("pad");
    t.stair = rules.level_use("stair");
    t.pin = rules.level_use("pin");
    const auto& contact = rules.level_use("contact");
    if (contact.size() != 2)
        throw RuleError(rules.path() + ": [template.level_use] contact names the N level and the P level");
    t.n_contact = contact[0];
    t.p_contact = contact[1];
    for (const auto* list : {&t.wire, &t.poly})
        for (size_t k = 1; k < list->size(); ++k)
            if (t.at((*list)[k]) <= t.at((*list)[k - 1]))
                throw RuleError(rules.path() + ": [template.level_use] lists '" + (*list)[k] + "' below '" +
                                (*list)[k - 1] + "'; levels run from the bottom up");
    for (const auto& name : t.pad)
        if (t.poly_index(name) < 0 || t.wire_index(name) < 0)
            throw RuleError(rules.path() + ": pad level '" + name + "' is not both a poly and a wire level");
    for (const auto& name : t.stair)
        if (t.poly_index(name) < 0) throw RuleError(rules.path() + ": stair level '" + name + "' is not a poly level");
    for (const auto& name : t.pin)
        if (t.wire_index(name) < 0) throw RuleError(rules.path() + ": pin level '" + name + "' is not a wire level");
    for (const auto& name : {t.n_contact, t.p_contact})
        if (t.wire_index(name) < 0) throw RuleError(rules.path() + ": contact level '" + name + "' is not a wire level");
    return t;
}

// ELEMENTS
std::string describe(const Element& e) {
    auto at = [](int column, const std::string& level) { return "(" + std::to_string(column) + ", " + level + ")"; };
    const char* row = e.row ? "P" : "N";
    switch (e.kind) {
    case Kind::finger:
        return e.device + (e.fingers > 1 ? " finger " + std::to_string(e.finger) : "") + " at column " +
               std::to_string(e.column) + " of the " + row + " row";
    case Kind::contact:
        return std::string(row) + " contact of " + e.net + " at column " + std::to_string(e.column);
    case Kind::wire:
        return e.layer + " of " + e.net + " from " + at(e.column, e.level) + " to " + at(e.column2, e.level2);
    case Kind::mcon:
        return "mcon of " + e.net + " at " + at(e.column, e.level);
    case Kind::poly:
        return "poly of " + e.net + " from " + at(e.column, e.level) + " to " + at(e.column2, e.level2);
    case Kind::stair:
        return "poly stair of " + e.net + " from " + at(e.column, e.level) + " to " + at(e.column2, e.level2);
    case Kind::pad:
        return "poly contact of " + e.net + " at " + at(e.column, e.level);
    case Kind::pin:
        return "pin " + e.net + " at " + at(e.column, e.level) + (e.column2 != e.column ? " reached at column " + std::to_string(e.column2) : "");
    }
    return "?";
}

bool supply(const std::string& net) { return net == "VGND" || net == "VPWR" || net == "VNB" || net == "VPB"; }

const SetDevice& FootprintSet::device(const std::string& name) const {
    for (const auto& d : devices)
        if (d.name == name) return d;
    fail(this->name + ": no device " + name + " in the set's schematics");
}

FootprintSet footprint_set(const std::string& name, const std::vector<std::string>& members,
                           const std::vector<std::string>& schematics) {
    if (members.empty() || members.size() != schematics.size())
        fail(name + ": a footprint set names each member with its schematic");
    FootprintSet set;
    set.name = name;
    set.members = members;
    set.schematics = schematics;
    for (size_t m = 0; m < members.size(); ++m) {
        try {
            set.circuits.push_back(read_subcircuit(schematics[m], members[m]));
        } catch (const std::exception& e) {
            fail(members[m] + ": " + e.what());
        }
    }
    const Subcircuit& base = set.circuits.front();
    set.ports = base.ports;
    for (const auto& d : base.devices) {
        FetType type;
        try {
            type = fet_type(d.model);
        } catch (const std::exception&) {
            fail(members[0] + ": " + d.name + " is a " + d.model + ", not a FET of the kit that the PCell draws");
        }
        if (d.nf != 1)
            fail(members[0] + ": " + d.name + " has nf = " + std::to_string(d.nf) +
                 "; a schematic gives one finger a device, and the placer folds it");
        SetDevice s{d.name, d.drain, d.gate, d.source, is_pfet(type), d.l, {d.w}};
        set.devices.push_back(s);
    }
    for (size_t m = 1; m < members.size(); ++m) {
        const Subcircuit& twin = set.circuits[m];
        if (twin.ports != base.ports) fail(members[m] + ": its ports differ from those of " + members[0]);
        if (twin.devices.size() != base.devices.size())
            fail(members[m] + ": it has " + std::to_string(twin.devices.size()) + " devices and " + members[0] + " " +
                 std::to_string(base.devices.size()));
        for (size_t k = 0; k < base.devices.size(); ++k) {
            const Device& a = base.devices[k];
            const Device* b = nullptr;
            for (const auto& d : twin.devices)
                if (d.name == a.name) b = &d;
            if (!b) fail(members[m] + ": it has no device " + a.name + " of " + members[0]);
            std::string where = members[m] + ": " + a.name;
            if (b->drain != a.drain || b->gate != a.gate || b->source != a.source || b->bulk != a.bulk)
                fail(where + " is wired differently from " + members[0] + "'s; a twin differs only in pfet flavour and width");
            if (b->l != a.l) fail(where + " has another length than " + members[0] + "'s");
            if (b->nf != 1) fail(where + " has nf = " + std::to_string(b->nf) + "; a schematic gives one finger a device");
            bool pa = is_pfet(fet_type(a.model));
            FetType tb;
            try {
                tb = fet_type(b->model);
            } catch (const std::exception&) {
                fail(where + " is a " + b->model + ", not a FET of the kit that the PCell draws");
            }
            if (is_pfet(tb) != pa) fail(where + " is an " + (pa ? "nfet" : "pfet") + " in " + members[m]);
            if (!pa && (b->model != a.model || b->w != a.w))
                fail(where + " differs from " + members[0] + "'s nfet; a twin differs only in pfet flavour and width");
            set.devices[k].widths.push_back(b->w);
        }
    }
    return set;
}

// PLACEMENT FILE
namespace {

const char* kind_key(Kind k) {
    switch (k) {
    case Kind::finger: return "fingers";
    case Kind::contact: return "contacts";
    case Kind::wire: return "wires";
    case Kind::mcon: return "mcons";
    case Kind::poly: return "poly";
    case Kind::stair: return "stairs";
    case Kind::pad: return "pads";
    case Kind::pin: return "pins";
    }
    return "";
}

json::array at_of(int column, const std::string& level) { return json::array{column, json::string(level)}; }

json::object object_of(const Element& e) {
    json::object o;
    switch (e.kind) {
    case Kind::finger:
        o["device"] = e.device;
        o["finger"] = e.finger;
        o["fingers"] = e.fingers;
        o["row"] = e.row ? "p" : "n";
        o["column"] = e.column;
        o["left"] = e.left;
        o["right"] = e.right;
        o["flip"] = e.flip;
        break;
    case Kind::contact:
        o["row"] = e.row ? "p" : "n";
        o["column"] = e.column;
        o["net"] = e.net;
        break;
    case Kind::wire:
        o["net"] = e.net;
        o["layer"] = e.layer;
        o["from"] = at_of(e.column, e.level);
        o["to"] = at_of(e.column2, e.level2);
        break;
    case Kind::poly:
    case Kind::stair:
        o["net"] = e.net;
        o["from"] = at_of(e.column, e.level);
        o["to"] = at_of(e.column2, e.level2);
        break;
    case Kind::mcon:
        o["net"] = e.net;
        o["at"] = at_of(e.column, e.level);
        o["met1"] = std::string(1, e.direction);
        break;
    case Kind::pad:
        o["net"] = e.net;
        o["at"] = at_of(e.column, e.level);
        o["li1"] = std::string(1, e.direction);
        break;
    case Kind::pin:
        o["net"] = e.net;
        o["at"] = at_of(e.column, e.level);
        o["access"] = e.column2;
        o["direction"] = e.layer;
        break;
    }
    return o;
}

class Reader {
public:
    Reader(const json::object& o, std::string where) : o_(o), where_(std::move(where)) {
        seen_ = {};
    }
    const json::value& get(const std::string& key) {
        seen_.insert(key);
        auto* v = o_.if_contains(key);
        if (!v) fail(where_ + ": missing '" + key + "'");
        return *v;
    }
    std::string text(const std::string& key) {
        auto& v = get(key);
        if (!v.is_string()) fail(where_ + ": '" + key + "' is not text");
        return std::string(v.as_string());
    }
    int whole(const std::string& key) {
        auto& v = get(key);
        if (!v.is_int64()) fail(where_ + ": '" + key + "' is not a whole number");
        return static_cast<int>(v.as_int64());
    }
    bool flag(const std::string& key) {
        auto& v = get(key);
        if (!v.is_bool()) fail(where_ + ": '" + key + "' is not true or false");
        return v.as_bool();
    }
    int row(const std::string& key) {
        std::string r = text(key);
        if (r != "n" && r != "p") fail(where_ + ": '" + key + "' is n or p, not '" + r + "'");
        return r == "p";
    }
    char direction(const std::string& key) {
        std::string d = text(key);
        if (d != "h" && d != "v") fail(where_ + ": '" + key + "' is h or v, not '" + d + "'");
        return d[0];
    }
    std::pair<int, std::string> point(const std::string& key) {
        auto& v = get(key);
        if (!v.is_array() || v.as_array().size() != 2) fail(where_ + ": '" + key + "' is [column, level]");
        auto& a = v.as_array();
        if (!a[0].is_int64()) fail(where_ + ": '" + key + "' has a column that is not a whole number");
        if (!a[1].is_string())
            fail(where_ + ": '" + key + "' gives a y that is not a level name; jv-cell draws only the named levels of the rule table");
        return {static_cast<int>(a[0].as_int64()), std::string(a[1].as_string())};
    }
    void done() {
        for (const auto& [key, value] : o_)
            if (!seen_.count(std::string(key))) fail(where_ + ": unknown key '" + std::string(key) + "'");
    }

private:
    const json::object& o_;
    std::string where_;
    std::set<std::string> seen_;
};

}  // namespace

Placement read_placement(const std::string& path) {
    std::ifstream in(path);
    if (!in) fail(path + ": cannot read the placement");
    std::stringstream buffer;
    buffer << in.rdbuf();
    json::value root;
    try {
        root = json::parse(buffer.str());
    } catch (const std::exception& e) {
        fail(path + ": cannot parse: " + e.what());
    }
    if (!root.is_object()) fail(path + ": a placement is a JSON object");
    const auto& o = root.as_object();
    Placement p;
    Reader top(o, path);
    p.set = top.text("set");
    p.sites = top.whole("sites");
    if (p.sites < 1) fail(path + ": 'sites' must be a whole number of sites");
    for (const char* key : {"members", "schematics"}) {
        auto& v = top.get(key);
        if (!v.is_array()) fail(path + ": '" + key + "' is a list of text");
        for (const auto& item : v.as_array()) {
            if (!item.is_string()) fail(path + ": '" + key + "' is a list of text");
            (std::string(key) == "members" ? p.members : p.schematics).push_back(std::string(item.as_string()));
        }
    }
    if (p.members.empty() || p.members.size() != p.schematics.size())
        fail(path + ": 'members' and 'schematics' name the same cells, one schematic each");
    if (auto* s = o.if_contains("solver")) {
        top.get("solver");
        p.solver = json::serialize(*s);
    }
    for (Kind kind : {Kind::finger, Kind::contact, Kind::wire, Kind::mcon, Kind::poly, Kind::stair, Kind::pad, Kind::pin}) {
        const char* key = kind_key(kind);
        auto* v = o.if_contains(key);
        if (!v) continue;
        top.get(key);
        if (!v->is_array()) fail(path + ": '" + key + "' is a list");
        int k = 0;
        for (const auto& item : v->as_array()) {
            std::string where = path + ": " + key + " " + std::to_string(++k);
            if (!item.is_object()) fail(where + " is not an object");
            Reader r(item.as_object(), where);
            Element e;
            e.kind = kind;
            switch (kind) {
            case Kind::finger:
                e.device = r.text("device");
                e.finger = r.whole("finger");
                e.fingers = r.whole("fingers");
                e.row = r.row("row");
                e.column = r.whole("column");
                e.left = r.whole("left");
                e.right = r.whole("right");
                e.flip = r.flag("flip");
                if (e.fingers < 1 || e.finger < 1 || e.finger > e.fingers) fail(where + ": finger " + std::to_string(e.finger) + " of " + std::to_string(e.fingers));
                break;
            case Kind::contact:
                e.row = r.row("row");
                e.column = r.whole("column");
                e.net = r.text("net");
                break;
            case Kind::wire:
            case Kind::poly:
            case Kind::stair: {
                e.net = r.text("net");
                if (kind == Kind::wire) {
                    e.layer = r.text("layer");
                    if (e.layer != "li1" && e.layer != "met1") fail(where + ": a wire is on li1 or met1, not " + e.layer);
                }
                auto [c0, l0] = r.point("from");
                auto [c1, l1] = r.point("to");
                e.column = c0, e.level = l0, e.column2 = c1, e.level2 = l1;
                break;
            }
            case Kind::mcon:
                e.net = r.text("net");
                std::tie(e.column, e.level) = r.point("at");
                e.direction = r.direction("met1");
                break;
            case Kind::pad:
                e.net = r.text("net");
                std::tie(e.column, e.level) = r.point("at");
                e.direction = r.direction("li1");
                break;
            case Kind::pin:
                e.net = r.text("net");
                std::tie(e.column, e.level) = r.point("at");
                e.column2 = r.whole("access");
                if (std::abs(e.column2 - e.column) > 1) fail(where + ": a pin's access is on its column or the next");
                e.layer = r.text("direction");
                if (e.layer != "input" && e.layer != "output") fail(where + ": direction is input or output");
                break;
            }
            r.done();
            p.elements.push_back(e);
        }
    }
    top.done();
    return p;
}

void write_placement(const std::string& path, const Placement& p) {
    json::object o;
    o["set"] = p.set;
    json::array members, schematics;
    for (const auto& m : p.members) members.push_back(json::string(m));
    for (const auto& s : p.schematics) schematics.push_back(json::string(s));
    o["members"] = members;
    o["schematics"] = schematics;
    o["sites"] = p.sites;
    if (!p.solver.empty()) o["solver"] = json::parse(p.solver);
    for (Kind kind : {Kind::finger, Kind::contact, Kind::pad, Kind::poly, Kind::stair, Kind::wire, Kind::mcon, Kind::pin}) {
        json::array list;
        for (const auto& e : p.elements)
            if (e.kind == kind) list.push_back(object_of(e));
        o[kind_key(kind)] = list;
    }
    // one entry a line, so that two placements compare line by line
    std::ostringstream out;
    out << "{\n";
    bool first = true;
    for (const char* key : {"set", "members", "schematics", "sites", "solver", "fingers", "contacts", "pads", "poly",
                            "stairs", "wires", "mcons", "pins"}) {
        auto* v = o.if_contains(key);
        if (!v) continue;
        out << (first ? "" : ",\n") << "  \"" << key << "\": ";
        first = false;
        if (v->is_array() && std::string(key) != "members" && std::string(key) != "schematics") {
            const auto& a = v->as_array();
            if (a.empty()) {
                out << "[]";
                continue;
            }
            out << "[\n";
            for (size_t k = 0; k < a.size(); ++k) out << "    " << json::serialize(a[k]) << (k + 1 < a.size() ? ",\n" : "\n");
            out << "  ]";
        } else if (v->is_object()) {
            const auto& so = v->as_object();
            out << "{\n";
            size_t k = 0;
            for (const auto& [sk, sv] : so)
                out << "    \"" << std::string(sk) << "\": " << json::serialize(sv) << (++k < so.size() ? ",\n" : "\n");
            out << "  }";
        } else {
            out << json::serialize(*v);
        }
    }
    out << "\n}\n";
    std::ofstream file(path);
    if (!file) fail("cannot write " + path);
    file << out.str();
}

// RUNS AND STEPS
namespace {

bool steps_kind(Kind k) { return k == Kind::wire || k == Kind::poly || k == Kind::stair; }


}  // namespace

std::vector<Element> unit_steps(const std::vector<Element>& elements, const LevelTable& lv) {
    std::vector<Element> out;
    for (const auto& e : elements) {
        if (!steps_kind(e.kind)) {
            out.push_back(e);
            continue;
        }
        const auto& list = e.kind == Kind::wire ? lv.wire : lv.poly;
        auto index = [&](const std::string& name) {
            auto it = std::find(list.begin(), list.end(), name);
            if (it == list.end()) fail(describe(e) + ": '" + name + "' is not a level of its layer");
            return static_cast<int>(it - list.begin());
        };
        int l0 = index(e.level), l1 = index(e.level2);
        if (e.column != e.column2 && l0 != l1) fail(describe(e) + " runs neither along a level nor across");
        if (e.kind == Kind::stair) {
            if (l0 != l1 || std::abs(e.column2 - e.column) % 2) fail(describe(e) + ": a stair runs along a level between gate columns");
            for (int c = std::min(e.column, e.column2); c < std::max(e.column, e.column2); c += 2) {
                Element s = e;
                s.column = c, s.column2 = c + 2;
                out.push_back(s);
            }
            continue;
        }
        if (e.column != e.column2) {
            for (int c = std::min(e.column, e.column2); c < std::max(e.column, e.column2); ++c) {
                Element s = e;
                s.column = c, s.column2 = c + 1;
                out.push_back(s);
            }
        } else {
            for (int l = std::min(l0, l1); l < std::max(l0, l1); ++l) {
                Element s = e;
                s.level = list[l], s.level2 = list[l + 1];
                out.push_back(s);
            }
        }
    }
    return out;
}

std::vector<Element> runs_of(const std::vector<Element>& elements, const LevelTable& lv) {
    std::vector<Element> out, steps;
    for (const auto& e : elements) (steps_kind(e.kind) ? steps : out).push_back(e);
    auto key = [&](const Element& e) {
        const auto& list = e.kind == Kind::wire ? lv.wire : lv.poly;
        int l0 = static_cast<int>(std::find(list.begin(), list.end(), e.level) - list.begin());
        int l1 = static_cast<int>(std::find(list.begin(), list.end(), e.level2) - list.begin());
        bool along = l0 == l1;
        return std::tuple{static_cast<int>(e.kind), e.layer, e.net, along, along ? l0 : e.column,
                          along ? std::min(e.column, e.column2) : std::min(l0, l1)};
    };
    std::sort(steps.begin(), steps.end(), [&](const Element& a, const Element& b) { return key(a) < key(b); });
    for (size_t k = 0; k < steps.size();) {
        Element run = steps[k];
        auto kr = key(run);
        size_t j = k + 1;
        int end = std::get<5>(kr) + (run.kind == Kind::stair ? 2 : 1);
        while (j < steps.size()) {
            auto kj = key(steps[j]);
            if (std::get<0>(kj) != std::get<0>(kr) || std::get<1>(kj) != std::get<1>(kr) || std::get<2>(kj) != std::get<2>(kr) ||
                std::get<3>(kj) != std::get<3>(kr) || std::get<4>(kj) != std::get<4>(kr) || std::get<5>(kj) != end)
                break;
            end += run.kind == Kind::stair ? 2 : 1;
            ++j;
        }
        const auto& list = run.kind == Kind::wire ? lv.wire : lv.poly;
        if (std::get<3>(kr)) {
            run.column = std::get<5>(kr), run.column2 = end;
        } else {
            run.level = list[std::get<5>(kr)], run.level2 = list[end];
        }
        out.push_back(run);
        k = j;
    }
    return out;
}

// SHAPES
Geometry::Geometry(const Rules& rules, const FootprintSet& set, int sites)
    : rules_(rules), set_(set), levels_(level_table(rules)), sites_(sites) {
    width_ = sites * rules.tmpl("site_width");
    height_ = rules.tmpl("height");
}

Coord Geometry::finger_width(const SetDevice& d, int fingers, bool widest) const {
    Coord pick = widest ? 0 : std::numeric_limits<Coord>::max();
    for (double w : d.widths) {
        Coord f = nm(w / fingers);
        f -= f % kGrid;
        pick = widest ? std::max(pick, f) : std::min(pick, f);
    }
    return pick;
}

std::string gate_net(const FootprintSet& set, const Element& f) { return set.device(f.device).gate; }

// Fingers of one device alternate, so that two fingers side by side share a drain or a source
std::string left_net(const FootprintSet& set, const Element& f) {
    const SetDevice& d = set.device(f.device);
    return f.flip ? d.source : d.drain;
}

std::string right_net(const FootprintSet& set, const Element& f) {
    const SetDevice& d = set.device(f.device);
    return f.flip ? d.drain : d.source;
}

namespace {

std::vector<Rect> licons_from_top(Coord x, Coord y0, Coord y1, const Rules& rules) {
    const Coord size = rules.length("licon.1"), space = rules.length("licon.2"), enclosure = rules.length("licon.5a");
    std::vector<Rect> out;
    for (Coord top = y1 - enclosure; top - size >= y0 + enclosure; top -= size + space)
        out.insert(out.begin(), make_rect(x - size / 2, top - size, x - size / 2 + size, top));
    return out;
}

Rect span(Coord x0, Coord y0, Coord x1, Coord y1, Coord half) {
    return make_rect(std::min(x0, x1) - half, std::min(y0, y1) - half, std::max(x0, x1) + half, std::max(y0, y1) + half);
}

}  // namespace

Shapes Geometry::shapes(const Element& e) const {
    Shapes s;
    const auto& lv = levels_;
    auto y = [&](const std::string& name) { return lv.at(name); };
    const Coord n_bottom = rules_.tmpl("n_diff_bottom"), p_top = rules_.tmpl("p_diff_top");
    const Coord endcap = rules_.length("poly.8");
    const Coord ct = rules_.length("licon.1");
    const Coord x0 = x(e.column);
    switch (e.kind) {
    case Kind::finger: {
        const SetDevice& d = set_.device(e.device);
        const Coord w = finger_width(d, e.fingers, true);
        const Coord shared = ct / 2, open = ct / 2 + rules_.length("licon.5c");
        const Coord l = nm(d.l);
        Coord y0 = e.row ? p_top - w : n_bottom, y1 = e.row ? p_top : n_bottom + w;
        // the diffusion to each contact's far side; a contact that no finger beyond
        // shares carries a tail too
        s["diff"].push_back(make_rect(x(e.left) - shared, y0, x(e.right) + shared, y1));
        s["tail_left"].push_back(make_rect(x(e.left) - open, y0, x(e.left) - shared, y1));
        s["tail_right"].push_back(make_rect(x(e.right) + shared, y0, x(e.right) + open, y1));
        if (e.row == 0) {
            Coord top = std::max(n_bottom + w + endcap, y(lv.poly.front()) + rules_.length("poly.1a") / 2);
            s["poly"].push_back(make_rect(x0 - l / 2, n_bottom - endcap, x0 - l / 2 + l, top));
        } else {
            Coord bottom = std::min(p_top - w - endcap, y(lv.poly.back()) - rules_.length("poly.1a") / 2);
            s["poly"].push_back(make_rect(x0 - l / 2, bottom, x0 - l / 2 + l, p_top + endcap));
        }
        break;
    }
    case Kind::contact: {
        std::vector<Rect> licons;
        if (e.row == 0) {
            Coord floor = rules_.tmpl("rail_li1_width") / 2 + rules_.length("li.3") + rules_.length("li.5");
            licons = licon_column_from(x0, n_bottom, n_bottom + e.width, floor, rules_);
        } else {
            licons = licons_from_top(x0, p_top - e.width, p_top, rules_);
        }
        if (licons.empty()) fail(describe(e) + ": no licon fits a diffusion " + text_um(e.width) + " um wide");
        s["licon1"] = licons;
        const Coord li_half = rules_.length("li.1") / 2, ext = rules_.length("li.5");
        Coord a = gtl::yl(licons.front()) - ext, b = gtl::yh(licons.back()) + ext;
        if (e.row == 0) {
            if (e.net == "VGND") a = 0;
            else b = std::max(b, y(lv.n_contact) + li_half);
        } else {
            if (e.net == "VPWR") b = height_;
            else a = std::min(a, y(lv.p_contact) - li_half);
        }
        s["li1"].push_back(make_rect(x0 - li_half, a, x0 + li_half, b));
        break;
    }
    case Kind::wire: {
        Coord half = (e.layer == "li1" ? rules_.length("li.1") : rules_.length("m1.1")) / 2;
        s[e.layer].push_back(span(x0, y(e.level), x(e.column2), y(e.level2), half));
        break;
    }
    case Kind::poly:
    case Kind::stair:
        s["poly"].push_back(span(x0, y(e.level), x(e.column2), y(e.level2), rules_.length("poly.1a") / 2));
        break;
    case Kind::mcon: {
        const Coord cut = rules_.length("ct.1"), e4 = rules_.length("m1.4"), e5 = rules_.length("m1.5");
        Coord yy = y(e.level);
        s["mcon"].push_back(centred(x0, yy, cut, cut));
        s["li1"].push_back(centred(x0, yy, cut, cut));
        if (e.direction == 'h')
            s["met1"].push_back(centred(x0, yy, cut + 2 * e5, cut + 2 * e4));
        else
            s["met1"].push_back(centred(x0, yy, cut + 2 * e4, cut + 2 * e5));
        break;
    }
    case Kind::pad: {
        Coord yy = y(e.level);
        const Coord poly_e = rules_.length("licon.8"), poly_x = rules_.length("licon.8a"), li_x = rules_.length("li.5");
        const Coord npc = rules_.length("licon.15");
        s["licon1"].push_back(centred(x0, yy, ct, ct));
        s["poly"].push_back(centred(x0, yy, ct + 2 * poly_e, ct + 2 * poly_x));
        if (e.direction == 'h')
            s["li1"].push_back(centred(x0, yy, ct + 2 * li_x, ct));
        else
            s["li1"].push_back(centred(x0, yy, ct, ct + 2 * li_x));
        s["npc"].push_back(centred(x0, yy, ct + 2 * npc, ct + 2 * npc));
        break;
    }
    case Kind::pin: {
        const Coord cut = rules_.length("ct.1"), e4 = rules_.length("m1.4"), e5 = rules_.length("m1.5");
        // the router's mcon on the pin's li1, in either direction
        Coord yy = y(e.level);
        s["access"].push_back(centred(x(e.column2), yy, cut + 2 * e5, cut + 2 * e5));
        (void)e4;
        break;
    }
    }
    return s;
}

// CAPACITANCE
double Geometry::capacitance(const Element& e, const Shapes& s) const {
    auto cost = [&](const std::string& layer, double area_um2, double edge_um) {
        const Capacitance& c = rules_.capacitance(layer);
        return c.area * area_um2 + c.edge(rules_.value(c.spacing)) * edge_um;
    };
    auto um = [](Coord v) { return v / 1000.0; };
    auto whole = [&](const std::string& layer) {
        double sum = 0;
        auto it = s.find(layer);
        if (it == s.end()) return sum;
        for (const auto& r : it->second) {
            double dx = um(gtl::xh(r) - gtl::xl(r)), dy = um(gtl::yh(r) - gtl::yl(r));
            sum += cost(layer, dx * dy, 2 * (dx + dy));
        }
        return sum;
    };
    switch (e.kind) {
    case Kind::wire:
    case Kind::poly:
    case Kind::stair: {
        // the shape runs half its width past each node
        const std::string layer = e.kind == Kind::wire ? e.layer : "poly";
        const Rect& r = s.at(layer).front();
        double dx = um(gtl::xh(r) - gtl::xl(r)), dy = um(gtl::yh(r) - gtl::yl(r));
        double width = std::min(dx, dy), length = std::max(dx, dy) - width;
        return cost(layer, length * width, 2 * length);
    }
    case Kind::mcon:
        return whole("li1") + whole("met1");
    case Kind::pad:
        return whole("poly") + whole("li1");
    case Kind::contact:
        return whole("li1");
    case Kind::finger: {
        // the gate over diffusion is the device's own
        const Rect& poly = s.at("poly").front();
        const Rect& diff = s.at("diff").front();
        double l = um(gtl::xh(poly) - gtl::xl(poly));
        double off = um((gtl::yh(poly) - gtl::yl(poly)) - (std::min(gtl::yh(poly), gtl::yh(diff)) - std::max(gtl::yl(poly), gtl::yl(diff))));
        return cost("poly", off * l, 2 * off + 2 * l);
    }
    case Kind::pin:
        return 0;
    }
    return 0;
}

Shapes Geometry::frame() const {
    Shapes s;
    const Coord W = width_, H = height_;
    const Coord rail = rules_.tmpl("rail_width") / 2, li_rail = rules_.tmpl("rail_li1_width") / 2;
    const Coord ct = rules_.length("ct.1"), pitch = rules_.tmpl("mcon_pitch");
    s["met1"] = {make_rect(0, -rail, W, rail), make_rect(0, H - rail, W, H + rail)};
    s["li1"] = {make_rect(0, -li_rail, W, li_rail), make_rect(0, H - li_rail, W, H + li_rail)};
    for (Coord x = pitch / 2; x < W; x += pitch) {
        s["mcon"].push_back(centred(x, 0, ct, ct));
        s["mcon"].push_back(centred(x, H, ct, ct));
    }
    return s;
}

namespace {

// distance between two rectangles, squared, in nm2; 0 when they touch or overlap
long long gap2(const Rect& a, const Rect& b) {
    long long dx = std::max({0, gtl::xl(b) - gtl::xh(a), gtl::xl(a) - gtl::xh(b)});
    long long dy = std::max({0, gtl::yl(b) - gtl::yh(a), gtl::yl(a) - gtl::yh(b)});
    return dx * dx + dy * dy;
}

bool overlap(const Rect& a, const Rect& b) {
    return gtl::xl(a) < gtl::xh(b) && gtl::xl(b) < gtl::xh(a) && gtl::yl(a) < gtl::yh(b) && gtl::yl(b) < gtl::yh(a);
}

// Corners count as near within the spacing both ways, as the drawer's own check by
// bloating does; Euclidean corner spacing would pass a few more
bool near(const std::vector<Rect>& a, const std::vector<Rect>& b, Coord space) {
    for (const auto& r : a)
        for (const auto& q : b) {
            Coord dx = std::max({0, gtl::xl(q) - gtl::xh(r), gtl::xl(r) - gtl::xh(q)});
            Coord dy = std::max({0, gtl::yl(q) - gtl::yh(r), gtl::yl(r) - gtl::yh(q)});
            if (dx < space && dy < space) return true;
        }
    return false;
}

const std::vector<Rect>& layer(const Shapes& s, const std::string& name) {
    static const std::vector<Rect> none;
    auto it = s.find(name);
    return it == s.end() ? none : it->second;
}

// The nets an element's shapes carry on a routing layer
std::string net_on(const FootprintSet& set, const Element& e, const std::string& layer_name) {
    if (e.kind == Kind::finger) return layer_name == "poly" ? gate_net(set, e) : "";
    return e.net;
}

}  // namespace

std::string Geometry::conflict(const Element& a, const Shapes& sa, const Element& b, const Shapes& sb) const {
    // wires of different nets
    for (auto [name, rule] : {std::pair{"li1", "li.3"}, std::pair{"met1", "m1.2"}, std::pair{"poly", "poly.2"}}) {
        const auto& ra = layer(sa, name);
        const auto& rb = layer(sb, name);
        if (ra.empty() || rb.empty()) continue;
        if (net_on(set_, a, name) == net_on(set_, b, name)) continue;
        if (a.kind == Kind::finger && b.kind == Kind::finger && std::string(name) == "poly") continue;
        if (near(ra, rb, rules_.length(rule))) return std::string(name) + " closer than " + rule;
    }
    // parallel met1 runs of one net on two lines near each other close a ring through
    // the runs that join them, whose hole breaks m1.7
    if (a.kind == Kind::wire && b.kind == Kind::wire && a.layer == "met1" && b.layer == "met1" && a.net == b.net) {
        bool a_across = a.column == a.column2, b_across = b.column == b.column2;
        bool parallel = a_across == b_across;
        bool one_line = a_across ? a.column == b.column : a.level == b.level;
        if (parallel && !one_line && near(layer(sa, "met1"), layer(sb, "met1"), rules_.length("m1.2")))
            return "parallel met1 of one net closer than m1.2";
    }
    // a pin's access keeps the met1 of other nets off
    for (const auto* pair : {&a, &b}) {
        const Element& pin = *pair;
        const Element& other = pair == &a ? b : a;
        if (pin.kind != Kind::pin || other.net == pin.net) continue;
        const auto& access = layer(pair == &a ? sa : sb, "access");
        const auto& metal = layer(pair == &a ? sb : sa, "met1");
        if (!metal.empty() && near(access, metal, rules_.length("m1.2")))
            return "met1 within m1.2 of the router's mcon on pin " + pin.net;
    }
    // cuts of any net
    if (near(layer(sa, "licon1"), layer(sb, "licon1"), rules_.length("licon.2"))) return "licon closer than licon.2";
    if (near(layer(sa, "mcon"), layer(sb, "mcon"), rules_.length("ct.2"))) return "mcon closer than ct.2";
    // diffusion against diffusion, poly, poly contacts and npc
    for (const auto* pair : {&a, &b}) {
        const Element& f = *pair;
        const Element& o = pair == &a ? b : a;
        if (f.kind != Kind::finger) continue;
        const auto& diff = layer(pair == &a ? sa : sb, "diff");
        const Shapes& so = pair == &a ? sb : sa;
        if (o.kind == Kind::finger) continue;
        if (o.kind == Kind::pad) {
            Coord space = f.row ? rules_.length("licon.9") + rules_.length("psd.5a") : rules_.length("licon.14");
            if (near(layer(so, "licon1"), diff, space))
                return std::string("poly contact too near the ") + (f.row ? "P diffusion (licon.9 + psd.5a)" : "N diffusion (licon.14)");
            if (near(layer(so, "npc"), diff, 1)) return "npc over diffusion";
        }
        if (o.kind == Kind::pad || o.kind == Kind::stair || o.kind == Kind::poly) {
            // a poly run in the finger's own column is its gate
            bool own = o.kind == Kind::poly && o.column == f.column && o.column2 == f.column;
            if (!own && near(layer(so, "poly"), diff, rules_.length("poly.4") > 0 ? rules_.length("poly.4") : 1))
                return "poly closer than poly.4 to diffusion";
        }
    }
    return "";
}

namespace {

bool marker(const std::string& layer) {
    return layer == "areaid.sc" || layer == "prBoundary" || layer == "text" || layer == "access" ||
           layer.find('.') != std::string::npos;
}

}  // namespace

std::string Geometry::alone(const Element& e, const Shapes& s) const {
    const Shapes f = frame();
    const std::string rails[] = {"VGND", "VPWR"};
    for (const auto& [name, rule] : {std::pair{"li1", "li.3"}, std::pair{"met1", "m1.2"}}) {
        const auto& mine = layer(s, name);
        const auto& rail = layer(f, name);
        for (int k = 0; k < 2; ++k)
            if (e.net != rails[k] && !mine.empty() && near(mine, {rail[k]}, rules_.length(rule)))
                return std::string(name) + " closer than " + rule + " to the " + rails[k] + " rail";
    }
    if (near(layer(s, "mcon"), layer(f, "mcon"), rules_.length("ct.2"))) return "mcon closer than ct.2 to a rail contact";
    if (e.kind == Kind::pin) {
        const auto& rail = layer(f, "met1");
        if (near(layer(s, "access"), rail, rules_.length("m1.2"))) return "the router's mcon on the pin would come within m1.2 of a rail";
    }
    for (const auto& [drawn, rects] : s) {
        if (marker(drawn)) continue;
        // a tail may be drawn, so the sides judge it as diffusion
        std::string name = drawn.rfind("tail_", 0) == 0 ? "diff" : drawn;
        PolygonSet shapes;
        for (const auto& r : rects) shapes.insert(r);
        if (name == "diff")
            for (const char* other : {"diff", "tail_left", "tail_right"})
                for (const auto& r : layer(s, other)) shapes.insert(r);
        for (const auto& r : layer(f, name)) shapes.insert(r);
        std::string problem = edge_problem(rules_, name, shapes, width_, height_);
        if (!problem.empty()) return problem;
    }
    return "";
}

Geometry::Gap Geometry::diffusion_gap(const Element& a, const Element& b) const {
    if (a.kind != Kind::finger || b.kind != Kind::finger || a.row != b.row) return Gap::none;
    const Element& l = a.column < b.column ? a : b;
    const Element& r = a.column < b.column ? b : a;
    if (l.right == r.left) return Gap::none;
    if (l.right > r.left) return Gap::overlap;
    const Coord open = rules_.length("licon.1") / 2 + rules_.length("licon.5c");
    if (x(r.left) - x(l.right) - 2 * open >= rules_.length("difftap.3")) return Gap::none;
    return r.left - l.right >= 2 ? Gap::bridge : Gap::overlap;
}

// Corners of one net that face each other across a gap under the spacing rule. The
// drawer's closing fills gaps along a side but not these, so each such pair needs one
// of the two corners covered by more of the net.
std::vector<Facing> Geometry::facing(const Element& a, const Shapes& sa, const Element& b, const Shapes& sb) const {
    std::vector<Facing> out;
    for (auto [name, rule] : {std::pair{"li1", "li.3"}, std::pair{"met1", "m1.2"}, std::pair{"poly", "poly.2"}}) {
        const auto& ra = layer(sa, name);
        const auto& rb = layer(sb, name);
        if (ra.empty() || rb.empty() || net_on(set_, a, name) != net_on(set_, b, name)) continue;
        const Coord space = rules_.length(rule);
        for (const auto& r : ra)
            for (const auto& q : rb) {
                Coord dx = std::max({0, gtl::xl(q) - gtl::xh(r), gtl::xl(r) - gtl::xh(q)});
                Coord dy = std::max({0, gtl::yl(q) - gtl::yh(r), gtl::yl(r) - gtl::yh(q)});
                if (dx == 0 || dy == 0 || dx >= space || dy >= space) continue;
                int sx = gtl::xh(r) <= gtl::xl(q) ? 1 : -1, sy = gtl::yh(r) <= gtl::yl(q) ? 1 : -1;
                Facing f;
                f.layer = name;
                f.a = {sx > 0 ? gtl::xh(r) : gtl::xl(r), sy > 0 ? gtl::yh(r) : gtl::yl(r)};
                f.b = {sx > 0 ? gtl::xl(q) : gtl::xh(q), sy > 0 ? gtl::yl(q) : gtl::yh(q)};
                f.ax = sx, f.ay = sy;
                out.push_back(f);
            }
    }
    return out;
}

// A corner is covered when more of the net reaches past it toward the other corner
bool Geometry::covers(const Shapes& s, const std::string& name, std::pair<Coord, Coord> corner, int sx, int sy) const {
    for (const auto& r : layer(s, name))
        for (auto [px, py] : {std::pair{corner.first + sx, corner.second - sy}, std::pair{corner.first - sx, corner.second + sy},
                              std::pair{corner.first + sx, corner.second + sy}})
            if (gtl::xl(r) < px && px < gtl::xh(r) && gtl::yl(r) < py && py < gtl::yh(r)) return true;
    return false;
}

std::string Geometry::tail_conflict(const Element& f, const Shapes& sf, bool right, const Element& o, const Shapes& so) const {
    Shapes tail;
    tail["diff"] = layer(sf, right ? "tail_right" : "tail_left");
    return conflict(f, tail, o, so);
}

Rect Geometry::npc_band(const std::vector<const Element*>& pads) const {
    const Coord half = rules_.length("licon.1") / 2 + rules_.length("licon.15");
    Coord x0 = 0, x1 = 0, y0 = 0, y1 = 0;
    bool first = true;
    for (const auto* p : pads) {
        Coord x_ = x(p->column), y_ = levels_.at(p->level);
        if (first) x0 = x1 = x_, y0 = y1 = y_;
        x0 = std::min(x0, x_), x1 = std::max(x1, x_), y0 = std::min(y0, y_), y1 = std::max(y1, y_);
        first = false;
    }
    return make_rect(x0 - half, y0 - half, x1 + half, y1 + half);
}

std::vector<Rect> Geometry::npc_fill(const Element& a, const Element& b) const {
    const Shapes sa = shapes(a), sb = shapes(b);
    const auto& ra = layer(sa, "npc");
    const auto& rb = layer(sb, "npc");
    std::vector<Rect> out;
    if (ra.empty() || rb.empty()) return out;
    const Rect& p = ra.front();
    const Rect& q = rb.front();
    const long long s = rules_.length("npc.2");
    if (overlap(p, q) || gap2(p, q) >= s * s) return out;
    out.push_back(make_rect(std::min(gtl::xl(p), gtl::xl(q)), std::min(gtl::yl(p), gtl::yl(q)),
                            std::max(gtl::xh(p), gtl::xh(q)), std::max(gtl::yh(p), gtl::yh(q))));
    return out;
}

// EDGES
// A shape that reaches a side must be one of its layer's bands; any other keeps the
// layer's inset from the sides, and from the bottom and top edges unless it crosses them
namespace {

std::vector<std::pair<Polygon, Rect>> pieces_in(const PolygonSet& shapes, const Rect& strip) {
    std::vector<Polygon> polygons;
    PolygonSet(shapes & strip).get(polygons);
    std::vector<std::pair<Polygon, Rect>> found;
    for (const auto& polygon : polygons) {
        Rect box;
        gtl::extents(box, polygon);
        found.emplace_back(polygon, box);
    }
    return found;
}

std::string side_rule_text(const Rules& rules, const std::string& layer, const SideRule& rule) {
    std::string bands;
    for (const auto& [y0, y1] : rule.bands) bands += (bands.empty() ? "" : ", ") + text_um(y0) + " to " + text_um(y1);
    return "[template.side." + layer + "] of " + rules.path() + ": bands " + (bands.empty() ? "none" : bands) +
           ", inset " + text_um(rule.inset);
}

// What may cross a bottom or top edge: a row across the cell, less the layer's side
// inset, or a rail contact on the site grid, as a facing row draws the same there
bool row_piece(const Rules& rules, const std::string& layer, const SideRule& rule, const Rect& box, bool top, Coord W, Coord H) {
    if (gtl::xl(box) <= rule.inset && gtl::xh(box) >= W - rule.inset) return true;
    const Coord ct = rules.length("ct.1");
    const Coord pitch = rules.tmpl("mcon_pitch"), offset = rules.tmpl("li1_track_x_offset");
    Coord centre = (gtl::xl(box) + gtl::xh(box)) / 2;
    Coord past = top ? gtl::yh(box) - H : -gtl::yl(box);
    return layer == "mcon" && width(box) == ct && (centre - offset) % pitch == 0 && past == ct / 2;
}

}  // namespace

std::string edge_problem(const Rules& rules, const std::string& layer, const PolygonSet& shapes, Coord W, Coord H) {
    const Coord far = 100 * H;
    auto it = rules.sides().find(layer);
    if (it == rules.sides().end()) return layer + " is drawn but " + rules.path() + " has no [template.side." + layer + "]";
    const SideRule& rule = it->second;
    for (int right = 0; right < 2; ++right) {
        const char* side = right ? "right" : "left";
        Coord reach = std::max(rule.inset, Coord(1));
        Rect strip = right ? make_rect(W - reach, -far, W + far, H + far) : make_rect(-far, -far, reach, H + far);
        for (const auto& [piece, box] : pieces_in(shapes, strip)) {
            std::string where = layer + " at the " + side + " side from y = " + text_um(gtl::yl(box)) + " to " + text_um(gtl::yh(box));
            bool reaches = right ? gtl::xh(box) >= W : gtl::xl(box) <= 0;
            if (!reaches) return where + " comes within its inset of the side (" + side_rule_text(rules, layer, rule) + ")";
            bool band = gtl::area(piece) == gtl::area(box) &&
                        std::find(rule.bands.begin(), rule.bands.end(), std::pair{gtl::yl(box), gtl::yh(box)}) != rule.bands.end();
            if (!band) return where + " reaches the side but is not one of its bands (" + side_rule_text(rules, layer, rule) + ")";
        }
    }
    for (int top = 0; top < 2; ++top) {
        const char* edge = top ? "top" : "bottom";
        Coord inset = top ? rule.top_inset : rule.bottom_inset;
        Coord reach = std::max(inset, Coord(1));
        Rect strip = top ? make_rect(-far, H - reach, W + far, H + far) : make_rect(-far, -far, W + far, reach);
        for (const auto& [piece, box] : pieces_in(shapes, strip)) {
            bool crosses = top ? gtl::yh(box) > H : gtl::yl(box) < 0;
            if (crosses && !row_piece(rules, layer, rule, box, top, W, H))
                return layer + " from x = " + text_um(gtl::xl(box)) + " to " + text_um(gtl::xh(box)) + " crosses the " + edge +
                       " edge but is neither a row across the cell nor a rail contact on the site grid ([template.side." + layer +
                       "] of " + rules.path() + ")";
            if (!crosses)
                return layer + " from y = " + text_um(gtl::yl(box)) + " to " + text_um(gtl::yh(box)) + ", x = " +
                       text_um(gtl::xl(box)) + " to " + text_um(gtl::xh(box)) + ", comes within " + text_um(inset) + " um of the " +
                       edge + " edge without crossing it ([template.side." + layer + "] " + edge + "_inset of " + rules.path() + ")";
        }
    }
    return "";
}

}  // namespace jevra
