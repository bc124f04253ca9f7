#pragma once

#include <boost/polygon/polygon.hpp>

#include <cmath>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace jevra {

namespace gtl = boost::polygon;

// Coordinates are integer nanometres; the kit's grid is 5 nm.
using Coord = int;
using Rect = gtl::rectangle_data<Coord>;
using Polygon = gtl::polygon_90_data<Coord>;
using PolygonSet = gtl::polygon_90_set_data<Coord>;

constexpr Coord kGrid = 5;

Coord nm(double um);
double um(Coord nm);
bool on_grid(Coord value);

Rect make_rect(Coord x0, Coord y0, Coord x1, Coord y1);
Rect centred(Coord cx, Coord cy, Coord width, Coord height);
Coord width(const Rect& r);
Coord height(const Rect& r);

struct LayerInfo {
    std::string name;
    int gds_layer;
    int gds_datatype;
};

// The kit's layer table (sky130 GDS numbers)
const LayerInfo& layer_info(const std::string& name);
const std::vector<LayerInfo>& layer_table();

struct Label {
    std::string text;
    std::string layer;  // a name of the layer table, usually a label purpose
    Coord x;
    Coord y;
};

class Layout {
public:
    explicit Layout(std::string name);

    const std::string& name() const { return name_; }
    void add(const std::string& layer, const Rect& rect);
    void add(const std::string& layer, const PolygonSet& shapes);
    void subtract(const std::string& layer, const Rect& rect);
    void label(const std::string& layer, const std::string& text, Coord x, Coord y);

    bool has(const std::string& layer) const;
    PolygonSet shapes(const std::string& layer) const;
    std::vector<Polygon> polygons(const std::string& layer) const;
    std::vector<Rect> rectangles(const std::string& layer) const;
    std::vector<std::string> layer_names() const;
    const std::vector<Label>& labels() const { return labels_; }
    Rect extent() const;

    void place(const Layout& other, Coord dx, Coord dy, bool mirror_x = false);

private:
    std::string name_;
    std::map<std::string, PolygonSet> layers_;
    std::vector<Label> labels_;
};

}  // namespace jevra
