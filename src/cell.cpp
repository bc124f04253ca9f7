#include "jevra/cell.hpp"

#include "jevra/pcell.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cstdio>
#include <set>
#include <sstream>

namespace jevra {

namespace {

using namespace gtl::operators;

[[noreturn]] void fail(const std::string& where, const std::string& what) {
    throw std::runtime_error(where + ": " + what);
}

// PLACEMENT FILE

Level level_of(const toml::node* node, const std::string& where) {
    if (!node) fail(where, "missing level");
    if (auto s = node->value<std::string>()) return Level{*s, 0};
    if (auto v = node->value<double>()) return Level{"", *v};
    fail(where, "a level is a name or a number in um");
}

Point point_of(const toml::node* node, const std::string& where) {
    auto* arr = node ? node->as_array() : nullptr;
    if (!arr || arr->size() != 2) fail(where, "a point is [column, level]");
    auto column = (*arr)[0].value<int64_t>();
    if (!column) fail(where, "a column is a whole number of half sites");
    return Point{static_cast<int>(*column), level_of(&(*arr)[1], where)};
}

std::string text_of(const toml::table& t, const std::string& key, const std::string& where,
                    bool required = true) {
    auto v = t[key].value<std::string>();
    if (!v) {
        if (required) fail(where, "missing '" + key + "'");
        return "";
    }
    return *v;
}

int column_of(const toml::table& t, const std::string& where) {
    auto v = t["column"].value<int64_t>();
    if (!v) fail(where, "missing 'column'");
    return static_cast<int>(*v);
}

char direction_of(const toml::table& t, const std::string& key, char fallback, const std::string& where) {
    auto v = t[key].value<std::string>();
    if (!v) return fallback;
    if (*v == "h" || *v == "v") return (*v)[0];
    fail(where, "'" + key + "' is h or v, not '" + *v + "'");
}

PadPlan pad_of(const toml::table& t, int column, const std::string& net, const std::string& where) {
    PadPlan pad;
    pad.column = column;
    pad.y = level_of(t.get("y"), where);
    pad.net = net;
    pad.li1 = direction_of(t, "li1", 'h', where);
    pad.poly = direction_of(t, "poly", 'v', where);
    return pad;
}

std::vector<Point> path_of(const toml::table& t, const std::string& where) {
    auto* arr = t["path"].as_array();
    if (!arr || arr->size() < 2) fail(where, "a path needs two points or more");
    std::vector<Point> pts;
    for (size_t k = 0; k < arr->size(); ++k) pts.push_back(point_of(arr->get(k), where));
    return pts;
}

}  // namespace

Placement read_placement(const std::string& path) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        std::ostringstream msg;
        msg << "cannot parse: " << e.description() << " (line " << e.source().begin.line << ")";
        fail(path, msg.str());
    }
    Placement plan;
    auto sites = root["sites"].value<int64_t>();
    if (!sites || *sites < 1) fail(path, "'sites' must be a whole number of sites");
    plan.sites = static_cast<int>(*sites);
    if (auto* t = root["tap"].as_table()) {
        plan.tap = true;
        auto get = [&](const char* key) {
            auto v = (*t)[key].value<double>();
            if (!v) fail(path + ": [tap]", std::string("missing '") + key + "'");
            return *v;
        };
        plan.tap_w = get("width");
        plan.ptap_y = get("ptap_y");
        plan.ptap_h = get("ptap_height");
        plan.ntap_y = get("ntap_y");
        plan.ntap_h = get("ntap_height");
    }
    auto each = [&](const char* key, auto&& fn) {
        if (auto* arr = root[key].as_array()) {
            for (size_t k = 0; k < arr->size(); ++k) {
                auto* t = arr->get(k)->as_table();
                std::string where = path + ": [[" + key + "]] " + std::to_string(k + 1);
                if (!t) fail(where, "not a table");
                fn(*t, where);
            }
        }
    };
    each("gate", [&](const toml::table& t, const std::string& where) {
        GatePlan g;
        g.column = column_of(t, where);
        if (g.column % 2 == 0) fail(where, "gate columns are odd: gates sit on the site centres");
        g.n = text_of(t, "n", where, false);
        g.p = text_of(t, "p", where, false);
        if (g.n.empty() && g.p.empty()) fail(where, "a gate needs an n or a p device");
        g.split = t["split"].value_or(false);
        if (g.split) {
            g.n_top = level_of(t.get("n_top"), where + " n_top");
            g.p_bottom = level_of(t.get("p_bottom"), where + " p_bottom");
        }
        auto add_pad = [&](const char* key, const char* half) {
            if (auto* pt = t[key].as_table()) {
                PadPlan pad = pad_of(*pt, g.column, std::string("@") + half, where + " " + key);
                plan.pads.push_back(pad);
            }
        };
        add_pad("pad", "full");
        add_pad("n_pad", "n");
        add_pad("p_pad", "p");
        plan.gates.push_back(g);
    });
    each("contact", [&](const toml::table& t, const std::string& where) {
        ContactPlan c;
        c.column = column_of(t, where);
        c.n = text_of(t, "n", where, false);
        c.p = text_of(t, "p", where, false);
        plan.contacts.push_back(c);
    });
    each("pad", [&](const toml::table& t, const std::string& where) {
        plan.pads.push_back(pad_of(t, column_of(t, where), text_of(t, "net", where), where));
    });
    each("poly", [&](const toml::table& t, const std::string& where) {
        plan.poly.push_back(PathPlan{text_of(t, "net", where), "poly", path_of(t, where)});
    });
    each("wire", [&](const toml::table& t, const std::string& where) {
        std::string layer = text_of(t, "layer", where);
        if (layer != "li1" && layer != "met1") fail(where, "a wire is on li1 or met1, not " + layer);
        plan.wires.push_back(PathPlan{text_of(t, "net", where), layer, path_of(t, where)});
    });
    each("mcon", [&](const toml::table& t, const std::string& where) {
        plan.vias.push_back(ViaPlan{text_of(t, "net", where), point_of(t.get("at"), where),
                                    direction_of(t, "met1", 'h', where)});
    });
    each("pin", [&](const toml::table& t, const std::string& where) {
        std::string dir = text_of(t, "direction", where);
        if (dir != "input" && dir != "output") fail(where, "direction is input or output");
        plan.pins.push_back(PinPlan{text_of(t, "net", where), point_of(t.get("at"), where), dir});
    });
    return plan;
}

namespace {

struct Finger {
    int column;
    const Device* device;
    bool pmos;
    Coord w;
    int left = -1;   // contact columns
    int right = -1;
};

class Builder {
public:
    Builder(const Placement& plan, const Subcircuit& sch, const Rules& rules)
        : plan_(plan), sch_(sch), rules_(rules), view_{Layout(plan.cell), {}, plan.pins, 0, 0, plan.tap, {}} {
        width_ = plan.sites * rules.tmpl("site_width");
        height_ = rules.tmpl("height");
        view_.width = width_;
        view_.height = height_;
        n_bottom_ = rules.tmpl("n_diff_bottom");
        p_top_ = rules.tmpl("p_diff_top");
    }

    CellView run() {
        frame();
        if (plan_.tap)
            taps();
        else
            transistors();
        for (const auto& w : plan_.wires) wire(w);
        for (const auto& v : plan_.vias) via(v);
        close_gaps();
        pins();
        self_check();
        edge_check();
        return std::move(view_);
    }

private:
    Layout& L() { return view_.layout; }
    Coord x_of(int column) const { return column * rules_.tmpl("site_width") / 2; }

    Coord y_of(const Level& level, int column) const {
        if (level.name.empty()) return nm(level.value);
        if (level.name == "n_contact") {
            auto it = n_contact_top_.find(column);
            if (it == n_contact_top_.end())
                fail(plan_.cell, "no N contact at column " + std::to_string(column) + " for level n_contact");
            return it->second - rules_.length("ct.1") / 2;
        }
        if (level.name == "p_contact") {
            auto it = p_contact_low_.find(column);
            if (it == p_contact_low_.end())
                fail(plan_.cell, "no P contact at column " + std::to_string(column) + " for level p_contact");
            return it->second;
        }
        try {
            return rules_.tmpl("level_" + level.name);
        } catch (const RuleError&) {
            fail(plan_.cell, "unknown level '" + level.name + "' at column " + std::to_string(column) +
                                 " (the rule table has no level_" + level.name + ")");
        }
    }

    void net_shape(const std::string& layer, const std::string& net, const Rect& r) {
        L().add(layer, r);
        if (layer == "li1") view_.nets.li1[net].insert(r);
        if (layer == "met1") view_.nets.met1[net].insert(r);
        if (layer == "poly") poly_nets_[net].insert(r);
    }

    // RAILS, WELLS AND MARKERS
    void frame() {
        const Coord W = width_, H = height_;
        const Coord rail = rules_.tmpl("rail_width") / 2;
        const Coord li_rail = rules_.tmpl("rail_li1_width") / 2;
        const Coord ct = rules_.length("ct.1");
        net_shape("met1", "VGND", make_rect(0, -rail, W, rail));
        net_shape("met1", "VPWR", make_rect(0, H - rail, W, H + rail));
        net_shape("li1", "VGND", make_rect(0, -li_rail, W, li_rail));
        net_shape("li1", "VPWR", make_rect(0, H - li_rail, W, H + li_rail));
        const Coord pitch = rules_.tmpl("mcon_pitch");
        for (Coord x = pitch / 2; x < W; x += pitch) {
            L().add("mcon", centred(x, 0, ct, ct));
            L().add("mcon", centred(x, H, ct, ct));
        }
        const Coord edge = rules_.tmpl("well_edge_y");
        const Coord well = rules_.tmpl("nwell_overhang");
        const Coord implant = rules_.tmpl("implant_overhang");
        L().add("nwell", make_rect(-well, edge, W + well, H + well));
        L().add("areaid.sc", make_rect(0, 0, W, H));
        L().add("prBoundary", make_rect(0, 0, W, H));
        if (!plan_.tap) {
            L().add("nsdm", make_rect(0, -implant, W, edge));
            L().add("psdm", make_rect(0, edge, W, H + implant));
        }
        L().label("met1.label", "VGND", W / 2, 0);
        L().label("met1.label", "VPWR", W / 2, H);
        L().add("met1.pin", make_rect(0, -rail, W, rail));
        L().add("met1.pin", make_rect(0, H - rail, W, H + rail));
        if (!plan_.tap) {
            L().label("nwell.label", "VPB", W / 2, H - 125);
            L().add("nwell.pin", make_rect(0, H - 245, W, H));
            L().label("pwell.label", "VNB", W / 2, 125);
            L().add("pwell.pin", make_rect(0, 0, W, 245));
        }
    }

    // TAP CELL
    void taps() {
        const Coord W = width_, H = height_;
        const Coord implant = rules_.tmpl("implant_overhang");
        const Coord li_half = rules_.length("li.1") / 2;
        // ptap on the substrate, tied to VGND
        TapParams pt{false, plan_.tap_w, plan_.ptap_h};
        Layout pl = tap(pt, rules_, "ptap");
        Coord px = (W - nm(plan_.tap_w)) / 2;
        L().place(pl, px, nm(plan_.ptap_y));
        // ntap in the nwell, tied to VPWR
        TapParams nt{true, plan_.tap_w, plan_.ntap_h};
        Layout nl = tap(nt, rules_, "ntap");
        L().place(nl, px, nm(plan_.ntap_y));
        // implants of the row around the taps
        Coord psdm_top = nm(plan_.ptap_y + plan_.ptap_h) + rules_.length("psd.5a");
        Coord nsdm_bottom = nm(plan_.ntap_y) - rules_.length("nsd.5a");
        Coord nsdm_top = nm(plan_.ntap_y + plan_.ntap_h) + rules_.length("nsd.5a");
        L().add("nsdm", make_rect(0, -implant, W, implant));
        L().add("psdm", make_rect(0, implant, W, psdm_top));
        L().add("nsdm", make_rect(0, nsdm_bottom, W, nsdm_top));
        L().add("psdm", make_rect(0, nsdm_top, W, H + implant));
        // straps to the rails
        Coord cx = W / 2;
        for (const auto& r : pl.rectangles("li1")) {
            Rect moved = make_rect(gtl::xl(r) + px, gtl::yl(r) + nm(plan_.ptap_y), gtl::xh(r) + px, gtl::yh(r) + nm(plan_.ptap_y));
            net_shape("li1", "VGND", moved);
            net_shape("li1", "VGND", make_rect(cx - li_half, 0, cx + li_half, gtl::yh(moved)));
        }
        for (const auto& r : nl.rectangles("li1")) {
            Rect moved = make_rect(gtl::xl(r) + px, gtl::yl(r) + nm(plan_.ntap_y), gtl::xh(r) + px, gtl::yh(r) + nm(plan_.ntap_y));
            net_shape("li1", "VPWR", moved);
            net_shape("li1", "VPWR", make_rect(cx - li_half, gtl::yl(moved), cx + li_half, H));
        }
    }

    // TRANSISTORS
    void transistors() {
        std::map<std::string, const Device*> devices;
        for (const auto& d : sch_.devices) devices[d.name] = &d;
        std::set<std::string> placed;
        std::vector<Finger> rows[2];
        std::map<int, const GatePlan*> gate_at;
        for (const auto& g : plan_.gates) {
            if (gate_at.count(g.column)) fail(plan_.cell, "two gates at column " + std::to_string(g.column));
            gate_at[g.column] = &g;
            for (int side = 0; side < 2; ++side) {
                const std::string& name = side ? g.p : g.n;
                if (name.empty()) continue;
                auto it = devices.find(name);
                if (it == devices.end()) fail(plan_.cell, "the schematic has no device " + name);
                if (!placed.insert(name).second) fail(plan_.cell, name + " is placed twice");
                const Device* d = it->second;
                FetParams fp{fet_type(d->model), d->w, d->l, d->nf, 0.0};
                check(fp, rules_);
                if (is_pfet(fp.type) != (side == 1))
                    fail(plan_.cell, name + " is a " + d->model + " in the " + (side ? "P" : "N") + " row");
                if (d->nf != 1) fail(plan_.cell, name + ": one finger a device in this release");
                Coord w = nm(d->w);
                Coord limit = rules_.tmpl(side ? "p_diff_max" : "n_diff_max");
                if (w > limit)
                    fail(plan_.cell, name + ": w = " + std::to_string(d->w) + " um is over the row's " +
                                         (side ? "p_diff_max" : "n_diff_max"));
                rows[side].push_back(Finger{g.column, d, side == 1, w});
            }
        }
        for (const auto& d : sch_.devices)
            if (!placed.count(d.name)) fail(plan_.cell, d.name + " of the schematic is not placed");

        std::map<int, const ContactPlan*> contact_at;
        for (const auto& c : plan_.contacts) {
            if (contact_at.count(c.column)) fail(plan_.cell, "two contacts at column " + std::to_string(c.column));
            if (gate_at.count(c.column)) fail(plan_.cell, "a contact and a gate at column " + std::to_string(c.column));
            contact_at[c.column] = &c;
        }
        for (int side = 0; side < 2; ++side) row(side, rows[side], contact_at);
        for (const auto& g : plan_.gates) gate(g, devices);
        for (const auto& pad : plan_.pads) this->pad(pad);
        for (const auto& p : plan_.poly) poly_path(p);
        npc_band();
    }

    const std::string& row_net(const ContactPlan& c, int side) const { return side ? c.p : c.n; }

    void row(int side, std::vector<Finger>& fingers, const std::map<int, const ContactPlan*>& contacts) {
        const char* row_name = side ? "P" : "N";
        std::sort(fingers.begin(), fingers.end(), [](auto& a, auto& b) { return a.column < b.column; });
        std::map<int, int> finger_at;
        for (size_t k = 0; k < fingers.size(); ++k) finger_at[fingers[k].column] = static_cast<int>(k);
        auto has_contact = [&](int col) {
            auto it = contacts.find(col);
            return it != contacts.end() && !row_net(*it->second, side).empty();
        };
        for (size_t k = 0; k < fingers.size(); ++k) {
            Finger& f = fingers[k];
            for (int col = f.column - 1; col >= 0; --col) {
                if (has_contact(col)) { f.left = col; break; }
                if (finger_at.count(col)) break;
            }
            for (int col = f.column + 1; col <= 2 * plan_.sites; ++col) {
                if (has_contact(col)) { f.right = col; break; }
                if (finger_at.count(col)) break;
            }
            if (f.left < 0 || f.right < 0)
                fail(plan_.cell, f.device->name + " has no " + row_name + " contact on " + (f.left < 0 ? "its left" : "its right"));
            std::multiset<std::string> drawn{row_net(*contacts.at(f.left), side), row_net(*contacts.at(f.right), side)};
            std::multiset<std::string> wanted{f.device->drain, f.device->source};
            if (drawn != wanted)
                fail(plan_.cell, f.device->name + ": the contacts at columns " + std::to_string(f.left) + " and " +
                                     std::to_string(f.right) + " carry " + *drawn.begin() + " and " + *drawn.rbegin() +
                                     ", the schematic " + f.device->drain + " and " + f.device->source);
        }
        // diffusion, one rectangle a finger
        const Coord shared = rules_.length("licon.1") / 2;                       // 0.085 past a shared contact
        const Coord open = rules_.length("licon.1") / 2 + rules_.length("licon.5c");  // 0.145 elsewhere
        auto extent = [&](int contact, int away) {
            return finger_at.count(contact + away) ? shared : open;
        };
        for (const auto& f : fingers) {
            Coord x0 = x_of(f.left) - extent(f.left, -1);
            Coord x1 = x_of(f.right) + extent(f.right, +1);
            Coord y0 = side ? p_top_ - f.w : n_bottom_;
            Coord y1 = side ? p_top_ : n_bottom_ + f.w;
            L().add("diff", make_rect(x0, y0, x1, y1));
            diff_rows_[side].insert(make_rect(x0, y0, x1, y1));
        }
        // contacts
        for (const auto& [col, c] : contacts) {
            const std::string& net = row_net(*c, side);
            if (net.empty()) continue;
            std::vector<const Finger*> touching;
            for (const auto& f : fingers)
                if (f.left == col || f.right == col) touching.push_back(&f);
            if (touching.empty()) fail(plan_.cell, std::string(row_name) + " contact at column " + std::to_string(col) + " touches no device");
            // licons keep to the common height where a gate stands 0.24 um away, since the
            // narrower diffusion ends there; elsewhere they may fill the wider one
            bool tight = false;
            for (const auto* f : touching)
                if (std::abs(f->column - col) == 1) tight = true;
            Coord lo = side ? p_top_ - touching.front()->w : n_bottom_;
            Coord hi = side ? p_top_ : n_bottom_ + touching.front()->w;
            for (const auto* f : touching) {
                Coord y0 = side ? p_top_ - f->w : n_bottom_;
                Coord y1 = side ? p_top_ : n_bottom_ + f->w;
                lo = tight ? std::max(lo, y0) : std::min(lo, y0);
                hi = tight ? std::min(hi, y1) : std::max(hi, y1);
            }
            Coord x = x_of(col);
            // N licons packed up from the lowest place whose li1 clears the rail's li1
            Coord floor = rules_.tmpl("rail_li1_width") / 2 + rules_.length("li.3") + rules_.length("li.5");
            auto licons = side ? licon_column(x, lo, hi, rules_) : licon_column_from(x, lo, hi, floor, rules_);
            if (licons.empty()) fail(plan_.cell, std::string(row_name) + " contact at column " + std::to_string(col) + " has no room for a licon");
            for (const auto& r : licons) L().add("licon1", r);
            Coord li_half = rules_.length("li.1") / 2;
            Coord ext = rules_.length("li.5");
            Coord y0 = gtl::yl(licons.front()) - ext;
            Coord y1 = gtl::yh(licons.back()) + ext;
            if (net == "VGND" && !side) y0 = 0;
            if (net == "VPWR" && side) y1 = height_;
            if ((net == "VGND" && side) || (net == "VPWR" && !side))
                fail(plan_.cell, net + " contact in the " + row_name + " row at column " + std::to_string(col));
            net_shape("li1", net, make_rect(x - li_half, y0, x + li_half, y1));
            if (side)
                p_contact_low_[col] = (gtl::yl(licons.front()) + gtl::yh(licons.front())) / 2;
            else
                n_contact_top_[col] = gtl::yh(licons.back()) + ext;
        }
    }

    void gate(const GatePlan& g, const std::map<std::string, const Device*>& devices) {
        const Device* n = g.n.empty() ? nullptr : devices.at(g.n);
        const Device* p = g.p.empty() ? nullptr : devices.at(g.p);
        const Coord x = x_of(g.column);
        const Coord endcap = rules_.length("poly.8");
        if (!g.split) {
            if (n && p && (n->gate != p->gate || n->l != p->l))
                fail(plan_.cell, "gate at column " + std::to_string(g.column) + " joins " + n->name + " and " + p->name +
                                     " with different gate nets or lengths; split it");
            const Device* d = n ? n : p;
            Coord l = nm(d->l);
            Coord y0 = n ? n_bottom_ - endcap : p_top_ - nm(p->w) - endcap;
            Coord y1 = p ? p_top_ + endcap : n_bottom_ + nm(n->w) + endcap;
            net_shape("poly", d->gate, make_rect(x - l / 2, y0, x - l / 2 + l, y1));
            gate_net_[{g.column, 'f'}] = d->gate;
            if (n) gate_net_[{g.column, 'n'}] = n->gate;
            if (p) gate_net_[{g.column, 'p'}] = p->gate;
        } else {
            if (n) {
                Coord l = nm(n->l);
                Coord top = y_of(g.n_top, g.column);
                if (top < n_bottom_ + nm(n->w) + endcap)
                    fail(plan_.cell, "N half at column " + std::to_string(g.column) + " ends inside poly.8 of its diffusion");
                net_shape("poly", n->gate, make_rect(x - l / 2, n_bottom_ - endcap, x - l / 2 + l, top));
                gate_net_[{g.column, 'n'}] = n->gate;
            }
            if (p) {
                Coord l = nm(p->l);
                Coord bottom = y_of(g.p_bottom, g.column);
                if (bottom > p_top_ - nm(p->w) - endcap)
                    fail(plan_.cell, "P half at column " + std::to_string(g.column) + " ends inside poly.8 of its diffusion");
                net_shape("poly", p->gate, make_rect(x - l / 2, bottom, x - l / 2 + l, p_top_ + endcap));
                gate_net_[{g.column, 'p'}] = p->gate;
            }
        }
    }

    void pad(const PadPlan& plan) {
        std::string net = plan.net;
        if (!net.empty() && net[0] == '@') {
            char half = net == "@full" ? 'f' : net == "@n" ? 'n' : 'p';
            auto it = gate_net_.find({plan.column, half});
            if (it == gate_net_.end())
                fail(plan_.cell, "pad at column " + std::to_string(plan.column) + " has no gate half to contact");
            net = it->second;
        }
        const Coord x = x_of(plan.column);
        const Coord y = y_of(plan.y, plan.column);
        const Coord ct = rules_.length("licon.1");
        const Coord poly_e = rules_.length("licon.8");
        const Coord poly_x = rules_.length("licon.8a");
        const Coord li_x = rules_.length("li.5");
        const Coord npc = rules_.length("licon.15");
        Rect licon = centred(x, y, ct, ct);
        L().add("licon1", licon);
        pad_licons_.push_back({licon, net});
        Coord px = ct / 2 + (plan.poly == 'h' ? poly_x : poly_e);
        Coord py = ct / 2 + (plan.poly == 'v' ? poly_x : poly_e);
        net_shape("poly", net, make_rect(x - px, y - py, x + px, y + py));
        Coord lx = ct / 2 + (plan.li1 == 'h' ? li_x : 0);
        Coord ly = ct / 2 + (plan.li1 == 'v' ? li_x : 0);
        net_shape("li1", net, make_rect(x - lx, y - ly, x + lx, y + ly));
        npc_.insert(make_rect(x - ct / 2 - npc, y - ct / 2 - npc, x + ct / 2 + npc, y + ct / 2 + npc));
    }

    void poly_path(const PathPlan& p) { path(p, "poly", rules_.length("poly.1a") / 2); }

    void path(const PathPlan& p, const std::string& layer, Coord half) {
        for (size_t k = 0; k + 1 < p.points.size(); ++k) {
            const Point& a = p.points[k];
            const Point& b = p.points[k + 1];
            Coord xa = x_of(a.column), xb = x_of(b.column);
            Coord ya = y_of(a.y, a.column), yb = y_of(b.y, b.column);
            if (xa != xb && ya != yb)
                fail(plan_.cell, p.net + ": a " + layer + " path runs only across or along the columns");
            net_shape(layer, p.net,
                      make_rect(std::min(xa, xb) - half, std::min(ya, yb) - half, std::max(xa, xb) + half,
                                std::max(ya, yb) + half));
        }
    }

    void wire(const PathPlan& w) {
        Coord half = (w.layer == "li1" ? rules_.length("li.1") : rules_.length("m1.1")) / 2;
        path(w, w.layer, half);
    }

    void via(const ViaPlan& v) {
        const Coord x = x_of(v.at.column), y = y_of(v.at.y, v.at.column);
        const Coord ct = rules_.length("ct.1");
        const Coord e = rules_.length("m1.4"), e2 = rules_.length("m1.5");
        L().add("mcon", centred(x, y, ct, ct));
        net_shape("li1", v.net, centred(x, y, ct, ct));
        if (v.met1 == 'h')
            net_shape("met1", v.net, centred(x, y, ct + 2 * e2, ct + 2 * e));
        else
            net_shape("met1", v.net, centred(x, y, ct + 2 * e, ct + 2 * e2));
    }

    // One npc band over every poly contact, from the first to the last, so that no two
    // enclosures stand closer than npc.2; it stops there, and the side check holds it off the sides
    void npc_band() {
        if (npc_.empty()) return;
        Rect band;
        npc_.extents(band);
        L().add("npc", band);
        PolygonSet diff;
        diff.insert(diff_rows_[0]);
        diff.insert(diff_rows_[1]);
        PolygonSet over;
        over.insert(band);
        over = PolygonSet(over & diff);
        if (!over.empty()) fail(plan_.cell, "npc band over diffusion; move the poly contacts");
    }

    void pins() {
        std::set<std::string> ports(sch_.ports.begin(), sch_.ports.end());
        std::set<std::string> pinned;
        for (const auto& pin : plan_.pins) {
            if (!ports.count(pin.net)) fail(plan_.cell, "pin " + pin.net + " is not a port of the schematic");
            if (!pinned.insert(pin.net).second) fail(plan_.cell, "pin " + pin.net + " is placed twice");
        }
        for (const auto& port : sch_.ports) {
            bool supply = port == "VPWR" || port == "VGND" || port == "VPB" || port == "VNB";
            if (!supply && !pinned.count(port)) fail(plan_.cell, "port " + port + " of the schematic has no [[pin]]");
        }
        for (const auto& pin : plan_.pins) {
            Coord x = x_of(pin.at.column), y = y_of(pin.at.y, pin.at.column);
            auto it = view_.nets.li1.find(pin.net);
            Rect probe = centred(x, y, 10, 10);
            if (it == view_.nets.li1.end() || PolygonSet(it->second & probe).empty())
                fail(plan_.cell, "pin " + pin.net + " is not on li1 of its net");
            Coord ct = rules_.length("li.1");
            L().label("li1.label", pin.net, x, y);
            L().add("li1.pin", centred(x, y, ct, ct));
        }
        for (const auto& d : sch_.devices) view_.gate_area[d.gate] += d.w * d.l * d.nf;
    }

    // Fill gaps and notches narrower than the spacing rule inside one net, since
    // the deck's spacing checks do not know nets
    void close_gaps() {
        auto close = [](std::map<std::string, PolygonSet>& nets, Coord space) {
            Coord d = space / 2;
            for (auto& [net, shapes] : nets) {
                shapes.bloat(d, d, d, d);
                shapes.shrink(d, d, d, d);
            }
        };
        close(view_.nets.li1, rules_.length("li.3") + 2 * kGrid);
        close(view_.nets.met1, rules_.length("m1.2") + 2 * kGrid);
        close(poly_nets_, rules_.length("poly.2") + 2 * kGrid);
        for (const auto& [net, shapes] : view_.nets.li1) L().add("li1", shapes);
        for (const auto& [net, shapes] : view_.nets.met1) L().add("met1", shapes);
        for (const auto& [net, shapes] : poly_nets_) L().add("poly", shapes);
    }

    // SELF CHECKS
    void spacing(const std::map<std::string, PolygonSet>& nets, Coord space, const std::string& layer,
                 const std::string& rule) {
        std::vector<std::pair<std::string, PolygonSet>> list(nets.begin(), nets.end());
        for (size_t a = 0; a < list.size(); ++a) {
            PolygonSet grown = list[a].second;
            grown.bloat(space - 1, space - 1, space - 1, space - 1);
            for (size_t b = a + 1; b < list.size(); ++b) {
                PolygonSet hit = PolygonSet(grown & list[b].second);
                if (!hit.empty()) {
                    Rect r;
                    hit.extents(r);
                    fail(plan_.cell, layer + " of " + list[a].first + " and " + list[b].first + " closer than " + rule +
                                         " near (" + std::to_string(um(gtl::xl(r))) + ", " +
                                         std::to_string(um(gtl::yl(r))) + ")");
                }
            }
        }
    }

    void self_check() {
        // merge touching shapes of one net first
        spacing(view_.nets.li1, rules_.length("li.3"), "li1", "li.3");
        spacing(view_.nets.met1, rules_.length("m1.2"), "met1", "m1.2");
        spacing(poly_nets_, rules_.length("poly.2"), "poly", "poly.2");
        for (const auto& [licon, net] : pad_licons_) {
            for (int side = 0; side < 2; ++side) {
                Coord space = side ? rules_.length("licon.9") + rules_.length("psd.5a") : rules_.length("licon.14");
                PolygonSet grown;
                grown.insert(licon);
                grown.bloat(space - 1, space - 1, space - 1, space - 1);
                if (!PolygonSet(grown & diff_rows_[side]).empty())
                    fail(plan_.cell, std::string("poly contact of ") + net + " at (" + std::to_string(um(gtl::xl(licon))) +
                                         ", " + std::to_string(um(gtl::yl(licon))) + ") too near the " +
                                         (side ? "P diffusion (licon.9 + psd.5a)" : "N diffusion (licon.14)"));
            }
        }
        for (const auto* nets : {&view_.nets.li1, &view_.nets.met1}) {
            bool li = nets == &view_.nets.li1;
            Coord keep = li ? rules_.length("li.3") / 2 : rules_.length("m1.2") / 2;
            for (const auto& [net, shapes] : *nets) {
                if (net == "VPWR" || net == "VGND") continue;
                Rect r;
                shapes.extents(r);
                if (gtl::xl(r) < keep || gtl::xh(r) > width_ - keep)
                    fail(plan_.cell, std::string(li ? "li1" : "met1") + " of " + net +
                                         " closer than half its spacing to the cell side");
            }
        }
    }

    // EDGES
    // A shape that reaches a side must be one of its layer's bands; any other keeps the
    // layer's inset from the sides, and from the bottom and top edges unless it crosses them
    static std::string text_of_um(Coord value) {
        char buffer[32];
        std::snprintf(buffer, sizeof buffer, "%.3f", um(value));
        return buffer;
    }

    static bool marker(const std::string& layer) {
        return layer == "areaid.sc" || layer == "prBoundary" || layer == "text" ||
               layer.find('.') != std::string::npos;
    }

    std::string side_rule_text(const std::string& layer, const SideRule& rule) const {
        std::string bands;
        for (const auto& [y0, y1] : rule.bands)
            bands += (bands.empty() ? "" : ", ") + text_of_um(y0) + " to " + text_of_um(y1);
        return "[template.side." + layer + "] of " + rules_.path() + ": bands " + (bands.empty() ? "none" : bands) +
               ", inset " + text_of_um(rule.inset);
    }

    // What may cross a bottom or top edge: a row across the cell, less the layer's side
    // inset, or a rail contact on the site grid, as a facing row draws the same there
    bool row_piece(const std::string& layer, const SideRule& rule, const Rect& box, bool top) const {
        if (gtl::xl(box) <= rule.inset && gtl::xh(box) >= width_ - rule.inset) return true;
        const Coord ct = rules_.length("ct.1");
        const Coord pitch = rules_.tmpl("mcon_pitch"), offset = rules_.tmpl("li1_track_x_offset");
        Coord centre = (gtl::xl(box) + gtl::xh(box)) / 2;
        Coord past = top ? gtl::yh(box) - height_ : -gtl::yl(box);
        return layer == "mcon" && width(box) == ct && (centre - offset) % pitch == 0 && past == ct / 2;
    }

    static std::vector<std::pair<Polygon, Rect>> pieces_in(const PolygonSet& shapes, const Rect& strip) {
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

    void edge_check() {
        const Coord W = width_, H = height_, far = 100 * H;
        for (const auto& layer : L().layer_names()) {
            if (marker(layer)) continue;
            auto it = rules_.sides().find(layer);
            if (it == rules_.sides().end())
                fail(plan_.cell, layer + " is drawn but " + rules_.path() + " has no [template.side." + layer + "]");
            const SideRule& rule = it->second;
            const PolygonSet shapes = L().shapes(layer);
            for (int right = 0; right < 2; ++right) {
                const char* side = right ? "right" : "left";
                Coord reach = std::max(rule.inset, Coord(1));
                Rect strip = right ? make_rect(W - reach, -far, W + far, H + far) : make_rect(-far, -far, reach, H + far);
                for (const auto& [piece, box] : pieces_in(shapes, strip)) {
                    std::string where = layer + " at the " + side + " side from y = " + text_of_um(gtl::yl(box)) +
                                        " to " + text_of_um(gtl::yh(box));
                    bool reaches = right ? gtl::xh(box) >= W : gtl::xl(box) <= 0;
                    if (!reaches)
                        fail(plan_.cell, where + " comes within its inset of the side (" + side_rule_text(layer, rule) + ")");
                    bool band = gtl::area(piece) == gtl::area(box) &&
                                std::find(rule.bands.begin(), rule.bands.end(),
                                          std::pair{gtl::yl(box), gtl::yh(box)}) != rule.bands.end();
                    if (!band) fail(plan_.cell, where + " reaches the side but is not one of its bands (" +
                                                    side_rule_text(layer, rule) + ")");
                }
            }
            for (int top = 0; top < 2; ++top) {
                const char* edge = top ? "top" : "bottom";
                Coord inset = top ? rule.top_inset : rule.bottom_inset;
                Coord reach = std::max(inset, Coord(1));
                Rect strip = top ? make_rect(-far, H - reach, W + far, H + far) : make_rect(-far, -far, W + far, reach);
                for (const auto& [piece, box] : pieces_in(shapes, strip)) {
                    bool crosses = top ? gtl::yh(box) > H : gtl::yl(box) < 0;
                    if (crosses && !row_piece(layer, rule, box, top))
                        fail(plan_.cell, layer + " from x = " + text_of_um(gtl::xl(box)) + " to " + text_of_um(gtl::xh(box)) +
                                             " crosses the " + edge + " edge but is neither a row across the cell nor a rail contact" +
                                             " on the site grid ([template.side." + layer + "] of " + rules_.path() + ")");
                    if (!crosses)
                        fail(plan_.cell, layer + " from y = " + text_of_um(gtl::yl(box)) + " to " +
                                             text_of_um(gtl::yh(box)) + ", x = " + text_of_um(gtl::xl(box)) +
                                             " to " + text_of_um(gtl::xh(box)) + ", comes within " +
                                             text_of_um(inset) + " um of the " + edge + " edge without crossing it ([template.side." +
                                             layer + "] " + edge + "_inset of " + rules_.path() + ")");
                }
            }
        }
    }

    const Placement& plan_;
    const Subcircuit& sch_;
    const Rules& rules_;
    CellView view_;
    Coord width_ = 0, height_ = 0, n_bottom_ = 0, p_top_ = 0;
    std::map<int, Coord> n_contact_top_;
    std::map<int, Coord> p_contact_low_;
    std::map<std::pair<int, char>, std::string> gate_net_;
    std::map<std::string, PolygonSet> poly_nets_;
    std::vector<std::pair<Rect, std::string>> pad_licons_;
    PolygonSet npc_;
    PolygonSet diff_rows_[2];
};

}  // namespace

CellView build_cell(const Placement& plan, const Subcircuit& schematic, const Rules& rules) {
    Builder b(plan, schematic, rules);
    return b.run();
}

}  // namespace jevra
