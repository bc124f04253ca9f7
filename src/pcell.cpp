#include "jevra/pcell.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

namespace jevra {

namespace {

std::string fmt(double v) {
    std::ostringstream s;
    s << v;
    return s.str();
}

bool on_5nm(double um_value) {
    double scaled = um_value * 1000.0 / kGrid;
    return std::fabs(scaled - std::round(scaled)) < 1e-6;
}

}  // namespace

FetType fet_type(const std::string& model) {
    std::string m = model;
    const std::string prefix = "sky130_fd_pr__";
    if (m.rfind(prefix, 0) == 0) m = m.substr(prefix.size());
    if (m == "nfet_01v8") return FetType::nfet_01v8;
    if (m == "pfet_01v8") return FetType::pfet_01v8;
    if (m == "pfet_01v8_hvt") return FetType::pfet_01v8_hvt;
    if (m == "nfet_01v8_lvt") return FetType::nfet_01v8_lvt;
    if (m == "pfet_01v8_lvt") return FetType::pfet_01v8_lvt;
    throw ParameterError("device '" + model + "' is not a FET of the PCell");
}

std::string model_name(FetType type) {
    switch (type) {
        case FetType::nfet_01v8: return "sky130_fd_pr__nfet_01v8";
        case FetType::pfet_01v8: return "sky130_fd_pr__pfet_01v8";
        case FetType::pfet_01v8_hvt: return "sky130_fd_pr__pfet_01v8_hvt";
        case FetType::nfet_01v8_lvt: return "sky130_fd_pr__nfet_01v8_lvt";
        case FetType::pfet_01v8_lvt: return "sky130_fd_pr__pfet_01v8_lvt";
    }
    return "";
}

bool is_pfet(FetType type) {
    return type == FetType::pfet_01v8 || type == FetType::pfet_01v8_hvt ||
           type == FetType::pfet_01v8_lvt;
}

namespace {

// Width of the licon columns of one source or drain
Coord contact_span(const FetParams& p, const Rules& rules) {
    return p.contacts * rules.length("licon.1") + (p.contacts - 1) * rules.length("licon.2");
}

}  // namespace

Coord least_pitch(const FetParams& p, const Rules& rules) {
    return nm(p.l) + 2 * rules.length("licon.11") + contact_span(p, rules);
}

void check(const FetParams& p, const Rules& rules) {
    const std::string device = model_name(p.type);
    const double w_min = rules.value("difftap.2");
    const double w_max = rules.number("fet_w_max");
    const bool lvt_p = p.type == FetType::pfet_01v8_lvt;
    const std::string l_rule = lvt_p ? "poly.1b" : "poly.1a";
    const double l_min = rules.value(l_rule);
    const double l_max = rules.number("fet_l_max");
    const int nf_max = static_cast<int>(rules.number("fet_nf_max"));
    if (!(p.w >= w_min - 1e-9))
        throw ParameterError(device + ": w = " + fmt(p.w) + " um is under difftap.2 (" + fmt(w_min) + " um)");
    if (p.w > w_max + 1e-9)
        throw ParameterError(device + ": w = " + fmt(p.w) + " um is over fet_w_max (" + fmt(w_max) + " um)");
    if (!on_5nm(p.w)) throw ParameterError(device + ": w = " + fmt(p.w) + " um is off the 5 nm grid");
    if (!(p.l >= l_min - 1e-9))
        throw ParameterError(device + ": l = " + fmt(p.l) + " um is under " + l_rule + " (" + fmt(l_min) + " um)");
    if (p.l > l_max + 1e-9)
        throw ParameterError(device + ": l = " + fmt(p.l) + " um is over fet_l_max (" + fmt(l_max) + " um)");
    if (!on_5nm(p.l)) throw ParameterError(device + ": l = " + fmt(p.l) + " um is off the 5 nm grid");
    if (p.nf < 1) throw ParameterError(device + ": nf = " + std::to_string(p.nf) + " is under 1");
    if (p.nf > nf_max)
        throw ParameterError(device + ": nf = " + std::to_string(p.nf) + " is over fet_nf_max (" +
                             std::to_string(nf_max) + ")");
    const int contacts_max = static_cast<int>(rules.number("fet_contacts_max"));
    if (p.contacts < 1) throw ParameterError(device + ": contacts = " + std::to_string(p.contacts) + " is under 1");
    if (p.contacts > contacts_max)
        throw ParameterError(device + ": contacts = " + std::to_string(p.contacts) + " is over fet_contacts_max (" +
                             std::to_string(contacts_max) + ")");
    if (p.pitch != 0.0) {
        const double pitch_max = rules.number("fet_pitch_max");
        if (!(p.pitch <= pitch_max + 1e-9))
            throw ParameterError(device + ": pitch = " + fmt(p.pitch) + " um is over fet_pitch_max (" +
                                 fmt(pitch_max) + " um)");
        Coord least = least_pitch(p, rules);
        if (nm(p.pitch) < least)
            throw ParameterError(device + ": pitch = " + fmt(p.pitch) +
                                 " um is under l + 2 licon.11 + the contact columns (" + fmt(um(least)) + " um)");
        if (!on_5nm(p.pitch / 2)) throw ParameterError(device + ": pitch = " + fmt(p.pitch) + " um is off the 10 nm grid");
    }
}

void check(const TapParams& p, const Rules& rules) {
    const std::string kind = p.n_tap ? "ntap" : "ptap";
    Coord least_w = rules.length("licon.1");
    Coord least_h = rules.length("licon.1") + 2 * rules.length("licon.7");
    if (nm(p.w) < least_w)
        throw ParameterError(kind + ": w = " + fmt(p.w) + " um is under licon.1 (" + fmt(um(least_w)) + " um)");
    if (nm(p.h) < least_h)
        throw ParameterError(kind + ": h = " + fmt(p.h) + " um is under licon.1 + 2 licon.7 (" + fmt(um(least_h)) + " um)");
    if (!on_5nm(p.w)) throw ParameterError(kind + ": w = " + fmt(p.w) + " um is off the 5 nm grid");
    if (!on_5nm(p.h)) throw ParameterError(kind + ": h = " + fmt(p.h) + " um is off the 5 nm grid");
}

std::vector<Rect> licon_column(Coord x, Coord y0, Coord y1, const Rules& rules) {
    const Coord size = rules.length("licon.1");
    const Coord space = rules.length("licon.2");
    const Coord enclosure = rules.length("licon.5a");
    const Coord span = (y1 - y0) - 2 * enclosure;
    std::vector<Rect> out;
    if (span < size) return out;
    int n = static_cast<int>((span + space) / (size + space));
    Coord used = n * size + (n - 1) * space;
    Coord start = y0 + enclosure + (span - used) / 2;
    start -= start % kGrid;
    for (int k = 0; k < n; ++k) {
        Coord y = start + k * (size + space);
        out.push_back(make_rect(x - size / 2, y, x - size / 2 + size, y + size));
    }
    return out;
}

std::vector<Rect> licon_column_from(Coord x, Coord y0, Coord y1, Coord floor, const Rules& rules) {
    const Coord size = rules.length("licon.1");
    const Coord space = rules.length("licon.2");
    const Coord enclosure = rules.length("licon.5a");
    Coord start = std::max(y0 + enclosure, floor);
    std::vector<Rect> out;
    for (Coord y = start; y + size <= y1 - enclosure; y += size + space)
        out.push_back(make_rect(x - size / 2, y, x - size / 2 + size, y + size));
    return out;
}

Layout fet(const FetParams& p, const Rules& rules, const std::string& name) {
    check(p, rules);
    Layout cell(name);
    const Coord w = nm(p.w), l = nm(p.l);
    const Coord pitch = p.pitch != 0.0 ? nm(p.pitch) : least_pitch(p, rules);
    const Coord span = contact_span(p, rules);
    const Coord end = span / 2 + rules.length("licon.5c");
    const Coord endcap = rules.length("poly.8");
    const Coord li_ext = rules.length("li.5");
    const Coord column_pitch = rules.length("licon.1") + rules.length("licon.2");
    // source and drain at x = end + k pitch, gates half way between
    const Coord length = 2 * end + p.nf * pitch;
    cell.add("diff", make_rect(0, 0, length, w));
    for (int k = 0; k <= p.nf; ++k) {
        Coord x = end + k * pitch;
        std::vector<Rect> licons;
        for (int j = 0; j < p.contacts; ++j) {
            auto column = licon_column(x - span / 2 + rules.length("licon.1") / 2 + j * column_pitch, 0, w, rules);
            licons.insert(licons.end(), column.begin(), column.end());
        }
        for (const auto& r : licons) cell.add("licon1", r);
        if (!licons.empty())
            cell.add("li1", make_rect(x - span / 2, gtl::yl(licons.front()) - li_ext, x - span / 2 + span,
                                      gtl::yh(licons.back()) + li_ext));
    }
    for (int k = 0; k < p.nf; ++k) {
        Coord x = end + k * pitch + pitch / 2;
        cell.add("poly", make_rect(x - l / 2, -endcap, x - l / 2 + l, w + endcap));
    }
    const bool pmos = is_pfet(p.type);
    const Coord implant = rules.length(pmos ? "psd.5a" : "nsd.5a");
    cell.add(pmos ? "psdm" : "nsdm", make_rect(-implant, -implant, length + implant, w + implant));
    if (pmos) {
        Coord well = rules.length("difftap.8");
        cell.add("nwell", make_rect(-well, -well, length + well, w + well));
    }
    if (p.type == FetType::pfet_01v8_hvt) {
        Coord e = rules.length("hvtp.3");
        cell.add("hvtp", make_rect(-e, -e, length + e, w + e));
    }
    if (p.type == FetType::nfet_01v8_lvt || p.type == FetType::pfet_01v8_lvt) {
        Coord e = rules.length("lvtn.4b");
        cell.add("lvtn", make_rect(-e, -e, length + e, w + e));
    }
    return cell;
}

Layout tap(const TapParams& p, const Rules& rules, const std::string& name) {
    check(p, rules);
    Layout cell(name);
    const Coord w = nm(p.w), h = nm(p.h);
    cell.add("tap", make_rect(0, 0, w, h));
    const Coord size = rules.length("licon.1");
    const Coord space = rules.length("licon.2");
    const Coord enclosure = rules.length("licon.7");
    Coord span = h - 2 * enclosure;
    int n = static_cast<int>((span + space) / (size + space));
    Coord used = n * size + (n - 1) * space;
    Coord start = enclosure + (span - used) / 2;
    start -= start % kGrid;
    Coord x = w / 2 - size / 2;
    x -= x % kGrid;
    for (int k = 0; k < n; ++k) {
        Coord y = start + k * (size + space);
        cell.add("licon1", make_rect(x, y, x + size, y + size));
    }
    const Coord li_ext = rules.length("li.5");
    cell.add("li1", make_rect(std::min<Coord>(0, x + size / 2 - rules.length("li.1") / 2), start - li_ext,
                              std::max<Coord>(w, x + size / 2 + rules.length("li.1") / 2),
                              start + used + li_ext));
    Coord implant = rules.length(p.n_tap ? "nsd.5a" : "psd.5a");
    cell.add(p.n_tap ? "nsdm" : "psdm", make_rect(-implant, -implant, w + implant, h + implant));
    if (p.n_tap) {
        // A short or narrow tap still gets an nwell of nwell.1 on its own
        Coord well = rules.length("difftap.10");
        Coord least = rules.length("nwell.1");
        Coord wx = std::max<Coord>(0, (least - w - 2 * well + 2 * kGrid - 1) / (2 * kGrid) * kGrid);
        Coord wy = std::max<Coord>(0, (least - h - 2 * well + 2 * kGrid - 1) / (2 * kGrid) * kGrid);
        cell.add("nwell", make_rect(-well - wx, -well - wy, w + well + wx, h + well + wy));
    }
    return cell;
}

namespace {

using namespace gtl::operators;

const std::vector<std::string> kStackLayers = {"li1", "met1", "met2"};

int stack_level(const std::string& layer) {
    for (size_t k = 0; k < kStackLayers.size(); ++k)
        if (kStackLayers[k] == layer) return static_cast<int>(k);
    return -1;
}

long long area_nm2(const Rect& r) { return static_cast<long long>(width(r)) * height(r); }

// Grow both ends along the direction until the area reaches the rule's least
Rect grow_to_area(const Rect& r, double least_um2, char direction) {
    const long long least = std::llround(least_um2 * 1e6);
    if (area_nm2(r) >= least) return r;
    const Coord across = direction == 'h' ? height(r) : width(r);
    const Coord along = direction == 'h' ? width(r) : height(r);
    Coord need = static_cast<Coord>((least + across - 1) / across) - along;
    Coord side = (need + 2 * kGrid - 1) / (2 * kGrid) * kGrid;
    if (direction == 'h') return make_rect(gtl::xl(r) - side, gtl::yl(r), gtl::xh(r) + side, gtl::yh(r));
    return make_rect(gtl::xl(r), gtl::yl(r) - side, gtl::xh(r), gtl::yh(r) + side);
}

Rect cut_box(int columns, int rows, Coord size, Coord space) {
    Coord wx = columns * size + (columns - 1) * space;
    Coord wy = rows * size + (rows - 1) * space;
    return make_rect(-wx / 2, -wy / 2, wx - wx / 2, wy - wy / 2);
}

void cut_array(Layout& cell, const std::string& layer, int columns, int rows, Coord size, Coord space) {
    Rect box = cut_box(columns, rows, size, space);
    for (int i = 0; i < columns; ++i)
        for (int j = 0; j < rows; ++j) {
            Coord x = gtl::xl(box) + i * (size + space), y = gtl::yl(box) + j * (size + space);
            cell.add(layer, make_rect(x, y, x + size, y + size));
        }
}

Rect enclose(const Rect& r, Coord along, Coord across, char direction) {
    Coord ex = direction == 'h' ? along : across, ey = direction == 'h' ? across : along;
    return make_rect(gtl::xl(r) - ex, gtl::yl(r) - ey, gtl::xh(r) + ex, gtl::yh(r) + ey);
}

Rect bounds(const Layout& cell, const std::string& layer) {
    Rect box;
    cell.shapes(layer).extents(box);
    return box;
}

Rect moved(const Rect& r, Coord dx, Coord dy) {
    return make_rect(gtl::xl(r) + dx, gtl::yl(r) + dy, gtl::xh(r) + dx, gtl::yh(r) + dy);
}

}  // namespace

// LIMITS
void check(const GuardRingParams& p, const Rules& rules) {
    const std::string kind = p.n_tap ? "guard_ring (ntap)" : "guard_ring (ptap)";
    const bool li_rules = rules.value("li.1") >= rules.value("licon.1");
    const std::string w_rule = li_rules ? "li.1" : "licon.1";
    const double w_min = rules.value(w_rule);
    const double w_max = rules.number("guard_ring_width_max");
    const double inner_min = rules.value("difftap.3");
    const double inner_max = rules.number("guard_ring_inner_max");
    if (!(p.width >= w_min - 1e-9))
        throw ParameterError(kind + ": width = " + fmt(p.width) + " um is under " + w_rule + " (" + fmt(w_min) +
                             " um)");
    if (p.width > w_max + 1e-9)
        throw ParameterError(kind + ": width = " + fmt(p.width) + " um is over guard_ring_width_max (" + fmt(w_max) +
                             " um)");
    if (!on_5nm(p.width)) throw ParameterError(kind + ": width = " + fmt(p.width) + " um is off the 5 nm grid");
    for (auto [key, v] : {std::pair{"inner_w", p.inner_w}, std::pair{"inner_h", p.inner_h}}) {
        std::string name = key;
        if (!(v >= inner_min - 1e-9))
            throw ParameterError(kind + ": " + name + " = " + fmt(v) + " um is under difftap.3 (" + fmt(inner_min) +
                                 " um)");
        if (v > inner_max + 1e-9)
            throw ParameterError(kind + ": " + name + " = " + fmt(v) + " um is over guard_ring_inner_max (" +
                                 fmt(inner_max) + " um)");
        if (!on_5nm(v)) throw ParameterError(kind + ": " + name + " = " + fmt(v) + " um is off the 5 nm grid");
    }
}

void check(const ViaStackParams& p, const Rules& rules) {
    const int bottom = stack_level(p.bottom), top = stack_level(p.top);
    if (bottom < 0) throw ParameterError("via_stack: bottom = '" + p.bottom + "' is not li1, met1 or met2");
    if (top < 0) throw ParameterError("via_stack: top = '" + p.top + "' is not li1, met1 or met2");
    if (top <= bottom)
        throw ParameterError("via_stack: top = '" + p.top + "' is not above bottom = '" + p.bottom + "'");
    const int most = static_cast<int>(rules.number("via_cuts_max"));
    for (auto [key, v] : {std::pair{"columns", p.columns}, std::pair{"rows", p.rows}}) {
        std::string name = key;
        if (v < 1) throw ParameterError("via_stack: " + name + " = " + std::to_string(v) + " is under 1");
        if (v > most)
            throw ParameterError("via_stack: " + name + " = " + std::to_string(v) + " is over via_cuts_max (" +
                                 std::to_string(most) + ")");
    }
    if (p.direction != 'h' && p.direction != 'v')
        throw ParameterError(std::string("via_stack: direction = '") + p.direction + "' is not h or v");
}

// GUARD RING
namespace {

Layout draw_guard_ring(const GuardRingParams& p, const Rules& rules, const std::string& name) {
    Layout cell(name);
    const Coord iw = nm(p.inner_w), ih = nm(p.inner_h), t = nm(p.width);
    const Coord ct = rules.length("licon.1"), space = rules.length("licon.2");
    const Rect outer = make_rect(-t, -t, iw + t, ih + t);
    PolygonSet ring;
    ring.insert(outer);
    ring -= make_rect(0, 0, iw, ih);
    cell.add("tap", ring);
    cell.add("li1", ring);
    // Licons stay on the straight sides, and the side columns start a licon
    // space above the opening's corners, so no two meet across a corner.
    auto row = [&](Coord cy, Coord from, Coord to, bool across) {
        Coord span = to - from;
        int n = static_cast<int>((span + space) / (ct + space));
        if (n < 1) return;
        Coord used = n * ct + (n - 1) * space;
        Coord start = from + (span - used) / 2;
        start -= ((start % kGrid) + kGrid) % kGrid;
        for (int k = 0; k < n; ++k) {
            Coord a = start + k * (ct + space);
            if (across)
                cell.add("licon1", make_rect(a, cy - ct / 2, a + ct, cy - ct / 2 + ct));
            else
                cell.add("licon1", make_rect(cy - ct / 2, a, cy - ct / 2 + ct, a + ct));
        }
    };
    const Coord half = t / 2 - (t / 2) % kGrid;
    row(-t + half, 0, iw, true);
    row(ih + t - half, 0, iw, true);
    row(-t + half, space, ih - space, false);
    row(iw + t - half, space, ih - space, false);
    const std::string implant = p.n_tap ? "nsdm" : "psdm";
    const Coord e = rules.length(p.n_tap ? "nsd.5a" : "psd.5a");
    // An implant hole narrower than the implant space is filled
    PolygonSet implant_ring;
    implant_ring.insert(make_rect(-t - e, -t - e, iw + t + e, ih + t + e));
    const Coord space_rule = rules.length(p.n_tap ? "nsd.2" : "psd.2");
    if (iw - 2 * e >= space_rule && ih - 2 * e >= space_rule) implant_ring -= make_rect(e, e, iw - e, ih - e);
    cell.add(implant, implant_ring);
    if (p.n_tap) {
        Coord well = rules.length("difftap.10");
        cell.add("nwell", make_rect(-t - well, -t - well, iw + t + well, ih + t + well));
    }
    cell.label("li1.label", "B", iw / 2, -t + half);
    cell.add("li1.pin", make_rect(0, -t, iw, 0));
    return cell;
}

}  // namespace

Layout guard_ring(const GuardRingParams& p, const Rules& rules, const std::string& name) {
    check(p, rules);
    return draw_guard_ring(p, rules, name);
}

// VIA STACK
namespace {

Layout draw_via_stack(const ViaStackParams& p, const Rules& rules, const std::string& name) {
    Layout cell(name);
    const int bottom = stack_level(p.bottom), top = stack_level(p.top);
    const char d = p.direction;
    std::map<std::string, Rect> pads;
    if (bottom == 0) {
        const Coord size = rules.length("ct.1"), space = rules.length("ct.2");
        cut_array(cell, "mcon", p.columns, p.rows, size, space);
        Rect box = cut_box(p.columns, p.rows, size, space);
        pads["li1"] = box;
        pads["met1"] = enclose(box, rules.length("m1.5"), rules.length("m1.4"), d);
    }
    if (top == 2) {
        const Coord size = rules.length("via.1a"), space = rules.length("via.2");
        cut_array(cell, "via", p.columns, p.rows, size, space);
        Rect box = cut_box(p.columns, p.rows, size, space);
        Rect m1 = enclose(box, rules.length("via.5a"), rules.length("via.4a"), d);
        if (pads.count("met1")) gtl::encompass(m1, pads["met1"]);
        pads["met1"] = m1;
        pads["met2"] = enclose(box, rules.length("m2.5"), rules.length("m2.4"), d);
    }
    const std::map<std::string, std::string> area_rule = {{"li1", "li.6"}, {"met1", "m1.6"}, {"met2", "m2.6"}};
    for (const auto& [layer, pad] : pads) cell.add(layer, grow_to_area(pad, rules.value(area_rule.at(layer)), d));
    cell.label(p.top + ".label", "A", 0, 0);
    cell.add(p.top + ".pin", bounds(cell, p.top));
    return cell;
}

}  // namespace

Layout via_stack(const ViaStackParams& p, const Rules& rules, const std::string& name) {
    check(p, rules);
    return draw_via_stack(p, rules, name);
}

// LONE FET
// Its stacks and ring are drawn unchecked: their sizes follow from a FET that
// check() accepted, not from the limits of a stack or ring given on its own.
Layout lone_fet(const FetParams& p, const Rules& rules, const std::string& name) {
    Layout cell = fet(p, rules, name);
    const Coord w = nm(p.w), l = nm(p.l);
    const Coord pitch = p.pitch != 0.0 ? nm(p.pitch) : least_pitch(p, rules);
    const Coord end = contact_span(p, rules) / 2 + rules.length("licon.5c");
    const Coord ct = rules.length("licon.1"), mcon = rules.length("ct.1"), mcon_space = rules.length("ct.2");
    const Coord m1_space = rules.length("m1.2");
    const Coord bar = 2 * rules.length("m1.4") + mcon;
    const Coord bar_half = bar / 2;

    // SOURCE AND DRAIN COLUMNS
    // The li1 straps of fet() span the licons; the mcons fill that span
    auto licons = licon_column(end, 0, w, rules);
    const Coord li_lo = gtl::yl(licons.front()) - rules.length("li.5");
    const Coord li_hi = gtl::yh(licons.back()) + rules.length("li.5");
    const int mcons = std::max(1, static_cast<int>((li_hi - li_lo + mcon_space) / (mcon + mcon_space)));
    const int mcon_columns = std::max(1, static_cast<int>((contact_span(p, rules) + mcon_space) / (mcon + mcon_space)));
    Coord yc = (li_lo + li_hi) / 2;
    yc -= ((yc % kGrid) + kGrid) % kGrid;
    Layout column = draw_via_stack(ViaStackParams{"li1", "met1", mcon_columns, mcons, 'v'}, rules, "column");
    const Rect column_m1 = bounds(column, "met1");
    const Coord col_lo = gtl::yl(column_m1) + yc, col_hi = gtl::yh(column_m1) + yc;
    const Coord col_half = width(column_m1) / 2;
    const Coord drain_lo = col_hi + m1_space, drain_hi = drain_lo + bar;
    const Coord source_hi = col_lo - m1_space, source_lo = source_hi - bar;
    const Coord first_drain = end + pitch, last_drain = end + (p.nf - (p.nf + 1) % 2) * pitch;
    const Coord last_source = end + (p.nf - p.nf % 2) * pitch;
    for (int k = 0; k <= p.nf; ++k) {
        const Coord x = end + k * pitch;
        for (const auto& layer : {"li1", "mcon", "met1"})
            for (const auto& r : column.rectangles(layer)) cell.add(layer, moved(r, x, yc));
        if (k % 2 == 1)
            cell.add("met1", make_rect(x - col_half, col_lo, x + col_half, drain_hi));
        else
            cell.add("met1", make_rect(x - col_half, source_lo, x + col_half, col_hi));
    }
    const Rect drain_bar = make_rect(first_drain - col_half, drain_lo, last_drain + col_half, drain_hi);
    const Rect source_bar = make_rect(end - col_half, source_lo, last_source + col_half, source_hi);
    cell.add("met1", drain_bar);
    cell.add("met1", source_bar);

    // GATE ROW
    // Below the source bar: a poly row with a licon under each finger, an li1
    // bar over them and an li1-met1 stack in its middle
    const Coord poly_e = rules.length("licon.8a");
    const Coord gate_y = source_lo - m1_space - bar_half;
    const Coord g0 = end + pitch / 2, g1 = end + (p.nf - 1) * pitch + pitch / 2;
    const Coord row_half = ct / 2 + poly_e;
    cell.add("poly", make_rect(g0 - row_half, gate_y - row_half, g1 + row_half, gate_y + row_half));
    for (int k = 0; k < p.nf; ++k) {
        const Coord x = end + k * pitch + pitch / 2;
        cell.add("poly", make_rect(x - l / 2, gate_y, x - l / 2 + l, w));
        cell.add("licon1", centred(x, gate_y, ct, ct));
    }
    const Coord li_e = rules.length("li.5");
    Rect gate_li = grow_to_area(make_rect(g0 - ct / 2 - li_e, gate_y - ct / 2, g1 + ct / 2 + li_e, gate_y + ct / 2),
                                rules.value("li.6"), 'h');
    cell.add("li1", gate_li);
    const Coord npc = rules.length("licon.15");
    cell.add("npc", make_rect(g0 - ct / 2 - npc, gate_y - ct / 2 - npc, g1 + ct / 2 + npc, gate_y + ct / 2 + npc));
    const int gate_mcons = std::max(1, static_cast<int>((width(gate_li) + mcon_space) / (mcon + mcon_space)));
    Coord gx = (g0 + g1) / 2;
    gx -= ((gx % kGrid) + kGrid) % kGrid;
    Layout gate_stack = draw_via_stack(ViaStackParams{"li1", "met1", gate_mcons, 1, 'h'}, rules, "gate");
    for (const auto& layer : {"li1", "mcon", "met1"})
        for (const auto& r : gate_stack.rectangles(layer)) cell.add(layer, moved(r, gx, gate_y));
    const Rect gate_bar = moved(bounds(gate_stack, "met1"), gx, gate_y);

    // PINS
    cell.label("met1.label", "D", (gtl::xl(drain_bar) + gtl::xh(drain_bar)) / 2, (drain_lo + drain_hi) / 2);
    cell.add("met1.pin", drain_bar);
    cell.label("met1.label", "S", (gtl::xl(source_bar) + gtl::xh(source_bar)) / 2, (source_lo + source_hi) / 2);
    cell.add("met1.pin", source_bar);
    cell.label("met1.label", "G", gx, gate_y);
    cell.add("met1.pin", gate_bar);

    // GUARD RING
    // The ring keeps difftap.3 from everything inside, implants and wells included
    const Rect inside = cell.extent();
    const Coord clear = rules.length("difftap.3");
    GuardRingParams ring;
    ring.n_tap = is_pfet(p.type);
    ring.inner_w = um(width(inside) + 2 * clear);
    ring.inner_h = um(height(inside) + 2 * clear);
    cell.place(draw_guard_ring(ring, rules, "ring"), gtl::xl(inside) - clear, gtl::yl(inside) - clear);
    return cell;
}

}  // namespace jevra
