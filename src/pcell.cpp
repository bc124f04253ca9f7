#include "jevra/pcell.hpp"

#include <cmath>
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

Coord least_pitch(const FetParams& p, const Rules& rules) {
    return nm(p.l) + 2 * rules.length("licon.11") + rules.length("licon.1");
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
    if (p.pitch != 0.0) {
        Coord least = least_pitch(p, rules);
        if (nm(p.pitch) < least)
            throw ParameterError(device + ": pitch = " + fmt(p.pitch) + " um is under l + 2 licon.11 + licon.1 (" +
                                 fmt(um(least)) + " um)");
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
    const Coord end = rules.length("licon.1") / 2 + rules.length("licon.5c");
    const Coord endcap = rules.length("poly.8");
    const Coord li_ext = rules.length("li.5");
    const Coord half_li = rules.length("li.1") / 2;
    // contact columns at x = end + k pitch, gates half way between
    const Coord length = 2 * end + p.nf * pitch;
    cell.add("diff", make_rect(0, 0, length, w));
    for (int k = 0; k <= p.nf; ++k) {
        Coord x = end + k * pitch;
        auto licons = licon_column(x, 0, w, rules);
        for (const auto& r : licons) cell.add("licon1", r);
        if (!licons.empty())
            cell.add("li1", make_rect(x - half_li, gtl::yl(licons.front()) - li_ext, x + half_li,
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
        Coord well = rules.length("difftap.10");
        cell.add("nwell", make_rect(-well, -well, w + well, h + well));
    }
    return cell;
}

}  // namespace jevra
