#include "check.hpp"

#include "jevra/pcell.hpp"

#include <cmath>

using namespace jevra;
using testing::expect;
using testing::same;

namespace {

constexpr double kStep = 0.005;  // one grid step, um

// An empty parameter: the case must build
template <typename Params>
struct Case {
    std::string what;
    Params params;
    std::string parameter;
    std::vector<std::string> names;
};

// GUARD RING
void guard_ring_limits(bool n_tap, const Rules& rules) {
    const std::string kind = n_tap ? "guard_ring (ntap)" : "guard_ring (ptap)";
    const double width_min = rules.value("li.1");
    const double inner_min = rules.value("difftap.3");
    const double inner_max = rules.number("guard_ring_inner_max");
    auto with = [&](double inner_w, double inner_h, double width) {
        return GuardRingParams{n_tap, inner_w, inner_h, width};
    };

    const std::vector<Case<GuardRingParams>> cases = {
        {"width at li.1", with(1.0, 1.0, width_min), "", {}},
        {"width one step under li.1", with(1.0, 1.0, width_min - kStep), "width", {"li.1"}},
        {"width off the grid", with(1.0, 1.0, 0.2925), "width", {"grid"}},
        {"width not a number", with(1.0, 1.0, std::nan("")), "width", {"li.1"}},
        {"inner_w at difftap.3", with(inner_min, 1.0, 0.29), "", {}},
        {"inner_w one step under difftap.3", with(inner_min - kStep, 1.0, 0.29), "inner_w", {"difftap.3"}},
        {"inner_w at guard_ring_inner_max", with(inner_max, 1.0, 0.29), "", {}},
        {"inner_w one step over guard_ring_inner_max", with(inner_max + kStep, 1.0, 0.29), "inner_w",
         {"guard_ring_inner_max"}},
        {"inner_w off the grid", with(1.0025, 1.0, 0.29), "inner_w", {"grid"}},
        {"inner_h at difftap.3", with(1.0, inner_min, 0.29), "", {}},
        {"inner_h one step under difftap.3", with(1.0, inner_min - kStep, 0.29), "inner_h", {"difftap.3"}},
        {"inner_h at guard_ring_inner_max", with(1.0, inner_max, 0.29), "", {}},
        {"inner_h one step over guard_ring_inner_max", with(1.0, inner_max + kStep, 0.29), "inner_h",
         {"guard_ring_inner_max"}},
        {"inner_h off the grid", with(1.0, 0.9975, 0.29), "inner_h", {"grid"}},
        {"inner_h negative", with(1.0, -1.0, 0.29), "inner_h", {"difftap.3"}},
    };
    for (const auto& c : cases) {
        const std::string what = kind + " " + c.what;
        if (c.parameter.empty()) {
            testing::no_throw([&] {
                Layout cell = guard_ring(c.params, rules, "ring");
                expect(cell.has("tap") && cell.has("licon1") && cell.has("li1"), what + ": drawn");
                expect(cell.has(n_tap ? "nsdm" : "psdm") && !cell.has(n_tap ? "psdm" : "nsdm"), what + ": implant");
                same(cell.has("nwell"), n_tap, what + ": nwell");
            }, what);
            continue;
        }
        std::vector<std::string> parts = {kind, ": " + c.parameter + " = "};
        parts.insert(parts.end(), c.names.begin(), c.names.end());
        testing::throws_naming<ParameterError>([&] { guard_ring(c.params, rules, "ring"); }, parts, what);
        testing::throws_naming<ParameterError>([&] { check(c.params, rules); }, parts, what + " (check)");
    }
}

// VIA STACK
void via_stack_limits(const Rules& rules) {
    const int most = static_cast<int>(rules.number("via_cuts_max"));
    const std::string layers = "li1, met1 or met2";
    auto with = [](std::string bottom, std::string top, int columns, int rows, char direction) {
        return ViaStackParams{bottom, top, columns, rows, direction};
    };

    const std::vector<Case<ViaStackParams>> cases = {
        {"li1 to met2", with("li1", "met2", 1, 1, 'v'), "", {}},
        {"li1 to met1", with("li1", "met1", 1, 1, 'v'), "", {}},
        {"met1 to met2", with("met1", "met2", 1, 1, 'v'), "", {}},
        {"bottom under li1", with("poly", "met2", 1, 1, 'v'), "bottom", {"'poly'", layers}},
        {"bottom unknown", with("metal1", "met2", 1, 1, 'v'), "bottom", {"'metal1'", layers}},
        {"top over met2", with("li1", "met3", 1, 1, 'v'), "top", {"'met3'", layers}},
        {"top empty", with("li1", "", 1, 1, 'v'), "top", {"''", layers}},
        {"top at bottom", with("met1", "met1", 1, 1, 'v'), "top", {"not above bottom = 'met1'"}},
        {"top under bottom", with("met2", "li1", 1, 1, 'v'), "top", {"'li1'", "not above bottom = 'met2'"}},
        {"columns of 1", with("li1", "met2", 1, 2, 'v'), "", {}},
        {"columns of 0", with("li1", "met2", 0, 2, 'v'), "columns", {"0", "under 1"}},
        {"columns at via_cuts_max", with("li1", "met2", most, 2, 'v'), "", {}},
        {"columns one over via_cuts_max", with("li1", "met2", most + 1, 2, 'v'), "columns",
         {std::to_string(most + 1), "via_cuts_max"}},
        {"rows of 1", with("li1", "met2", 2, 1, 'h'), "", {}},
        {"rows of 0", with("li1", "met2", 2, 0, 'h'), "rows", {"0", "under 1"}},
        {"rows negative", with("li1", "met2", 2, -1, 'h'), "rows", {"-1", "under 1"}},
        {"rows at via_cuts_max", with("li1", "met2", 2, most, 'h'), "", {}},
        {"rows one over via_cuts_max", with("li1", "met2", 2, most + 1, 'h'), "rows",
         {std::to_string(most + 1), "via_cuts_max"}},
        {"direction h", with("li1", "met2", 1, 1, 'h'), "", {}},
        {"direction v", with("li1", "met2", 1, 1, 'v'), "", {}},
        {"direction x", with("li1", "met2", 1, 1, 'x'), "direction", {"'x'", "h or v"}},
        {"direction in capitals", with("li1", "met2", 1, 1, 'V'), "direction", {"'V'", "h or v"}},
    };
    for (const auto& c : cases) {
        const std::string what = "via_stack " + c.what;
        if (c.parameter.empty()) {
            testing::no_throw([&] {
                Layout cell = via_stack(c.params, rules, "stack");
                const std::string cut = c.params.bottom == "li1" ? "mcon" : "via";
                same(cell.rectangles(cut).size(), size_t(c.params.columns * c.params.rows), what + ": " + cut + " cuts");
                expect(cell.has(c.params.bottom) && cell.has(c.params.top), what + ": both pads drawn");
            }, what);
            continue;
        }
        std::vector<std::string> parts = {"via_stack: " + c.parameter + " = "};
        parts.insert(parts.end(), c.names.begin(), c.names.end());
        testing::throws_naming<ParameterError>([&] { via_stack(c.params, rules, "stack"); }, parts, what);
        testing::throws_naming<ParameterError>([&] { check(c.params, rules); }, parts, what + " (check)");
    }
}

// FET CONTACTS
void contact_limits(FetType type, const Rules& rules) {
    const double w = rules.value("difftap.2");
    const double l = rules.value(type == FetType::pfet_01v8_lvt ? "poly.1b" : "poly.1a");
    const int most = static_cast<int>(rules.number("fet_contacts_max"));
    const std::string device = model_name(type);
    auto with = [&](int nf, int contacts, double pitch) { return FetParams{type, w, l, nf, pitch, contacts}; };

    const std::vector<Case<FetParams>> cases = {
        {"contacts of 1", with(2, 1, 0.0), "", {}},
        {"contacts of 0", with(2, 0, 0.0), "contacts", {"0", "under 1"}},
        {"contacts negative", with(2, -3, 0.0), "contacts", {"-3", "under 1"}},
        {"contacts at fet_contacts_max", with(2, most, 0.0), "", {}},
        {"contacts one over fet_contacts_max", with(2, most + 1, 0.0), "contacts",
         {std::to_string(most + 1), "fet_contacts_max"}},
    };
    for (const auto& c : cases) {
        const std::string what = device + " " + c.what;
        if (c.parameter.empty()) {
            testing::no_throw([&] { fet(c.params, rules, "fet"); }, what);
            testing::no_throw([&] { lone_fet(c.params, rules, "fet"); }, what + " (lone_fet)");
            continue;
        }
        std::vector<std::string> parts = {device, ": " + c.parameter + " = "};
        parts.insert(parts.end(), c.names.begin(), c.names.end());
        testing::throws_naming<ParameterError>([&] { fet(c.params, rules, "fet"); }, parts, what);
        testing::throws_naming<ParameterError>([&] { lone_fet(c.params, rules, "fet"); }, parts, what + " (lone_fet)");
        testing::throws_naming<ParameterError>([&] { check(c.params, rules); }, parts, what + " (check)");
    }

    // the least pitch grows with the contact columns
    for (int contacts : {1, 3, most}) {
        FetParams p = with(2, contacts, 0.0);
        const Coord least = least_pitch(p, rules);
        same(least, nm(l) + 2 * rules.length("licon.11") + contacts * rules.length("licon.1") +
                        (contacts - 1) * rules.length("licon.2"),
             device + " least pitch with " + std::to_string(contacts) + " contacts");
        const std::string what = device + " pitch with " + std::to_string(contacts) + " contacts";
        p.pitch = um(least);
        testing::no_throw([&] { lone_fet(p, rules, "fet"); }, what + " at the least pitch");
        p.pitch = um(least - 2 * kGrid);
        testing::throws_naming<ParameterError>([&] { fet(p, rules, "fet"); },
                                               {device, ": pitch = ", "the contact columns"},
                                               what + " one 10 nm step under the least pitch");
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_pcell_limits RULES\n";
        return 2;
    }
    Rules rules = Rules::load(argv[1]);
    for (bool n_tap : {false, true}) guard_ring_limits(n_tap, rules);
    via_stack_limits(rules);
    for (auto type : {FetType::nfet_01v8, FetType::pfet_01v8, FetType::pfet_01v8_hvt, FetType::nfet_01v8_lvt,
                      FetType::pfet_01v8_lvt})
        contact_limits(type, rules);
    return testing::result("pcell_limits");
}
