#include "jevra/cell.hpp"

#include "jevra/pcell.hpp"
#include "jevra/place.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <tuple>

namespace jevra {

namespace {

using namespace gtl::operators;

[[noreturn]] void fail(const std::string& where, const std::string& what) {
    throw std::runtime_error(where + ": " + what);
}

std::string text_um(Coord value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f", um(value));
    return buffer;
}

}  // namespace

TapPlan read_tap(const std::string& path) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        std::ostringstream msg;
        msg << "cannot parse: " << e.description() << " (line " << e.source().begin.line << ")";
        fail(path, msg.str());
    }
    TapPlan plan;
    auto sites = root["sites"].value<int64_t>();
    if (!sites || *sites < 1) fail(path, "'sites' must be a whole number of sites");
    plan.sites = static_cast<int>(*sites);
    auto* t = root["tap"].as_table();
    if (!t) fail(path, "no [tap] table; a logic cell is drawn from its placement, build/place/<set>.json");
    auto get = [&](const char* key) {
        auto v = (*t)[key].value<double>();
        if (!v) fail(path + ": [tap]", std::string("missing '") + key + "'");
        return *v;
    };
    plan.width = get("width");
    plan.ptap_y = get("ptap_y");
    plan.ptap_h = get("ptap_height");
    plan.ntap_y = get("ntap_y");
    plan.ntap_h = get("ntap_height");
    return plan;
}

namespace {

class Builder {
public:
    Builder(const std::string& name, int sites, const Rules& rules, bool tap)
        : rules_(rules), view_{Layout(name), {}, {}, 0, 0, tap, {}, {}, {}}, name_(name) {
        width_ = sites * rules.tmpl("site_width");
        height_ = rules.tmpl("height");
        view_.width = width_;
        view_.height = height_;
    }

    CellView tap(const TapPlan& plan) {
        frame();
        taps(plan);
        finish();
        return std::move(view_);
    }

    CellView logic(const Placement& plan, const FootprintSet& set, size_t member) {
        frame();
        Geometry geo(rules_, set, plan.sites);
        std::vector<Element> elements;
        try {
            elements = unit_steps(plan.elements, geo.levels());
        } catch (const PlacementError& error) {
            fail(name_, error.what());
        }
        structure(plan, set, geo, elements);
        judge(geo, set, elements);
        draw(geo, set, member, elements);
        finish();
        for (const auto& d : set.devices)
            for (size_t m = 0; m < d.widths.size(); ++m) areas_[m][d.gate] += d.widths[m] * d.l;
        for (const auto& pin : view_.pins) {
            double least = -1;
            for (const auto& [m, by_net] : areas_) {
                auto it = by_net.find(pin.net);
                if (it != by_net.end() && (least < 0 || it->second < least)) least = it->second;
            }
            if (least >= 0) view_.gate_area[pin.net] = least;
        }
        return std::move(view_);
    }

private:
    Layout& L() { return view_.layout; }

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
        if (!view_.tap) {
            L().add("nsdm", make_rect(0, -implant, W, edge));
            L().add("psdm", make_rect(0, edge, W, H + implant));
        }
        L().label("met1.label", "VGND", W / 2, 0);
        L().label("met1.label", "VPWR", W / 2, H);
        L().add("met1.pin", make_rect(0, -rail, W, rail));
        L().add("met1.pin", make_rect(0, H - rail, W, H + rail));
        if (!view_.tap) {
            L().label("nwell.label", "VPB", W / 2, H - 125);
            L().add("nwell.pin", make_rect(0, H - 245, W, H));
            L().label("pwell.label", "VNB", W / 2, 125);
            L().add("pwell.pin", make_rect(0, 0, W, 245));
        }
    }

    // TAP CELL
    void taps(const TapPlan& plan) {
        const Coord W = width_, H = height_;
        const Coord implant = rules_.tmpl("implant_overhang");
        const Coord li_half = rules_.length("li.1") / 2;
        // ptap on the substrate, tied to VGND
        TapParams pt{false, plan.width, plan.ptap_h};
        Layout pl = jevra::tap(pt, rules_, "ptap");
        Coord px = (W - nm(plan.width)) / 2;
        L().place(pl, px, nm(plan.ptap_y));
        // ntap in the nwell, tied to VPWR
        TapParams nt{true, plan.width, plan.ntap_h};
        Layout nl = jevra::tap(nt, rules_, "ntap");
        L().place(nl, px, nm(plan.ntap_y));
        // implants of the row around the taps
        Coord psdm_top = nm(plan.ptap_y + plan.ptap_h) + rules_.length("psd.5a");
        Coord nsdm_bottom = nm(plan.ntap_y) - rules_.length("nsd.5a");
        Coord nsdm_top = nm(plan.ntap_y + plan.ntap_h) + rules_.length("nsd.5a");
        L().add("nsdm", make_rect(0, -implant, W, implant));
        L().add("psdm", make_rect(0, implant, W, psdm_top));
        L().add("nsdm", make_rect(0, nsdm_bottom, W, nsdm_top));
        L().add("psdm", make_rect(0, nsdm_top, W, H + implant));
        // straps to the rails
        Coord cx = W / 2;
        for (const auto& r : pl.rectangles("li1")) {
            Rect moved = make_rect(gtl::xl(r) + px, gtl::yl(r) + nm(plan.ptap_y), gtl::xh(r) + px, gtl::yh(r) + nm(plan.ptap_y));
            net_shape("li1", "VGND", moved);
            net_shape("li1", "VGND", make_rect(cx - li_half, 0, cx + li_half, gtl::yh(moved)));
        }
        for (const auto& r : nl.rectangles("li1")) {
            Rect moved = make_rect(gtl::xl(r) + px, gtl::yl(r) + nm(plan.ntap_y), gtl::xh(r) + px, gtl::yh(r) + nm(plan.ntap_y));
            net_shape("li1", "VPWR", moved);
            net_shape("li1", "VPWR", make_rect(cx - li_half, gtl::yl(moved), cx + li_half, H));
        }
    }

    // PLACEMENT
    // What the placer's model takes for granted, held here for a placement from any source
    void structure(const Placement& plan, const FootprintSet& set, const Geometry& geo, std::vector<Element>& elements) {
        const int last = 2 * plan.sites;
        const LevelTable& lv = geo.levels();
        auto in = [](const std::vector<std::string>& list, const std::string& name) {
            return std::find(list.begin(), list.end(), name) != list.end();
        };
        std::set<std::string> gates, signal;
        for (const auto& d : set.devices) {
            gates.insert(d.gate);
            for (const auto& n : {d.drain, d.gate, d.source})
                if (!supply(n)) signal.insert(n);
        }
        std::map<std::string, std::set<int>> counts;
        std::map<std::pair<std::string, int>, int> finger_seen;
        std::map<std::pair<int, int>, std::vector<std::pair<const Element*, std::string>>> users;
        std::map<std::pair<int, int>, const Element*> gate_at;
        std::map<std::string, int> pins;
        for (const auto& e : elements) {
            std::string what = describe(e);
            auto column_ok = [&](int c) {
                if (c < 0 || c > last) fail(name_, what + ": column " + std::to_string(c) + " lies outside the cell's 0 to " + std::to_string(last));
            };
            column_ok(e.column);
            switch (e.kind) {
            case Kind::finger: {
                const SetDevice& d = set.device(e.device);
                if (e.row != d.pmos) fail(name_, what + ": " + e.device + " is a " + (d.pmos ? "pfet" : "nfet"));
                if (e.column % 2 == 0) fail(name_, what + ": gate columns are odd, on the site centres");
                if (e.left != e.column - 1 && e.left != e.column - 2) fail(name_, what + ": its left contact is one or two columns away");
                if (e.right != e.column + 1 && e.right != e.column + 2) fail(name_, what + ": its right contact is one or two columns away");
                column_ok(e.left), column_ok(e.right);
                counts[e.device].insert(e.fingers);
                if (finger_seen[{e.device, e.finger}]++) fail(name_, e.device + " finger " + std::to_string(e.finger) + " is placed twice");
                if (gate_at.count({e.row, e.column})) fail(name_, what + ": column " + std::to_string(e.column) + " holds two fingers");
                gate_at[{e.row, e.column}] = &e;
                users[{e.row, e.left}].push_back({&e, left_net(set, e)});
                users[{e.row, e.right}].push_back({&e, right_net(set, e)});
                break;
            }
            case Kind::contact:
                break;
            case Kind::wire:
            case Kind::mcon:
                if (supply(e.net)) fail(name_, what + ": supplies reach their rails through their contacts and are not routed");
                if (!signal.count(e.net)) fail(name_, what + ": " + e.net + " is no net of " + set.name);
                if (e.kind == Kind::mcon && !in(lv.wire, e.level)) fail(name_, what + ": '" + e.level + "' is not a wire level");
                break;
            case Kind::poly:
            case Kind::stair:
            case Kind::pad:
                if (!gates.count(e.net)) fail(name_, what + ": " + e.net + " gates no device, so it runs on li1 and met1, not poly");
                if (e.column % 2 == 0) fail(name_, what + ": poly runs and contacts stand on the odd gate columns");
                if (e.kind == Kind::pad && !in(lv.pad, e.level)) fail(name_, what + ": '" + e.level + "' is not a pad level");
                if (e.kind == Kind::stair && !in(lv.stair, e.level)) fail(name_, what + ": '" + e.level + "' is not a stair level");
                break;
            case Kind::pin:
                if (!in(lv.pin, e.level)) fail(name_, what + ": '" + e.level + "' is not a pin level");
                if (e.column % 2 == 0) fail(name_, what + ": pins sit on the li1 x tracks, the odd columns");
                if (pins[e.net]++) fail(name_, "pin " + e.net + " is placed twice");
                column_ok(e.column2);
                break;
            }
            if (e.kind == Kind::wire || e.kind == Kind::poly || e.kind == Kind::stair) column_ok(e.column2);
        }
        for (const auto& d : set.devices) {
            auto& k = counts[d.name];
            if (k.empty()) fail(name_, d.name + " of the schematic is not placed");
            if (k.size() > 1) fail(name_, d.name + " is placed at two finger counts");
            for (int f = 1; f <= *k.begin(); ++f)
                if (!finger_seen.count({d.name, f})) fail(name_, d.name + " finger " + std::to_string(f) + " is not placed");
        }
        // contacts: where fingers need them, with the fingers' nets
        std::map<std::pair<int, int>, Element*> contact_at;
        for (auto& e : elements) {
            if (e.kind != Kind::contact) continue;
            std::string what = describe(e);
            if (contact_at.count({e.row, e.column})) fail(name_, what + ": two contacts at one column");
            contact_at[{e.row, e.column}] = &e;
            auto it = users.find({e.row, e.column});
            if (it == users.end()) fail(name_, what + " touches no device");
            if ((e.row == 0 && e.net == "VPWR") || (e.row == 1 && e.net == "VGND")) fail(name_, what + ": a supply in the wrong row");
            Coord least = 0;
            for (const auto& [f, net] : it->second) {
                if (net != e.net)
                    fail(name_, f->device + ": the contact at column " + std::to_string(e.column) + " carries " + e.net +
                                     ", the schematic " + net);
                Coord w = geo.finger_width(set.device(f->device), f->fingers, false);
                least = least ? std::min(least, w) : w;
            }
            e.width = least;
        }
        for (const auto& [key, list] : users)
            if (!contact_at.count(key))
                fail(name_, list.front().first->device + " has no " + (key.first ? "P" : "N") + " contact at column " +
                                std::to_string(key.second));
        for (const auto& port : set.ports)
            if (!supply(port) && !pins.count(port)) fail(name_, "port " + port + " of the schematic has no pin");
        for (const auto& [net, n] : pins)
            if (std::find(set.ports.begin(), set.ports.end(), net) == set.ports.end())
                fail(name_, "pin " + net + " is not a port of the schematic");
        // the finger at each side of a contact, for the diffusion's end
        for (const auto& [key, list] : users) shared_[key] = list.size();
    }

    // The placer's own checks, pair by pair, so that what it proves is what is drawn
    void judge(const Geometry& geo, const FootprintSet& set, const std::vector<Element>& elements) {
        std::vector<Shapes> shapes;
        for (const auto& e : elements) {
            try {
                shapes.push_back(geo.shapes(e));
            } catch (const PlacementError& error) {
                fail(name_, error.what());
            }
            std::string problem = geo.alone(e, shapes.back());
            if (!problem.empty()) fail(name_, describe(e) + ": " + problem);
        }
        std::set<std::tuple<int, int, int>> spans;
        for (const auto& e : elements)
            if (e.kind == Kind::finger) spans.insert({e.row, e.left, e.right});
        for (size_t a = 0; a < elements.size(); ++a)
            for (size_t b = a + 1; b < elements.size(); ++b) {
                auto gap = geo.diffusion_gap(elements[a], elements[b]);
                const Element& l = elements[a].column < elements[b].column ? elements[a] : elements[b];
                const Element& r = elements[a].column < elements[b].column ? elements[b] : elements[a];
                if (gap == Geometry::Gap::overlap || (gap == Geometry::Gap::bridge && !spans.count({l.row, l.right, r.left})))
                    fail(name_, describe(elements[a]) + " and " + describe(elements[b]) + ": diffusion closer than difftap.3");
                std::string problem = geo.conflict(elements[a], shapes[a], elements[b], shapes[b]);
                if (!problem.empty()) fail(name_, describe(elements[a]) + " and " + describe(elements[b]) + ": " + problem);
            }
        // facing corners of one net, one of them covered by more of the net
        for (size_t a = 0; a < elements.size(); ++a)
            for (size_t b = a + 1; b < elements.size(); ++b)
                for (const auto& f : geo.facing(elements[a], shapes[a], elements[b], shapes[b])) {
                    bool covered = false;
                    for (size_t c = 0; c < elements.size() && !covered; ++c) {
                        if (c == a || c == b) continue;
                        covered = geo.covers(shapes[c], f.layer, f.a, f.ax, f.ay) || geo.covers(shapes[c], f.layer, f.b, -f.ax, -f.ay);
                        if (covered) {
                            // only more of the same net covers
                            std::string net_c = elements[c].kind == Kind::finger ? gate_net(set, elements[c]) : elements[c].net;
                            std::string net_a = elements[a].kind == Kind::finger ? gate_net(set, elements[a]) : elements[a].net;
                            covered = net_c == net_a;
                        }
                    }
                    if (!covered)
                        fail(name_, describe(elements[a]) + " and " + describe(elements[b]) + ": " + f.layer +
                                        " corners of one net face each other closer than its spacing rule");
                }
        // diffusion tails where no finger beyond shares the contact
        for (size_t f = 0; f < elements.size(); ++f) {
            const Element& e = elements[f];
            if (e.kind != Kind::finger) continue;
            for (bool right : {false, true}) {
                if (shared_[{e.row, right ? e.right : e.left}] > 1) continue;
                for (size_t o = 0; o < elements.size(); ++o) {
                    if (o == f || elements[o].kind == Kind::finger) continue;
                    std::string problem = geo.tail_conflict(e, shapes[f], right, elements[o], shapes[o]);
                    if (!problem.empty())
                        fail(name_, describe(e) + " and " + describe(elements[o]) + ": " + problem + " at the diffusion's " +
                                        (right ? "right" : "left") + " end");
                }
            }
        }
        // one npc band over the poly contacts
        std::vector<const Element*> pads;
        for (const auto& e : elements)
            if (e.kind == Kind::pad) pads.push_back(&e);
        if (!pads.empty()) {
            Rect band = geo.npc_band(pads);
            for (size_t f = 0; f < elements.size(); ++f) {
                if (elements[f].kind != Kind::finger) continue;
                const Rect& d = shapes[f]["diff"].front();
                if (gtl::xl(d) < gtl::xh(band) && gtl::xl(band) < gtl::xh(d) && gtl::yl(d) < gtl::yh(band) && gtl::yl(band) < gtl::yh(d))
                    fail(name_, "the npc band over the poly contacts, y = " + text_um(gtl::yl(band)) + " to " + text_um(gtl::yh(band)) +
                                    ", lies over the diffusion of " + describe(elements[f]));
            }
            npc_.insert(band);
        }
    }

    // DRAWING
    void draw(const Geometry& geo, const FootprintSet& set, size_t member, const std::vector<Element>& elements) {
        const Coord n_bottom = rules_.tmpl("n_diff_bottom"), p_top = rules_.tmpl("p_diff_top");
        const Coord ct = rules_.length("licon.1");
        bool hvt = false;
        for (const auto& e : elements) {
            Shapes s = geo.shapes(e);
            switch (e.kind) {
            case Kind::finger: {
                const SetDevice& d = set.device(e.device);
                const Device& device = set.circuits[member].device(e.device);
                FetParams fp{fet_type(device.model), device.w / e.fingers, device.l, 1, 0.0};
                hvt = hvt || fp.type == FetType::pfet_01v8_hvt;
                Coord w = nm(device.w / e.fingers);
                w -= w % kGrid;
                auto end = [&](int contact) { return shared_[{e.row, contact}] > 1 ? ct / 2 : ct / 2 + rules_.length("licon.5c"); };
                Coord y0 = e.row ? p_top - w : n_bottom, y1 = e.row ? p_top : n_bottom + w;
                Rect diff = make_rect(geo.x(e.left) - end(e.left), y0, geo.x(e.right) + end(e.right), y1);
                L().add("diff", diff);
                const Coord l = nm(device.l), gate_x = geo.x(e.column) - l / 2;
                drawn_.push_back({&e, &device, w, make_rect(gate_x, y0, gate_x + l, y1)});
                // the gate at the set's widest finger, so that only diffusion, implant and hvtp
                // differ between the members
                for (const auto& r : s.at("poly")) net_shape("poly", d.gate, r);
                break;
            }
            case Kind::pin: {
                pins_.push_back({e.net, e.layer, geo.x(e.column), geo.levels().at(e.level)});
                access_.push_back({e.net, e.layer, geo.x(e.column2), geo.levels().at(e.level)});
                break;
            }
            default:
                for (const auto& [layer, rects] : s) {
                    if (layer == "access") continue;
                    for (const auto& r : rects) {
                        if (layer == "npc")
                            continue;
                        else if (layer == "li1" || layer == "met1" || layer == "poly")
                            net_shape(layer, e.net, r);
                        else
                            L().add(layer, r);
                    }
                }
            }
        }
        if (!npc_.empty()) L().add("npc", npc_);
        diffusion(geo, set);
        if (hvt) {
            const Coord inset = rules_.tmpl("hvtp_inset");
            L().add("hvtp", make_rect(inset, rules_.tmpl("well_edge_y"), width_ - inset, height_ + rules_.tmpl("hvtp_overhang")));
        }
    }

    // Each side of a finger takes the diffusion region between its gate and the next, or the
    // diffusion's end, shared evenly with the other finger that it serves
    void diffusion(const Geometry& geo, const FootprintSet& set) {
        PolygonSet regions = L().shapes("diff");
        for (const auto& f : drawn_) regions -= f.gate;
        std::vector<Polygon> parts;
        regions.get(parts);
        auto finger_name = [](const Drawn& f) {
            return f.element->fingers > 1 ? f.device->name + "_" + std::to_string(f.element->finger) : f.device->name;
        };
        auto part_at = [&](const Drawn& f, int column) {
            gtl::point_data<Coord> probe(geo.x(column), (gtl::yl(f.gate) + gtl::yh(f.gate)) / 2);
            for (size_t k = 0; k < parts.size(); ++k)
                if (gtl::contains(parts[k], probe, true)) return k;
            fail(name_, finger_name(f) + ": no diffusion at its contact in column " + std::to_string(column));
        };
        std::map<size_t, int> users;
        std::vector<std::pair<size_t, size_t>> sides;
        for (const auto& f : drawn_) {
            size_t left = part_at(f, f.element->left), right = part_at(f, f.element->right);
            ++users[left];
            ++users[right];
            sides.push_back({left, right});
        }
        for (size_t k = 0; k < drawn_.size(); ++k) {
            const Drawn& f = drawn_[k];
            const Device& device = *f.device;
            DrawnFinger d{finger_name(f), device.drain, device.gate, device.source, device.bulk, device.model,
                          um(f.width), device.l};
            auto [left, right] = sides[k];
            auto area = [&](size_t part) { return gtl::area(parts[part]) / 1e6 / users[part]; };
            auto perimeter = [&](size_t part) { return gtl::perimeter(parts[part]) / 1e3 / users[part]; };
            // the drain is on the left unless the finger is flipped
            size_t drain = f.element->flip ? right : left, source = f.element->flip ? left : right;
            d.ad = area(drain);
            d.pd = perimeter(drain);
            d.as = area(source);
            d.ps = perimeter(source);
            view_.fingers.push_back(d);
        }
        view_.ports = set.ports;
    }

    void finish() {
        close_gaps();
        pins();
        self_check();
        edge_check();
    }

    void pins() {
        for (const auto& pin : access_) {
            auto it = view_.nets.li1.find(pin.net);
            if (it == view_.nets.li1.end() || PolygonSet(it->second & centred(pin.x, pin.y, 10, 10)).empty())
                fail(name_, "pin " + pin.net + " is reached where its net has no li1");
        }
        for (const auto& pin : pins_) {
            auto it = view_.nets.li1.find(pin.net);
            Rect probe = centred(pin.x, pin.y, 10, 10);
            if (it == view_.nets.li1.end() || PolygonSet(it->second & probe).empty())
                fail(name_, "pin " + pin.net + " is not on li1 of its net");
            Coord ct = rules_.length("li.1");
            L().label("li1.label", pin.net, pin.x, pin.y);
            L().add("li1.pin", centred(pin.x, pin.y, ct, ct));
            view_.pins.push_back(pin);
        }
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
                    fail(name_, layer + " of " + list[a].first + " and " + list[b].first + " closer than " + rule + " near (" +
                                    std::to_string(um(gtl::xl(r))) + ", " + std::to_string(um(gtl::yl(r))) + ")");
                }
            }
        }
    }

    void self_check() {
        spacing(view_.nets.li1, rules_.length("li.3"), "li1", "li.3");
        spacing(view_.nets.met1, rules_.length("m1.2"), "met1", "m1.2");
        spacing(poly_nets_, rules_.length("poly.2"), "poly", "poly.2");
        for (const auto* nets : {&view_.nets.li1, &view_.nets.met1}) {
            bool li = nets == &view_.nets.li1;
            Coord keep = li ? rules_.length("li.3") / 2 : rules_.length("m1.2") / 2;
            for (const auto& [net, shapes] : *nets) {
                if (net == "VPWR" || net == "VGND") continue;
                Rect r;
                shapes.extents(r);
                if (gtl::xl(r) < keep || gtl::xh(r) > width_ - keep)
                    fail(name_, std::string(li ? "li1" : "met1") + " of " + net + " closer than half its spacing to the cell side");
            }
        }
    }

    // EDGES
    static bool marker(const std::string& layer) {
        return layer == "areaid.sc" || layer == "prBoundary" || layer == "text" || layer.find('.') != std::string::npos;
    }

    void edge_check() {
        for (const auto& layer : L().layer_names()) {
            if (marker(layer)) continue;
            std::string problem = edge_problem(rules_, layer, L().shapes(layer), width_, height_);
            if (!problem.empty()) fail(name_, problem);
        }
    }

    const Rules& rules_;
    CellView view_;
    std::string name_;
    Coord width_ = 0, height_ = 0;
    std::map<std::string, PolygonSet> poly_nets_;
    std::map<std::pair<int, int>, size_t> shared_;
    std::vector<PinView> pins_, access_;
    struct Drawn {
        const Element* element;
        const Device* device;
        Coord width;
        Rect gate;
    };
    std::vector<Drawn> drawn_;
    PolygonSet npc_;
    std::map<size_t, std::map<std::string, double>> areas_;
};

}  // namespace

CellView build_cell(const Placement& plan, const FootprintSet& set, const std::string& member, const Rules& rules) {
    auto it = std::find(set.members.begin(), set.members.end(), member);
    if (it == set.members.end()) fail(member, "is not a member of the footprint set " + set.name);
    Builder b(member, plan.sites, rules, false);
    return b.logic(plan, set, static_cast<size_t>(it - set.members.begin()));
}

void write_diffusion_spice(const std::string& path, const CellView& view, const std::string& generator) {
    if (view.fingers.empty()) fail(view.layout.name(), "has no drawn finger to write");
    std::ofstream out(path);
    if (!out) fail(path, "cannot be written");
    auto number = [](double v) {
        char buffer[32];
        std::snprintf(buffer, sizeof buffer, "%.6g", v);
        return std::string(buffer);
    };
    out << "* Written by " << generator << ": the schematic with each finger's diffusion as drawn\n";
    out << ".subckt " << view.layout.name();
    for (const auto& port : view.ports) out << " " << port;
    out << "\n";
    for (const auto& f : view.fingers)
        out << f.name << " " << f.drain << " " << f.gate << " " << f.source << " " << f.bulk << " " << f.model
            << " w=" << number(f.w) << " l=" << number(f.l) << " ad=" << number(f.ad) << " as=" << number(f.as)
            << " pd=" << number(f.pd) << " ps=" << number(f.ps) << "\n";
    out << ".ends\n";
    if (!out) fail(path, "cannot be written");
}

CellView build_tap(const std::string& name, const TapPlan& plan, const Rules& rules) {
    Builder b(name, plan.sites, rules, true);
    return b.tap(plan);
}

}  // namespace jevra
