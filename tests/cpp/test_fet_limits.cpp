#include "check.hpp"

#include "jevra/pcell.hpp"

using namespace jevra;
using testing::same;
using testing::expect;

namespace {

constexpr double kStep = 0.005;  // one grid step, um

struct Case {
    std::string what;
    FetParams params;
    std::string parameter;  // empty: the case must build
    std::string limit;
};

void run(const Case& c, const Rules& rules) {
    const std::string what = model_name(c.params.type) + " " + c.what;
    if (c.parameter.empty()) {
        testing::no_throw([&] {
            Layout cell = fet(c.params, rules, "fet");
            expect(cell.has("diff") && cell.has("poly"), what + ": drawn");
        }, what);
        return;
    }
    testing::throws_naming<ParameterError>([&] { fet(c.params, rules, "fet"); },
                                         {" " + c.parameter + " = ", c.limit, model_name(c.params.type)}, what);
    testing::throws_naming<ParameterError>([&] { check(c.params, rules); }, {" " + c.parameter + " = ", c.limit},
                                         what + " (check)");
}

void device(FetType type, const Rules& rules) {
    const double w_min = rules.value("difftap.2");
    const double w_max = rules.number("fet_w_max");
    const std::string l_rule = type == FetType::pfet_01v8_lvt ? "poly.1b" : "poly.1a";
    const double l_min = rules.value(l_rule);
    const double l_max = rules.number("fet_l_max");
    const int nf_max = static_cast<int>(rules.number("fet_nf_max"));
    auto with = [&](double w, double l, int nf) { return FetParams{type, w, l, nf, 0.0}; };

    const std::vector<Case> cases = {
        {"w at difftap.2", with(w_min, l_min, 1), "", ""},
        {"w one step under difftap.2", with(w_min - kStep, l_min, 1), "w", "difftap.2"},
        {"w at fet_w_max", with(w_max, l_min, 1), "", ""},
        {"w one step over fet_w_max", with(w_max + kStep, l_min, 1), "w", "fet_w_max"},
        {"l at " + l_rule, with(w_min, l_min, 1), "", ""},
        {"l one step under " + l_rule, with(w_min, l_min - kStep, 1), "l", l_rule},
        {"l at fet_l_max", with(w_min, l_max, 1), "", ""},
        {"l one step over fet_l_max", with(w_min, l_max + kStep, 1), "l", "fet_l_max"},
        {"nf of 1", with(w_min, l_min, 1), "", ""},
        {"nf of 0", with(w_min, l_min, 0), "nf", "under 1"},
        {"nf at fet_nf_max", with(w_min, l_min, nf_max), "", ""},
        {"nf one over fet_nf_max", with(w_min, l_min, nf_max + 1), "nf", "fet_nf_max"},
        {"w off the grid", with(0.4225, l_min, 1), "w", "grid"},
        {"l off the grid", with(w_min, l_min + 0.0025, 1), "l", "grid"},
    };
    for (const auto& c : cases) run(c, rules);

    // the drawn finger count and gate length at the limits
    Layout wide = fet(with(w_min, l_min, nf_max), rules, "wide");
    same(wide.rectangles("poly").size(), size_t(nf_max), model_name(type) + " gates at fet_nf_max");
    Layout tall = fet(with(w_max, l_min, 1), rules, "tall");
    auto diff = tall.rectangles("diff");
    if (diff.size() == 1) same(height(diff[0]), nm(w_max), model_name(type) + " diffusion at fet_w_max");
}

void model_names() {
    same(int(fet_type("sky130_fd_pr__nfet_01v8")), int(FetType::nfet_01v8), "full model name");
    same(int(fet_type("pfet_01v8_hvt")), int(FetType::pfet_01v8_hvt), "short model name");
    for (auto type : {FetType::nfet_01v8, FetType::pfet_01v8, FetType::pfet_01v8_hvt, FetType::nfet_01v8_lvt,
                      FetType::pfet_01v8_lvt})
        same(int(fet_type(model_name(type))), int(type), "round trip of " + model_name(type));
    testing::throws_naming<ParameterError>([] { fet_type("sky130_fd_pr__nfet_g5v0d10v5"); },
                                         {"sky130_fd_pr__nfet_g5v0d10v5"}, "unknown model");
    testing::throws_naming<ParameterError>([] { fet_type("nfet_01v8_hvt"); }, {"nfet_01v8_hvt"},
                                         "no hvt nfet in the kit");
}

void taps(const Rules& rules) {
    const double w_min = rules.value("licon.1");
    const double h_min = rules.value("licon.1") + 2 * rules.value("licon.7");
    for (bool n_tap : {true, false}) {
        const std::string kind = n_tap ? "ntap" : "ptap";
        testing::no_throw([&] {
            Layout cell = tap(TapParams{n_tap, w_min, h_min}, rules, kind);
            same(cell.rectangles("licon1").size(), size_t(1), kind + " at the least size has one licon");
        }, kind + " at the least size");
        testing::throws_naming<ParameterError>([&] { tap(TapParams{n_tap, w_min - kStep, h_min}, rules, kind); },
                                             {kind, " w = ", "licon.1"}, kind + " w one step under licon.1");
        testing::throws_naming<ParameterError>([&] { tap(TapParams{n_tap, w_min, h_min - kStep}, rules, kind); },
                                             {kind, " h = ", "licon.1 + 2 licon.7"},
                                             kind + " h one step under licon.1 + 2 licon.7");
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_fet_limits RULES\n";
        return 2;
    }
    Rules rules = Rules::load(argv[1]);
    for (auto type : {FetType::nfet_01v8, FetType::pfet_01v8, FetType::pfet_01v8_hvt, FetType::nfet_01v8_lvt,
                      FetType::pfet_01v8_lvt})
        device(type, rules);
    model_names();
    taps(rules);
    return testing::result("fet_limits");
}
