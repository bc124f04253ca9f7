#include "jevra/geometry.hpp"

#include <algorithm>

namespace jevra {

Coord nm(double value_um) {
    return static_cast<Coord>(std::llround(value_um * 1000.0));
}

double um(Coord value_nm) { return value_nm / 1000.0; }

bool on_grid(Coord value) { return value % kGrid == 0; }

Rect make_rect(Coord x0, Coord y0, Coord x1, Coord y1) {
    if (x1 <= x0 || y1 <= y0)
        throw std::invalid_argument("empty rectangle (" + std::to_string(x0) + "," +
                                    std::to_string(y0) + ";" + std::to_string(x1) + "," +
                                    std::to_string(y1) + ")");
    return Rect(x0, y0, x1, y1);
}

Rect centred(Coord cx, Coord cy, Coord w, Coord h) {
    return make_rect(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h);
}

Coord width(const Rect& r) { return gtl::delta(r, gtl::HORIZONTAL); }
Coord height(const Rect& r) { return gtl::delta(r, gtl::VERTICAL); }

const std::vector<LayerInfo>& layer_table() {
    static const std::vector<LayerInfo> table = {
        {"nwell", 64, 20},       {"nwell.label", 64, 5},  {"nwell.pin", 64, 16},
        {"pwell.label", 64, 59}, {"pwell.pin", 122, 16},  {"diff", 65, 20},
        {"tap", 65, 44},         {"poly", 66, 20},        {"licon1", 66, 44},
        {"li1", 67, 20},         {"li1.label", 67, 5},    {"li1.pin", 67, 16},
        {"mcon", 67, 44},        {"met1", 68, 20},        {"met1.label", 68, 5},
        {"met1.pin", 68, 16},    {"via", 68, 44},         {"met2", 69, 20},        {"met2.label", 69, 5},
        {"met2.pin", 69, 16},
        {"nsdm", 93, 44},        {"psdm", 94, 20},        {"npc", 95, 20},
        {"hvtp", 78, 44},        {"lvtn", 125, 44},       {"areaid.sc", 81, 4},
        {"prBoundary", 235, 4},  {"text", 83, 44},
    };
    return table;
}

const LayerInfo& layer_info(const std::string& name) {
    for (const auto& info : layer_table())
        if (info.name == name) return info;
    throw std::invalid_argument("unknown layer '" + name + "'");
}

Layout::Layout(std::string name) : name_(std::move(name)) {}

void Layout::add(const std::string& layer, const Rect& rect) {
    layer_info(layer);
    layers_[layer].insert(rect);
}

void Layout::add(const std::string& layer, const PolygonSet& shapes) {
    layer_info(layer);
    layers_[layer].insert(shapes);
}

void Layout::subtract(const std::string& layer, const Rect& rect) {
    auto it = layers_.find(layer);
    if (it == layers_.end()) return;
    using namespace gtl::operators;
    it->second -= rect;
}

void Layout::label(const std::string& layer, const std::string& text, Coord x, Coord y) {
    layer_info(layer);
    labels_.push_back({text, layer, x, y});
}

bool Layout::has(const std::string& layer) const {
    auto it = layers_.find(layer);
    return it != layers_.end() && !it->second.empty();
}

PolygonSet Layout::shapes(const std::string& layer) const {
    auto it = layers_.find(layer);
    if (it == layers_.end()) return PolygonSet();
    PolygonSet copy = it->second;
    copy.clean();
    return copy;
}

std::vector<Polygon> Layout::polygons(const std::string& layer) const {
    std::vector<Polygon> out;
    shapes(layer).get_polygons(out);
    return out;
}

std::vector<Rect> Layout::rectangles(const std::string& layer) const {
    std::vector<Rect> out;
    shapes(layer).get_rectangles(out);
    return out;
}

std::vector<std::string> Layout::layer_names() const {
    std::vector<std::string> names;
    for (const auto& [name, set] : layers_)
        if (!set.empty()) names.push_back(name);
    return names;
}

Rect Layout::extent() const {
    bool first = true;
    Rect box(0, 0, 0, 0);
    for (const auto& [name, set] : layers_) {
        if (set.empty()) continue;
        Rect r;
        set.extents(r);
        if (first) {
            box = r;
            first = false;
        } else {
            gtl::encompass(box, r);
        }
    }
    return box;
}

void Layout::place(const Layout& other, Coord dx, Coord dy, bool mirror_x) {
    for (const auto& name : other.layer_names()) {
        for (const auto& r : other.rectangles(name)) {
            Coord x0 = gtl::xl(r), x1 = gtl::xh(r);
            if (mirror_x) std::swap(x0, x1), x0 = -x0, x1 = -x1;
            add(name, make_rect(x0 + dx, gtl::yl(r) + dy, x1 + dx, gtl::yh(r) + dy));
        }
    }
    for (const auto& l : other.labels())
        label(l.layer, l.text, (mirror_x ? -l.x : l.x) + dx, l.y + dy);
}

}  // namespace jevra
