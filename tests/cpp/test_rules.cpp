#include "check.hpp"

#include "jevra/pcell.hpp"
#include "jevra/placement.hpp"
#include "jevra/rules.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>

using namespace jevra;
using testing::same;
using testing::expect;

namespace fs = std::filesystem;

namespace {

void real_table(const std::string& path) {
    Rules rules = Rules::load(path);
    same(rules.path(), path, "path");
    same(rules.value("poly.1a"), 0.15, "poly.1a");
    same(rules.length("licon.1"), 170, "licon.1 in nm");
    same(rules.length("li.5"), 80, "li.5 in nm");
    same(rules.tmpl("height"), 3330, "height in nm");
    same(rules.tmpl("site_width"), 480, "site_width in nm");
    same(rules.number("fet_nf_max"), 64.0, "an integer of [template] reads as a number");
    same(rules.text("site"), std::string("unit"), "site");

    // wrong section or kind
    testing::throws_naming<RuleError>([&] { rules.value("poly.99"); }, {"'poly.99'", path}, "unknown rule");
    testing::throws_naming<RuleError>([&] { rules.value("height"); }, {"'height'", "[rules]", path},
                                    "template key asked of [rules]");
    testing::throws_naming<RuleError>([&] { rules.number("no_such_key"); }, {"'no_such_key'", path},
                                    "unknown template key");
    testing::throws_naming<RuleError>([&] { rules.number("site"); }, {"site", "not a number", path},
                                    "text asked as a number");
    testing::throws_naming<RuleError>([&] { rules.text("height"); }, {"height", "not text", path},
                                    "number asked as text");
}

void real_sides(const std::string& path) {
    Rules rules = Rules::load(path);
    const auto& sides = rules.sides();
    std::set<std::string> layers;
    for (const auto& [layer, rule] : sides) layers.insert(layer);
    const std::set<std::string> drawn{"npc", "nsdm", "psdm", "nwell", "lvtn", "hvtp", "poly",
                                      "diff", "tap", "li1", "licon1", "mcon", "met1"};
    expect(layers == drawn, "one [template.side.<layer>] for each drawn layer");
    if (layers != drawn) return;

    const SideRule& npc = sides.at("npc");
    same(npc.inset, 270, "npc inset in nm");
    same(npc.bottom_inset, 135, "npc bottom_inset in nm");
    same(npc.top_inset, 135, "npc top_inset in nm");
    expect(npc.bands.empty(), "npc has no bands");

    const SideRule& li1 = sides.at("li1");
    same(li1.inset, 85, "li1 inset in nm");
    same(li1.bands.size(), size_t(2), "li1 band count");
    if (li1.bands.size() == 2) {
        same(li1.bands[0].first, -85, "li1 VGND band y0");
        same(li1.bands[0].second, 85, "li1 VGND band y1");
        same(li1.bands[1].first, 3245, "li1 VPWR band y0");
        same(li1.bands[1].second, 3415, "li1 VPWR band y1");
    }

    // the figures the cells stand on
    same(sides.at("met1").bottom_inset, 385, "met1 bottom_inset in nm");
    same(sides.at("poly").bottom_inset, 105, "poly bottom_inset in nm");
    const auto& psdm = sides.at("psdm").bands;
    expect(std::find(psdm.begin(), psdm.end(), std::pair<Coord, Coord>{190, 1225}) != psdm.end(),
           "psdm has the P tap band 0.19 to 1.225");
    same(sides.at("nwell").bottom_inset, 0, "nwell bottom_inset of 0.0");
}

void missing_key(const std::string& path) {
    Rules rules;
    testing::no_throw([&] { rules = Rules::load(path); }, "load " + path);
    testing::throws_naming<RuleError>([&] { rules.value("licon.1"); }, {"'licon.1'", path}, "missing licon.1");
    testing::throws_naming<RuleError>([&] { rules.length("licon.1"); }, {"'licon.1'", path}, "missing licon.1 as a length");
    // the PCell reaches licon.1 through the least gate pitch
    FetParams p;
    testing::throws_naming<RuleError>([&] { fet(p, rules, "fet"); }, {"'licon.1'", path}, "fet() without licon.1");
    testing::throws_naming<RuleError>([&] { rules.tmpl("met1_pitch"); }, {"'met1_pitch'", path},
                                    "missing met1_pitch");
}

void bad_tables(const fs::path& cases) {
    auto file = [&](const char* name) { return (cases / name).string(); };
    std::string path = file("rules_garbled.toml");
    testing::throws_naming<RuleError>([&] { Rules::load(path); }, {"'poly.1a'", "not a number", path}, "string rule");
    path = file("rules_negative.toml");
    testing::throws_naming<RuleError>([&] { Rules::load(path); }, {"'li.1'", "negative", path}, "negative rule");

    path = file("rules_template_garbled.toml");
    Rules rules;
    testing::no_throw([&] { rules = Rules::load(path); }, "load " + path);
    testing::throws_naming<RuleError>([&] { rules.tmpl("height"); }, {"height", "not a number", path},
                                    "string height");

    path = file("rules_unparseable.toml");
    testing::throws_naming<RuleError>([&] { Rules::load(path); }, {path, "parse"}, "unparseable table");
    path = file("rules_no_template.toml");
    testing::throws_naming<RuleError>([&] { Rules::load(path); }, {path, "[template]"}, "no [template]");
    path = file("rules_no_rules.toml");
    testing::throws_naming<RuleError>([&] { Rules::load(path); }, {path, "[rules]"}, "no [rules]");
    path = file("rules_not_there.toml");
    testing::throws_naming<RuleError>([&] { Rules::load(path); }, {path}, "missing table file");
}

void side_limits(const fs::path& cases) {
    std::string path = (cases / "rules_side_inset_zero.toml").string();
    Rules rules;
    testing::no_throw([&] { rules = Rules::load(path); }, "inset 0");
    expect(rules.sides().count("npc") == 1, "inset 0 loads its npc side");
    if (rules.sides().count("npc")) same(rules.sides().at("npc").inset, 0, "inset 0 in nm");

    path = (cases / "rules_side_band_thin.toml").string();
    rules = Rules();
    testing::no_throw([&] { rules = Rules::load(path); }, "band [1.0, 1.005]");
    expect(rules.sides().count("npc") == 1, "band [1.0, 1.005] loads its npc side");
    if (rules.sides().count("npc")) {
        const auto& bands = rules.sides().at("npc").bands;
        expect(bands == std::vector<std::pair<Coord, Coord>>{{1000, 1005}}, "band [1.0, 1.005] in nm");
    }
}

void bad_sides(const fs::path& cases) {
    const std::string npc = "[template.side.npc]";
    struct Case {
        const char* file;
        std::vector<std::string> names;
    };
    const std::vector<Case> list = {
        {"unknown_key", {npc, "'outset'"}},
        {"missing_key", {npc, "'top_inset'"}},
        {"missing_bands", {npc, "bands"}},
        {"inset_negative", {npc, "inset", "negative"}},
        {"bottom_inset_negative", {npc, "bottom_inset", "negative"}},
        {"inset_text", {npc, "inset", "not a number"}},
        {"top_inset_inf", {npc, "top_inset", "not a finite number"}},
        {"band_one_number", {npc, "[y0, y1]"}},
        {"band_three_numbers", {npc, "[y0, y1]"}},
        {"band_flat", {npc, "[y0, y1]"}},
        {"band_text", {npc, "band", "not a number"}},
        {"band_empty", {npc, "y0 < y1"}},
        {"band_reversed", {npc, "y0 < y1"}},
        {"layer_not_table", {npc, "not a table"}},
        {"unknown_layer", {"[template.side.licon]", "'licon'", "layer table"}},
        {"not_table", {"[template] side", "not a table"}},
        {"inset_huge", {npc, "inset", "over 1000 um"}},
        {"pin_layer", {"[template.side.met1.pin]", "label or pin"}},
    };
    for (const auto& c : list) {
        std::string path = (cases / (std::string("rules_side_") + c.file + ".toml")).string();
        std::vector<std::string> names = c.names;
        names.push_back(path);
        testing::throws_naming<RuleError>([&] { Rules::load(path); }, names, std::string("side table ") + c.file);
    }
}

void levels(const std::string& path, const fs::path& cases) {
    LevelTable t = level_table(Rules::load(path));
    same(t.at("n_contact"), 500, "n_contact in nm");
    same(t.at("lane3"), 1610, "lane3 in nm");
    same(t.n_contact + "/" + t.p_contact, std::string("n_contact/p_contact"), "contact levels");
    expect(t.wire_index("stair_low") < 0 && t.poly_index("stair_low") == 0, "stair_low is a poly level only");
    testing::throws_naming<PlacementError>([&] { t.at("lane9"); }, {"'lane9'"}, "unknown level asked");
    auto load = [&](const char* file) { return (cases / (std::string("rules_levels_") + file + ".toml")).string(); };
    testing::throws_naming<RuleError>([&] { Rules::load(load("unknown_name")); }, {"level_use", "'lane9'", load("unknown_name")},
                                      "a use names an unknown level");
    testing::throws_naming<RuleError>([&] { Rules::load(load("not_number")); }, {"[template.levels] lane1", "not a number"},
                                      "a level that is not a number");
    testing::throws_naming<RuleError>([&] { Rules::load(load("use_not_list")); }, {"level_use", "wire", "not a list"},
                                      "a use that is not a list");
    testing::throws_naming<RuleError>([&] { level_table(Rules::load(load("order"))); }, {"'lane1' below 'lane2'"},
                                      "levels out of order");
    testing::throws_naming<RuleError>([&] { level_table(Rules::load(load("missing_kind"))); }, {"has no 'pad'"},
                                      "a missing use");
}

void close(double got, double wanted, const std::string& what) {
    expect(std::abs(got - wanted) < 1e-9, what + ": got " + std::to_string(got) + ", wanted " + std::to_string(wanted));
}

void capacitance(const std::string& path, const fs::path& cases) {
    Rules rules = Rules::load(path);
    const Capacitance& li1 = rules.capacitance("li1");
    same(li1.area, 36.99, "li1 area cap");
    same(li1.spacing, std::string("li.3"), "li1 spacing rule");
    // half free (40.70) and half beside a net at li.3, 25.5 / (0.17 + 0.14)
    close(li1.edge(0.17), (40.70 + 25.5 / 0.31) / 2, "li1 edge at li.3");
    // where the coupling is less than the fringe, the fringe counts for both halves
    close(li1.edge(1.0), 40.70, "li1 edge far apart");
    close(rules.capacitance("poly").edge(0.21), (55.27 + 16.0 / 0.21) / 2, "poly edge at poly.2, no offset");
    testing::throws_naming<RuleError>([&] { rules.capacitance("met2"); }, {"[capacitance]", "'met2'", path}, "a layer not given");

    auto file = [&](const char* name) { return (cases / (std::string("rules_capacitance_") + name + ".toml")).string(); };
    // just inside each limit
    testing::no_throw([&] { Rules::load(file("area_least")); }, "area 0.001");
    testing::no_throw([&] { Rules::load(file("offset_zero")); }, "offset 0");
    same(Rules::load(file("offset_zero")).capacitance("li1").offset, 0.0, "offset 0 reads as 0");
    const std::string where = "[capacitance.li1]";
    struct Case {
        const char* file;
        std::vector<std::string> names;
    };
    const std::vector<Case> list = {
        {"area_zero", {where, "area", "not a positive number"}},
        {"perimeter_negative", {where, "perimeter", "not a positive number"}},
        {"sidewall_text", {where, "sidewall", "not a number"}},
        {"sidewall_missing", {where, "missing 'sidewall'"}},
        {"offset_negative", {where, "offset", "negative"}},
        {"unknown_key", {where, "unknown key 'fringe'"}},
        {"spacing_number", {where, "spacing", "not a rule name"}},
        {"spacing_unknown", {where, "'li.99'", "[rules] does not give"}},
        {"layer_not_table", {"[capacitance.li1]", "not a table"}},
        {"not_table", {"[capacitance]", "not a table of layers"}},
    };
    for (const auto& c : list) {
        std::vector<std::string> names = c.names;
        names.push_back(file(c.file));
        testing::throws_naming<RuleError>([&] { Rules::load(file(c.file)); }, names, std::string("capacitance ") + c.file);
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: test_rules RULES CASES_DIR\n";
        return 2;
    }
    const std::string path = argv[1];
    const fs::path cases = argv[2];
    real_table(path);
    missing_key((cases / "rules_missing_key.toml").string());
    bad_tables(cases);
    real_sides(path);
    side_limits(cases);
    bad_sides(cases);
    levels(path, cases);
    capacitance(path, cases);
    return testing::result("rules");
}
