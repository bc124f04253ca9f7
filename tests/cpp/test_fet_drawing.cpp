#include "check.hpp"

#include "jevra/pcell.hpp"

#include <algorithm>

using namespace jevra;
using testing::same;
using testing::expect;

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_fet_drawing RULES\n";
        return 2;
    }
    Rules rules = Rules::load(argv[1]);
    FetParams p{FetType::nfet_01v8, 0.42, 0.15, 2, 0.0};
    Layout cell = fet(p, rules, "nfet");

    // two gates between three contact columns
    auto licons = cell.rectangles("licon1");
    auto gates = cell.rectangles("poly");
    same(licons.size(), size_t(3), "licon1 columns");
    same(gates.size(), size_t(2), "poly gates");
    for (const auto& g : gates) same(width(g), 150, "gate length");
    for (const auto& c : licons) {
        same(width(c), rules.length("licon.1"), "licon width");
        same(height(c), rules.length("licon.1"), "licon height");
    }

    auto diff = cell.rectangles("diff");
    same(diff.size(), size_t(1), "one diffusion");
    if (diff.size() == 1) {
        same(height(diff[0]), 420, "diffusion height");
        // gates cross the diffusion and keep poly.8 past it
        for (const auto& g : gates) {
            same(gtl::yl(g), gtl::yl(diff[0]) - rules.length("poly.8"), "gate bottom endcap");
            same(gtl::yh(g), gtl::yh(diff[0]) + rules.length("poly.8"), "gate top endcap");
        }
    }

    // gates sit between the columns at the least contacted pitch
    if (licons.size() == 3 && gates.size() == 2) {
        std::sort(licons.begin(), licons.end(), [](auto& a, auto& b) { return gtl::xl(a) < gtl::xl(b); });
        std::sort(gates.begin(), gates.end(), [](auto& a, auto& b) { return gtl::xl(a) < gtl::xl(b); });
        const Coord pitch = least_pitch(p, rules);
        same(gtl::xl(licons[1]) - gtl::xl(licons[0]), pitch, "contact pitch");
        same(gtl::xl(licons[2]) - gtl::xl(licons[1]), pitch, "contact pitch");
        for (int k = 0; k < 2; ++k) {
            expect(gtl::xl(gates[k]) - gtl::xh(licons[k]) >= rules.length("licon.11") &&
                       gtl::xl(licons[k + 1]) - gtl::xh(gates[k]) >= rules.length("licon.11"),
                   "gate " + std::to_string(k) + " keeps licon.11 from its contacts");
        }
    }

    same(cell.rectangles("li1").size(), size_t(3), "li1 straps");
    expect(cell.has("nsdm") && !cell.has("psdm") && !cell.has("nwell"), "nfet implant and no well");
    return testing::result("fet_drawing");
}
