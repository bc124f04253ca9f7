#include "check.hpp"

#include "jevra/geometry.hpp"

using namespace jevra;
using testing::same;
using testing::expect;

namespace {

std::string text(const Rect& r) {
    std::ostringstream s;
    s << "(" << gtl::xl(r) << "," << gtl::yl(r) << ";" << gtl::xh(r) << "," << gtl::yh(r) << ")";
    return s.str();
}

void units() {
    same(nm(0.48), 480, "nm(0.48)");
    // 3.33 * 1000 is 3329.9999999999995 in double; a truncating nm() gives 3329
    same(nm(3.33), 3330, "nm(3.33)");
    same(nm(0.185), 185, "nm(0.185)");
    same(nm(-0.185), -185, "nm(-0.185)");
    same(nm(0.0004), 0, "nm(0.0004)");
    same(nm(0.0006), 1, "nm(0.0006)");
    same(nm(0.0), 0, "nm(0)");
    same(um(185), 0.185, "um(185)");
    same(um(-3330), -3.33, "um(-3330)");
    same(nm(um(1235)), 1235, "nm(um(1235))");
    expect(on_grid(0) && on_grid(5) && on_grid(-185), "on_grid of grid values");
    expect(!on_grid(3) && !on_grid(-2), "on_grid of 3 nm and -2 nm");
}

void rectangles() {
    Rect r = make_rect(0, 0, 170, 420);
    same(width(r), 170, "width");
    same(height(r), 420, "height");
    testing::throws_naming<std::invalid_argument>([] { make_rect(10, 0, 10, 50); }, {"empty"}, "zero width");
    testing::throws_naming<std::invalid_argument>([] { make_rect(0, 50, 10, 50); }, {"empty"}, "zero height");
    testing::throws_naming<std::invalid_argument>([] { make_rect(20, 0, 10, 50); }, {"empty"}, "inverted x");
    testing::throws_naming<std::invalid_argument>([] { make_rect(0, 60, 10, 50); }, {"empty"}, "inverted y");
    Rect c = centred(240, 0, 170, 170);
    same(text(c), std::string("(155,-85;325,85)"), "centred");
}

void merging() {
    Layout cell("merge");
    cell.add("met1", make_rect(0, 0, 100, 50));
    cell.add("met1", make_rect(100, 0, 200, 50));
    auto polygons = cell.polygons("met1");
    same(polygons.size(), size_t(1), "abutting met1 rectangles merge into one polygon");
    auto rects = cell.rectangles("met1");
    same(rects.size(), size_t(1), "merged met1 is one rectangle");
    if (rects.size() == 1) same(text(rects[0]), std::string("(0,0;200,50)"), "merged met1");

    // overlap and a corner touch
    cell.add("li1", make_rect(0, 0, 100, 100));
    cell.add("li1", make_rect(50, 50, 150, 150));
    same(cell.polygons("li1").size(), size_t(1), "overlapping li1 is one polygon");
    cell.add("poly", make_rect(0, 0, 10, 10));
    cell.add("poly", make_rect(20, 0, 30, 10));
    same(cell.polygons("poly").size(), size_t(2), "separate poly stays two polygons");

    expect(cell.has("met1") && !cell.has("met2"), "has()");
    same(text(cell.extent()), std::string("(0,0;200,150)"), "extent");

    cell.subtract("met1", make_rect(50, 0, 150, 50));
    same(cell.rectangles("met1").size(), size_t(2), "met1 cut in two");
}

void placing() {
    Layout child("child");
    child.add("diff", make_rect(10, 0, 50, 20));
    child.label("li1.label", "D", 30, 10);

    Layout plain("plain");
    plain.place(child, 100, 5);
    auto r = plain.rectangles("diff");
    same(r.size(), size_t(1), "placed diff");
    if (!r.empty()) same(text(r[0]), std::string("(110,5;150,25)"), "place without mirror");
    same(plain.labels().size(), size_t(1), "placed label");
    if (!plain.labels().empty()) {
        same(plain.labels()[0].x, 130, "label x");
        same(plain.labels()[0].y, 15, "label y");
        same(plain.labels()[0].text, std::string("D"), "label text");
    }

    Layout mirrored("mirrored");
    mirrored.place(child, 100, 0, true);
    r = mirrored.rectangles("diff");
    same(r.size(), size_t(1), "mirrored diff");
    if (!r.empty()) same(text(r[0]), std::string("(50,0;90,20)"), "place with mirror about x = 0");
    if (!mirrored.labels().empty()) same(mirrored.labels()[0].x, 70, "mirrored label x");
}

void layers() {
    const LayerInfo& li = layer_info("li1");
    same(li.gds_layer, 67, "li1 layer");
    same(li.gds_datatype, 20, "li1 datatype");
    const LayerInfo& boundary = layer_info("prBoundary");
    same(boundary.gds_layer, 235, "prBoundary layer");
    same(boundary.gds_datatype, 4, "prBoundary datatype");
    same(layer_info("licon1").gds_datatype, 44, "licon1 datatype");
    testing::throws_naming<std::invalid_argument>([] { layer_info("met9"); }, {"met9"}, "unknown layer");
    Layout cell("unknown");
    testing::throws_naming<std::invalid_argument>([&] { cell.add("metal1", make_rect(0, 0, 10, 10)); }, {"metal1"},
                                                "add on an unknown layer");
    testing::throws_naming<std::invalid_argument>([&] { cell.label("li1.text", "A", 0, 0); }, {"li1.text"},
                                                "label on an unknown layer");
}

}  // namespace

int main() {
    units();
    rectangles();
    merging();
    placing();
    layers();
    return testing::result("geometry");
}
