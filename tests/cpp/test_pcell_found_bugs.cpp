#include "check.hpp"

#include "jevra/pcell.hpp"

using namespace jevra;
using testing::expect;

namespace {

std::string str(double v) {
    std::ostringstream s;
    s << v;
    return s.str();
}

// lone_fet must draw every FET that check() accepts
void lone_fet_at(const FetParams& p, const Rules& rules, const std::string& what) {
    testing::no_throw([&] { check(p, rules); }, what + " (check)");
    testing::no_throw([&] { lone_fet(p, rules, "fet"); }, what);
}

}  // namespace

// Bugs found in the PCells, now fixed; each case failed before its fix
int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: test_pcell_found_bugs CASE RULES\n";
        return 2;
    }
    const std::string name = argv[1];
    Rules rules = Rules::load(argv[2]);
    const double w_min = rules.value("difftap.2");
    const double l_min = rules.value("poly.1a");
    if (name == "lone_fet_nf_max") {
        const int nf_max = static_cast<int>(rules.number("fet_nf_max"));
        lone_fet_at(FetParams{FetType::nfet_01v8, w_min, l_min, nf_max, 0.0, 1}, rules, "lone_fet at fet_nf_max");
    } else if (name == "lone_fet_w_max") {
        const double w_max = rules.number("fet_w_max");
        lone_fet_at(FetParams{FetType::nfet_01v8, w_max, l_min, 1, 0.0, 1}, rules, "lone_fet at fet_w_max");
    } else if (name == "guard_ring_width_max") {
        // 1e7 um is 1e10 nm, past the int coordinates
        testing::throws_naming<ParameterError>(
            [&] { guard_ring(GuardRingParams{false, 1.0, 1.0, 1e7}, rules, "ring"); }, {" width = "},
            "guard_ring width of 1e7 um");
    } else if (name == "fet_pitch_max") {
        // 64 gates at a pitch of 1e5 um is 6.4e9 nm, past the int coordinates
        const int nf_max = static_cast<int>(rules.number("fet_nf_max"));
        testing::throws_naming<ParameterError>(
            [&] { fet(FetParams{FetType::nfet_01v8, w_min, l_min, nf_max, 1e5, 1}, rules, "fet"); }, {" pitch = "},
            "fet pitch of 1e5 um");
    } else if (name == "guard_ring_implant_opening") {
        for (bool n_tap : {false, true}) {
            const std::string implant = n_tap ? "nsdm" : "psdm";
            const Coord least = rules.length(n_tap ? "nsd.2" : "psd.2");
            for (double inner_w : {0.27, 0.5, 0.6, 0.63, 1.0}) {
                const std::string what = std::string("guard_ring ") + (n_tap ? "ntap" : "ptap") + " " + str(inner_w) +
                                         " x 1: " + implant + " opening";
                Layout cell = guard_ring(GuardRingParams{n_tap, inner_w, 1.0, 0.29}, rules, "ring");
                std::vector<gtl::polygon_90_with_holes_data<Coord>> shapes;
                cell.shapes(implant).get(shapes);
                for (const auto& s : shapes)
                    for (auto hole = s.begin_holes(); hole != s.end_holes(); ++hole) {
                        Rect box;
                        gtl::extents(box, *hole);
                        expect(width(box) >= least && height(box) >= least,
                               what + " " + std::to_string(width(box)) + " x " + std::to_string(height(box)) +
                                   " nm, under " + std::to_string(least));
                    }
            }
        }
    } else {
        std::cerr << "test_pcell_found_bugs: no case " << name << "\n";
        return 2;
    }
    return testing::result(name.c_str());
}
